import math
from pathlib import Path

import pytest

from filpass.slicer import boundary, clock_delay_ps, error_figures, probe_table, sampling_delay_ps, slicer_figures, worst
from filpass.spice import figures

CASES = Path(__file__).parent / "cases"


def bisect_table(series, flag, decide, low, high, halvings):
    """The figures a deck prints for a bisection, two bracket ends then the halvings."""
    found = {}
    probes = [low, high]
    for k in range(halvings + 2):
        value = probes[k] if k < 2 else 0.5 * (low + high)
        state = decide(value)
        if k >= 2:
            low, high = (value, high) if state else (low, value)
        found[f"{series}_probe_{k}"] = value
        found[f"{series}_{flag}_{k}"] = 1.0 if state else 0.0
    return found


def step_figures(instant, lag, crossing, series):
    found = bisect_table(series, "early", lambda start: start < instant, 1.3e-9, 1.9e-9, 9)
    found[f"{series}_lag"] = lag
    found[f"{series}_crossing"] = crossing
    return found


def threshold_figures(offset, low, high, level_low=100.0, level_high=300.0, codes=(16, 48)):
    """Data-slicer offset and error-slicer thresholds, each bisected around its own level."""
    found = {}
    for index, (centre, value) in enumerate(((0.0, offset), (level_low, low), (level_high, high))):
        found.update(bisect_table(f"threshold{index}", "below", lambda x, v=value: x < v,
                                  centre - 65.0, centre + 65.0, 9))
    found.update(dlev1_code=codes[0], dlev1_mv=level_low, dlev2_code=codes[1], dlev2_mv=level_high)
    return found


def deck_outputs(rise_instant=1.70e-9, fall_instant=1.72e-9, q_rise=500.0, q_fall=560.0):
    strongarm = threshold_figures(-0.4, 104.0, 297.0)
    strongarm.update(slicer_resolve_rise_ps=250.0, slicer_resolve_fall_ps=315.0, slicer_cin_ff=5.7,
                     slicer_cin_precharge_ff=3.5, slicer_clk_cin_ff=19.8, slicer_power_mw=0.14)
    clock = dict(clock_power_mw=0.64, clock_skew_ps=-4.0, clock_skew_fall_ps=4.5, clock_e_duty_pct=50.3,
                 clock_e_delay_ps=130.0, clock_o_delay_ps=133.0)
    delay = {**step_figures(rise_instant, 80e-12, 1.5e-9, "sample0"),
             **step_figures(fall_instant, 80e-12, 1.5e-9, "sample1"),
             "slicer_clk_to_q_rise_ps": q_rise, "slicer_clk_to_q_fall_ps": q_fall}
    return strongarm, clock, delay


# BOUNDARY SEARCH

def test_boundary_of_synthetic_decisions():
    found = bisect_table("sample0", "early", lambda start: start < 1.7034e-9, 1.3e-9, 1.9e-9, 9)
    assert boundary(probe_table(found, "sample0", "early")) == pytest.approx(1.7034e-9, abs=1.2e-12)


def test_boundary_ignores_probe_order():
    table = [(1.8, False), (1.2, True), (1.75, False), (1.6, True), (1.9, False)]
    assert boundary(table) == pytest.approx(1.675)


def test_boundary_without_flip_fails():
    with pytest.raises(ValueError, match="never change"):
        boundary([(1.0, True), (2.0, True)])


def test_boundary_after_widened_bracket():
    found = {}
    decide = lambda start: start < 1.9034e-9
    narrow = [1.70e-9 + 0.032e-9 * k for k in range(4)]
    wide = bisect_table("sample0", "early", decide, 1.2e-9, 2.1e-9, 9)
    for k, value in enumerate(narrow):
        found[f"sample0_probe_{k}"] = value
        found[f"sample0_early_{k}"] = 1.0
    for k in range(11):
        found[f"sample0_probe_{k + 4}"] = wide[f"sample0_probe_{k}"]
        found[f"sample0_early_{k + 4}"] = wide[f"sample0_early_{k}"]
    assert boundary(probe_table(found, "sample0", "early")) == pytest.approx(1.9034e-9, abs=1.8e-12)


def test_boundary_not_monotonic_fails():
    with pytest.raises(ValueError, match="not monotonic"):
        boundary([(1.0, True), (1.5, False), (1.8, True), (2.0, False)])


# SAMPLING INSTANT

def test_sampling_delay_refers_to_crossing_and_input():
    found = step_figures(1.7034e-9, 81e-12, 1.5013e-9, "sample0")
    assert sampling_delay_ps(found, "sample0") == pytest.approx(1703.4 + 81.0 - 1501.3, abs=1.2)


def test_clock_delay_averages_both_steps():
    result = slicer_figures(*deck_outputs(rise_instant=1.70e-9, fall_instant=1.72e-9))
    assert result["clock_delay_ps"] == pytest.approx(0.5 * (200.0 + 220.0) + 80.0, abs=1.2)


def test_clock_delay_alone_averages_both_steps():
    found = {**step_figures(1.70e-9, 80e-12, 1.5e-9, "sample0"), **step_figures(1.76e-9, 60e-12, 1.5e-9, "sample1")}
    assert clock_delay_ps(found) == pytest.approx(0.5 * (280.0 + 320.0), abs=1.2)


def test_clock_delay_from_deck_output():
    found = figures((CASES / "clock_delay_tt.print").read_text())
    assert len(probe_table(found, "sample0", "early")) == 7
    assert clock_delay_ps(found) == pytest.approx(137.959, abs=0.01)


def test_clock_delay_garbled_flag_fails():
    text = (CASES / "clock_delay_tt.print").read_text().replace("sample1_early_2 = 0", "sample1_early_2 = 0.5")
    with pytest.raises(ValueError, match="not a logic flag"):
        clock_delay_ps(figures(text))


def test_clock_delay_without_falling_step_fails():
    found = step_figures(1.7e-9, 80e-12, 1.5e-9, "sample0")
    with pytest.raises(ValueError, match="no probes of sample1"):
        clock_delay_ps(found)


def test_sampling_delay_missing_lag_fails():
    found = step_figures(1.7e-9, 80e-12, 1.5e-9, "sample0")
    del found["sample0_lag"]
    with pytest.raises(ValueError, match="sample0_lag missing"):
        sampling_delay_ps(found, "sample0")


# THRESHOLDS

def test_offset_from_decision_table():
    result = slicer_figures(*deck_outputs())
    assert result["slicer_offset_mv"] == pytest.approx(-0.4, abs=0.26)


def test_error_threshold_against_level():
    result = error_figures(threshold_figures(0.0, 104.0, 297.0))
    assert result["error_threshold_low_mv"] == pytest.approx(104.0, abs=0.26)
    assert result["error_threshold_high_mv"] == pytest.approx(297.0, abs=0.26)
    assert result["error_lsb_mv"] == pytest.approx(193.0 / 32, abs=0.02)
    assert result["error_zero_mv"] == pytest.approx(104.0 - 16 * 193.0 / 32, abs=0.5)


@pytest.mark.parametrize("low, high, expected", [(104.0, 297.0, 4.0), (98.0, 312.0, 12.0), (88.0, 305.0, -12.0)])
def test_level_error_keeps_sign_of_larger_miss(low, high, expected):
    result = error_figures(threshold_figures(0.0, low, high))
    assert result["dlev_error_mv"] == pytest.approx(expected, abs=0.3)


def test_error_threshold_with_one_code_fails():
    with pytest.raises(ValueError, match="same level code"):
        error_figures(threshold_figures(0.0, 104.0, 297.0, codes=(16, 16)))


def test_error_threshold_without_level_fails():
    found = threshold_figures(0.0, 104.0, 297.0)
    del found["dlev2_mv"]
    with pytest.raises(ValueError, match="dlev2_mv missing"):
        error_figures(found)


@pytest.mark.parametrize("e_delay, o_delay", [(130.0, 133.0), (133.0, 130.0)])
def test_buffer_delay_takes_slower_phase(e_delay, o_delay):
    strongarm, clock, delay = deck_outputs()
    clock.update(clock_e_delay_ps=e_delay, clock_o_delay_ps=o_delay)
    assert slicer_figures(strongarm, clock, delay)["clock_buffer_delay_ps"] == 133.0


def test_flag_that_is_not_logic_fails():
    found = threshold_figures(0.0, 100.0, 300.0)
    found["threshold1_below_4"] = 0.5
    with pytest.raises(ValueError, match="not a logic flag"):
        probe_table(found, "threshold1", "below")


def test_missing_series_fails():
    with pytest.raises(ValueError, match="no probes of threshold1"):
        probe_table({"threshold0_probe_0": 1.0, "threshold0_below_0": 1.0}, "threshold1", "below")


# WORST OF TWO EDGES

@pytest.mark.parametrize("rise, fall", [(500.0, 560.0), (560.0, 500.0)])
def test_clk_to_q_takes_slower_edge(rise, fall):
    result = slicer_figures(*deck_outputs(q_rise=rise, q_fall=fall))
    assert result["slicer_clk_to_q_ps"] == 560.0


@pytest.mark.parametrize("rise, fall", [(250.0, 315.0), (315.0, 250.0)])
def test_resolve_takes_slower_edge(rise, fall):
    assert worst({"r": rise, "f": fall}, "r", "f") == 315.0


@pytest.mark.parametrize("skew, skew_fall", [(-4.0, 4.5), (4.5, -4.0)])
def test_skew_is_largest_magnitude(skew, skew_fall):
    strongarm, clock, delay = deck_outputs()
    clock.update(clock_skew_ps=skew, clock_skew_fall_ps=skew_fall)
    assert slicer_figures(strongarm, clock, delay)["clock_skew_ps"] == 4.5


# GARBLED OUTPUT

def test_missing_power_fails():
    strongarm, clock, delay = deck_outputs()
    del clock["clock_power_mw"]
    with pytest.raises(ValueError, match="clock_power_mw missing"):
        slicer_figures(strongarm, clock, delay)


def test_non_finite_figure_fails():
    strongarm, clock, delay = deck_outputs()
    strongarm["slicer_power_mw"] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        slicer_figures(strongarm, clock, delay)


def test_echoed_probes_parse():
    text = "threshold1_probe_10 = 99.785\nthreshold1_below_10 = 1\nsample0_probe_3 = 1.75E-09\n"
    assert figures(text) == {"threshold1_probe_10": 99.785, "threshold1_below_10": 1.0,
                             "sample0_probe_3": 1.75e-9}

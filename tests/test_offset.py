import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402

LSB = 1.5e-3


def summed(offsets, threshold=0.0):
    """A noise-free pair of summers and slicers: a one while offset plus the code's trim is above threshold."""
    def decide(codes):
        return tuple((int(level + (code - 32) * LSB > threshold), 1) for level, code in zip(offsets, codes))
    return decide


# SEARCH
def test_search_known_answer():
    final, trace = offset.null_pass((32, 32), summed((-20e-3, -20e-3)))
    assert [codes[0] for codes, _ in trace] == [32, 48, 40, 44, 46, 45]
    assert final == (46, 46)
    assert abs(-20e-3 + (final[0] - 32) * LSB) <= LSB


def test_search_phases_apart_in_both_orders():
    final, _ = offset.null_pass((32, 32), summed((-20e-3, 12e-3)))
    swapped, _ = offset.null_pass((32, 32), summed((12e-3, -20e-3)))
    assert final == (46, 24)
    assert swapped == (24, 46)


def test_search_saturates_at_both_ends():
    final, _ = offset.null_pass((32, 32), summed((0.2, -0.2)))
    assert final == (0, 63)


def test_second_pass_starts_from_the_first_result():
    first, _ = offset.null_pass((32, 32), summed((-20e-3, -20e-3)))
    final, trace = offset.null_pass(first, summed((-30e-3, -30e-3)))
    assert trace[0][0] == (46, 46)
    assert final == (52, 52)


def test_majority_is_strict():
    assert offset.majority(513, 1024)
    assert not offset.majority(512, 1024)
    assert offset.majority(1, 1)
    assert not offset.majority(0, 1)


@pytest.mark.parametrize("ones, window", [(5, 4), (-1, 4)])
def test_garbled_count_fails(ones, window):
    with pytest.raises(ValueError):
        offset.majority(ones, window)


# THRESHOLD AND RESIDUAL
def comparators(thresholds):
    calls = []

    def decide(probes):
        calls.append(dict(probes))
        return {phase: int(probes[phase] > thresholds[phase]) for phase in probes}
    return decide, calls


def test_bisection_known_answer_in_both_orders():
    for thresholds in ({"even": 5.3e-3, "odd": -20.1e-3}, {"even": -20.1e-3, "odd": 5.3e-3}):
        decide, calls = comparators(thresholds)
        found = offset.bisect_both({"even": (-64e-3, 64e-3), "odd": (-64e-3, 64e-3)}, decide, 8)
        assert len(calls) == 8
        for phase in thresholds:
            assert found[phase] == pytest.approx(thresholds[phase], abs=0.25e-3)


def test_bisection_moves_out_past_the_span():
    decide, calls = comparators({"even": -90e-3, "odd": 100e-3})
    found = offset.bisect_both({"even": (-64e-3, 64e-3), "odd": (-64e-3, 64e-3)}, decide, 8)
    assert len(calls) == 16
    assert found["even"] == pytest.approx(-90e-3, abs=0.5e-3)
    assert found["odd"] == pytest.approx(100e-3, abs=0.5e-3)


def test_bisection_holds_the_settled_phase_while_the_other_moves_out():
    for thresholds in ({"even": -90e-3, "odd": 1e-6}, {"even": 1e-6, "odd": -90e-3}):
        decide, calls = comparators(thresholds)
        found = offset.bisect_both({"even": (-64e-3, 64e-3), "odd": (-64e-3, 64e-3)}, decide, 8)
        assert len(calls) == 16
        for phase in thresholds:
            assert found[phase] == pytest.approx(thresholds[phase], abs=0.5e-3)


def test_bisection_garbled_fails():
    decide, _ = comparators({"even": 1.0, "odd": 0.0})
    with pytest.raises(ValueError):
        offset.bisect_both({"even": (-64e-3, 64e-3), "odd": (-64e-3, 64e-3)}, decide, 8)
    with pytest.raises(ValueError):
        offset.bisect_both({"even": (1e-3, 1e-3)}, decide, 8)


def test_residual_sign_and_unit():
    assert offset.residual_mv(10e-3, 4e-3) == pytest.approx(6.0)
    assert offset.residual_mv(4e-3, 10e-3) == pytest.approx(-6.0)
    with pytest.raises(ValueError):
        offset.residual_mv(math.inf, 0.0)


def test_worst_in_both_orders():
    assert offset.worst_abs([-7.5, 3.0]) == 7.5
    assert offset.worst_abs([3.0, -7.5]) == 7.5
    for garbled in ([], [1.0, math.nan]):
        with pytest.raises(ValueError):
            offset.worst_abs(garbled)


# FRONT END
WEIGHTS = {0: 1.4e-3, 1: 3.0e-3, 2: 5.7e-3, 3: 11.9e-3, 4: 23.1e-3, 5: 47.0e-3}


def test_sweep_plan_holds_every_point_and_lets_short_fall_nowhere():
    plan = offset.sweep_plan(1.2)
    labels = [label for label, *_ in plan]
    assert len(set(labels)) == len(labels)
    for code in offset.BIT_PATH + (offset.CHECK_CODE,):
        assert [point[1:] for point in plan if point[0] == f"normal_{code}"] == [(code, 0.0, 0.0, 0.0)]
    offset.bit_weights(offset.BIT_PATH, [0.0] * len(offset.BIT_PATH))
    assert [point[1:4] for point in plan if point[0] == "summer"] == [(32, 1.2, 0.0)]
    assert [point[1:4] for point in plan if point[0] == "allpass"] == [(21, 0.0, 1.2)]
    assert [point[1:] for point in plan if point[0].endswith("rout")] == [(32, 0.0, 0.0, offset.OUTPUT_CURRENT),
                                                                          (32, 1.2, 0.0, offset.OUTPUT_CURRENT)]
    assert all(before[2] <= after[2] for before, after in zip(plan, plan[1:]))


def test_sweep_points_ramp_each_bit_and_move_the_switches_first():
    plan = [("a", 32, 0.0, 0.0, 0.0), ("b", 33, 0.0, 0.0, 0.0), ("c", 1, 1.2, 0.0, 2e-5), ("d", 1, 0.0, 1.2, 0.0)]
    points = offset.sweep_points(plan, 1.2)
    ramp = len(offset.RAMP)
    assert ramp >= 4 and list(offset.RAMP) == sorted(offset.RAMP) and 0 < offset.RAMP[0] and offset.RAMP[-1] < 1
    assert max(high - low for low, high in zip(offset.RAMP, offset.RAMP[1:]) if 0.4 <= low < 0.6) <= 0.05
    assert [point[0] for point in points] == ["a"] + [None] * ramp + ["b"] + [None] * (ramp + 1) + ["c", "d"]
    assert [point[1][0] for point in points[:ramp + 2]] == pytest.approx([0.0] + [1.2 * f for f in offset.RAMP] + [1.2])
    assert all(point[1][5] == 1.2 for point in points[:ramp + 2])
    switch = points[ramp + 2]
    assert switch[1] == points[ramp + 1][1] and switch[2:] == (1.2, 0.0, 2e-5)
    assert [point[1][5] for point in points[ramp + 3:2 * ramp + 3]] == pytest.approx([1.2 * (1 - f) for f in offset.RAMP])
    assert all(point[2:] == (1.2, 0.0, 2e-5) for point in points[ramp + 2:2 * ramp + 4])
    assert points[-1] == ("d", (1.2, 0.0, 0.0, 0.0, 0.0, 0.0), 0.0, 1.2, 0.0)
    labelled = [point for point in offset.sweep_points(offset.sweep_plan(1.14), 1.14) if point[0]]
    assert [point[0] for point in labelled] == [point[0] for point in offset.sweep_plan(1.14)]


def levels_along(path, base=-5e-3):
    return [offset.dac_level(32, base, WEIGHTS, code) for code in path]


def test_bit_weights_known_answer():
    found = offset.bit_weights(offset.BIT_PATH, levels_along(offset.BIT_PATH))
    assert found == pytest.approx(WEIGHTS)
    assert offset.dac_level(32, -5e-3, WEIGHTS, 0) == pytest.approx(-52e-3)
    assert offset.dac_level(32, -5e-3, WEIGHTS, 21) == pytest.approx(-5e-3 - 47.0e-3 + 1.4e-3 + 5.7e-3 + 23.1e-3)


def test_bit_weights_garbled_fail():
    with pytest.raises(ValueError):
        offset.bit_weights((32, 35, 39), [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        offset.bit_weights((32, 33, 35), [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        offset.bit_weights(offset.BIT_PATH, [0.0] * 6 + [math.nan])
    with pytest.raises(ValueError):
        offset.dac_level(32, 0.0, WEIGHTS, 64)


def front_points(rout=515.0, out_offset=-2e-3, rout_nulling=545.0):
    points = {}
    for code in offset.BIT_PATH + (offset.CHECK_CODE,):
        even = offset.dac_level(32, -5e-3, WEIGHTS, code)
        odd = offset.dac_level(32, 7e-3, WEIGHTS, code)
        points[f"normal_{code}"] = {"sum_ep": 0.72 + even / 2, "sum_en": 0.72 - even / 2,
                                    "sum_op": 0.72 + odd / 2, "sum_on": 0.72 - odd / 2,
                                    "app": 0.6 + out_offset / 2, "apn": 0.6 - out_offset / 2}
    quiet = points["normal_32"]
    moved = rout * 2 * offset.OUTPUT_CURRENT
    points["normal_rout"] = dict(quiet, sum_ep=quiet["sum_ep"] + moved / 2, sum_en=quiet["sum_en"] - moved / 2)
    points["summer"] = dict(quiet, sum_ep=quiet["sum_ep"] + 1e-3)
    summer = points["summer"]
    moved = rout_nulling * 2 * offset.OUTPUT_CURRENT
    points["summer_rout"] = dict(summer, sum_ep=summer["sum_ep"] + moved / 2, sum_en=summer["sum_en"] - moved / 2)
    points["allpass"] = dict(points[f"normal_{offset.CHECK_CODE}"])
    return points


def test_front_figures_known_answer():
    figures, bases, weights, scales, common = offset.front_figures(front_points())
    assert figures["summer_rout_ohm"] == pytest.approx(515.0)
    assert figures["summer_rout_nulling_ohm"] == pytest.approx(545.0)
    assert scales == pytest.approx({"normal": 1.0, "summer": 545.0 / 515.0, "allpass": 1.0})
    assert figures["ap_out_offset_mv"] == pytest.approx(-2.0)
    assert figures["untrimmed_even_mv"] == pytest.approx(-5.0)
    assert figures["untrimmed_odd_mv"] == pytest.approx(7.0)
    assert figures["untrimmed_short_even_mv"] == pytest.approx(-4.0)
    assert figures["untrimmed_short_ap_odd_mv"] == pytest.approx(7.0)
    assert figures["dac_model_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dac_lsb_even_mv"] == pytest.approx(sum(WEIGHTS.values()) / 63 * 1e3)
    assert weights["odd"] == pytest.approx(WEIGHTS)
    assert common["even"] == pytest.approx(0.72)


def test_front_figures_garbled_fail():
    points = front_points()
    del points["summer"]
    with pytest.raises(KeyError):
        offset.front_figures(points)
    points = front_points()
    points["normal_rout"] = dict(points["normal_32"])
    with pytest.raises(Exception):
        offset.front_figures(points)
    points = front_points()
    del points["summer_rout"]
    with pytest.raises(KeyError):
        offset.front_figures(points)
    points = front_points(rout_nulling=-545.0)
    with pytest.raises(Exception):
        offset.front_figures(points)


def test_nulling_level_steps_with_its_output_resistance():
    figures, bases, weights, scales, common = offset.front_figures(front_points())
    sample = offset.Sample(bases, weights, {"even": 0.0, "odd": 0.0}, scales)
    step = sum(WEIGHTS.values()) - 2 * WEIGHTS[5]
    assert sample.level("normal", "even", 31) - sample.level("normal", "even", 32) == pytest.approx(step)
    assert sample.level("summer", "even", 31) - sample.level("summer", "even", 32) == pytest.approx(step * 545 / 515)
    assert sample.level("summer", "even", 32) == pytest.approx(-4e-3)
    assert sample.level("allpass", "odd", 31) - sample.level("allpass", "odd", 32) == pytest.approx(step)


def test_allpass_gain():
    assert offset.allpass_gain(2e-3 + 1e-3j, -1.5e-3 - 0.75e-3j) == pytest.approx(0.75)
    for pads, outputs in ((0j, 1e-3), (1e-3, 1.0)):
        with pytest.raises(Exception):
            offset.allpass_gain(pads, outputs)


# NULLING WITH THE FAR END TRANSMITTING
def sample_with(thresholds=(0.0, 0.0)):
    bases = {phase: {config: (32, level) for config in ("normal", "summer", "allpass")}
             for phase, level in (("even", -20e-3), ("odd", 12e-3))}
    weights = {phase: {bit: 1.5e-3 * 2 ** bit for bit in range(6)} for phase in ("even", "odd")}
    return offset.Sample(bases, weights, dict(zip(("even", "odd"), thresholds)))


def test_passes_quiet_known_answer():
    sample = sample_with()
    first, final = sample.run_passes()
    assert first == (46, 24) and final == (46, 24)
    trimmed = sample.trimmed_mv(final)
    assert trimmed["even"] == pytest.approx(1.0) and trimmed["odd"] == pytest.approx(0.0)


def test_passes_follow_the_majority_of_data_samples():
    sample = sample_with()
    shifts = {config: {"even": np.array([3e-3, 3e-3, -30e-3]), "odd": np.array([-3e-3, -3e-3, 30e-3])}
              for config in ("summer", "allpass")}
    _, final = sample.run_passes(shifts)
    trimmed = sample.trimmed_mv(final)
    assert trimmed["even"] == pytest.approx(-2.0)
    assert trimmed["odd"] == pytest.approx(3.0)


def test_sampled_windows_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time // 0.5e-9) % 2 == 0, 1.0, -1.0)
    windows = offset.sampled_windows(time, wave, 1e-9, 9e-9, 0.25e-9, 0.5e-9, phases=2)
    assert len(windows) == 2
    assert np.all(windows[0] == 1.0)
    assert windows[0].size == 8
    for garbled in ((time[::-1], wave), (time[:10], wave[:10])):
        with pytest.raises(ValueError):
            offset.sampled_windows(*garbled, 1e-9, 9e-9, 0.25e-9, 0.5e-9)


def test_leak_figures_known_answer():
    ui = offset.stimulus.UI
    time = np.arange(0, 40e-9, 5e-12)
    data = np.where((time // ui) % 2 == 0, 1.0, -1.0)
    differences = {"even": -5e-3 + 4e-3 * data, "odd": 2e-3 + 1e-3 + 1e-3 * data}
    windows = {"summer": (2e-9, 18e-9), "allpass": (22e-9, 38e-9)}
    quiet = {config: {"even": -5e-3, "odd": 2e-3} for config in windows}
    figures, shifts = offset.leak_figures(time, differences, windows, quiet, {"even": 0.0, "odd": ui})
    assert figures["driven_leak_summer_pass_mv"] == pytest.approx(4.0, rel=1e-2)
    assert figures["driven_shift_allpass_pass_mv"] == pytest.approx(1.0, abs=0.05)
    assert len(shifts["allpass"]) == offset.SAMPLE_PHASES


# SEED AND SESSION
def test_slicer_header_moves_the_seed(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* tt sample 7\n.lib models mos_tt_mismatch\n.option seed=7 \n.temp 27\n")
    path, seed = offset.moved_seed_header(header, tmp_path, 100)
    assert seed == 107
    text = path.read_text()
    assert ".option seed=107" in text and "mos_tt_mismatch" in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SystemExit):
        offset.moved_seed_header(header, tmp_path, 100)


def test_circuit_number_from_listing():
    listing = ["stdout List of circuits loaded:", "stdout ", "stdout Current\t1\tfilpass offset bench, slicers",
               f"stdout 2\t{offset.FRONT_TITLE.lower()}"]
    session = types.SimpleNamespace(command=lambda text: listing)
    assert offset.Shared.circuit_number(session, offset.FRONT_TITLE) == 2
    session = types.SimpleNamespace(command=lambda text: listing[:3])
    with pytest.raises(Exception):
        offset.Shared.circuit_number(session, offset.FRONT_TITLE)


# DECKS
def test_latch_start_holds_every_latch_resolved():
    held = {}
    for line in offset.latch_start_lines(1.14):
        if line.startswith(".ic"):
            for name, value in re.findall(r"v\(([\w.]+)\)=([-\d.e]+)", line):
                held[name] = float(value)
    assert set(held.values()) == {0.0, 1.14}
    for output in ("d_e", "e_e", "d_o", "e_o"):
        assert held[output] + held[output + "b"] == pytest.approx(1.14)
    for slicer in ("xsdo", "xseo"):
        assert {held[f"{slicer}.sn"], held[f"{slicer}.sp"]} == {0.0, 1.14}
    assert held["xsdo.sn"] == 0.0 and held["d_o"] == 1.14


def test_driven_switches_hold_their_last_level():
    short, short_ap, windows, stop = offset.driven_plan(1.2)
    assert short[0][1] == 1.2 and short[-1][1] == 0.0
    assert short_ap[0][1] == 0.0 and short_ap[-1][1] == 1.2
    for points in (short, short_ap):
        times = [time for time, _ in points]
        assert times == sorted(times) and times[-1] < windows["allpass"][0] < stop
    assert windows["summer"][1] <= short[1][0]
    deck = offset.driven_deck(1.2, [1, 0] * 32)
    sources = [line for line in deck.splitlines() if re.match(r"^\w+ short(_ap)?_source 0 ", line)]
    assert len(sources) == 2
    for line in sources:
        assert line.lower().startswith("v") and " pwl(" in line and "time" not in line


def test_first_crossing_known_answer():
    time = np.linspace(0, 1e-9, 101)
    wave = np.clip((time - 0.3e-9) * 2e9, 0, 1.2)
    assert offset.first_crossing(time, wave, 0.6, 0.0) == pytest.approx(0.6e-9)
    falling = 1.2 - wave
    with pytest.raises(Exception):
        offset.first_crossing(time, falling, 0.6, 0.0)
    with pytest.raises(Exception):
        offset.first_crossing(time, wave, 0.6, 0.7e-9)
    with pytest.raises(Exception):
        offset.first_crossing(time[:1], wave[:1], 0.6, 0.0)

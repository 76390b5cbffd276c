import math
import sys
import types
from pathlib import Path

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
def test_bracket_from_decisions():
    history = [(5e-3, 1), (-3e-3, 0), (2e-3, 1), (1e-3, 0)]
    assert offset.threshold_bracket(history) == (1e-3, 2e-3)
    assert offset.threshold_bracket(list(reversed(history))) == (1e-3, 2e-3)
    assert offset.threshold_bracket([(1e-3, 1)]) == (None, 1e-3)


def test_decisions_both_ways_span_the_bracket():
    history = [(1e-3, 1), (2e-3, 0), (5e-3, 1), (-4e-3, 0)]
    assert offset.threshold_bracket(history) == (1e-3, 2e-3)
    assert offset.threshold_bracket(list(reversed(history))) == (1e-3, 2e-3)
    assert offset.threshold_bracket([(3e-3, 1), (3e-3, 0)]) == (3e-3, 3e-3)


def test_garbled_decision_input_fails():
    with pytest.raises(ValueError):
        offset.threshold_bracket([(math.nan, 1)])


def test_bisection_known_answer():
    found = offset.bisect_threshold(-4e-3, 4e-3, lambda value: value > 1.3e-3, steps=10)
    assert found == pytest.approx(1.3e-3, abs=8e-3 / 2 ** 10)
    with pytest.raises(ValueError):
        offset.bisect_threshold(1e-3, 1e-3, lambda value: True)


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
def front_points(gain=0.9, rout=515.0, out_offset=-20e-3):
    quiet = {"rxp": 0.6, "rxn": 0.6, "app": 0.5 + out_offset / 2, "apn": 0.5 - out_offset / 2,
             "sum_ep": 0.75, "sum_en": 0.76}
    pad = dict(quiet, rxp=0.605, rxn=0.595, app=quiet["app"] + gain * 5e-3, apn=quiet["apn"] - gain * 5e-3)
    moved = rout * 2 * offset.OUTPUT_CURRENT
    output = dict(quiet, sum_ep=0.75 + moved / 2, sum_en=0.76 - moved / 2)
    return [quiet, pad, output]


def test_front_figures_known_answer():
    figures = offset.front_figures(front_points(), 1.2)
    assert figures["ap_gain"] == pytest.approx(0.9)
    assert figures["ap_out_offset_mv"] == pytest.approx(-20.0)
    assert figures["ap_offset_mv"] == pytest.approx(-20.0 / 0.9)
    assert figures["summer_rout_ohm"] == pytest.approx(515.0)


def test_front_figures_garbled_fail():
    points = front_points()
    points[1] = dict(points[0])
    with pytest.raises(Exception):
        offset.front_figures(points, 1.2)
    with pytest.raises(Exception):
        offset.front_figures(front_points(gain=50.0), 1.2)


def test_linear_levels():
    found = offset.linear_levels({"sum_ep": 0.75, "sum_en": 0.76}, {"sum_ep": 0.7e-3, "sum_en": -0.8e-3}, 42)
    assert found["sum_ep"] == pytest.approx(0.757)
    assert found["sum_en"] == pytest.approx(0.752)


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

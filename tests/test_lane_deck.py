import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from filpass import prbs, stimulus  # noqa: E402

CODES = {key: 0 for key in list(lane.BUSES) + list(lane.FLAGS)} | {"phase_ps": 292.8, "clock_delay_ps": 284.2}
STOP = 40 * lane.UI


def deck(bits):
    return lane.lane_deck(bits, CODES, 1.2, STOP, lane.SUMMER_NODES)


def sources(text):
    """Corner points of every B-source in a deck, by name."""
    found = {}
    for match in re.finditer(r"^b(\S+) \S+ \S+ v=pwl\(time,\n(.*?)\n\+ \)", text, re.S | re.M):
        numbers = [float(x) for x in match.group(2).replace("+", " ").replace(",", " ").split()]
        found[match.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


# SOURCES

def test_every_pwl_source_becomes_a_b_source():
    text = deck(prbs.prbs7(40))
    assert "pwl(\n" not in text.replace("v=pwl(time,\n", "")
    assert set(sources(text)) == {"drvp", "drvn", "clkp", "clkn"}


def test_b_source_keeps_the_waveform_and_holds_its_last_level():
    bits = prbs.prbs7(40)
    found = sources(deck(bits))
    for name, side_bits in (("drvp", bits), ("drvn", 1 - bits)):
        times, values = found[name]
        expected = stimulus.nrz_points(side_bits, -0.45, 0.45, lane.UI, stimulus.EDGE_2080, 1e-9, idle=0.0)
        assert np.allclose(times[:-1], expected[0], rtol=0, atol=1e-15)
        assert np.allclose(values[:-1], expected[1])
        assert times[-1] > STOP and values[-1] == values[-2]
    assert not np.array_equal(found["drvp"][1], found["drvn"][1])


def test_clock_edges_stay_at_their_phase():
    times, values = sources(deck(prbs.prbs7(40)))["clkp"]
    rising = np.flatnonzero(np.diff(values) > 0)
    middles = (times[rising] + times[rising + 1]) / 2
    assert middles[0] == pytest.approx(CODES["phase_ps"] * 1e-12, abs=1e-15)
    assert np.allclose(np.diff(middles), 2 * lane.UI, rtol=0, atol=1e-15)


# SOLVER

def test_solver_options_and_step_cap():
    text = deck(prbs.prbs7(40))
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "klu" in options[0].split() and "method=gear" in options[0]
    assert "gminsteps=0" in options[0].split()
    assert re.search(r"^tran 5p \S+ 0 20p$", text, re.M)


def test_unterminated_source_raises(monkeypatch):
    monkeypatch.setattr(lane.stimulus, "driver_lines", lambda *args, **kwargs: "vdrvp a 0 pwl(\n+ 0 0 1e-9 1\n")
    with pytest.raises(ValueError):
        deck(prbs.prbs7(40))


# RESET AND CALIBRATION PINS

def test_new_pins_sit_just_before_the_supplies():
    assert lane.lane_ports()[-6:] == ["rst", "rext", "cal_clk", "cal_out", "vdd", "0"]


def test_reset_is_high_then_falls_once_through_its_edge():
    line = lane.reset_lines(1.2)[0]
    numbers = [float(x) for x in re.search(r"pwl\(time, (.*)\)", line).group(1).split(",")]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert levels[0] == 1.2 and levels[-1] == 0.0
    fall = np.flatnonzero(np.diff(levels) < 0)
    assert fall.size == 1
    assert times[fall[0] + 1] == pytest.approx(lane.RESET_RELEASE, abs=1e-15)
    assert times[fall[0] + 1] - times[fall[0]] == pytest.approx(lane.RESET_EDGE, abs=1e-15)


def test_deck_drives_reset_and_loads_rext():
    text = deck(prbs.prbs7(40))
    assert "rrst rst_source rst 50" in text
    assert re.search(r"^rext rext 0 500$", text, re.M)
    assert re.search(r"^vcal_clk cal_clk_source 0 dc 0$", text, re.M)
    assert [line for line in text.splitlines() if "cal_out" in line] == [line for line in text.splitlines()
                                                                         if line.startswith("xlane ")]

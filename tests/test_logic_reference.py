import sys
from pathlib import Path

import numpy as np
import pytest

from model import corner, pulse

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import reference  # noqa: E402

UI = 625e-12
FREQ = np.linspace(5e6, 10e9, 200)
OFFSET = 0.25e-9            # first even instant less t0, at phase 0 with no clock delay


def known_corner(time_points, values, limit_mv=0.0):
    """A corner whose pulse at band 4 code 16 is the given piecewise-linear response (V)."""
    model = corner.CornerModel(
        name="known", ui=UI, clock_delay_ps=0.0, freq_fe=FREQ, frontend=np.ones(FREQ.size, complex),
        freq_ap=FREQ, allpass={(b, c): np.ones(FREQ.size, complex) for b in range(8) for c in range(32)},
        summer_gain=1.0, summer_tau_ps=0.0, tap_lsb_mv=[2.5, 2.5, 2.0], dlev_lsb_mv=5.0, dlev_zero_mv=0.0,
        offset_lsb_mv=1.0, slicer_offset_mv=0.0, noise_mv=0.0, term_ohm=list(np.linspace(64, 41, 32)),
        summer_limit_mv=limit_mv)
    time = np.arange(pulse.POINTS) * pulse.STEP
    model.__dict__["_pulses"] = {(4, 16): (time, np.interp(time, time_points, values, right=0.0))}
    return model


# h(-1) runs up a straight edge from -20 mV at 1.2 ns to 200 mV at 1.7 ns and crosses zero at
# 1.24545 ns; the cursor one UI later is then at 1.87045 ns, 0.37045 ns after the third instant
# of phase 0, which is phase code 18.967 (and 50.967 one UI on).
EDGE = ([0.0, 1.0e-9, 1.2e-9, 1.7e-9, 1.9e-9, 3.0e-9, 5.0e-9], [0.0, 0.0, -0.02, 0.2, 0.25, 0.1, 0.0])
NULL = (1.2e-9 + 0.02 / 0.22 * 0.5e-9 + UI - OFFSET - 2 * UI) / pulse.PHASE_STEP


def test_null_of_the_first_precursor_on_a_straight_edge():
    model = known_corner(*EDGE)
    assert NULL == pytest.approx(18.967, abs=1e-3)
    nulls = reference.precursor_nulls(model, 4, 16)
    assert nulls == pytest.approx([NULL, NULL + 32], abs=1e-6)
    taps = reference.cursor_taps(model, 4, 16, 19)
    assert taps[-1] > 0 > reference.cursor_taps(model, 4, 16, 18)[-1]


@pytest.mark.parametrize("phase, distance", [(17, NULL - 17), (21, 21 - NULL), (52, 52 - NULL - 32),
                                             (0, 64 - NULL - 32), (63, 63 - NULL - 32)])
def test_null_distance_is_circular(phase, distance):
    assert reference.null_distance(known_corner(*EDGE), 4, 16, phase) == pytest.approx(distance, abs=1e-6)


def test_pulse_without_a_null_fails():
    # a negative lobe over one UI ahead of a sharp edge keeps h(-1) below zero at every phase
    lobe = known_corner([0.0, 0.5e-9, 1.9e-9, 1.9025e-9, 3.0e-9, 5.0e-9], [0.0, -0.05, -0.05, 0.25, 0.1, 0.0])
    assert reference.precursor_nulls(lobe, 4, 16) == []
    with pytest.raises(ValueError):
        reference.null_distance(lobe, 4, 16, 0)


def triangles(heights):
    """Narrow triangles on the instants of phase 0, so that h(k) is exactly heights[k] (V)."""
    points, values = [0.0], [0.0]
    for k, height in sorted(heights.items()):
        centre = OFFSET + (4 + k) * UI
        points += [centre - 100e-12, centre, centre + 100e-12]
        values += [0.0, height, 0.0]
    return points + [20e-9], values + [0.0]


HEIGHTS = {-2: -0.01, -1: 0.004, 0: 0.2, 1: 0.1, 2: -0.03, 3: 0.02}


@pytest.mark.parametrize("pattern", ["prbs15", "prbs7"])
def test_effective_taps_of_a_linear_pulse_are_its_samples(pattern):
    taps = reference.effective_taps(known_corner(*triangles(HEIGHTS)), 4, 16, 0, pattern=pattern)
    for k, height in HEIGHTS.items():
        assert taps[k] == pytest.approx(height * 1e3, abs=0.05)


def test_precursor_option_adds_to_the_second_precursor_only():
    model = known_corner(*triangles(HEIGHTS))
    taps = reference.effective_taps(model, 4, 16, 0, precursor_mv=7.0)
    assert taps[-2] == pytest.approx(-10.0 + 7.0, abs=0.05)
    assert taps[-1] == pytest.approx(4.0, abs=0.05) and taps[2] == pytest.approx(-30.0, abs=0.05)


def test_summer_limit_shrinks_the_taps():
    taps = reference.effective_taps(known_corner(*triangles(HEIGHTS), limit_mv=300.0), 4, 16, 0)
    assert 0.6 * 200.0 < taps[0] < 0.95 * 200.0
    assert 0.6 * 100.0 < taps[1] < 0.95 * 100.0

import numpy as np
import pytest

from model import bitwise, corner, pulse

UI = 625e-12
FREQ = np.linspace(5e6, 10e9, 200)
OFFSET = 0.25e-9            # first even instant less t0, at phase 0 with no clock delay
CURSOR_MV = 200.0


def cursor_only_corner():
    """A flat chain whose pulse is one narrow triangle, so sample s holds exactly 200 mV times a(s - 2)."""
    model = corner.CornerModel(
        name="known", ui=UI, clock_delay_ps=0.0, freq_fe=FREQ, frontend=np.ones(FREQ.size, complex),
        freq_ap=FREQ, allpass={(b, c): np.ones(FREQ.size, complex) for b in range(8) for c in range(32)},
        summer_gain=1.0, summer_tau_ps=0.0, tap_lsb_mv=[2.5, 2.5, 2.0], dlev_lsb_mv=5.0, dlev_zero_mv=0.0,
        offset_lsb_mv=1.0, slicer_offset_mv=0.0, noise_mv=0.0, slicer_noise_mv=0.0,
        term_ohm=list(np.linspace(64, 41, 32)))
    time = np.arange(pulse.POINTS) * pulse.STEP
    response = CURSOR_MV * 1e-3 * np.clip(1 - np.abs(time - OFFSET - 2 * UI) / 100e-12, 0, None)
    model.__dict__["_pulses"] = {(4, 16): (time, response)}
    return model


def slicer_inputs(precursor_mv, words=6):
    lane = bitwise.LaneModel(cursor_only_corner(), noise=False, pattern="prbs7", precursor_mv=precursor_mv)
    lane.set_codes(ap=16, gm=4, phase=0)
    inputs = []
    for _ in range(words):
        lane.next_word()
        inputs.extend(lane.inputs_mv)
    return np.array(inputs)


@pytest.mark.parametrize("precursor_mv", [10.0, -7.5])
def test_precursor_adds_its_value_times_the_symbol_two_ahead(precursor_mv):
    plain = slicer_inputs(0.0)
    symbols = plain / CURSOR_MV
    assert np.allclose(np.abs(symbols), 1.0)
    change = slicer_inputs(precursor_mv) - plain
    # sample s holds a(s - 2) as its cursor, so its second precursor is the symbol that sample s + 2 holds
    ahead = symbols[2:]
    assert np.allclose(change[:-2], precursor_mv * ahead, atol=1e-9)
    # the pattern tells the precursor apart from a postcursor and from the first precursor
    inside = np.arange(2, symbols.size - 2)
    assert np.any(symbols[inside + 2] != symbols[inside - 2])
    assert np.any(symbols[inside + 2] != symbols[inside + 1])
    assert np.all(np.abs(change) == pytest.approx(abs(precursor_mv)))


def test_precursor_is_part_of_the_signal():
    lane = bitwise.LaneModel(cursor_only_corner(), noise=False, pattern="prbs7", precursor_mv=10.0)
    lane.set_codes(ap=16, gm=4, phase=0, short=1)
    lane.next_word()
    assert np.all(lane.inputs_mv == 0.0)

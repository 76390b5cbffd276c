import json

import numpy as np
import pytest

from filpass import measure, prbs
from model import bitwise, corner, eye, pulse, stateye

UI = 625e-12
FREQ = np.linspace(5e6, 10e9, 200)
OFFSET = 0.25e-9            # first even instant less t0, at phase 0 with no clock delay


def flat_corner(**changes):
    values = dict(name="known", ui=UI, clock_delay_ps=0.0, freq_fe=FREQ, frontend=np.ones(FREQ.size, complex),
                  freq_ap=FREQ, allpass={(b, c): np.ones(FREQ.size, complex) for b in range(8) for c in range(32)},
                  summer_gain=1.0, summer_tau_ps=0.0, tap_lsb_mv=[2.5, 2.5, 2.0], dlev_lsb_mv=5.0,
                  dlev_zero_mv=0.0, offset_lsb_mv=1.0, slicer_offset_mv=0.0, noise_mv=0.0,
                  term_ohm=list(np.linspace(64, 41, 32)))
    values.update(changes)
    return corner.CornerModel(**values)


def with_pulse(model, cursors, band=4, code=16):
    """Give model a pulse of narrow triangles, so that its sample at OFFSET + k UI is cursors[k]."""
    time = np.arange(pulse.POINTS) * pulse.STEP
    response = np.zeros_like(time)
    for k, height in cursors.items():
        centre = OFFSET + k * UI
        response += height * np.clip(1 - np.abs(time - centre) / 100e-12, 0, None)
    model.__dict__.setdefault("_pulses", {})[(band, code)] = (time, response)
    return model


KNOWN = {1: 0.02, 2: 0.2, 3: 0.1, 4: 0.05, 5: 0.02, 6: 0.01}    # precursor, cursor, four postcursors
TAPS = dict(tap1=40, tap2=20, tap3=10)                             # 100, 50 and 20 mV


# PULSE
def test_flat_chain_gives_the_driver_symbol():
    model = flat_corner()
    time, response = pulse.pulse(model, 0, 0)
    assert response.max() == pytest.approx(0.9, rel=0.02)
    assert response.sum() * pulse.STEP == pytest.approx(0.9 * UI, rel=0.01)
    # the falling edge is centred on the end of the bit
    assert np.interp(UI, time, response) == pytest.approx(0.45, abs=0.02)
    assert np.interp(UI / 2, time, response) == pytest.approx(0.9, abs=0.02)


def test_gain_and_delay_reach_the_pulse():
    delay = 300e-12
    model = flat_corner(frontend=0.5 * np.exp(-2j * np.pi * FREQ * delay))
    time, response = pulse.pulse(model, 0, 0)
    assert response.max() == pytest.approx(0.45, rel=0.02)
    assert np.interp(UI + delay, time, response) == pytest.approx(0.225, abs=0.01)
    assert np.interp(UI, time, response) == pytest.approx(0.45, abs=0.01)


# EYES
def test_model_eye_and_statistical_eye_agree_with_peak_distortion():
    model = with_pulse(flat_corner(), KNOWN)
    codes = dict(ap=16, gm=4, phase=0, **TAPS)
    expected = 2e3 * (0.2 - 0.02 - 0.01)
    even, odd = eye.model_eye(model, prbs.prbs7(260), codes, 1e-9 + OFFSET)
    assert even == pytest.approx(expected, abs=0.01)
    assert odd == pytest.approx(expected, abs=0.01)
    assert stateye.margin(model, codes, noise_mv=0, jitter_ps_rms=0) == pytest.approx(expected, abs=0.2)


def test_statistical_eye_loses_the_noise_tails():
    model = with_pulse(flat_corner(), KNOWN)
    codes = dict(ap=16, gm=4, phase=0, **TAPS)
    quiet = stateye.margin(model, codes, noise_mv=0, jitter_ps_rms=0)
    noisy = stateye.margin(model, codes, noise_mv=2.0, jitter_ps_rms=0)
    # Q at 1e-12 is 7.03, on both sides of the eye
    assert quiet - noisy == pytest.approx(2 * 7.03 * 2.0, abs=1.0)


def test_margin_takes_the_worse_slicer_in_both_orders():
    model = with_pulse(flat_corner(), KNOWN)
    codes = dict(ap=16, gm=4, phase=0, **TAPS)
    centred = stateye.margin(model, codes, noise_mv=0, jitter_ps_rms=0)
    even_off = stateye.slicer_margins(model, {**codes, "ofse": 42}, noise_mv=0, jitter_ps_rms=0)
    odd_off = stateye.slicer_margins(model, {**codes, "ofso": 42}, noise_mv=0, jitter_ps_rms=0)
    assert even_off[0] < even_off[1] and odd_off[1] < odd_off[0]
    for codes_off in ({**codes, "ofse": 42}, {**codes, "ofso": 42}):
        assert stateye.margin(model, codes_off, noise_mv=0, jitter_ps_rms=0) == pytest.approx(centred - 20, abs=0.2)


def test_scan_peaks_at_the_cursor():
    model = with_pulse(flat_corner(), KNOWN)
    found = stateye.scan(model, dict(ap=16, gm=4, **TAPS), phases=range(0, 12), noise_mv=0, jitter_ps_rms=0)
    assert max(found, key=lambda pair: pair[1])[0] == 0


def test_assumed_noise_must_be_a_number():
    with pytest.raises(ValueError):
        stateye.margin(with_pulse(flat_corner(), KNOWN), dict(ap=16, gm=4), noise_mv=-1)


# BIT BY BIT
def lane_bits(lane, words):
    out = [lane.next_word() for _ in range(words)]
    bits = [(word >> k) & 1 for word, _ in out for k in range(8)]
    errors = [(err >> k) & 1 for _, err in out for k in range(2)]
    return bits, errors


def test_bitwise_decisions_follow_the_sent_bits():
    lane = bitwise.LaneModel(with_pulse(flat_corner(), {2: 0.2}), noise=False, pattern="prbs7")
    lane.set_codes(ap=16, gm=4, phase=0, dlev=30)          # error level 150 mV, below the cursor
    bits, errors = lane_bits(lane, 40)
    found, compared, latency = measure.compare_bits(prbs.prbs7(400), bits, warmup=0)
    assert found == 0 and compared > 200
    assert errors == [bits[8 * (k // 2) + (k % 2)] for k in range(len(errors))]


def test_bitwise_dfe_removes_postcursors_that_close_the_eye():
    model = with_pulse(flat_corner(), {2: 0.2, 3: 0.15, 4: 0.1})
    lane = bitwise.LaneModel(model, noise=False, pattern="prbs7")
    lane.set_codes(ap=16, gm=4, phase=0)
    bits, _ = lane_bits(lane, 40)
    assert measure.compare_bits(prbs.prbs7(400), bits, warmup=16)[0] > 10
    lane = bitwise.LaneModel(model, noise=False, pattern="prbs7")
    lane.set_codes(ap=16, gm=4, phase=0, tap1=60, tap2=40)
    bits, _ = lane_bits(lane, 40)
    assert measure.compare_bits(prbs.prbs7(400), bits, warmup=16)[0] == 0


def test_bitwise_offset_and_short():
    lane = bitwise.LaneModel(with_pulse(flat_corner(), {2: 0.2}), noise=False, pattern="prbs7")
    lane.set_codes(ap=16, gm=4, phase=0, short=1, ofse=33, ofso=31)
    word, _ = lane.next_word()
    assert word == 0b01010101


def test_bitwise_without_signal_is_noise():
    lane = bitwise.LaneModel(with_pulse(flat_corner(noise_mv=3.0), {2: 0.2}), noise=True, pattern=None, seed=5)
    lane.set_codes(ap=16, gm=4)
    bits, _ = lane_bits(lane, 500)
    assert 0.45 < np.mean(bits) < 0.55


def test_comparator_and_its_stuck_cases():
    model = flat_corner()
    lane = bitwise.LaneModel(model, noise=False)
    lane.set_codes(t=0)                        # 64 ohm
    assert lane.comparator(500.0) == 1
    lane.set_codes(t=31)                       # 41 ohm
    assert lane.comparator(500.0) == 0
    assert bitwise.LaneModel(model, comparator_stuck=0).comparator(1.0) == 0


def test_code_out_of_range_is_refused():
    lane = bitwise.LaneModel(flat_corner(), noise=False)
    with pytest.raises(ValueError):
        lane.set_codes(ap=32)
    with pytest.raises(ValueError):
        lane.set_codes(colour=1)


# CORNER FILES
def test_corner_round_trip(tmp_path):
    model = flat_corner(frontend=np.full(FREQ.size, 0.3 - 0.1j), sources={"frontend": "a run"})
    path = tmp_path / "corner.json"
    corner.save(model, path, generator="written by a test")
    assert next(iter(json.loads(path.read_text()))) == "generated_by"
    back = corner.load(path)
    assert back.frontend == pytest.approx(model.frontend)
    assert back.allpass[(7, 31)] == pytest.approx(model.allpass[(7, 31)])
    assert back.term_ohm == pytest.approx(model.term_ohm)
    assert back.sources == model.sources


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(corner.CornerError):
        corner.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"name": "x"}'])
def test_garbled_corner_file_fails(tmp_path, text):
    path = tmp_path / "corner.json"
    path.write_text(text)
    with pytest.raises(corner.CornerError):
        corner.load(path)


def test_corner_with_a_missing_allpass_code_fails(tmp_path):
    model = flat_corner()
    data = corner.to_dict(model)
    del data["allpass"]["3,17"]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(corner.CornerError):
        corner.load(path)


def test_nominal_corner_loads():
    model = corner.nominal()
    assert model.name == "tt" and 100 < model.clock_delay_ps < 400


def test_summer_limit_acts_alike_in_both_eyes():
    model = with_pulse(flat_corner(summer_limit_mv=300.0), KNOWN)
    codes = dict(ap=16, gm=4, phase=0, **TAPS)
    even, odd = eye.model_eye(model, prbs.prbs7(260), codes, 1e-9 + OFFSET)
    margin = stateye.margin(model, codes, noise_mv=0, jitter_ps_rms=0)
    assert margin == pytest.approx(min(even, odd), abs=0.3)
    assert margin < 2e3 * (0.2 - 0.02 - 0.01) - 20


# COMPRESSION

def test_allpass_limit_is_taken_at_the_summer_input():
    model = flat_corner(summer_gain=2.0, ap_limit_mv=100.0)
    assert float(model.compress(0.001)) == pytest.approx(0.001, rel=1e-4)
    assert float(model.compress(10.0)) == pytest.approx(0.2, rel=1e-6)
    assert float(model.compress(-10.0)) == pytest.approx(-0.2, rel=1e-6)


def test_both_limits_compress_in_turn():
    model = flat_corner(summer_gain=1.0, ap_limit_mv=300.0, summer_limit_mv=200.0)
    expected = 0.2 * np.tanh(0.3 * np.tanh(0.25 / 0.3) / 0.2)
    assert float(model.compress(0.25)) == pytest.approx(expected, rel=1e-9)


def test_bitwise_lane_applies_the_allpass_limit():
    plain = with_pulse(flat_corner(), {2: 0.4})
    limited = with_pulse(flat_corner(ap_limit_mv=200.0), {2: 0.4})
    levels = []
    for model in (plain, limited):
        lane = bitwise.LaneModel(model, noise=False)
        lane.set_codes(gm=4, ap=16)
        for _ in range(20):
            lane.next_word()
        levels.append(np.max(np.abs(lane.inputs_mv)))
    assert levels[0] == pytest.approx(400.0, rel=1e-3)
    assert levels[1] == pytest.approx(200.0 * np.tanh(2.0), rel=1e-3)


def test_negative_allpass_limit_fails():
    with pytest.raises(corner.CornerError):
        flat_corner(ap_limit_mv=-1.0)

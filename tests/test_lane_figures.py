import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from filpass import prbs  # noqa: E402

UI = lane.UI
STEP = 5e-12
DELAY = 20          # slicer sample in slot s holds sent bit s - DELAY
SHIFT = 3           # received bit r is sent bit r - SHIFT
LATENCY = 16        # driver bit 0 of a word to its clk200 edge, in UI
ONE, ZERO = 0.12, -0.08
DLEV = 0.1


def synthetic_run(weak_even=None, weak_odd=None, flip_word_bit=None, error_polarity=1):
    """A lane waveform whose eye, bits, latency and error bits are known by construction."""
    bits = prbs.prbs7(lane.SENT_BITS)
    stop = lane.SENT_BITS * UI + 40 * UI
    codes = {"phase_ps": 1.6 * 625.0, "clock_delay_ps": 1.5 * 625.0}   # first instant at 3.1 UI
    time = np.arange(0.0, stop + UI, STEP)
    slot = np.floor(time / UI + 0.5).astype(int)
    sent = slot - DELAY
    valid = (sent >= 0) & (sent < bits.size)
    level = np.where(valid & (bits[np.clip(sent, 0, bits.size - 1)] == 1), ONE, ZERO)
    level = np.where(valid, level, 0.0)
    odd_level = level.copy()
    # a weak one in the compared part of each slicer's stream sets its eye
    if weak_even is not None:
        level[(sent == 101)] = weak_even       # slot 121 is odd: an even-slicer sample
    if weak_odd is not None:
        odd_level[(sent == 102)] = weak_odd
    wave = {"time": time}
    for node, values in (("sum_e", level), ("sum_o", odd_level)):
        wave[f"v(xlane.{node}p)"] = 0.6 + values / 2
        wave[f"v(xlane.{node}n)"] = 0.6 - values / 2

    # words and clk200, switching 0.2 ns after each rising edge
    period = 8 * UI
    first = lane.DRIVER_T0 + (LATENCY - SHIFT) * UI
    count = int((stop - first) / period)
    edges = first + period * np.arange(count)
    word_index = np.searchsorted(edges + 0.2e-9, time, side="right") - 1
    clk = ((time - first) % period < period / 2) & (time >= first)
    wave["v(clk200)"] = np.where(clk, 1.2, 0.0)
    received = np.concatenate([np.zeros(SHIFT, dtype=np.uint8), bits])
    for bit in range(8):
        index = word_index * 8 + bit
        value = np.where((word_index >= 0) & (index < received.size),
                         received[np.clip(index, 0, received.size - 1)], 0)
        if flip_word_bit is not None and bit == flip_word_bit[1]:
            value = np.where(word_index == flip_word_bit[0], 1 - value, value)
        wave[f"v(w{bit})"] = 1.2 * value
    for position, node, values in ((0, "err0", level), (1, "err1", odd_level)):
        # error bit of word j judges the sample of sent bit 8j + position - SHIFT
        sent_bit = word_index * 8 + position - SHIFT
        sample_time = (sent_bit + DELAY) * UI
        judged = np.interp(sample_time, time, values)
        high = judged > DLEV if error_polarity > 0 else judged <= DLEV
        wave[f"v({node})"] = np.where((word_index >= 0) & high, 1.2, 0.0)
    return wave, codes, bits, stop


def test_known_run():
    wave, codes, bits, stop = synthetic_run()
    figures = lane.lane_figures(wave, codes, bits, stop, dlev_mv=1e3 * DLEV)
    assert figures["errors"] == 0
    assert figures["latency_ui"] == pytest.approx(LATENCY, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(1e3 * (ONE - ZERO), abs=0.5)
    assert 0.9 <= figures["eye_width_ui"] <= 1.0
    assert figures["error_bit_mismatches"] == 0
    assert figures["error_bits_compared"] > 25


@pytest.mark.parametrize("weak_even, weak_odd, worst", [(0.03, 0.05, 110.0), (0.05, 0.03, 110.0)])
def test_worst_eye_both_orders(weak_even, weak_odd, worst):
    wave, codes, bits, stop = synthetic_run(weak_even, weak_odd)
    figures = lane.lane_figures(wave, codes, bits, stop)
    assert figures["eye_height_mv"] == pytest.approx(worst, abs=0.5)
    assert max(figures["eye_height_even_mv"], figures["eye_height_odd_mv"]) == pytest.approx(130.0, abs=0.5)


def test_flipped_word_bit_counted():
    wave, codes, bits, stop = synthetic_run(flip_word_bit=(12, 5))
    assert lane.lane_figures(wave, codes, bits, stop)["errors"] == 1


def test_swapped_error_polarity_caught():
    wave, codes, bits, stop = synthetic_run(error_polarity=-1)
    figures = lane.lane_figures(wave, codes, bits, stop, dlev_mv=1e3 * DLEV)
    assert figures["error_bit_mismatches"] == figures["error_bits_compared"] > 25


def test_missing_node_fails():
    wave, codes, bits, stop = synthetic_run()
    del wave["v(xlane.sum_on)"]
    with pytest.raises(KeyError):
        lane.lane_figures(wave, codes, bits, stop)


# ENERGY

POWERS = {"ap_power_mw": 4.0, "summer_power_mw": 1.0, "dac_bias_power_mw": 0.5, "slicer_power_mw": 0.25,
          "clock_power_mw": 1.5, "demux_power_mw": 0.8, "flipflop_power_mw": 0.05, "pad_power_mw": 0.01,
          "term_replica_power_mw": 0.6}


def test_energy_known():
    # 4 + 2 + 0.5 + 1 + 1.5 + 0.8 + 0.1 + 0.01 + 0.6 = 10.51 mW at 1.6 Gb/s
    assert lane.energy(POWERS) == pytest.approx(10.51 / 1.6, rel=1e-9)


def test_energy_missing_block_fails():
    powers = dict(POWERS)
    del powers["clock_power_mw"]
    with pytest.raises(KeyError):
        lane.energy(powers)


# TRAINED CODES

TRAINING = {"codes": {"t": 30, "ap": 7, "gm": 4, "tap1": 49, "tap2": 31, "tap3": 24, "dlev": 38, "ofse": 29,
                      "ofso": 35, "phase": 9, "short": 0, "short_ap": 0}}


def test_trained_codes_known():
    codes = lane.trained_codes(TRAINING, 195.0)
    assert codes["phase_ps"] == pytest.approx(1250.0 + 9 * 1250.0 / 64)
    assert codes["clock_delay_ps"] == 195.0
    assert (codes["t"], codes["ofse"], codes["ofso"]) == (16, 32, 32)
    assert (codes["logic_t"], codes["logic_ofse"], codes["logic_ofso"]) == (30, 29, 35)
    assert (codes["ap"], codes["gm"], codes["tap1"], codes["dlev"]) == (7, 4, 49, 38)


def test_trained_codes_with_a_short_closed_fail():
    training = {"codes": dict(TRAINING["codes"], short_ap=1)}
    with pytest.raises(SystemExit):
        lane.trained_codes(training, 195.0)


def test_trained_codes_missing_fail():
    codes = dict(TRAINING["codes"])
    del codes["phase"]
    with pytest.raises(SystemExit):
        lane.trained_codes({"codes": codes}, 195.0)


def test_checker_words_hold_only_sent_bits():
    wave, codes, bits, stop = synthetic_run()
    words = lane.lane_figures(wave, codes, bits, stop)["_words"]
    stream = [(word >> k) & 1 for word in words for k in range(8)]
    # the first whole word starts at received bit 8, sent bit 8 - SHIFT
    assert stream == bits[8 - SHIFT:8 - SHIFT + len(stream)].tolist()
    assert 8 - SHIFT + len(stream) <= len(bits) < 8 - SHIFT + len(stream) + 8

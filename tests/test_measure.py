from pathlib import Path

import numpy as np
import pytest

from filpass.eyeplot import fold_eye, plot_eye
from filpass.measure import (compare_bits, eye_edges, eye_height, eye_width, flatten_words,
                             sample_waveform, worst_eye)
from filpass.prbs import prbs7
from filpass.stimulus import nrz_points

CASES = Path(__file__).parent / "cases"


def delayed(bits, latency, total=None):
    total = len(bits) if total is None else total
    head = np.resize([1, 1, 0], latency)
    return np.concatenate([head, bits])[:total].astype(np.uint8)


def pack(bits):
    return [int(sum(int(b) << k for k, b in enumerate(bits[i:i + 8]))) for i in range(0, len(bits), 8)]


# BIT COMPARISON

def test_known_latency():
    sent = prbs7(250)
    assert compare_bits(sent, delayed(sent, 37)) == (0, 250 - 40 - 37, 37)


def test_zero_latency():
    sent = prbs7(200)
    assert compare_bits(sent, sent) == (0, 160, 0)


def test_latency_beyond_search_fails():
    sent = prbs7(250)
    assert compare_bits(sent, delayed(sent, 37), max_latency=30)[0] > 20


def test_flipped_bits_counted():
    sent = prbs7(250)
    received = delayed(sent, 37)
    for k in (37 + 45, 37 + 120, 37 + 190):
        received[k] ^= 1
    assert compare_bits(sent, received) == (3, 173, 37)


def test_alias_does_not_hide_error():
    # latency 37 + 127 compares only the bits after the error
    sent = prbs7(250)
    received = delayed(sent, 37)
    received[37 + 150] ^= 1
    assert compare_bits(sent, received) == (1, 173, 37)


def test_warmup_bits_ignored():
    sent = prbs7(250)
    received = delayed(sent, 37)
    received[37:37 + 40] ^= 1
    assert compare_bits(sent, received) == (0, 173, 37)
    assert compare_bits(sent, received, warmup=30)[0] == 10


def test_inverted_stream_fails():
    sent = prbs7(250)
    received = 1 - delayed(sent, 37)
    errors, compared, _ = compare_bits(sent, received)
    assert errors > 0.35 * compared
    assert compare_bits(sent, received, latency=37) == (173, 173, 37)


def test_too_few_bits_raise():
    sent = prbs7(72)
    assert compare_bits(sent, sent) == (0, 32, 0)
    with pytest.raises(ValueError):
        compare_bits(sent[:71], sent[:71])
    with pytest.raises(ValueError):
        compare_bits(sent, sent, latency=10)


@pytest.mark.parametrize("received", [[], [0, 1, 2] * 40, [[0, 1]] * 60])
def test_garbled_bits_raise(received):
    with pytest.raises(ValueError):
        compare_bits(prbs7(120), received)


def test_words_oldest_bit_first():
    sent = prbs7(256)
    received = delayed(sent, 37)
    words = pack(received)
    assert flatten_words(words).tolist() == received.tolist()
    assert flatten_words([[1, 0, 0, 0, 0, 0, 0, 0]]).tolist() == flatten_words([1]).tolist()
    assert compare_bits(sent, words, words=True) == (0, 256 - 40 - 37, 37)
    lists = [received[i:i + 8] for i in range(0, 256, 8)]
    assert compare_bits(sent, lists, words=True) == (0, 179, 37)


def test_swapped_words_fail():
    sent = prbs7(256)
    words = pack(delayed(sent, 37))
    swapped = [words[i ^ 1] for i in range(len(words))]
    assert compare_bits(sent, swapped, words=True)[0] > 20
    reversed_bits = [int(f"{w:08b}"[::-1], 2) for w in words]
    assert compare_bits(sent, reversed_bits, words=True)[0] > 20


@pytest.mark.parametrize("words", [[256] * 32, [-1] * 32, [[0, 1, 0]] * 32, [True] * 32])
def test_garbled_words_raise(words):
    with pytest.raises(ValueError):
        compare_bits(prbs7(256), words, words=True)


# EYE HEIGHT

def slicer_case():
    table = np.loadtxt(CASES / "measure_slicer_samples.csv", delimiter=",", comments="#")
    return table[:, 0], table[:, 1].astype(int)


def test_eye_height_known():
    samples, bits = slicer_case()
    assert eye_height(samples, bits) == pytest.approx(0.19, abs=1e-12)


def test_eye_height_sign_swap_closes():
    samples, bits = slicer_case()
    assert eye_height(samples, 1 - bits) == pytest.approx(-0.27, abs=1e-12)
    assert eye_height(-samples, bits) == pytest.approx(-0.27, abs=1e-12)


@pytest.mark.parametrize("samples, bits", [
    ([], []),
    ([0.1, 0.2], [1, 1]),
    ([-0.1, -0.2], [0, 0]),
    ([0.1, -0.1], [1]),
    ([0.1, np.nan], [1, 0]),
    ([0.1, -0.1], [1, 2]),
])
def test_eye_height_garbled_raises(samples, bits):
    with pytest.raises(ValueError):
        eye_height(samples, bits)


def test_worst_eye_both_orders():
    assert worst_eye({"d_e": 0.081, "d_o": 0.052}) == ("d_o", 0.052)
    assert worst_eye({"d_e": 0.052, "d_o": 0.081}) == ("d_e", 0.052)
    assert worst_eye({"d_e": 0.02, "d_o": -0.01}) == ("d_o", -0.01)


def test_worst_eye_garbled_raises():
    with pytest.raises(ValueError):
        worst_eye({})
    with pytest.raises(ValueError):
        worst_eye({"d_e": 0.05, "d_o": float("nan")})


# EYE WIDTH

OFFSETS = np.linspace(-0.5, 0.5, 17)
BITS = np.array([1, 0, 1, 1, 0, 0])


def triangular_eye(centre, half_width=0.3, peak=0.05, offsets=OFFSETS):
    spread = np.array([0.0, 0.02, 0.01, 0.03, 0.0, 0.015])
    sets = []
    for phase in offsets:
        level = peak * (1 - abs(phase - centre) / half_width)
        sets.append(np.where(BITS == 1, level + spread, -level - spread))
    return sets


def test_eye_width_known():
    assert eye_width(OFFSETS, triangular_eye(0.0), BITS) == pytest.approx(0.6, abs=1e-9)
    assert eye_edges(OFFSETS, triangular_eye(0.0), BITS) == pytest.approx((-0.3, 0.3), abs=1e-9)


@pytest.mark.parametrize("centre", [0.1, -0.1])
def test_eye_edges_both_orders(centre):
    left, right = eye_edges(OFFSETS, triangular_eye(centre), BITS)
    assert left == pytest.approx(centre - 0.3, abs=1e-9)
    assert right == pytest.approx(centre + 0.3, abs=1e-9)
    assert eye_width(OFFSETS, triangular_eye(centre), BITS) == pytest.approx(0.6, abs=1e-9)


def test_eye_width_threshold():
    # height peaks at 0.1 V, so a 0.05 V threshold halves the width
    assert eye_width(OFFSETS, triangular_eye(0.0), BITS, threshold=0.05) == pytest.approx(0.3, abs=1e-9)


def test_eye_width_closed_is_zero():
    assert eye_width(OFFSETS, triangular_eye(0.0, peak=-0.01), BITS) == 0.0
    assert eye_width(OFFSETS, triangular_eye(0.4), BITS) == 0.0


def test_eye_width_garbled_raises():
    sets = triangular_eye(0.0)
    with pytest.raises(ValueError):
        eye_width(OFFSETS[::-1], sets, BITS)
    with pytest.raises(ValueError):
        eye_width(OFFSETS + 0.6, sets, BITS)
    with pytest.raises(ValueError):
        eye_width(OFFSETS, sets[:-1], BITS)
    with pytest.raises(ValueError):
        eye_width(OFFSETS, sets, BITS[:-1])
    with pytest.raises(ValueError):
        eye_width(OFFSETS, triangular_eye(0.0, half_width=0.7), BITS)


# WAVEFORMS

def test_sample_waveform_known():
    t = [0.0, 1e-9, 2e-9, 2e-9, 3e-9]
    v = [0.0, 0.1, -0.1, -0.1, 0.3]
    assert sample_waveform(t, v, [0.5e-9, 1.25e-9, 2.5e-9, 3e-9]) == pytest.approx([0.05, 0.05, 0.1, 0.3])


@pytest.mark.parametrize("t, v, instants", [
    ([0.0, 1e-9], [0.0, 1.0], [1.1e-9]),
    ([0.0, 1e-9], [0.0, 1.0], [-1e-12]),
    ([1e-9, 0.0], [0.0, 1.0], [0.5e-9]),
    ([0.0, 1e-9], [0.0], [0.5e-9]),
    ([0.0, 1e-9], [0.0, np.nan], [0.5e-9]),
])
def test_sample_waveform_garbled_raises(t, v, instants):
    with pytest.raises(ValueError):
        sample_waveform(t, v, instants)


# EYE PLOT

UI = 625e-12


def synthetic_lane(count=64):
    bits = prbs7(count)
    times, values = nrz_points(bits, -0.1, 0.1, UI, 60e-12)
    t = np.arange(0, times[-1], 5e-12)
    return bits, t, np.interp(t, times, values)


def test_fold_eye_centre_holds_bits():
    bits, t, v = synthetic_lane()
    offsets, traces = fold_eye(t, v, UI, 0.5 * UI)
    centre = traces[:, len(offsets) // 2]
    assert offsets[len(offsets) // 2] == 0.0
    assert np.allclose(centre, np.where(bits[2:-1:2] == 1, 0.1, -0.1))


def test_plot_eye_writes_png(tmp_path):
    _, t, v = synthetic_lane()
    path = tmp_path / "eye.png"
    assert plot_eye(t, v, UI, 0.5 * UI, path, "synthetic eye") == 31
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 600
    assert int.from_bytes(header[20:24], "big") == 350


def test_plot_eye_garbled_raises(tmp_path):
    _, t, v = synthetic_lane(4)
    with pytest.raises(ValueError):
        plot_eye(t[::-1], v, UI, 0.5 * UI, tmp_path / "eye.png", "reversed")
    with pytest.raises(ValueError):
        plot_eye(t, v, UI, 0.5 * UI, tmp_path / "eye.png", "too short", fold_ui=3)
    with pytest.raises(ValueError):
        plot_eye(t[:50], v[:50], UI, 0.5 * UI, tmp_path / "eye.png", "too short")


# BIT SLOTS

def test_bit_slot_half_way_goes_to_later_slot():
    from filpass.measure import bit_slot
    ui = 625e-12
    assert bit_slot(np.array([0.5, 1.5, 2.5, 3.49, 3.51]) * ui, ui).tolist() == [1, 2, 3, 3, 4]


def test_labels_of_half_way_instants_differ():
    from filpass.measure import labelled
    ui = 625e-12
    bits = np.array([0, 1, 0, 1, 1, 0], dtype=np.uint8)
    keep, labels = labelled(np.array([1.5, 2.5, 3.5]) * ui, bits, 0, ui, warmup=0)
    assert keep.all() and labels.tolist() == [0, 1, 1]


def test_bit_slot_garbled_ui_raises():
    from filpass.measure import bit_slot
    with pytest.raises(ValueError):
        bit_slot([1e-9], 0.0)


# LATENCY AND ERROR BITS

def test_word_latency_known():
    from filpass.measure import word_latency
    ui, t0 = 625e-12, 1e-9
    edges = t0 + (10 + 8 * np.arange(6)) * ui
    assert word_latency(edges, 3, t0, ui) == pytest.approx(13.0)
    assert word_latency(edges, 0, t0, ui) == pytest.approx(10.0)


def test_word_latency_garbled_raises():
    from filpass.measure import word_latency
    with pytest.raises(ValueError):
        word_latency([], 0, 0.0, 625e-12)
    with pytest.raises(ValueError):
        word_latency([1e-9, np.nan], 0, 0.0, 625e-12)
    with pytest.raises(ValueError):
        word_latency([1e-9], 20, 0.0, 625e-12)


def test_error_bits_known():
    from filpass.measure import compare_error_bits
    levels = np.array([0.30, 0.10, 0.205, 0.26, np.nan, 0.12])
    bits = np.array([1, 0, 0, 1, 1, 1])
    assert compare_error_bits(levels, bits, 0.2, 0.01) == (1, 4)


def test_error_bits_sign_swap_caught():
    from filpass.measure import compare_error_bits
    levels = np.array([0.30, 0.10, 0.26, 0.05])
    assert compare_error_bits(levels, np.array([0, 1, 0, 1]), 0.2, 0.01) == (4, 4)
    assert compare_error_bits(levels, np.array([1, -1, 1, 0]), 0.2, 0.01) == (1, 4)


def test_error_bits_garbled_raises():
    from filpass.measure import compare_error_bits
    with pytest.raises(ValueError):
        compare_error_bits([0.1, 0.2], [1], 0.0, 0.01)
    with pytest.raises(ValueError):
        compare_error_bits([0.1], [2], 0.0, 0.01)

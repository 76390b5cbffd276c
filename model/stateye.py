import math

import numpy as np
from scipy.special import erfc

from model import pulse
from model.eye import lane_codes

BER = 1e-12
JITTER_PS_RMS = 2.0     # assumed random jitter of the sampling instant
JITTER_POINTS = 7
BIN_V = 50e-6
SPAN_SIGMA = 9.0


def assumptions(corner, noise_mv=None, jitter_ps_rms=None):
    """Noise (mV rms at the slicer input) and jitter (ps rms) that the statistical eye assumes."""
    noise = corner.total_noise_mv() if noise_mv is None else float(noise_mv)
    jitter = JITTER_PS_RMS if jitter_ps_rms is None else float(jitter_ps_rms)
    if not (math.isfinite(noise) and noise >= 0 and math.isfinite(jitter) and jitter >= 0):
        raise ValueError(f"noise {noise} mV and jitter {jitter} ps must be finite and not negative")
    return noise, jitter


def isi_terms(corner, codes, offset_s):
    """Cursor, the first three postcursors, the DFE tap weights and every other ISI term at one instant (V)."""
    q, first = pulse.samples(corner, codes["gm"], min(max(codes["ap"], 0), 31), offset_s)
    index = int(np.argmax(q))
    taps = np.array([codes[name] * lsb * 1e-3 for name, lsb in zip(("tap1", "tap2", "tap3"), corner.tap_lsb_mv)])
    post = np.zeros(3)
    span = q[index + 1:index + 4]
    post[:span.size] = span
    rest = np.concatenate([q[:index], q[index + 4:]])
    return float(q[index]), post, taps, rest


def _shift_add(pdf, shift_bins):
    """Half the density moved up by shift_bins and half moved down, with linear sharing between bins."""
    out = np.zeros_like(pdf)
    for sign in (1, -1):
        x = sign * shift_bins
        whole = int(np.floor(x))
        part = x - whole
        for offset, weight in ((whole, 1 - part), (whole + 1, part)):
            if weight == 0:
                continue
            if offset >= 0:
                out[offset:] += 0.5 * weight * pdf[:pdf.size - offset]
            else:
                out[:offset] += 0.5 * weight * pdf[-offset:]
    return out


def _deposit(target, index, weight):
    whole = np.floor(index).astype(int)
    part = index - whole
    np.add.at(target, whole, weight * (1 - part))
    np.add.at(target, whole + 1, weight * part)


PATTERNS = [np.array(bits) for bits in np.array(np.meshgrid([-1, 1], [-1, 1], [-1, 1])).T.reshape(-1, 3)]


def slicer_tails(corner, codes, offset_s, offset_v, noise_v, jitter_s, ber):
    """Levels (V) that the ones stay above and the zeros stay below with probability 1 - ber each.

    Decisions are taken as correct, so the DFE subtracts its taps for the sent bits. The summer limit acts
    on the signal before the taps, which are currents into its output."""
    instants = [(0.0, 1.0)]
    if jitter_s > 0:
        nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_POINTS)
        instants = list(zip(nodes * jitter_s, weights / weights.sum()))
    terms = [(weight, *isi_terms(corner, codes, offset_s + delta)) for delta, weight in instants]
    span = max(abs(cursor) + np.abs(post).sum() + np.abs(taps).sum() + np.abs(rest).sum() + rest.size * BIN_V
               for _, cursor, post, taps, rest in terms)
    span += SPAN_SIGMA * noise_v + abs(offset_v) + 20 * BIN_V
    bins = int(np.ceil(span / BIN_V))
    levels = np.arange(-bins, bins + 1) * BIN_V
    ones = np.zeros(levels.size)
    zeros = np.zeros(levels.size)
    for weight, cursor, post, taps, rest in terms:
        reach = int(np.ceil((np.abs(rest).sum() + rest.size * BIN_V) / BIN_V)) + 2
        pdf = np.zeros(2 * reach + 1)
        pdf[reach] = 1.0
        for h in rest:
            if h != 0:
                pdf = _shift_add(pdf, abs(h) / BIN_V)
        keep = pdf > 0
        spread = (np.arange(pdf.size)[keep] - reach) * BIN_V
        mass = pdf[keep] * weight / len(PATTERNS)
        for sign, target in ((1, ones), (-1, zeros)):
            for bits in PATTERNS:
                linear = sign * cursor + float(post @ bits) + spread
                out = corner.compress(linear) - float(taps @ bits) + offset_v
                _deposit(target, (out - levels[0]) / BIN_V, mass)
    if noise_v > 0:
        reach = int(np.ceil(SPAN_SIGMA * noise_v / BIN_V))
        edges = (np.arange(-reach, reach + 2) - 0.5) * BIN_V
        kernel = np.diff(-0.5 * erfc(edges / (noise_v * math.sqrt(2))))
        ones = np.convolve(ones, kernel, mode="same")
        zeros = np.convolve(zeros, kernel, mode="same")
    below = np.cumsum(ones)
    above = np.cumsum(zeros[::-1])[::-1]
    top = levels[np.flatnonzero(below > ber)[0]]
    bottom = levels[np.flatnonzero(above > ber)[-1]]
    return float(top), float(bottom)


def slicer_margins(corner, codes, ber=BER, noise_mv=None, jitter_ps_rms=None, offset_s=None):
    """Margin (mV) of the even and odd data slicers: twice the smaller distance of the ones' and zeros'
    levels at ber from the slicer threshold, so an eye centred on the threshold reads its height."""
    codes = lane_codes(codes)
    noise, jitter = assumptions(corner, noise_mv, jitter_ps_rms)
    if offset_s is None:
        offset_s = pulse.instant(corner, codes["phase"])
    margins = []
    for slicer, name in enumerate(("ofse", "ofso")):
        offset_v = corner.offset_mv(codes[name]) * 1e-3
        top, bottom = slicer_tails(corner, codes, offset_s + slicer * corner.ui, offset_v, noise * 1e-3,
                                   jitter * 1e-12, ber)
        margins.append(2e3 * min(top, -bottom))
    return tuple(margins)


def margin(corner, codes, ber=BER, noise_mv=None, jitter_ps_rms=None, offset_s=None):
    """Vertical margin (mV) of the worse data slicer at ber with the DFE, under the stated noise and jitter."""
    return min(slicer_margins(corner, codes, ber, noise_mv, jitter_ps_rms, offset_s))


def scan(corner, codes, phases=range(64), ber=BER, noise_mv=None, jitter_ps_rms=None):
    """Margin (mV) against the bench phase code, as (phase, margin) pairs."""
    codes = lane_codes(codes)
    return [(int(phase), margin(corner, {**codes, "phase": int(phase)}, ber, noise_mv, jitter_ps_rms))
            for phase in phases]

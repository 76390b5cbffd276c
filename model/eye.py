import numpy as np

from filpass import measure
from model import pulse
from model.bitwise import DEFAULTS, check_codes

WARMUP_BITS = 40
TAIL_UI = 40


def lane_codes(codes):
    """The model's codes from a lane code dict, which may also hold phase_ps and clock_delay_ps."""
    picked = {name: int(codes[name]) for name in DEFAULTS if name in codes}
    check_codes(picked)
    return {**DEFAULTS, **picked}


def slicer_samples(corner, bits, codes, instants):
    """Slicer inputs (V) at time-ordered instants (s) and which slicer took each (0 even, 1 odd).

    The driver idles at zero before its first bit and holds its last bit to the end, as the bench driver
    does. The DFE acts on the model's own decisions."""
    codes = lane_codes(codes)
    bits = measure.as_bits(bits, "bits")
    ui = corner.ui
    t0 = corner.driver["t0_s"]
    instants = np.asarray(instants, dtype=float)
    time, response = pulse.pulse(corner, codes["gm"], codes["ap"])
    count = max(bits.size, int(np.ceil((instants.max() - t0) / ui)) + 1)
    symbols = np.full(count, 2.0 * bits[-1] - 1.0)
    symbols[:bits.size] = 2.0 * bits - 1.0
    lag = instants[:, None] - t0 - np.arange(count)[None, :] * ui
    inside = (lag >= 0) & (lag <= time[-1])
    values = np.where(inside, np.interp(np.clip(lag, 0, time[-1]), time, response), 0.0)
    signal = corner.compress(values @ symbols)
    if codes["short"] or codes["short_ap"]:
        signal[:] = 0.0

    taps = np.array([codes["tap1"] * corner.tap_lsb_mv[0], codes["tap2"] * corner.tap_lsb_mv[1],
                     codes["tap3"] * corner.tap_lsb_mv[2]]) * 1e-3
    offsets = np.array([corner.offset_mv(codes["ofse"]), corner.offset_mv(codes["ofso"])]) * 1e-3
    order = np.argsort(instants, kind="stable")
    slicer = np.zeros(instants.size, dtype=int)
    out = np.empty(instants.size)
    decisions = []
    parity = 0
    for index in order:
        slicer[index] = parity
        value = signal[index] + offsets[parity]
        for k, tap in enumerate(taps, 1):
            if len(decisions) >= k:
                value -= tap * decisions[-k]
        out[index] = value
        decisions.append(1.0 if value > 0 else -1.0)
        parity ^= 1
    return out, slicer


def model_eye(corner, bits, codes, first_sample_s, stop_s=None):
    """Eye heights (mV) of the even and odd slicers over exactly the given bits, codes and first even
    instant, without noise, labelled as the lane bench labels the transistor eye."""
    ui = corner.ui
    bits = measure.as_bits(bits, "bits")
    if stop_s is None:
        stop_s = bits.size * ui + TAIL_UI * ui
    even, odd = measure.slicer_instants(first_sample_s, stop_s, 2 * ui, ui)
    instants = np.concatenate([even, odd])
    values, _ = slicer_samples(corner, bits, codes, instants)
    heights = []
    for part, where in ((values[:even.size], even), (values[even.size:], odd)):
        delay = measure.data_delay(where, part, bits, ui, WARMUP_BITS)
        keep, labels = measure.labelled(where, bits, delay, ui, WARMUP_BITS)
        heights.append(1e3 * measure.eye_height(part[keep], labels))
    return tuple(heights)


def phase_code(phase_ps):
    """Bench phase code whose clock crossing falls on phase_ps, modulo one clock period."""
    offset = (phase_ps * 1e-12 - pulse.PHASE_BASE) % pulse.CLOCK_PERIOD
    return int(round(offset / pulse.PHASE_STEP)) % 64

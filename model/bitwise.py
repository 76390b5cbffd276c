import math

import numpy as np

from model import pulse

CODE_RANGES = {"t": 32, "ap": 32, "gm": 8, "tap1": 64, "tap2": 64, "tap3": 64, "dlev": 64, "ofse": 64, "ofso": 64,
               "short": 2, "short_ap": 2, "phase": 64}
DEFAULTS = {"t": 16, "ap": 16, "gm": 4, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 0, "ofse": 32, "ofso": 32,
            "short": 0, "short_ap": 0, "phase": 0}
PATTERNS = {"prbs15": (15, 14), "prbs7": (7, 6)}
WORD = 8
BUFFER = 1 << 15


def prbs_symbols(order, tap, count, state):
    """count symbols (+1/-1) of the PRBS x^order + x^tap + 1 and the register after them."""
    mask = (1 << order) - 1
    out = np.empty(count)
    for k in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        out[k] = 2.0 * bit - 1.0
    return out, state


def check_codes(codes):
    for name, value in codes.items():
        if name not in CODE_RANGES:
            raise ValueError(f"unknown code {name}")
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < CODE_RANGES[name]:
            raise ValueError(f"code {name}={value!r} outside 0..{CODE_RANGES[name] - 1}")


class LaneModel:
    """The lane bit by bit: pulse samples of the corner, the DFE on its own decisions, offset and noise."""

    def __init__(self, corner, seed=1, noise=True, pattern="prbs15", comparator_stuck=None, ap_shift=0,
                 precursor_mv=0.0):
        if pattern is not None and pattern not in PATTERNS:
            raise ValueError(f"pattern {pattern!r} is not one of {sorted(PATTERNS)} or None")
        if comparator_stuck not in (None, 0, 1):
            raise ValueError("comparator_stuck must be None, 0 or 1")
        self.corner = corner
        self.noise = bool(noise)
        self.pattern = pattern
        self.comparator_stuck = comparator_stuck
        self.ap_shift = int(ap_shift)
        self.precursor = float(precursor_mv) * 1e-3
        self.codes = dict(DEFAULTS)
        self.random = np.random.default_rng(seed)
        self.state = (1 << PATTERNS[pattern][0]) - 1 if pattern else 0
        self.symbols = np.zeros(BUFFER)
        self.decisions = np.zeros(BUFFER)
        self.filled = 0                # symbols generated, by buffer position
        self.inputs_mv = np.zeros(WORD)  # slicer inputs of the last word
        self.sample = 64               # buffer position of the next sample
        self.samples_cache = {}
        self._update()

    # CODES
    def set_codes(self, **codes):
        check_codes(codes)
        self.codes.update({name: int(value) for name, value in codes.items()})
        self._update()

    def _update(self):
        codes = self.codes
        corner = self.corner
        code = min(max(codes["ap"] - self.ap_shift, 0), 31)
        key = (codes["gm"], code, codes["phase"])
        if key not in self.samples_cache:
            q, first = pulse.samples(corner, codes["gm"], code, pulse.instant(corner, codes["phase"]))
            self.samples_cache[key] = (q[::-1].copy(), first, first + q.size - 1)
        self.reversed, self.first, self.last = self.samples_cache[key]
        self.cursor = self.last - int(np.argmax(self.reversed))
        self.signal = not (codes["short"] or codes["short_ap"]) and self.pattern is not None
        allpass = 0.0
        if not codes["short"]:
            gain = abs(corner.allpass[(codes["gm"], code)][0]) * corner.summer_gain
            allpass = corner.ap_offset_mv * gain
        self.offset = (np.array([corner.offset_mv(codes["ofse"]), corner.offset_mv(codes["ofso"])]) + allpass) * 1e-3
        self.taps = np.array([codes["tap1"] * corner.tap_lsb_mv[0], codes["tap2"] * corner.tap_lsb_mv[1],
                              codes["tap3"] * corner.tap_lsb_mv[2]]) * 1e-3
        self.level = corner.dlev_mv(codes["dlev"]) * 1e-3
        self.limit = corner.summer_limit_mv * 1e-3
        self.ap_limit = corner.ap_limit_mv * 1e-3 * corner.summer_gain
        self.sigma = corner.total_noise_mv() * 1e-3 if self.noise else 0.0

    # SYMBOLS
    def _symbols_up_to(self, position):
        if position < self.filled:
            return
        count = min(max(position + 1 - self.filled, 4096), BUFFER - self.filled)
        if self.pattern is None:
            chunk = np.zeros(count)
        else:
            order, tap = PATTERNS[self.pattern]
            chunk, self.state = prbs_symbols(order, tap, count, self.state)
        self.symbols[self.filled:self.filled + count] = chunk
        self.filled += count

    def _rebase(self):
        keep = max(256, self.last + 16)
        shift = self.sample - keep
        self.symbols[:self.filled - shift] = self.symbols[shift:self.filled]
        self.decisions[:keep] = self.decisions[shift:self.sample]
        self.filled -= shift
        self.sample -= shift

    # LANE
    def next_word(self):
        if self.sample + WORD - self.first + 4096 >= BUFFER:
            self._rebase()
        self._symbols_up_to(self.sample + WORD - 1 - min(self.first, self.cursor - 2))
        noise = self.random.standard_normal(WORD) * self.sigma if self.sigma else np.zeros(WORD)
        word = 0
        errors = 0
        for k in range(WORD):
            s = self.sample + k
            value = 0.0
            if self.signal:
                low = s - self.last
                value = float(np.dot(self.reversed, self.symbols[low:s - self.first + 1])) if low >= 0 else 0.0
                if self.ap_limit:
                    value = self.ap_limit * math.tanh(value / self.ap_limit)
                if self.limit:
                    value = self.limit * math.tanh(value / self.limit)
                # a channel with more precursor, after the summer limit so that it adds exactly
                value += self.precursor * self.symbols[s - self.cursor + 2]
            value -= float(np.dot(self.taps, self.decisions[s - 3:s][::-1]))
            value += self.offset[k & 1] + noise[k]
            self.inputs_mv[k] = value * 1e3
            decision = value > 0
            self.decisions[s] = 1.0 if decision else -1.0
            word |= int(decision) << k
            if k < 2 and value > self.level:
                errors |= 1 << k
        self.sample += WORD
        return word, errors

    def comparator(self, rext_ohm):
        if self.comparator_stuck is not None:
            return int(self.comparator_stuck)
        return int(self.corner.term_ohm[self.codes["t"]] > rext_ohm / 10)

"""Pulse figures of the lane model at given codes, to judge where the loops came to rest."""

import numpy as np

from model import pulse

PHASES = 64


def cursor_taps(corner, band, code, phase, span=(-2, 3)):
    """h(k) in mV around the largest pulse sample at one phase code, k from span[0] to span[1]."""
    q, _ = pulse.samples(corner, band, code, pulse.instant(corner, phase))
    peak = int(np.argmax(q))
    taps = {}
    for k in range(span[0], span[1] + 1):
        index = peak + k
        taps[k] = float(q[index]) * 1e3 if 0 <= index < q.size else 0.0
    return taps


def precursor_nulls(corner, band, code):
    """Phase codes (fractional) where h(-1) crosses zero upward, the rest points of the phase loop.

    h(-1) also changes sign where the largest sample moves to the next UI, but downward; that
    point repels the loop and is not listed."""
    first = [cursor_taps(corner, band, code, phase, (-1, 0))[-1] for phase in range(PHASES)]
    nulls = []
    for phase in range(PHASES):
        low, high = first[phase], first[(phase + 1) % PHASES]
        if low <= 0.0 < high:
            nulls.append(phase + low / (low - high))
    return nulls


def null_distance(corner, band, code, phase):
    """Circular distance in phase codes from phase to the nearest h(-1) null."""
    nulls = precursor_nulls(corner, band, code)
    if not nulls:
        raise ValueError(f"no h(-1) null at band {band} code {code}")
    return min(min(abs(phase - null) % PHASES, PHASES - abs(phase - null) % PHASES) for null in nulls)


def effective_taps(corner, band, code, phase, pattern="prbs15", precursor_mv=0.0, symbols=32768):
    """h(k) in mV as the sign-sign loops see them: noise-free slicer inputs through the allpass and summer limits,
    least-squares fitted on a(n+2)..a(n-3) over the samples whose cursor symbol is +1 (the error
    samples on ones), then h0..h3 moved to the sign-sign rest point. Keys -2..3, with h0 the level that dLev
    should reach."""
    from model import bitwise
    q, _ = pulse.samples(corner, band, code, pulse.instant(corner, phase))
    peak = int(np.argmax(q))
    order, tap = bitwise.PATTERNS[pattern]
    a, _ = bitwise.prbs_symbols(order, tap, symbols, (1 << order) - 1)
    index = np.arange(q.size + 2, symbols - 2)
    y = np.array([np.dot(q, a[n - np.arange(q.size)]) for n in index])
    y = corner.compress(y) * 1e3 + precursor_mv * a[index - peak + 2]
    ones = a[index - peak] > 0
    keys = [-2, -1, 1, 2, 3]
    columns = [a[index[ones] - peak - k] for k in keys] + [np.ones(int(ones.sum()))]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), y[ones], rcond=None)
    taps = {k: float(value) for k, value in zip(keys, fit)}
    taps[0] = float(fit[-1])

    # SIGN-SIGN REST POINT
    # Through the limits the levels are skewed, and sign-sign loops settle where the conditional medians
    # of the residual agree, not where the least-squares fit puts them, so dLev and the taps move there.
    symbols = {k: a[index[ones] - peak - k] for k in keys}
    levels = y[ones] - taps[-2] * symbols[-2] - taps[-1] * symbols[-1]
    for _ in range(60):
        residual = levels - taps[0] - sum(taps[k] * symbols[k] for k in (1, 2, 3))
        taps[0] += float(np.median(residual))
        for k in (1, 2, 3):
            residual = levels - taps[0] - sum(taps[j] * symbols[j] for j in (1, 2, 3))
            taps[k] += float(np.median(residual[symbols[k] > 0]) - np.median(residual[symbols[k] < 0])) / 2
    return taps

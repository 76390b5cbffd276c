import numpy as np

MIN_COMPARED = 32
WORD_BITS = 8


# BIT STREAMS

def as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D bit sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name}: bits must be 0 or 1")
    return bits.astype(np.uint8)


def flatten_words(words):
    """Demux words to a bit stream, word[0] the oldest bit.

    A word is either an integer whose bit k is word[k] or a sequence of eight bits word[0]..word[7].
    """
    bits = []
    for word in words:
        if isinstance(word, (int, np.integer)) and not isinstance(word, bool):
            if not 0 <= word < 2**WORD_BITS:
                raise ValueError(f"word {word!r} does not fit in {WORD_BITS} bits")
            bits.extend((int(word) >> k) & 1 for k in range(WORD_BITS))
        else:
            word_bits = as_bits(word, "word")
            if word_bits.size != WORD_BITS:
                raise ValueError(f"word {word!r} does not hold {WORD_BITS} bits")
            bits.extend(word_bits.tolist())
    return as_bits(bits, "words")


def compare_bits(sent, received, warmup=40, max_latency=200, words=False, latency=None):
    """Errors, compared bits and latency of a received stream against the sent one.

    Received bit k is sent bit k - L. Only sent bits from index warmup on that also exist in the
    received stream are compared. L is searched over 0..max_latency, the smallest winning a tie,
    or fixed by latency.
    """
    sent = as_bits(sent, "sent")
    received = flatten_words(received) if words else as_bits(received, "received")
    if warmup < 0 or max_latency < 0:
        raise ValueError("warmup and max_latency must not be negative")

    # Latency search
    # Every candidate is scored on the same received bits, the last ones that every candidate
    # can compare. A PRBS7 alias 127 bits later would otherwise score on fewer received bits
    # and could hide errors that the true latency sees.
    if latency is None:
        last = min(sent.size, received.size)
        longest = min(max_latency, last - warmup - MIN_COMPARED)
        if longest < 0:
            raise ValueError(f"fewer than {MIN_COMPARED} bits to compare after {warmup} warm-up bits")
        first = warmup + longest
        scores = [np.count_nonzero(received[first:last] != sent[first - shift:last - shift])
                  for shift in range(longest + 1)]
        latency = int(np.argmin(scores))
    elif latency < 0:
        raise ValueError(f"latency must not be negative, got {latency}")

    # Count over the whole overlap
    compared = max(0, min(sent.size, received.size - latency) - warmup)
    if compared < MIN_COMPARED:
        raise ValueError(f"only {compared} bits to compare at latency {latency}, need {MIN_COMPARED}")
    start = warmup + latency
    errors = np.count_nonzero(received[start:start + compared] != sent[warmup:warmup + compared])
    return int(errors), compared, int(latency)


# EYE

def eye_height(samples, decisions):
    """Lowest sample of a one less the highest sample of a zero, negative for a closed eye."""
    samples = np.asarray(samples, dtype=float)
    decisions = as_bits(decisions, "decisions")
    if samples.shape != decisions.shape:
        raise ValueError(f"samples {samples.shape} and decisions {decisions.shape} differ in shape")
    if not np.isfinite(samples).all():
        raise ValueError("samples contain NaN or infinity")
    ones = samples[decisions == 1]
    zeros = samples[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("eye height needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worst_eye(heights):
    """Slicer name and height of the smallest eye in a dict of slicer -> height."""
    if not heights:
        raise ValueError("no eye heights given")
    for name, height in heights.items():
        if not np.isfinite(height):
            raise ValueError(f"eye height of {name} is {height}")
    name = min(heights, key=heights.get)
    return name, float(heights[name])


def eye_edges(phase_offsets_ui, samples_by_phase, decisions, threshold=0.0):
    """Left and right phase offsets (UI) where the eye height falls to threshold, around offset 0."""
    offsets = np.asarray(phase_offsets_ui, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3:
        raise ValueError("need at least three phase offsets")
    if not np.isfinite(offsets).all() or not (np.diff(offsets) > 0).all():
        raise ValueError("phase offsets must be finite and strictly increasing")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("phase offsets must span both sides of 0")
    if len(samples_by_phase) != offsets.size:
        raise ValueError(f"{len(samples_by_phase)} sample sets for {offsets.size} phase offsets")
    margin = np.array([eye_height(samples, decisions) for samples in samples_by_phase]) - threshold

    centre = np.interp(0.0, offsets, margin)
    if centre <= 0:
        return 0.0, 0.0

    def edge(indices):
        x0, y0 = 0.0, centre
        for i in indices:
            x1, y1 = offsets[i], margin[i]
            if y1 <= 0:
                return x0 + (x1 - x0) * y0 / (y0 - y1)
            x0, y0 = x1, y1
        raise ValueError("eye still open at the end of the phase sweep, widen the sweep")

    right = np.flatnonzero(offsets > 0)
    left = np.flatnonzero(offsets < 0)[::-1]
    return float(edge(left)), float(edge(right))


def eye_width(phase_offsets_ui, samples_by_phase, decisions, threshold=0.0):
    """Eye width in UI: the span around offset 0 over which the eye height stays above threshold."""
    left, right = eye_edges(phase_offsets_ui, samples_by_phase, decisions, threshold)
    return right - left


# WAVEFORMS

def sample_waveform(t, v, instants):
    """Waveform v(t) at the given instants, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise ValueError("time and value arrays must be 1-D, equal in length, at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all() and np.isfinite(instants).all()):
        raise ValueError("waveform or instants contain NaN or infinity")
    if (np.diff(t) < 0).any():
        raise ValueError("time must not decrease")
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError(f"sampling instants {instants.min():g}..{instants.max():g} s "
                         f"outside the waveform {t[0]:g}..{t[-1]:g} s")
    return np.interp(instants, t, v)


# SLICER SAMPLES

def slicer_instants(first, stop, period, ui):
    """Sampling instants of the even and odd slicers of a half-rate lane, up to one UI before stop."""
    if not (period > 0 and ui > 0) or abs(period - 2 * ui) > 1e-15 or not stop > first:
        raise ValueError("need period = 2 ui > 0 and stop after the first instant")
    even = np.arange(first, stop - ui, period)
    odd = even + ui
    return even, odd[odd < stop - ui]


def bit_slot(instants, ui):
    """Index of the UI slot nearest each instant, with a half-way instant always taken to the later slot.

    numpy's round takes half-way values to the even neighbour, which would give two instants exactly half a
    UI apart the same slot.
    """
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    return np.floor(np.asarray(instants, dtype=float) / ui + 0.5).astype(int)


def data_delay(instants, samples, bits, ui, warmup=40, longest=120):
    """Bit delay D, in UI, such that the sample at instant t belongs to sent bit bit_slot(t) - D.

    D is the one that best correlates the samples with the sent symbols.
    """
    symbols = 2 * as_bits(bits, "bits").astype(int) - 1
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.shape != samples.shape:
        raise ValueError("instants and samples differ in length")
    best = None
    for delay in range(longest + 1):
        index = bit_slot(instants, ui) - delay
        keep = (index >= warmup) & (index < symbols.size)
        if keep.sum() < MIN_COMPARED:
            continue
        score = float(np.dot(samples[keep], symbols[index[keep]])) / keep.sum()
        if best is None or score > best[0]:
            best = (score, delay)
    if best is None:
        raise ValueError(f"fewer than {MIN_COMPARED} samples to find the data delay")
    return best[1]


def labelled(instants, bits, delay, ui, warmup=40):
    """Mask of the instants that belong to a sent bit past warm-up, and those bits."""
    bits = as_bits(bits, "bits")
    index = bit_slot(instants, ui) - delay
    keep = (index >= warmup) & (index < bits.size)
    return keep, bits[index[keep]]


def interleave(even, odd, read_even, read_odd):
    """Decisions of both slicers in time order; read_even and read_odd give the bit at an instant."""
    tagged = sorted([(instant, 0) for instant in even] + [(instant, 1) for instant in odd])
    return np.array([read_odd(instant) if phase else read_even(instant) for instant, phase in tagged],
                    dtype=np.uint8)


# LATENCY AND ERROR BITS

def word_latency(edges, shift, t0, ui, word_bits=WORD_BITS):
    """Latency in UI from the start of a driver bit to the word clock edge that presents it in bit 0 of a word.

    Word j is presented at edges[j] and its bit 0 is received bit j * word_bits, which is sent bit
    j * word_bits - shift, driven from t0 + (j * word_bits - shift) * ui. The median over the words whose
    bit 0 was sent is returned.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.isfinite(edges).all():
        raise ValueError("need a finite, non-empty 1-D array of word clock edges")
    if shift < 0 or not ui > 0:
        raise ValueError("shift must not be negative and ui must be positive")
    sent = np.arange(edges.size) * word_bits - shift
    keep = sent >= 0
    if not keep.any():
        raise ValueError("no word holds a sent bit in its bit 0")
    return float(np.median((edges[keep] - (t0 + sent[keep] * ui)) / ui))


def compare_error_bits(levels, error_bits, threshold, guard):
    """Mismatches and compared count of error decisions against the slicer input that they judged.

    An error bit must be 1 where the level is above threshold + guard and 0 below threshold - guard. Levels
    within the guard band, NaN levels (no sample) and unsettled bits (-1) are not compared, except that an
    unsettled bit outside the guard band counts as a mismatch.
    """
    levels = np.asarray(levels, dtype=float)
    error_bits = np.asarray(error_bits)
    if levels.shape != error_bits.shape or levels.ndim != 1:
        raise ValueError("levels and error bits must be 1-D arrays of one length")
    if not np.isin(error_bits, (-1, 0, 1)).all():
        raise ValueError("error bits must be 0, 1 or -1 (unsettled)")
    if not guard >= 0 or not np.isfinite(threshold):
        raise ValueError("guard must not be negative and the threshold must be finite")
    judged = np.isfinite(levels) & (np.abs(levels - threshold) > guard)
    expected = (levels > threshold).astype(int)
    mismatches = int(np.count_nonzero(judged & (error_bits != expected)))
    return mismatches, int(np.count_nonzero(judged))

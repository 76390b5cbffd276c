import numpy as np

STEP = 2.5e-12
POINTS = 16384
TAPER = (8e9, 10e9)
TAIL = 30e-9
PHASE_BASE = 1.25e-9
CLOCK_PERIOD = 1.25e-9
PHASE_STEP = CLOCK_PERIOD / 64


def unwrap(f, h):
    """Phase of h unwrapped along f by extrapolating the last group delay, for grids too coarse for np.unwrap."""
    raw = np.angle(h)
    phase = np.empty_like(raw)
    phase[0] = raw[0]
    for i in range(1, raw.size):
        slope = 0.0 if i < 2 else (phase[i - 1] - phase[i - 2]) / (f[i - 1] - f[i - 2])
        guess = phase[i - 1] + slope * (f[i] - f[i - 1])
        phase[i] = raw[i] + 2 * np.pi * np.round((guess - raw[i]) / (2 * np.pi))
    return phase


def resample(f, h, grid):
    """h on a new frequency grid: log magnitude and phase less its mean delay, linear in f.

    Below the first point the magnitude is held and the phase goes to zero at DC; above the last
    point the response is zero.
    """
    f = np.asarray(f, dtype=float)
    phase = unwrap(f, h)
    band = (f >= 0.1e9) & (f <= 2e9)
    if band.sum() >= 2:
        delay = -np.polyfit(2 * np.pi * f[band], phase[band], 1)[0]
    else:
        delay = 0.0
    rest = phase + 2 * np.pi * f * delay
    rest = rest - 2 * np.pi * np.round(rest[0] / (2 * np.pi))
    fx = np.concatenate([[0.0], f])
    magnitude = np.interp(grid, fx, np.concatenate([[np.log(abs(h[0]))], np.log(np.abs(h))]))
    angle = np.interp(grid, fx, np.concatenate([[0.0], rest]))
    out = np.exp(magnitude + 1j * (angle - 2 * np.pi * grid * delay))
    out[grid > f[-1]] = 0.0
    return out


def symbol_spectrum(corner, grid):
    """Spectrum of one driver symbol: half the open-circuit swing for one UI with linear edges centred on
    the bit boundaries."""
    ui = corner.ui
    ramp = corner.driver["edge_2080_ps"] * 1e-12 / 0.6
    level = corner.driver["swing_open_ppd"] / 2
    return level * ui * np.sinc(grid * ui) * np.sinc(grid * ramp) * np.exp(-1j * np.pi * grid * ui)


def taper(grid):
    low, high = TAPER
    weight = np.ones_like(grid)
    inside = (grid > low) & (grid < high)
    weight[inside] = 0.5 * (1 + np.cos(np.pi * (grid[inside] - low) / (high - low)))
    weight[grid >= high] = 0.0
    return weight


def _cache(corner):
    cache = corner.__dict__.get("_pulses")
    if cache is None:
        cache = corner.__dict__["_pulses"] = {}
    return cache


def pulse(corner, band, code):
    """Time and response (V) at the slicer input to one driver symbol of +1 sent from time 0."""
    key = (int(band), int(code))
    cache = _cache(corner)
    if key not in cache:
        grid = np.fft.rfftfreq(POINTS, STEP)
        if "_frontend_grid" not in corner.__dict__:
            corner.__dict__["_frontend_grid"] = resample(corner.freq_fe, corner.frontend, grid)
        summer = corner.summer_gain / (1 + 2j * np.pi * grid * corner.summer_tau_ps * 1e-12)
        transfer = corner.__dict__["_frontend_grid"] * resample(corner.freq_ap, corner.allpass[key], grid) * summer
        response = np.fft.irfft(symbol_spectrum(corner, grid) * transfer * taper(grid), POINTS) / STEP
        cache[key] = (np.arange(POINTS) * STEP, response)
    return cache[key]


def instant(corner, phase):
    """Offset of the first even sampling instant from the first driver bit, for a bench phase code."""
    return PHASE_BASE + phase * PHASE_STEP + corner.clock_delay_ps * 1e-12 - corner.driver["t0_s"]


def samples(corner, band, code, offset):
    """Pulse samples q[j] = p(offset + (j + first) * UI) over the pulse's span, and first.

    Sample s then holds sum over j of q[j] * a[s - j - first]."""
    time, response = pulse(corner, band, code)
    ui = corner.ui
    first = int(np.ceil(-offset / ui - 1e-9))
    last = int(np.floor((TAIL - offset) / ui))
    at = offset + np.arange(first, last + 1) * ui
    return np.interp(at, time, response), first

"""Allpass equaliser figures from an AC sweep over the capacitor codes."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from filpass import spice

ROOT = Path(__file__).resolve().parent.parent
TRAN_DECK = ROOT / "benches" / "decks" / "allpass_tran.sp"
BANDS_DECK = ROOT / "benches" / "decks" / "allpass_bands_ac.sp"
BANDS_FILE = "allpass_bands_ac.dat"
BANDS = 8

BAND = (50e6, 800e6)
EDGE_TOLERANCE = 1e-6  # relative distance of a sweep point from a band edge that still counts as the edge
NOMINAL = (480e6, 0.96e9, 0.9)  # real pole, pair frequency, pair Q
FIT_LIMIT = 2e9
NOMINAL_BAND = 4
EXPANSION_LIMIT_DB = 0.5  # largest gain rise of the large sine that the model may take as linear


class MeasurementError(ValueError):
    pass


def read_rows(path, columns):
    """Numeric rows of an AC data file, each of the given number of finite values; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no AC data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError as exc:
            raise MeasurementError(f"{path}:{number}: unreadable row") from exc
        if len(values) != columns or not all(math.isfinite(x) for x in values):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return np.array(rows)


def by_code(data, code_column):
    """{code: (f, H)} from rows of frequency, ..., code, real part, imaginary part."""
    sweep = {}
    for code in np.unique(data[:, code_column]):
        part = data[data[:, code_column] == code]
        order = np.argsort(part[:, 0])
        sweep[int(round(code))] = (part[order, 0], part[order, code_column + 1] + 1j * part[order, code_column + 2])
    return sweep


def at_edge(f, edge):
    """Whether the frequencies hold a point at the edge, within EDGE_TOLERANCE."""
    return bool(np.any(np.abs(np.asarray(f, dtype=float) / edge - 1) <= EDGE_TOLERANCE))


def check_sweep(sweep):
    if len(sweep) < 2:
        raise MeasurementError("need at least two codes")
    for code, (f, h) in sweep.items():
        if len(f) < 10 or f[0] > BAND[0] or f[-1] < BAND[1]:
            raise MeasurementError(f"code {code}: sweep does not cover {BAND[0]:g} to {BAND[1]:g} Hz")
        missing = [edge for edge in BAND if not at_edge(f, edge)]
        if missing:
            raise MeasurementError(f"code {code}: sweep has no point at {', '.join(f'{x:g}' for x in missing)} Hz")
        if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)) or np.any(h == 0):
            raise MeasurementError(f"code {code}: bad frequency points or response")
        if h[0].real <= 0:
            raise MeasurementError(f"code {code}: output inverted at low frequency")


def allpass_phase(w, pole, w0, q):
    """Phase of D(-s)/D(s) with D(s) = (s + pole)(s^2 + s w0/q + w0^2)."""
    return -2 * (np.arctan(w / pole) + np.arctan2(w * w0 / q, w0 ** 2 - w ** 2))


def group_delay(f, h, at=BAND[0]):
    """Group delay between the first two points at or above the given frequency.

    The input coupling of the allpass is a high-pass near 0.1 MHz, whose phase lead bends the delay at the
    bottom of the sweep, so the delay is taken at the bottom of the band instead.
    """
    start = int(np.searchsorted(f, at * (1 - EDGE_TOLERANCE)))
    if start + 1 >= len(f):
        raise MeasurementError(f"no two points above {at:g} Hz")
    phase = np.unwrap(np.angle(h[start:start + 2]))
    return -(phase[1] - phase[0]) / (2 * np.pi * (f[start + 1] - f[start]))


def magnitude_figures(f, h):
    """Half the peak-to-peak and the mid level in dB over the band, its edges included."""
    band = (f >= BAND[0] * (1 - EDGE_TOLERANCE)) & (f <= BAND[1] * (1 + EDGE_TOLERANCE))
    level = 20 * np.log10(np.abs(h[band]))
    return (level.max() - level.min()) / 2, (level.max() + level.min()) / 2


def _phase_residual(sets, x, delay):
    out = []
    for i, (w, response) in enumerate(sets):
        pole, w0, q = np.exp(x[3 * i:3 * i + 3])
        model = allpass_phase(w, pole, w0, q) - w * delay
        out.append(np.angle(response * np.exp(-1j * model)))
    return np.concatenate(out)


def _start(sweep, code, delay):
    nominal_delay = 2 * (1 / (2 * np.pi * NOMINAL[0]) + NOMINAL[2] / (2 * np.pi * NOMINAL[1]))
    tau = group_delay(*sweep[code]) - delay
    scale = nominal_delay / max(tau, 0.05 * nominal_delay)
    return [math.log(2 * np.pi * NOMINAL[0] * scale), math.log(2 * np.pi * NOMINAL[1] * scale), math.log(NOMINAL[2])]


def fit_poles(sweep):
    """Fit one third-order allpass per code behind one delay shared by all codes.

    The delay stands for the input switch, buffer and output node, which do not move with the code.
    It is fitted first on at most five codes spread over the range, then held while each code is
    fitted alone. Only the phase is fitted, so a gain error or a droop does not bias the poles.
    """
    codes = sorted(sweep)
    sets = {}
    for code in codes:
        f, h = sweep[code]
        keep = f <= FIT_LIMIT
        sets[code] = (2 * np.pi * f[keep], h[keep])

    # SHARED DELAY
    pick = sorted(set(codes[int(round(i))] for i in np.linspace(0, len(codes) - 1, min(5, len(codes)))))
    best = None
    for delay in (0.0, 0.1e-9, 0.2e-9, 0.3e-9):
        x0 = sum((_start(sweep, code, delay) for code in pick), []) + [delay * 1e9]
        try:
            result = least_squares(lambda x: _phase_residual([sets[c] for c in pick], x[:-1], x[-1] * 1e-9),
                                   np.array(x0), x_scale="jac")
        except ValueError as exc:
            raise MeasurementError(f"pole fit failed: {exc}") from exc
        if best is None or result.cost < best.cost:
            best = result
    delay = best.x[-1] * 1e-9

    # POLES PER CODE
    poles = {}
    squares, count = 0.0, 0
    for code in codes:
        result = least_squares(lambda x: _phase_residual([sets[code]], x, delay),
                               np.array(_start(sweep, code, delay)), x_scale="jac")
        squares += 2 * result.cost
        count += result.fun.size
        pole, w0, q = np.exp(result.x)
        poles[code] = (pole / (2 * np.pi), w0 / (2 * np.pi), q)
    rms = math.sqrt(squares / count)
    if not math.isfinite(rms) or rms > 0.05:
        raise MeasurementError(f"response is not a third-order allpass (phase residual {rms:.3f} rad)")
    return poles, delay, rms


def pole_scale(pole, f0):
    """Geometric mean of the three pole magnitudes."""
    return (pole * f0 * f0) ** (1 / 3)


def worst_step(scales):
    """Largest relative change of the pole scale between adjacent codes."""
    values = np.asarray(scales, dtype=float)
    ratio = values[1:] / values[:-1]
    return float(np.max(np.maximum(ratio, 1 / ratio)) - 1)


def summarize(sweep):
    check_sweep(sweep)
    codes = sorted(sweep)
    poles, delay, rms = fit_poles(sweep)
    table = []
    for code in codes:
        f, h = sweep[code]
        flatness, gain = magnitude_figures(f, h)
        pole, f0, q = poles[code]
        table.append(dict(code=code, delay_ps=group_delay(f, h) * 1e12, flatness_db=flatness, gain_db=gain,
                          pole_mhz=pole / 1e6, f0_mhz=f0 / 1e6, q=q, scale_mhz=pole_scale(pole, f0) / 1e6))
    scales = [row["scale_mhz"] for row in table]
    distance = [math.log(row["pole_mhz"] * 1e6 / NOMINAL[0]) ** 2 + math.log(row["f0_mhz"] * 1e6 / NOMINAL[1]) ** 2
                for row in table]
    nominal = table[int(np.argmin(distance))]
    worst_gain = max((row["gain_db"] for row in table), key=abs)
    return dict(ap_tuning_ratio=float(max(scales) / min(scales)), ap_step_pct=100 * worst_step(scales),
                ap_flatness_db=float(max(row["flatness_db"] for row in table)), ap_gain_db=float(worst_gain),
                ap_nominal_code=nominal["code"], ap_delay_ps=float(nominal["delay_ps"]),
                ap_fixed_delay_ps=float(delay * 1e12), ap_fit_rms_rad=rms, table=table)


def band_bits(band):
    if not 0 <= int(band) <= 7:
        raise MeasurementError(f"gm band {band} outside 0..7")
    return int(band)


def measure_linearity(run_folder, header, netlist=None, band=NOMINAL_BAND, code=12, load_ohm=50.0, load_ff=170.0):
    """Gain of a 400 mV differential sine against a small one, from the transient deck, with the summers'
    series R and C as the load."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (load_ohm >= 0 and load_ff > 0):
        raise MeasurementError(f"summer load {load_ohm} ohm, {load_ff} fF is not a load")
    deck = spice.render(TRAN_DECK, folder, header, netlist,
                        values={"GMCODE": band_bits(band), "APCODE": int(code),
                                "LOAD_OHM": f"{load_ohm:.4g}", "LOAD_F": f"{load_ff:.4g}f"})
    figures = linearity_figures(spice.figures(spice.run(deck, folder)))
    figures["ap_limit_mv"] = model_limit_mv(figures["ap_large_in_v"], figures["ap_compression_db"])
    return figures


def model_limit_mv(amplitude, compression_db, expansion_limit_db=EXPANSION_LIMIT_DB):
    """The model's tanh limit in mV for a measured compression.

    A tanh only compresses. A large sine that comes out up to expansion_limit_db above the small one is
    taken as linear, which the model writes as a limit of zero; a larger rise fails.
    """
    if not math.isfinite(compression_db):
        raise MeasurementError(f"compression {compression_db} dB is not a number")
    if compression_db >= 0:
        if compression_db > expansion_limit_db:
            raise MeasurementError(f"large sine {compression_db:.3f} dB above the small one, more than "
                                   f"{expansion_limit_db} dB")
        return 0.0
    return 1e3 * sine_tanh_limit(amplitude, compression_db)


def sine_tanh_limit(amplitude, compression_db):
    """Limit L of L tanh(x / L) whose fundamental gain for a sine of the given peak amplitude is
    compression_db below the small-signal gain."""
    if not (amplitude > 0 and math.isfinite(compression_db) and compression_db < 0):
        raise MeasurementError(f"no compression to fit: {compression_db} dB at {amplitude} V")
    target = 10 ** (compression_db / 20)
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    wave = np.sin(phase)

    def gain(limit):
        return 2 * np.mean(limit * np.tanh(amplitude * wave / limit) * wave) / amplitude

    low, high = amplitude * 1e-2, amplitude * 1e3
    if not gain(low) < target < gain(high):
        raise MeasurementError(f"{compression_db} dB at {amplitude} V is outside the tanh range")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if gain(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def linearity_figures(printed):
    """Compression of the large sine against the small one, from the amplitudes the deck prints."""
    names = ("ap_small_in", "ap_small_out", "ap_large_in", "ap_large_out", "ap_large_thd")
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasurementError(f"transient deck printed no {', '.join(missing)}")
    if min(printed[name] for name in names[:4]) <= 0:
        raise MeasurementError("transient amplitudes must be positive")
    small = printed["ap_small_out"] / printed["ap_small_in"]
    large = printed["ap_large_out"] / printed["ap_large_in"]
    return dict(ap_compression_db=20 * math.log10(large / small), ap_large_gain_db=20 * math.log10(large),
                ap_thd_pct=printed["ap_large_thd"], ap_large_in_v=printed["ap_large_in"])


# EVERY BAND, SUMMER-LOADED
def read_bands(path):
    """Read frequency, band, code, real and imaginary part rows into {band: {code: (f, H)}}."""
    data = read_rows(path, 5)
    return {int(round(band)): by_code(data[data[:, 1] == band], 2) for band in np.unique(data[:, 1])}


def summarize_bands(bands, nominal=NOMINAL_BAND):
    """Row figures over every band and code: the smallest tuning ratio, the largest step, the worst flatness
    and gain; delays and the nominal code at the nominal band."""
    if sorted(bands) != list(range(BANDS)):
        raise MeasurementError(f"bands {sorted(bands)} measured, expected 0..{BANDS - 1}")
    per_band = {band: summarize(sweep) for band, sweep in bands.items()}
    figures = dict(per_band[nominal])
    figures.pop("table")
    figures["ap_tuning_ratio"] = min(result["ap_tuning_ratio"] for result in per_band.values())
    figures["ap_step_pct"] = max(result["ap_step_pct"] for result in per_band.values())
    figures["ap_flatness_db"] = max(result["ap_flatness_db"] for result in per_band.values())
    figures["ap_gain_db"] = max((result["ap_gain_db"] for result in per_band.values()), key=abs)
    figures["ap_fit_rms_rad"] = max(result["ap_fit_rms_rad"] for result in per_band.values())
    for band, result in per_band.items():
        figures[f"ap_flatness_band{band}_db"] = result["ap_flatness_db"]
        figures[f"ap_gain_band{band}_db"] = result["ap_gain_db"]
        figures[f"ap_tuning_ratio_band{band}"] = result["ap_tuning_ratio"]
    return figures


def operating_figures(printed, nominal=NOMINAL_BAND):
    """Supply power, common modes and PMOS source headroom from the operating point of every band: the
    nominal band's power, vtt and output common mode, and the extremes over every band."""
    names = ("ap_idd_ma_band{}", "ap_vtt_band{}", "ap_out_cm_band{}", "ap_node_cm_min_band{}",
             "ap_node_cm_max_band{}", "ap_pmos_headroom_band{}")
    missing = [name.format(band) for band in range(BANDS) for name in names if name.format(band) not in printed]
    if missing or "ap_vdd" not in printed:
        raise MeasurementError(f"AC deck printed no {', '.join(missing) or 'ap_vdd'}")
    vdd = printed["ap_vdd"]
    figures = {f"ap_power_band{band}_mw": printed[f"ap_idd_ma_band{band}"] * vdd for band in range(BANDS)}
    figures["ap_power_mw"] = figures[f"ap_power_band{nominal}_mw"]
    figures["ap_vtt_v"] = printed[f"ap_vtt_band{nominal}"]
    figures["ap_out_cm_v"] = printed[f"ap_out_cm_band{nominal}"]
    for key, name in (("ap_vtt", "ap_vtt_band{}"), ("ap_out_cm", "ap_out_cm_band{}")):
        values = [printed[name.format(band)] for band in range(BANDS)]
        figures[f"{key}_min_v"], figures[f"{key}_max_v"] = min(values), max(values)
    figures["ap_node_cm_min_v"] = min(printed[f"ap_node_cm_min_band{band}"] for band in range(BANDS))
    figures["ap_node_cm_max_v"] = max(printed[f"ap_node_cm_max_band{band}"] for band in range(BANDS))
    figures["ap_pmos_headroom_v"] = min(printed[f"ap_pmos_headroom_band{band}"] for band in range(BANDS))
    return figures


def measure_bands(run_folder, header, netlist=None, load_ohm=50.0, load_ff=170.0):
    """AC of the allpass at every code of every band, loaded per side by the summers' series R and C.

    Returns the row figures and, as responses, {(band, code): (f, H)}."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / BANDS_FILE
    if not (load_ohm >= 0 and load_ff > 0):
        raise MeasurementError(f"summer load {load_ohm} ohm, {load_ff} fF is not a load")
    deck = spice.render(BANDS_DECK, folder, header, netlist,
                        values={"LOAD_OHM": f"{load_ohm:.4g}", "LOAD_F": f"{load_ff:.4g}f"})
    printed = spice.figures(spice.run(deck, folder))
    bands = read_bands(data)
    figures = summarize_bands(bands)
    figures.update(operating_figures(printed))
    figures["responses"] = {(band, code): value for band, sweep in bands.items() for code, value in sweep.items()}
    return figures

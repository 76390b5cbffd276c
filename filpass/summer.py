import argparse
import sys
from pathlib import Path

import numpy as np

from filpass import spice

DECKS = spice.ROOT / "benches" / "decks"
DECK_NAMES = ("summer_tb", "summer_step", "summer_sweep")
START_DECK = "summer_start"

# Step windows of summer_step.sp: input step at 0.5 ns, tap 1 step at 2 ns, end at 3.5 ns
INPUT_WINDOW = (0.45e-9, 1.95e-9)
TAP_WINDOW = (1.95e-9, 3.5e-9)
COMPRESSION = 0.05


# WAVEFORM FILES

def read_wrdata(path, vectors):
    """Scale and vectors of an ngspice wrdata file, which repeats the scale before every vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata output")
    if not path.read_text().strip():
        raise ValueError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path}: not a wrdata table ({exc})") from exc
    if data.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * vectors}")
    if data.shape[0] < 3:
        raise ValueError(f"{path}: only {data.shape[0]} rows")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: NaN or infinity in the table")
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, 2 * k], scale):
            raise ValueError(f"{path}: vector {k} has its own scale")
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def checked(t, *signals, least=3):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(s, dtype=float) for s in signals]
    if t.ndim != 1 or t.size < least or any(a.shape != t.shape for a in arrays):
        raise ValueError(f"need 1-D arrays of one length, at least {least} points")
    if not all(np.isfinite(a).all() for a in [t, *arrays]):
        raise ValueError("NaN or infinity in the data")
    if not (np.diff(t) > 0).all():
        raise ValueError("the scale must rise strictly")
    return t, arrays


# STEP RESPONSE

def crossing(t, y, level):
    """First time y passes level, interpolated between samples."""
    t, (y,) = checked(t, y, least=2)
    side = np.sign(y - level)
    if side[0] == 0:
        raise ValueError(f"signal starts on the level {level:g}")
    passed = np.flatnonzero(side != side[0])
    if passed.size == 0:
        raise ValueError(f"signal never reaches {level:g}")
    i = passed[0]
    return t[i - 1] + (t[i] - t[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1])


def step_figures(t, drive, response, start, stop):
    """Time constant and 90 % settling of a step response inside [start, stop].

    The levels before and after the step are the values at start and stop. The time constant is
    the 10-90 % rise over ln 9, exact for one pole. Settling runs from the 50 % point of the drive
    to the 90 % point of the response.
    """
    t, (drive, response) = checked(t, drive, response)
    window = (t >= start) & (t <= stop)
    if window.sum() < 10:
        raise ValueError(f"fewer than 10 samples between {start:g} and {stop:g} s")
    t, drive, response = t[window], drive[window], response[window]
    d0, d1 = drive[0], drive[-1]
    r0, r1 = response[0], response[-1]
    if abs(d1 - d0) <= 1e-9 * max(1.0, abs(d0)) or abs(r1 - r0) <= 1e-9 * max(1.0, abs(r0)):
        raise ValueError("no step in the window")
    t50 = crossing(t, drive, d0 + 0.5 * (d1 - d0))
    t10 = crossing(t, response, r0 + 0.1 * (r1 - r0))
    t90 = crossing(t, response, r0 + 0.9 * (r1 - r0))
    return {"tau": (t90 - t10) / np.log(9.0), "settle90": t90 - t50, "step": r1 - r0,
            "drive": d1 - d0}


# COMPRESSION

def compression_point(x, y, limit=COMPRESSION):
    """Smallest input magnitude on each side of zero at which the gain has fallen by limit.

    The large-signal gain (y(x) - y(0)) / x is compared with the slope at zero. Returns the worst
    side and both sides; a side that never compresses within the sweep is None.
    """
    x, (y,) = checked(x, y, least=5)
    if not x[0] < 0 < x[-1]:
        raise ValueError("the sweep must span both sides of zero")
    if not 0 < limit < 1:
        raise ValueError(f"limit {limit} outside 0..1")
    step = np.min(np.diff(x))
    y0 = np.interp(0.0, x, y)
    slope = (np.interp(step, x, y) - np.interp(-step, x, y)) / (2 * step)
    if slope == 0:
        raise ValueError("no gain at zero")

    def side(sign):
        keep = sign * x >= step
        magnitude = sign * x[keep]
        order = np.argsort(magnitude)
        magnitude = magnitude[order]
        ratio = ((y[keep] - y0) / (slope * x[keep]))[order]
        below = np.flatnonzero(ratio <= 1 - limit)
        if below.size == 0:
            return None
        i = below[0]
        if i == 0:
            return float(magnitude[0])
        m0, m1, r0, r1 = magnitude[i - 1], magnitude[i], ratio[i - 1], ratio[i]
        return float(m0 + (m1 - m0) * (r0 - (1 - limit)) / (r0 - r1))

    negative, positive = side(-1), side(1)
    found = [v for v in (negative, positive) if v is not None]
    if not found:
        raise ValueError(f"no {100 * limit:g} % compression within the sweep")
    return {"worst": min(found), "negative": negative, "positive": positive, "gain": slope}


def tanh_limit(x, y):
    """Output limit L of y - y(0) = L tanh(g x / L), g the slope at zero, fitted by least squares."""
    x, (y,) = checked(x, y, least=5)
    point = compression_point(x, y)
    gain = point["gain"]
    y0 = np.interp(0.0, x, y)
    swing = np.max(np.abs(gain * x))
    limits = np.geomspace(0.5, 20, 2000) * swing
    errors = [np.sum((y - y0 - limit * np.tanh(gain * x / limit)) ** 2) for limit in limits]
    best = int(np.argmin(errors))
    if best in (0, limits.size - 1):
        raise ValueError("no tanh limit within the fit range")
    return float(abs(limits[best]))


# BENCHES

def measure_summer(run_folder, header, netlist=None):
    """Summer and dLev figures at the corner of header, as name -> value."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for name in DECK_NAMES:
        deck = spice.render(DECKS / f"{name}.sp", folder, header, netlist)
        found.update(spice.figures(spice.run(deck, folder)))

    t, (drive, response, tap) = read_wrdata(folder / "summer_step.txt", 3)
    step = step_figures(t, drive, response, *INPUT_WINDOW)
    found["summer_tau_ps"] = 1e12 * step["tau"]
    found["summer_settle90_ps"] = 1e12 * step["settle90"]
    found["summer_step_gain"] = step["step"] / step["drive"]
    step = step_figures(t, tap, response, *TAP_WINDOW)
    found["tap1_tau_ps"] = 1e12 * step["tau"]
    found["tap1_settle90_ps"] = 1e12 * step["settle90"]
    found["tap1_step_mv"] = 1e3 * step["step"]

    x, (vin, vout) = read_wrdata(folder / "summer_sweep.txt", 2)
    point = compression_point(vin, vout)
    found["summer_in_5pct_mv"] = 1e3 * point["worst"]
    found["summer_limit_mv"] = 1e3 * tanh_limit(vin, vout)
    for name in ("negative", "positive"):
        if point[name] is not None:
            found[f"summer_in_5pct_{name[:3]}_mv"] = 1e3 * point[name]
    return found


def measure_start(run_folder, header, netlist=None):
    """Bias start-up on a supply ramp, a sweep outside the blocks bench."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.render(DECKS / f"{START_DECK}.sp", folder, header, netlist)
    found = spice.figures(spice.run(deck, folder))
    if "bias_start_ns" not in found:
        raise ValueError("start-up deck printed no bias_start_ns")
    return {"bias_start_ns": found["bias_start_ns"]}


WINDOW_DECK = "summer_window"
WINDOW_LEVELS = (0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85)


def measure_window(run_folder, header, netlist=None):
    """Gain, 5 % compression input and output common mode at each input common mode of summer_window.sp."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.render(DECKS / f"{WINDOW_DECK}.sp", folder, header, netlist)
    spice.run(deck, folder)
    rows = []
    for level in WINDOW_LEVELS:
        x, (vin, vout, common) = read_wrdata(folder / f"{WINDOW_DECK}_{round(100 * level):02d}.txt", 3)
        point = compression_point(vin, vout)
        rows.append({"input_cm_v": level, "gain": point["gain"], "in_5pct_mv": 1e3 * point["worst"],
                     "out_cm_v": float(np.interp(0.0, vin, common))})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="summer and dLev figures at one corner")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--netlist", help="leaf netlist instead of circuits/")
    parser.add_argument("--window", action="store_true", help="sweep the input common mode instead")
    parser.add_argument("--start", action="store_true", help="also run the start-up deck")
    args = parser.parse_args(argv)
    if args.window:
        for row in measure_window(args.dir, args.header, args.netlist):
            print(f"input_cm_v = {row['input_cm_v']:.2f}  gain = {row['gain']:.4g}  "
                  f"in_5pct_mv = {row['in_5pct_mv']:.4g}  out_cm_v = {row['out_cm_v']:.4g}")
        return 0
    found = measure_summer(args.dir, args.header, args.netlist)
    if args.start:
        found.update(measure_start(args.dir, args.header, args.netlist))
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

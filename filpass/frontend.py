"""Pad input capacitance and termination figures of the lane front end."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from filpass import spice

DECKS = spice.ROOT / "benches" / "decks"

CIN_NAMES = ("c_in_ff", "c_in_p_ff", "c_in_n_ff", "pad_power_mw")
TERM_NAMES = ("term_code16_ohm", "term_min_ohm", "term_max_ohm", "term_step_pct", "term_switch_share_pct")
POSITIVE = ("c_in_ff", "c_in_p_ff", "c_in_n_ff", "term_code16_ohm", "term_min_ohm", "term_max_ohm")
TERM_CODES = 32
TERM_NOMINAL = 16
CHAIN_DECK = DECKS / "frontend_ac.sp"
CHAIN_DATA = "frontend_ac.dat"
CHAIN_COLUMNS = ("frequency", "fe_re", "fe_im", "sum_re", "sum_im", "load_re", "load_im", "ap_re", "ap_im")
LOAD_FREQUENCY = 800e6
SUMMER_FIT = 3e9


class MeasurementError(ValueError):
    pass


def pick(text, names):
    """The named figures of one deck's output; a missing, non-finite or impossible one is an error."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError as exc:
                raise MeasurementError(f"garbled figure line: {line!r}") from exc
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"figures missing from the deck output: {missing}")
    figures = {name: found[name] for name in names}
    bad = [name for name, value in figures.items()
           if not math.isfinite(value) or (name in POSITIVE and value <= 0)]
    if bad:
        raise MeasurementError(f"figures out of range: {[(name, figures[name]) for name in bad]}")
    return figures


def term_table(text):
    """Resistance per code, the mean of both sides, from the term_p_K and term_n_K lines."""
    names = [f"term_{side}_{code}" for code in range(TERM_CODES) for side in "pn"]
    found = pick(text, names)
    return [(found[f"term_p_{code}"] + found[f"term_n_{code}"]) / 2 for code in range(TERM_CODES)]


def term_values(code):
    """Deck fills for a termination code: @T0@ to @T4@ as levels and @TERM_BITS@ as the deck's lo and hi nodes."""
    if not 0 <= int(code) < TERM_CODES:
        raise MeasurementError(f"termination code {code} out of range")
    bits = [int(code) >> bit & 1 for bit in range(5)]
    values = {f"T{bit}": "{vdd}" if level else "0" for bit, level in enumerate(bits)}
    values["TERM_BITS"] = " ".join("hi" if level else "lo" for level in bits)
    return values


def pad_vtt(text):
    """The pads' common mode, vtt as the allpass sets it, from pad_cin.sp."""
    vtt = pick(text, ("pad_vtt",))["pad_vtt"]
    if not 0 < vtt < 1:
        raise MeasurementError(f"pad common mode {vtt} V out of range")
    return vtt


def measure_frontend(run_folder, header, netlist=None, term_code=TERM_NOMINAL):
    """Run pad_cin.sp at the termination code and termination_tb.sp at one corner and return their figures.

    term_table holds the resistance per side at every code."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    values = term_values(term_code)
    for deck, names in (("pad_cin.sp", CIN_NAMES), ("termination_tb.sp", TERM_NAMES)):
        rendered = spice.render(DECKS / deck, folder, header, netlist, values=values)
        text = spice.run(rendered, folder)
        figures.update(pick(text, names))
        if deck == "pad_cin.sp":
            values = {**values, "VTT": f"{pad_vtt(text):.4f}"}
        if deck == "termination_tb.sp":
            figures["term_table"] = term_table(text)
    if figures["term_min_ohm"] > figures["term_max_ohm"]:
        raise MeasurementError(f"termination range inverted: {figures['term_min_ohm']} > {figures['term_max_ohm']}")
    return figures


# CHAIN AC
def read_chain(path):
    """Columns of frontend_ac.dat as arrays: frequency and the complex hfe, hsum, yload and hap."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no chain AC data")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(CHAIN_COLUMNS):
        raise MeasurementError(f"{path}: header is not {' '.join(CHAIN_COLUMNS)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable row") from exc
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(CHAIN_COLUMNS) or not np.isfinite(data).all():
        raise MeasurementError(f"{path}: expected at least 10 finite rows of {len(CHAIN_COLUMNS)} numbers")
    if not (np.diff(data[:, 0]) > 0).all():
        raise MeasurementError(f"{path}: frequencies do not rise")
    return {"frequency": data[:, 0], "frontend": data[:, 1] + 1j * data[:, 2], "summer": data[:, 3] + 1j * data[:, 4],
            "load": data[:, 5] + 1j * data[:, 6], "allpass": data[:, 7] + 1j * data[:, 8]}


def series_load(frequency, admittance, at=LOAD_FREQUENCY):
    """Series R and C per side that match an input admittance at one frequency."""
    y = np.interp(at, frequency, admittance.real) + 1j * np.interp(at, frequency, admittance.imag)
    z = 1 / y
    if not z.imag < 0:
        raise MeasurementError(f"summer input is not capacitive at {at:g} Hz")
    return max(float(z.real), 0.0), float(-1 / (2 * np.pi * at * z.imag))


def single_pole(frequency, response, top=SUMMER_FIT):
    """Gain and time constant of g / (1 + j w tau) fitted to a response up to top."""
    keep = frequency <= top
    if keep.sum() < 5:
        raise MeasurementError("too few points to fit the summer pole")
    w = 2 * np.pi * frequency[keep]
    h = response[keep]
    gain = float(abs(h[0]))
    if not gain > 0 or h[0].real <= 0:
        raise MeasurementError("summer output inverted or dead at low frequency")
    # g / h - 1 = j w tau, least squares on the imaginary part
    ratio = gain / h - 1
    tau = float(np.dot(w, ratio.imag) / np.dot(w, w))
    if not tau > 0:
        raise MeasurementError("summer has no falling pole")
    return gain, tau


def chain_figures(chain, printed):
    if "chain_noise_mv" not in printed:
        raise MeasurementError("chain deck printed no noise")
    load_ohm, load_f = series_load(chain["frequency"], chain["load"])
    gain, tau = single_pole(chain["frequency"], chain["summer"])
    return {"summer_load_ff": load_f * 1e15, "summer_load_ohm": load_ohm, "summer_ac_gain": gain,
            "summer_ac_tau_ps": tau * 1e12, "chain_noise_mv": printed["chain_noise_mv"]}


def measure_chain(run_folder, header, netlist=None, term_code=TERM_NOMINAL):
    """Front end at the termination code, summer transfer, summer input load and chain noise; chain holds the
    arrays."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / CHAIN_DATA
    deck = spice.render(CHAIN_DECK, folder, header, netlist, values=term_values(term_code))
    printed = spice.figures(spice.run(deck, folder))
    chain = read_chain(data)
    figures = chain_figures(chain, printed)
    figures["chain"] = chain
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure pads and termination at one corner")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--netlist", help="leaf netlist in place of circuits/")
    args = parser.parse_args(argv)
    for name, value in measure_frontend(args.dir, args.header, args.netlist).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

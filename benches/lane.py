#!/usr/bin/env python3
"""Filpass command bench: `blocks` measures every block at a corner, `lane` runs the whole transistor lane."""

import argparse
import math
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filpass import loop, measure, prbs, spice, stimulus  # noqa: E402

UI = 625e-12
CLOCK_PERIOD = 2 * UI
BIT_RATE = 1 / UI
SENT_BITS = 260
WARMUP_BITS = 40
CODES = ROOT / "benches" / "codes_tt.toml"

BUSES = {"t": ("t", 5), "ap": ("ap", 5), "gm": ("gm", 3), "tap1": ("tap1_", 6), "tap2": ("tap2_", 6),
         "tap3": ("tap3_", 6), "dlev": ("dlev", 6), "ofse": ("ofse", 6), "ofso": ("ofso", 6)}
FLAGS = ("short", "short_ap")
SUMMER_NODES = ["xlane.sum_ep", "xlane.sum_en", "xlane.sum_op", "xlane.sum_on"]
SLICER_NODES = ["xlane.d_e", "xlane.d_o"]
WORD_NODES = [f"w{bit}" for bit in range(8)] + ["err0", "err1", "clk200"]


# CORNER AND RUN FOLDER
def corner(args):
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    netlist = os.environ.get("SIGNOFF_NETLIST") or None
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir)
    if not header or not Path(header).is_file():
        raise SystemExit(f"no corner header: {header}")
    if netlist and not Path(netlist).is_file():
        raise SystemExit(f"signoff netlist missing: {netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = None
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".param vdd="):
            vdd = float(line.split("=", 1)[1])
    if vdd is None:
        raise SystemExit(f"{header} sets no vdd")
    name = os.environ.get("SIGNOFF_CORNER") or Path(header).stem
    if netlist:
        Path(netlist).read_text()
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": vdd, "name": name}


def load_codes(path=CODES):
    with open(path, "rb") as handle:
        codes = tomllib.load(handle)
    missing = [key for key in list(BUSES) + list(FLAGS) + ["phase_ps", "clock_delay_ps"] if key not in codes]
    if missing:
        raise SystemExit(f"{path}: missing codes {missing}")
    return codes


def code_sources(codes, vdd):
    lines = []
    for key, (prefix, width) in BUSES.items():
        value = int(codes[key])
        if not 0 <= value < 2 ** width:
            raise SystemExit(f"code {key}={value} out of range")
        for bit in range(width):
            level = vdd if value >> bit & 1 else 0
            lines.append(f"vc_{prefix}{bit} {prefix}{bit} 0 dc {level}")
    for flag in FLAGS:
        lines.append(f"vc_{flag} {flag} 0 dc {vdd if codes[flag] else 0}")
    return lines


def lane_ports():
    names = ["rxp", "rxn", "clk800p", "clk800n"]
    for prefix, width in BUSES.values():
        names += [f"{prefix}{bit}" for bit in range(width)]
    names += list(FLAGS) + [f"w{bit}" for bit in range(8)] + ["err0", "err1", "clk200", "vdd", "0"]
    return names


# LANE DECK
def lane_deck(bits, codes, vdd, stop, probes, extra="", clocked=True):
    phase = codes["phase_ps"] * 1e-12
    if clocked:
        clock = stimulus.clock_lines("clk", "clk800p", "clk800n", phase_s=phase, stop=stop)
    else:
        clock = "vclkp clk800p 0 dc 0.4\nvclkn clk800n 0 dc 0.8\n"

    # PWL sources as B-sources of time
    # ngspice sets a breakpoint at every PWL corner and restarts after it at a tenth of the step, which
    # cost a quarter of the lane's time points. A B-source gives the same waveform and sets none. It
    # extends its last segment, so the last level is repeated far beyond the stop time.
    def without_breakpoints(text):
        out, pairs, head = [], None, None
        for line in text.splitlines():
            fields = line.split()
            if pairs is None and len(fields) == 4 and line.startswith("v") and fields[3] == "pwl(":
                head, pairs = fields[:3], []
            elif pairs is not None and fields == ["+", ")"]:
                pairs.append((float(pairs[-1][0]) + 1e-3, pairs[-1][1]))
                out.append(f"b{head[0][1:]} {head[1]} {head[2]} v=pwl(time,")
                for start in range(0, len(pairs), 6):
                    comma = "," if start + 6 < len(pairs) else ""
                    out.append("+ " + ", ".join(f"{time}, {level}" for time, level in pairs[start:start + 6]) + comma)
                out.append("+ )")
                pairs = None
            elif pairs is not None:
                numbers = fields[1:]
                pairs += list(zip(numbers[0::2], numbers[1::2]))
            else:
                out.append(line)
        if pairs is not None:
            raise ValueError("unterminated PWL source")
        return "\n".join(out) + "\n"

    lines = [
        "Filpass lane, PRBS7 through the channel",
        ".include @HEADER@",
        ".include @CELLS@",
        ".include @ROOT@/channel/channel.spice",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* DRIVER AND CHANNEL",
        without_breakpoints(stimulus.driver_lines(bits, "drv", "txp", "txn")),
        "xchannel txp txn rxp rxn channel",
        "",
        "* CLOCK",
        without_breakpoints(clock),
        "",
        "* CODES",
        *code_sources(codes, vdd),
        "",
        "xlane " + " ".join(lane_ports()) + " lane",
        extra,
        "* SOLVER",
        "* Gear integration, reltol=3e-3, KLU and a 25 ps step cap (design notes, Lane cost, for the eye change).",
        "* The demux flip-flops have dynamic nodes with no DC path, so a 1 Tohm shunt on every node keeps",
        "* the operating-point matrix from going singular under KLU.",
        ".options klu reltol=3e-3 method=gear abstol=1e-9 vntol=1e-4 trtol=15 rshunt=1e12",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 25p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.dat " + " ".join(f"v({node})" for node in probes),
        f"meas tran supply_current avg i(vsupply) from=5n to={stop:.4e}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: garbled waveform file")
    return {name: data[:, index] for index, name in enumerate(names)}


def slicer_instants(codes, stop):
    """Effective sampling instants of the even and odd slicers: clock crossing plus clock delay."""
    first = (codes["phase_ps"] + codes["clock_delay_ps"]) * 1e-12
    return measure.slicer_instants(first, stop, CLOCK_PERIOD, UI)


def lane_figures(wave, codes, bits, stop, demux=True):
    time = wave["time"] if "time" in wave else next(iter(wave.values()))
    even, odd = slicer_instants(codes, stop)
    figures = {}

    # eye at each data-slicer input, at its own sampling instant
    delays = []
    heights = {}
    widths = {}
    for name, instants, node_p, node_n in (("even", even, "xlane.sum_ep", "xlane.sum_en"),
                                            ("odd", odd, "xlane.sum_op", "xlane.sum_on")):
        diff = wave[f"v({node_p})"] - wave[f"v({node_n})"]
        samples = measure.sample_waveform(time, diff, instants)
        delay = measure.data_delay(instants, samples, bits, UI, WARMUP_BITS)
        delays.append(delay)
        keep, labels = measure.labelled(instants, bits, delay, UI, WARMUP_BITS)
        heights[name] = measure.eye_height(samples[keep], labels)
        offsets = np.linspace(-1.0, 1.0, 101)
        by_phase = [measure.sample_waveform(time, diff, instants[keep] + offset * UI) for offset in offsets]
        widths[name] = measure.eye_width(offsets, by_phase, labels)
    figures["eye_height_mv"] = 1e3 * min(heights.values())
    figures["eye_height_even_mv"] = 1e3 * heights["even"]
    figures["eye_height_odd_mv"] = 1e3 * heights["odd"]
    figures["eye_width_ui"] = min(widths.values())
    figures["data_delay_ui"] = float(np.mean(delays))

    # bits, from the words or, in a run with the demux stand-in, from the slicers
    # a compared word bit that never settled is read as 0 and also counted as an error
    if demux:
        words = sample_words(wave, time)
        raw = [bit for word in words for bit in word]
        received = [bit if bit in (0, 1) else 0 for bit in raw]
    else:
        raw = received = list(slicer_bits(wave, time, even, odd))
    errors, compared, latency = measure.compare_bits(bits, received, warmup=WARMUP_BITS)
    unsettled = sum(1 for index, bit in enumerate(raw)
                    if bit not in (0, 1) and WARMUP_BITS <= index - latency < len(bits))
    figures.update(errors=errors + unsettled, bits=compared, latency_ui=latency, unsettled_bits=unsettled)
    return figures


def sample_words(wave, time):
    from filpass.demux import sample_words as sample
    vdd = float(np.max(wave["v(clk200)"]))
    words = [wave[f"v(w{bit})"] for bit in range(8)]
    errs = [wave["v(err0)"], wave["v(err1)"]]
    return [word for word, _ in sample(time, wave["v(clk200)"], words, errs, vdd)]


def slicer_bits(wave, time, even, odd):
    """Decisions read at the slicer outputs, one UI after each sampling instant."""
    level = float(np.max(wave["v(xlane.d_e)"])) / 2

    def reader(node):
        return lambda instant: measure.sample_waveform(time, wave[node], [instant + UI])[0] > level

    return measure.interleave(even, odd, reader("v(xlane.d_e)"), reader("v(xlane.d_o)"))


def run_lane(env, codes, behavioural=(), demux=True, bits_sent=SENT_BITS):
    bits = prbs.prbs7(bits_sent)
    stop = bits_sent * UI + 40 * UI
    probes = SUMMER_NODES + (WORD_NODES if demux else SLICER_NODES)
    extra = "\n".join(f".param {key}={value}" for key, value in codes.items()
                      if behavioural and (key.startswith("beh_") or key == "ap_scale"))
    text = lane_deck(bits, codes, env["vdd"], stop, probes, extra)
    deck = spice.render("lane_tb.sp", env["folder"], env["header"], env["netlist"],
                        behavioural=behavioural, text=text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    out = spice.run(deck, env["folder"], timeout=5400)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = spice.figures(out)
    if "supply_current" not in found:
        raise spice.SimulationError("lane deck printed no supply current")
    wave = read_wrdata(env["folder"] / "lane.dat")
    figures = lane_figures(wave, codes, bits, stop, demux=demux)
    figures["lane_power_mw"] = -1e3 * found["supply_current"] * env["vdd"]
    figures["cpu_s_per_bit"] = cpu / (stop / UI)
    return figures


# BLOCKS
def run_blocks(env):
    from filpass import allpass, demux, frontend, slicer, summer
    figures = {}
    parts = {
        "frontend": frontend.measure_frontend,
        "allpass": allpass.measure_allpass,
        "summer": summer.measure_summer,
        "slicer": slicer.measure_slicer,
        "demux": demux.measure_demux,
    }
    for name, function in parts.items():
        folder = env["folder"] / name
        folder.mkdir(exist_ok=True)
        figures.update(function(folder, env["header"], env["netlist"]))
    figures.update(loop.measure_tap1_loop(env["folder"] / "loop", env["header"], env["netlist"],
                                          figures["clock_delay_ps"]))

    # pad to summer output, at the allpass code nearest the plan's poles: allpass group delay and the summer's
    # single-pole delay to 50 %
    figures["data_delay_ps"] = figures["ap_delay_ps"] + math.log(2) * figures["summer_tau_ps"]
    return {name: value for name, value in figures.items() if isinstance(value, (int, float))}


def energy(figures):
    """Energy per bit, summed block by block: one allpass, two summers, bias and dlev, four slicers,
    the clock buffer, the demux with its dividers, two tap-3 flip-flops, and both pads with the termination."""
    milliwatts = (figures["ap_power_mw"] + 2 * figures["summer_power_mw"] + figures["dac_bias_power_mw"]
                  + 4 * figures["slicer_power_mw"] + figures["clock_power_mw"] + figures["demux_power_mw"]
                  + 2 * figures["flipflop_power_mw"] + figures["pad_power_mw"])
    return milliwatts * 1e-3 / BIT_RATE * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "lane", "behavioural"])
    parser.add_argument("--header", help="corner header while designing (signoff sets SIGNOFF_HEADER)")
    parser.add_argument("--dir", default="build/lane", help="run folder while designing")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to take from the bench folder")
    parser.add_argument("--no-demux", action="store_true", help="read bits at the slicers")
    args = parser.parse_args(argv)
    env = corner(args)
    codes = load_codes(args.codes)
    figures = {}
    if args.bench == "blocks":
        figures = run_blocks(env)
        figures["energy_pj_per_bit"] = energy(figures)
    else:
        behavioural = tuple(name for name in args.behavioural.split(",") if name)
        figures = run_lane(env, codes, behavioural=behavioural, demux=not args.no_demux)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

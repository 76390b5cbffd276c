#!/usr/bin/env python3
"""Filpass command bench: `blocks` measures the blocks at a corner and trains the logic on that corner's model,
`lane` goes on to run the whole transistor lane on the codes that the logic found."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filpass import measure, prbs, spice, stimulus  # noqa: E402

UI = 625e-12
CLOCK_PERIOD = 2 * UI
BIT_RATE = 1 / UI
SENT_BITS = 260
WARMUP_BITS = 40
DRIVER_T0 = 1e-9       # start of bit 0 at the driver, stimulus.driver_lines
PHASE_BASE_PS = 1250.0  # bench clock phase at phase code 0
PHASE_STEP_PS = 1250.0 / 64
LANE_SEED = 0b0110101  # judged PRBS7 run; training sees PRBS15 on the model
TRAIN_SEED = 1
NOMINAL_TRIM = {"t": 16, "ofse": 32, "ofso": 32}
REXT_OHM = 500.0  # bench reference resistor of the termination calibration
AP_TOP = 31
ERROR_GUARD_MV = 10.0  # error-slicer offset and kickback; closer levels are not judged
RESET_RELEASE = 2e-9   # rst low from here, after a 100 ps edge
RESET_EDGE = 100e-12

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


def load_codes(path):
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


def reset_lines(vdd, release=RESET_RELEASE, edge=RESET_EDGE):
    """rst high from the start, falling through 50 ohm with a linear edge that ends at release."""
    return [f"brst rst_source 0 v=pwl(time, 0, {vdd}, {release - edge:.4e}, {vdd}, {release:.4e}, 0, 1, 0)",
            "rrst rst_source rst 50"]


def lane_ports():
    names = ["rxp", "rxn", "clk800p", "clk800n"]
    for prefix, width in BUSES.values():
        names += [f"{prefix}{bit}" for bit in range(width)]
    names += list(FLAGS) + [f"w{bit}" for bit in range(8)] + ["err0", "err1", "clk200"]
    names += ["rst", "rext", "cal_clk", "cal_out", "vdd", "0"]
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
        "* RESET AND CALIBRATION PINS",
        *reset_lines(vdd),
        f"rext rext 0 {REXT_OHM:g}",
        "vcal_clk cal_clk_source 0 dc 0",
        "rcal_clk cal_clk_source cal_clk 50",
        "",
        "xlane " + " ".join(lane_ports()) + " lane",
        extra,
        "* SOLVER",
        "* Gear integration, reltol=3e-3, KLU and a 20 ps step cap (design notes, Lane cost).",
        "* The demux flip-flops have dynamic nodes with no DC path, so a 1 Tohm shunt on every node keeps",
        "* the operating-point matrix from going singular under KLU. Gmin stepping still hits singular",
        "* matrices on the transistors' internal nodes and then fails, so it is skipped, and so is the first",
        "* direct Newton solve, which hit a singular matrix in the demux at termination code 6. The operating",
        "* point goes straight to source stepping.",
        ".options klu reltol=3e-3 method=gear abstol=1e-9 vntol=1e-4 trtol=15 rshunt=1e12 gminsteps=0 noopiter",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 20p",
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


def lane_figures(wave, codes, bits, stop, demux=True, dlev_mv=None, guard_mv=ERROR_GUARD_MV):
    """Eye, bit comparison, latency and error-bit figures of one lane run.

    With dlev_mv, the error bits of the words are compared with the slicer inputs that they judged.
    """
    time = wave["time"] if "time" in wave else next(iter(wave.values()))
    even, odd = slicer_instants(codes, stop)
    figures = {}

    # EYE AT EACH DATA-SLICER INPUT
    slicers = {}
    heights = {}
    widths = {}
    for name, instants, node_p, node_n in (("even", even, "xlane.sum_ep", "xlane.sum_en"),
                                            ("odd", odd, "xlane.sum_op", "xlane.sum_on")):
        diff = wave[f"v({node_p})"] - wave[f"v({node_n})"]
        samples = measure.sample_waveform(time, diff, instants)
        delay = measure.data_delay(instants, samples, bits, UI, WARMUP_BITS)
        slicers[name] = (instants, samples, delay)
        keep, labels = measure.labelled(instants, bits, delay, UI, WARMUP_BITS)
        heights[name] = measure.eye_height(samples[keep], labels)
        offsets = np.linspace(-1.0, 1.0, 101)
        by_phase = [measure.sample_waveform(time, diff, instants[keep] + offset * UI) for offset in offsets]
        widths[name] = measure.eye_width(offsets, by_phase, labels)
    figures["eye_height_mv"] = 1e3 * min(heights.values())
    figures["eye_height_even_mv"] = 1e3 * heights["even"]
    figures["eye_height_odd_mv"] = 1e3 * heights["odd"]
    figures["eye_width_ui"] = min(widths.values())
    figures["data_delay_ui"] = float(np.mean([slicers[name][2] for name in slicers]))

    # BITS
    # From the words or, in a design run without the demux, from the slicers. A compared word bit that
    # never settled is read as 0 and also counted as an error.
    if demux:
        edges, words = sample_words(wave, time)
        raw = [bit for word, _ in words for bit in word]
        received = [bit if bit in (0, 1) else 0 for bit in raw]
    else:
        raw = received = list(slicer_bits(wave, time, even, odd))
    errors, compared, shift = measure.compare_bits(bits, received, warmup=WARMUP_BITS)
    unsettled = sum(1 for index, bit in enumerate(raw)
                    if bit not in (0, 1) and WARMUP_BITS <= index - shift < len(bits))
    figures.update(errors=errors + unsettled, bits=compared, unsettled_bits=unsettled)
    if not demux:
        return figures
    figures["latency_ui"] = measure.word_latency(edges[:len(words)], shift, DRIVER_T0, UI)
    figures["received_words"] = len(words)
    # whole words of sent bits only; the driver holds its last bit after them
    first = -(-shift // measure.WORD_BITS)
    last = (len(bits) + shift) // measure.WORD_BITS
    figures["_words"] = [sum(int(bit > 0) << k for k, bit in enumerate(word)) for word, _ in words[first:last]]

    # ERROR BITS AGAINST THE SLICER INPUT
    # err0 of word j judged the even sample of its bit 0, err1 the odd sample of its bit 1.
    if dlev_mv is not None:
        levels, decisions = [], []
        for name, position in (("even", 0), ("odd", 1)):
            instants, samples, delay = slicers[name]
            by_bit = dict(zip((measure.bit_slot(instants, UI) - delay).tolist(), samples))
            for index, (_, errs) in enumerate(words):
                sent = index * measure.WORD_BITS + position - shift
                level = by_bit.get(sent, np.nan) if WARMUP_BITS <= sent < len(bits) else np.nan
                levels.append(level)
                decisions.append(errs[position])
        mismatches, judged = measure.compare_error_bits(np.array(levels), np.array(decisions),
                                                         dlev_mv * 1e-3, guard_mv * 1e-3)
        figures.update(error_bit_mismatches=mismatches, error_bits_compared=judged)
    return figures


def sample_words(wave, time):
    """Rising clk200 edges and the (word bits, error bits) that each one presents."""
    from filpass import demux
    vdd = float(np.max(wave["v(clk200)"]))
    words = [wave[f"v(w{bit})"] for bit in range(8)]
    errs = [wave["v(err0)"], wave["v(err1)"]]
    edges = demux.crossings(time, wave["v(clk200)"], vdd / 2, +1)
    return edges, demux.sample_words(time, wave["v(clk200)"], words, errs, vdd)


def slicer_bits(wave, time, even, odd):
    """Decisions read at the slicer outputs, one UI after each sampling instant."""
    level = float(np.max(wave["v(xlane.d_e)"])) / 2

    def reader(node):
        return lambda instant: measure.sample_waveform(time, wave[node], [instant + UI])[0] > level

    return measure.interleave(even, odd, reader("v(xlane.d_e)"), reader("v(xlane.d_o)"))


def run_lane(env, codes, behavioural=(), demux=True, bits_sent=SENT_BITS, dlev_mv=None):
    bits = prbs.prbs7(bits_sent, LANE_SEED)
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
    figures = lane_figures(wave, codes, bits, stop, demux=demux, dlev_mv=dlev_mv)
    figures["lane_power_mw"] = -1e3 * found["supply_current"] * env["vdd"]
    figures["cpu_s_per_bit"] = cpu / (stop / UI)
    figures["_bits"] = bits
    figures["_stop"] = stop
    return figures


# BLOCKS, MODEL AND TRAINING
def run_blocks(env, lane=False):
    """Block figures at one corner, the corner's model (corner_model.json in the run folder) and the codes
    that the logic finds on it.

    The lane bench needs only the model's block runs, so it skips the demux bench and the energy sum."""
    from filpass import demux
    from model import build
    from model import corner as corners

    calibration = calibrate_termination(env)
    figures = build.measure(env["folder"], env["header"], env["netlist"], int(calibration["term_code"]))
    figures.update(calibration)
    if not lane:
        folder = env["folder"] / "demux"
        folder.mkdir(exist_ok=True)
        figures.update(demux.measure_demux(folder, env["header"], env["netlist"]))

    # pad to summer output, at the allpass code nearest the plan's poles: allpass group delay and the summer's
    # single-pole delay to 50 %
    figures["data_delay_ps"] = figures["ap_delay_ps"] + math.log(2) * figures["summer_tau_ps"]

    # MODEL
    model = build.assemble(env["name"], figures, run=f"{'lane' if lane else 'blocks'} {env['name']}")
    path = env["folder"] / "corner_model.json"
    corners.save(model, path, generator=f"written by benches/lane.py at corner {env['name']}")

    # TRAINING
    training = train(env, path)
    codes = trained_codes(training, figures["clock_delay_ps"])
    codes["t"] = int(figures["term_code"])
    figures.update(training_figures(training, model, codes))
    return numbers(figures), model, codes


# TERMINATION CALIBRATION
def calibrate_termination(env):
    """The logic's search on the transistor replica against the bench rext at this corner, and each side's
    termination at the code it finds. The lane runs on that code."""
    from filpass import termination
    return termination.calibrate(env["folder"] / "termination", env["header"], env["netlist"], REXT_OHM)


def train(env, corner_path, seed=TRAIN_SEED):
    """The RTL trained in Icarus on the corner's model; a training that does not complete fails the bench."""
    out = env["folder"] / "training.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "logic" / "train.py"), "--corner", str(corner_path),
               "--out", str(out), "--seed", str(seed), "--dir", str(env["folder"] / "logic")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (env["folder"] / "training.log").write_text(done.stdout + done.stderr)
    if not out.is_file():
        raise SystemExit(f"training wrote no result, see {env['folder'] / 'training.log'}")
    result = json.loads(out.read_text())
    if done.returncode != 0:
        raise SystemExit(f"training did not complete: step {result.get('step')}, status {result.get('status')}")
    return result


def trained_codes(training, clock_delay_ps):
    """Lane codes from a training result: the logic's codes, its phase as a bench phase and the clock delay
    measured at this corner.

    Termination and offsets take their nominal codes, because the model has no transistor replica and no
    mismatch, so the logic's search on it says nothing about the transistors' own trim. run_blocks then sets
    the termination code found on the transistor replica.
    """
    codes = {key: int(value) for key, value in training["codes"].items()}
    missing = [key for key in list(BUSES) + list(FLAGS) + ["phase"] if key not in codes]
    if missing:
        raise SystemExit(f"training result has no {missing}")
    if codes["short"] or codes["short_ap"]:
        raise SystemExit("training left an input short closed")
    codes["logic_t"], codes["logic_ofse"], codes["logic_ofso"] = codes["t"], codes["ofse"], codes["ofso"]
    codes.update(NOMINAL_TRIM)
    codes["phase_ps"] = PHASE_BASE_PS + codes["phase"] * PHASE_STEP_PS
    codes["clock_delay_ps"] = clock_delay_ps
    return codes


def training_figures(training, model, codes):
    from model import stateye
    from model.eye import lane_codes
    noise, jitter = stateye.assumptions(model)
    flags = training.get("flags") or []
    figures = {f"code_{key}": codes[key] for key in list(BUSES) + ["phase", "logic_t", "logic_ofse", "logic_ofso"]}
    figures.update(train_us=float(training["train_us"]),
                   ap_code_headroom=min(codes["ap"], AP_TOP - codes["ap"]),
                   ap_end_flag=int("ap_end" in flags),
                   margin_mv=stateye.margin(model, lane_codes(codes)),
                   model_noise_mv=noise, model_jitter_ps=jitter)
    return figures


def run_codes(folder):
    """The lane codes of an earlier blocks or lane run, from its training result and corner model."""
    from model import corner as corners
    folder = Path(folder)
    training = json.loads((folder / "training.json").read_text())
    model = corners.load(folder / "corner_model.json")
    return trained_codes(training, model.clock_delay_ps), model


def numbers(figures):
    return {name: value for name, value in figures.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def model_figures(model, codes, bits, stop, transistor):
    """Model eye over the same bits, codes and instants as the transistor run, and its error per slicer."""
    from model.eye import model_eye
    first = (codes["phase_ps"] + codes["clock_delay_ps"]) * 1e-12
    even, odd = model_eye(model, bits, codes, first, stop)
    errors = [abs(mine - theirs) / abs(theirs) * 100 for mine, theirs in
              ((even, transistor["eye_height_even_mv"]), (odd, transistor["eye_height_odd_mv"]))]
    return {"model_eye_even_mv": even, "model_eye_odd_mv": odd, "model_eye_mv": min(even, odd),
            "model_error_pct": max(errors)}


def check_words(env, words):
    """The transistor words through the RTL packer and PRBS7 checker."""
    path = env["folder"] / "words.txt"
    path.write_text("".join(f"{word}\n" for word in words))
    command = [sys.executable, str(ROOT / "benches" / "logic" / "check_words.py"), str(path),
               "--dir", str(env["folder"] / "checker")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (env["folder"] / "checker.log").write_text(done.stdout + done.stderr)
    found = spice.figures(done.stdout)
    missing = [name for name in ("checker_errors", "checker_bits", "checker_locked") if name not in found]
    if done.returncode != 0 or missing:
        raise SystemExit(f"word checker failed (exit {done.returncode}, missing {missing}), see checker.log")
    return found


def energy(figures):
    """Energy per bit, summed block by block: one allpass, two summers, bias and dlev, four slicers,
    the clock buffer, the demux with its dividers, two tap-3 flip-flops, both pads with the termination, and the
    termination replica, whose sources run all the time."""
    milliwatts = (figures["ap_power_mw"] + 2 * figures["summer_power_mw"] + figures["dac_bias_power_mw"]
                  + 4 * figures["slicer_power_mw"] + figures["clock_power_mw"] + figures["demux_power_mw"]
                  + 2 * figures["flipflop_power_mw"] + figures["pad_power_mw"] + figures["term_replica_power_mw"])
    return milliwatts * 1e-3 / BIT_RATE * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["blocks", "lane", "behavioural"])
    parser.add_argument("--header", help="corner header while designing (signoff sets SIGNOFF_HEADER)")
    parser.add_argument("--dir", default="build/lane", help="run folder while designing")
    parser.add_argument("--codes", help="codes file of a behavioural design run")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to take from the bench folder")
    parser.add_argument("--no-demux", action="store_true", help="read bits at the slicers")
    args = parser.parse_args(argv)
    env = corner(args)
    if args.bench == "blocks":
        figures, _, _ = run_blocks(env)
        figures["energy_pj_per_bit"] = energy(figures)
    elif args.bench == "lane":
        blocks, model, codes = run_blocks(env, lane=True)
        figures = {name: blocks[name] for name in blocks
                   if name.startswith("code_") or name in ("train_us", "ap_code_headroom", "ap_end_flag",
                                                            "clock_delay_ps", "margin_mv")}
        lane = run_lane(env, codes, dlev_mv=model.dlev_mv(codes["dlev"]))
        figures.update(model_figures(model, codes, lane.pop("_bits"), lane.pop("_stop"), lane))
        checker = check_words(env, lane.pop("_words"))
        figures.update(lane)
        figures.update(checker_errors=checker["checker_errors"], checker_bits=checker["checker_bits"],
                       checker_locked=checker["checker_locked"],
                       checker_agrees=int(checker["checker_locked"] == 1
                                          and checker["checker_errors"] == lane["errors"]))
    else:
        if not args.codes:
            raise SystemExit("a behavioural run needs --codes")
        behavioural = tuple(name for name in args.behavioural.split(",") if name)
        figures = run_lane(env, load_codes(args.codes), behavioural=behavioural, demux=not args.no_demux)
    for name, value in figures.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.6g}")

    # both sides under one name, each judged by the termination row
    for side in ("p", "n"):
        if f"term_ohm_{side}" in figures:
            print(f"term_ohm = {figures[f'term_ohm_{side}']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

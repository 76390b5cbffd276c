#!/usr/bin/env python3
import argparse
import ctypes
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from filpass import spice, stimulus  # noqa: E402
import lane  # noqa: E402

# NULLING, AS IN THE LOGIC
ZERO_CODE = 32
STEPS = (16, 8, 4, 2, 1, 1)
CODE_MAX = 63
RESET_CODES = {"t": 16, "ap": 16, "gm": 4, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 0}

# FRONT END AT ITS OPERATING POINT
PAD_CURRENT = 100e-6     # about 10 mV across the terminated pads
OUTPUT_CURRENT = 20e-6   # into the even summer outputs, for their source resistance
DAC_SWEEP_POINTS = 12    # continuation points of the bit-4 step

# SLICERS IN TRANSIENT
CLOCK_PHASE = 0.1e-9     # first rising clk800p crossing
CLOCK_PERIOD = 1.25e-9
# Inputs change once a cycle, after the odd decision has resolved at the slow corner and before the
# next even sampling instant at the fast corner.
CHANGE_AT = 1.35e-9
SLICER_CYCLES = 64
MAX_STEP = 25e-12
SLICER_SEED_OFFSET = 100003
BISECTION_STEPS = 6
BRACKET_GUARD = 0.5e-3
OPEN_BRACKET = 64e-3
PHASES = ("even", "odd")


# LOGIC
def next_code(code, positive, size):
    """One step of the offset search: a majority of ones moves the code down, otherwise up, saturating."""
    if positive:
        return max(code - size, 0)
    return min(code + size, CODE_MAX)


def majority(ones, window):
    """The logic's rule: more than half of the window's bits high."""
    if not 0 <= ones <= window:
        raise ValueError(f"{ones} ones in a window of {window} bits")
    return ones > window // 2


def null_pass(start, decide):
    """Both summers searched at once from start (even, odd); decide(codes) gives (ones, window) per phase.

    Returns the final codes and the trace of (codes, decisions) at each step."""
    codes = tuple(start)
    trace = []
    for size in STEPS:
        counts = decide(codes)
        positive = tuple(majority(ones, window) for ones, window in counts)
        trace.append((codes, positive))
        codes = tuple(next_code(code, flag, size) for code, flag in zip(codes, positive))
    return codes, trace


# MEASUREMENT
def threshold_bracket(history):
    """Bounds on a slicer threshold from (input, decision) pairs: a one means the input was above it.

    A missing side stays None. Where ones lie at or below zeros, the slicer decided both ways within that
    span, so the bracket is the span itself."""
    above = [value for value, one in history if one]
    below = [value for value, one in history if not one]
    for value in list(above) + list(below):
        if not math.isfinite(value):
            raise ValueError("decision at a non-finite input")
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and low >= high:
        low, high = high, low
    return low, high


def bisect_threshold(low, high, decide, steps=BISECTION_STEPS):
    """Threshold between low (decided zero) and high (decided one), halved steps times."""
    if not low < high:
        raise ValueError("empty bracket")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def residual_mv(level, threshold):
    """Offset left at the data-slicer input: the summer's output difference less the slicer's threshold."""
    value = (level - threshold) * 1e3
    if not math.isfinite(value):
        raise ValueError("residual is not finite")
    return value


def worst_abs(values):
    """Largest magnitude of several residuals, in their own unit."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite residual to judge")
    return max(abs(value) for value in values)


# FRONT END
FRONT_TITLE = "Filpass offset bench, front end at its operating point"
SIDES = {"even": ("sum_ep", "sum_en"), "odd": ("sum_op", "sum_on")}
FRONT_NODES = ["sum_ep", "sum_en", "sum_op", "sum_on", "app", "apn", "rxp", "rxn"]


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def code_levels(prefix, code, vdd):
    return {f"{prefix}{bit}": vdd * (code >> bit & 1) for bit in range(6)}


def fixed_code_lines(vdd):
    lines = []
    for key, value in RESET_CODES.items():
        prefix, width = lane.BUSES[key]
        for bit in range(width):
            lines.append(f"vc_{prefix}{bit} {prefix}{bit} 0 dc {vdd if value >> bit & 1 else 0}")
    return lines


def front_deck(vdd):
    """Pads, termination, allpass, both summers and bias, connected as in the lane, behind a quiet driver
    and the channel."""
    taps = f"{bus('tap1_', 6)} {bus('tap2_', 6)} {bus('tap3_', 6)}"
    even = code_levels("ofse", ZERO_CODE, vdd)
    odd = code_levels("ofso", ZERO_CODE, vdd)
    lines = [
        FRONT_TITLE,
        ".include @HEADER@",
        ".include @CELLS@",
        ".include @ROOT@/channel/channel.spice",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* QUIET DRIVER AND CHANNEL",
        "vdrvp drv_sp 0 dc 0",
        "rdrvp drv_sp drv_cp 50",
        "cdrvp drv_cp txp 100n",
        "vdrvn drv_sn 0 dc 0",
        "rdrvn drv_sn drv_cn 50",
        "cdrvn drv_cn txn 100n",
        "xchannel txp txn rxp rxn channel",
        "",
        "* BENCH CURRENTS FOR THE GAIN AND THE SOURCE RESISTANCE",
        "ipad rxn rxp dc 0",
        "iout sum_en sum_ep dc 0",
        "",
        "* OFFSET CODES",
        "* Bit 4 of the odd code follows the even one while link is high, so one sweep steps both summers.",
        *[f"vc_{name} {name} 0 dc {level}" for name, level in even.items()],
        *[f"vc_{name} {name} 0 dc {level}" for name, level in odd.items() if name != "ofso4"],
        "vlink link 0 dc 1",
        f"vown own 0 dc {odd['ofso4']}",
        "bc_ofso4 ofso4 0 v=v(ofse4)*v(link)+v(own)",
        "vc_short short 0 dc 0",
        "vc_short_ap short_ap 0 dc 0",
        "",
        "* RESET CODES AND SLICER CLOCK",
        *fixed_code_lines(vdd),
        "* TAP INPUTS",
        "* The slicers draw no current at the operating point and run in the slicer deck, so their outputs",
        "* are held here at the levels that they keep in precharge.",
        *[f"vd_{name} {name} 0 dc {level}" for name, level in
          (("d_e", 0), ("d_eb", vdd), ("d_o", 0), ("d_ob", vdd), ("d3_e", 0), ("d3_eb", vdd), ("d3_o", 0), ("d3_ob", vdd))],
        "",
        "* LANE FRONT END",
        "xpadp rxp vdd 0 pad_esd",
        "xpadn rxn vdd 0 pad_esd",
        f"xterm rxp rxn vtt {bus('t', 5)} vdd 0 termination",
        f"xap rxp rxn app apn vtt {bus('ap', 5)} {bus('gm', 3)} short_ap vdd 0 allpass_core",
        f"xsume app apn sum_ep sum_en d_o d_ob d_e d_eb d3_e d3_eb {taps} {bus('ofse', 6)} short nbias vdd 0 summer",
        f"xsumo app apn sum_op sum_on d_e d_eb d_o d_ob d3_o d3_ob {taps} {bus('ofso', 6)} short nbias vdd 0 summer",
        "xbias nbias vdd 0 bias",
        "",
        "* SOLVER",
        "* The idle tap nodes are held by the shunt. Gmin stepping is skipped as in the lane deck.",
        ".options klu rshunt=1e12 gminsteps=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def linear_levels(base, step, code):
    """Node voltages at any code from those at code 32 and one LSB of the offset DAC."""
    return {node: base[node] + (code - ZERO_CODE) * step[node] for node in base}


def front_figures(points, vdd):
    """Gain, source resistance and untrimmed offsets from the normal-configuration sweep.

    points: node voltages at (no current), (pad current), (output current)."""
    quiet, pad, output = points
    pads = (pad["rxp"] - pad["rxn"]) - (quiet["rxp"] - quiet["rxn"])
    if abs(pads) < 1e-4:
        raise spice.SimulationError("the pad current moved the pads by less than 0.1 mV")
    gain = ((pad["app"] - pad["apn"]) - (quiet["app"] - quiet["apn"])) / pads
    if not 0.1 < abs(gain) < 10:
        raise spice.SimulationError(f"allpass gain of {gain:g} at the operating point")
    moved = (output["sum_ep"] - output["sum_en"]) - (quiet["sum_ep"] - quiet["sum_en"])
    return {"ap_gain": gain,
            "ap_out_offset_mv": (quiet["app"] - quiet["apn"]) * 1e3,
            "ap_offset_mv": (quiet["app"] - quiet["apn"]) / gain * 1e3,
            "summer_rout_ohm": moved / (2 * OUTPUT_CURRENT)}


# SLICERS THROUGH LIBNGSPICE
class Shared:
    """One ngspice shared-library session; every command's output is kept and scanned for failures."""

    _lib = None

    def __init__(self, folder):
        self.folder = Path(folder)
        self.lines = []
        if Shared._lib is None:
            Shared._lib = ctypes.CDLL("libngspice.so")
        self.lib = Shared._lib
        callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        on_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
        self._print = callback(lambda text, ident, user: self.lines.append(text.decode(errors="replace")) or 0)
        self._status = callback(lambda text, ident, user: 0)
        self._exit = on_exit(self._exited)
        self.exited = None
        self.singular = 0
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        for command in ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{pdk / name}'" for name in spice.OSDI]:
            self.command(command)

    def _exited(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text, pause=False):
        """Run one command. A singular matrix met by the first Newton attempt of an operating point is
        recovered by source stepping, so it is counted; errors, failed stepping and a halted run fail."""
        start = len(self.lines)
        self.lib.ngSpice_Command(text.encode())
        out = self.lines[start:]
        self.singular += sum(1 for line in out if "singular matrix" in line.lower())
        bad = [line for line in out if re.search(r"\berror\b|timestep too small|no such|unknown subckt|"
                                                 r"could not find|too many iterations|stepping failed|"
                                                 r"not converge", line, re.I)]
        # a run halted at its stop condition reports itself as not converged
        if pause and any("condition met" in line for line in out):
            bad = [line for line in bad if "without convergence" not in line]
        if bad or self.exited is not None:
            self.log()
            raise spice.SimulationError(f"ngspice failed at '{text}': {bad[:3]}")
        return out

    def circuit_number(self, title):
        listing = self.command("setcirc")
        for line in listing:
            found = re.match(r"^(?:Current\s+)?(\d+)\s+(.+?)\s*$", line.replace("stdout ", "").strip())
            if found and found.group(2).lower() == title.lower():
                return int(found.group(1))
        raise spice.SimulationError(f"circuit '{title}' not loaded")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise spice.SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def log(self):
        (self.folder / "slicers.log").write_text("".join(line + "\n" for line in self.lines))


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


def moved_seed_header(header, folder, offset):
    """A copy of the corner header whose seed is moved by offset.

    ngspice restarts its generator from the header's seed at every deck it reads and draws in instance
    order, so a second deck with the same seed would repeat the front end's draws on the slicers."""
    text = Path(header).read_text()
    pattern = re.compile(r"^(\.options?\s+seed\s*=\s*)(\d+)", re.M | re.I)
    found = pattern.search(text)
    if not found:
        raise SystemExit(f"{header} sets no seed")
    seed = int(found.group(2)) + offset
    path = Path(folder) / "slicer_header.spice"
    path.write_text(pattern.sub(lambda match: f"{match.group(1)}{seed}", text, count=1))
    return path, seed


def slicer_deck(vdd, resistance):
    """The four slicers of the lane with their own clock buffer, level DAC, bias and tap-3 flip-flops.

    Each summer output is a bench source behind the summer's output resistance from the front-end run."""
    stop = CLOCK_PHASE + (SLICER_CYCLES + 2) * CLOCK_PERIOD
    clock = stimulus.clock_lines("clk", "clk800p", "clk800n", phase_s=CLOCK_PHASE, stop=stop)
    lines = [
        "Filpass offset bench, slicers",
        ".include @HEADER@",
        ".include @CELLS@",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* CLOCK",
        clock,
        "* SUMMER OUTPUTS",
    ]
    for nodes in SIDES.values():
        for node in nodes:
            lines += [f"vs_{node} src_{node} 0 dc {vdd / 2}",
                      f"rs_{node} src_{node} {node} {resistance:.6g}"]
    lines += [
        "",
        "* LANE SLICER STAGE",
        *[f"vc_dlev{bit} dlev{bit} 0 dc 0" for bit in range(6)],
        "xbias nbias vdd 0 bias",
        f"xlev {bus('dlev', 6)} refp refn refcm nbias vdd 0 dlev",
        "xclk clk800p clk800n ck_e ck_o vdd 0 clock_buffer",
        "xsde sum_ep sum_en refcm refcm ck_e d_e d_eb vdd 0 strongarm",
        "xsee sum_ep sum_en refp refn ck_e e_e e_eb vdd 0 strongarm",
        "xsdo sum_op sum_on refcm refcm ck_o d_o d_ob vdd 0 strongarm",
        "xseo sum_op sum_on refp refn ck_o e_o e_ob vdd 0 strongarm",
        "xd3e d_o ck_e d3_e d3_eb vdd 0 flipflop",
        "xd3o d_e ck_o d3_o d3_ob vdd 0 flipflop",
        "",
        ".options klu rshunt=1e12 method=gear",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Slicers:
    """Both data slicers in one clocked transient, paused once a cycle to set the next inputs."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.cycles = 0
        self.unresolved = 0

    def set_levels(self, levels):
        for phase, (plus, minus) in levels.items():
            node_p, node_n = SIDES[phase]
            self.session.command(f"alter vs_{node_p} dc={plus:.9g}")
            self.session.command(f"alter vs_{node_n} dc={minus:.9g}")

    def decide(self, levels):
        """levels: {phase: (plus, minus)} in volts for the next cycle; returns {phase: 1 or 0}."""
        if self.cycles >= SLICER_CYCLES:
            raise spice.SimulationError(f"more than {SLICER_CYCLES} slicer cycles")
        self.set_levels(levels)
        pause = CLOCK_PHASE + self.cycles * CLOCK_PERIOD + CHANGE_AT
        self.session.command("delete all")
        self.session.command(f"stop when time > {pause:.6e}")
        if self.cycles == 0:
            stop = CLOCK_PHASE + (SLICER_CYCLES + 1) * CLOCK_PERIOD
            self.session.command(f"tran 5p {stop:.6e} 0 {MAX_STEP:g}", pause=True)
        else:
            self.session.command("resume", pause=True)
        self.cycles += 1
        time = self.session.vector("time")[-1]
        if not pause <= time < pause + 0.1e-9:
            raise spice.SimulationError(f"slicer run paused at {time:g} s instead of {pause:g} s")
        result = {}
        for phase, (node, node_b) in (("even", ("d_e", "d_eb")), ("odd", ("d_o", "d_ob"))):
            difference = self.session.vector(node)[-1] - self.session.vector(node_b)[-1]
            if abs(difference) < self.vdd / 2:
                self.unresolved += 1
            result[phase] = int(difference > 0)
        return result


# ONE SAMPLE
def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def front_state(session):
    return {node: session.vector(node) for node in FRONT_NODES}


def measure(env, seed):
    folder = Path(env["folder"]).resolve()
    vdd = env["vdd"]
    session = Shared(folder)
    cwd = os.getcwd()
    os.chdir(folder)
    try:
        figures, levels, thresholds, codes, exact = run_sample(session, folder, env, vdd, seed)
    finally:
        session.log()
        os.chdir(cwd)

    first, final = codes
    for index, phase in enumerate(PHASES):
        threshold = thresholds[phase]
        for label, config, code in (("summer_pass", "summer", first[index]),
                                    ("allpass_pass", "allpass", final[index])):
            plus, minus = levels(config, phase, code)
            figures[f"{label}_{phase}_mv"] = residual_mv(plus - minus, threshold)
        node_p, node_n = SIDES[phase]
        figures[f"trimmed_{phase}_mv"] = residual_mv(exact[node_p] - exact[node_n], threshold)
        figures[f"slicer_threshold_{phase}_mv"] = threshold * 1e3
        figures[f"code_first_{phase}"] = first[index]
        figures[f"code_{phase}"] = final[index]
    figures["offset_mv"] = worst_abs([figures[f"trimmed_{phase}_mv"] for phase in PHASES])
    figures["summer_pass_worst_mv"] = worst_abs([figures[f"summer_pass_{phase}_mv"] for phase in PHASES])
    figures["allpass_pass_worst_mv"] = worst_abs([figures[f"allpass_pass_{phase}_mv"] for phase in PHASES])
    figures["code_saturated"] = int(any(code in (0, CODE_MAX) for code in final))
    figures["seed"] = seed
    return figures


def run_sample(session, folder, env, vdd, seed):
    deck = spice.render("offset_front.sp", folder, env["header"], env["netlist"], text=front_deck(vdd))
    session.command(f"source {deck.name}")

    # NORMAL CONFIGURATION: OFFSETS, ALLPASS GAIN, SUMMER SOURCE RESISTANCE
    session.command(f"dc ipad 0 {PAD_CURRENT:g} {PAD_CURRENT:g} iout 0 {OUTPUT_CURRENT:g} {OUTPUT_CURRENT:g}")
    sweep = front_state(session)
    if len(sweep["app"]) != 4:
        raise spice.SimulationError("the normal-configuration sweep has no four points")
    points = [{node: values[index] for node, values in sweep.items()} for index in (0, 1, 2)]
    figures = front_figures(points, vdd)
    normal = points[0]

    # SUMMERS SHORTED, BIT 4 STEPPED
    session.command(f"alter vc_short dc={vdd}")
    session.command(f"dc vc_ofse4 0 {vdd} {vdd / DAC_SWEEP_POINTS:.6g}")
    sweep = front_state(session)
    summer = {node: values[0] for node, values in sweep.items()}
    step = {node: (values[-1] - values[0]) / 16 for node, values in sweep.items()}

    # ALLPASS INPUTS SHORTED
    session.command("alter vc_short dc=0")
    session.command(f"alter vc_short_ap dc={vdd}")
    session.command("op")
    allpass = {node: session.vector(node)[0] for node in FRONT_NODES}
    bases = {"normal": normal, "summer": summer, "allpass": allpass}

    def levels(config, phase, code):
        found = linear_levels(bases[config], step, code)
        node_p, node_n = SIDES[phase]
        return found[node_p], found[node_n]

    for phase in PHASES:
        node_p, node_n = SIDES[phase]
        figures[f"untrimmed_{phase}_mv"] = (normal[node_p] - normal[node_n]) * 1e3
        figures[f"untrimmed_short_{phase}_mv"] = (summer[node_p] - summer[node_n]) * 1e3
        figures[f"untrimmed_short_ap_{phase}_mv"] = (allpass[node_p] - allpass[node_n]) * 1e3
        figures[f"dac_lsb_{phase}_mv"] = (step[node_p] - step[node_n]) * 1e3

    figures["cpu_front_s"] = cpu_seconds()

    # SLICERS
    header, slicer_seed = moved_seed_header(env["header"], folder, SLICER_SEED_OFFSET)
    deck = spice.render("offset_slicers.sp", folder, header, env["netlist"],
                        text=slicer_deck(vdd, figures["summer_rout_ohm"]))
    session.command(f"source {deck.name}")
    slicers = Slicers(session, vdd)
    history = {phase: [] for phase in PHASES}

    def search(config):
        def decide(codes):
            applied = {phase: levels(config, phase, code) for phase, code in zip(PHASES, codes)}
            decisions = slicers.decide(applied)
            for phase in PHASES:
                plus, minus = applied[phase]
                history[phase].append((plus - minus, decisions[phase]))
            return tuple((decisions[phase], 1) for phase in PHASES)
        return decide

    first, _ = null_pass((ZERO_CODE, ZERO_CODE), search("summer"))
    for phase in PHASES:
        history[phase].clear()
    final, _ = null_pass(first, search("allpass"))

    # THRESHOLDS AT THE NORMAL COMMON MODE, BOTH PHASES AT ONCE
    brackets, commons = {}, {}
    for index, phase in enumerate(PHASES):
        plus, minus = levels("normal", phase, final[index])
        commons[phase] = 0.5 * (plus + minus)
        low, high = threshold_bracket(history[phase])
        ones = [value for value, one in history[phase] if one]
        zeros = [value for value, one in history[phase] if not one]
        figures[f"decided_both_ways_{phase}"] = int(bool(ones and zeros) and min(ones) <= max(zeros))
        low = (high - OPEN_BRACKET) if low is None else low - BRACKET_GUARD
        high = (low + OPEN_BRACKET) if high is None else high + BRACKET_GUARD
        brackets[phase] = [low, high]
    steps = BISECTION_STEPS + (4 if max(high - low for low, high in brackets.values()) > 4e-3 else 0)
    for _ in range(steps):
        middles = {phase: 0.5 * sum(brackets[phase]) for phase in PHASES}
        decisions = slicers.decide({phase: (commons[phase] + middles[phase] / 2, commons[phase] - middles[phase] / 2)
                                    for phase in PHASES})
        for phase in PHASES:
            brackets[phase][0 if not decisions[phase] else 1] = middles[phase]
    thresholds = {phase: 0.5 * sum(brackets[phase]) for phase in PHASES}
    figures["cpu_slicers_s"] = cpu_seconds() - figures["cpu_front_s"]
    figures["slicer_cycles"] = slicers.cycles
    figures["unresolved_decisions"] = slicers.unresolved
    figures["slicer_seed"] = slicer_seed
    figures["singular_matrix_warnings"] = session.singular

    # TRIMMED, NORMAL CONFIGURATION, EXACT
    session.command(f"setcirc {session.circuit_number(FRONT_TITLE)}")
    session.command("alter vc_short_ap dc=0")
    session.command("alter vlink dc=0")
    for prefix, code in (("ofse", final[0]), ("ofso", final[1])):
        for name, level in code_levels(prefix, code, vdd).items():
            source = "vown" if name == "ofso4" else f"vc_{name}"
            session.command(f"alter {source} dc={level}")
    session.command("op")
    exact = {node: session.vector(node)[0] for node in FRONT_NODES}
    errors = []
    for index, phase in enumerate(PHASES):
        node_p, node_n = SIDES[phase]
        plus, minus = levels("normal", phase, final[index])
        errors.append(abs((plus - minus) - (exact[node_p] - exact[node_n])) * 1e3)
    figures["dac_model_error_mv"] = max(errors)
    return figures, levels, thresholds, (first, final), exact


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset nulling of one mismatch sample")
    parser.add_argument("--header", help="corner header while designing (signoff sets SIGNOFF_HEADER)")
    parser.add_argument("--dir", default="build/offset", help="run folder while designing")
    args = parser.parse_args(argv)
    env = lane.corner(args)
    env["header"] = str(Path(env["header"]).resolve())
    found = re.search(r"^\.options?\s+seed\s*=\s*(\d+)", Path(env["header"]).read_text(), re.M | re.I)
    if not found:
        raise SystemExit(f"{env['header']} sets no seed, so it draws no mismatch sample")
    seed = found.group(1)
    if os.environ.get("SIGNOFF_SEED") not in (None, seed):
        raise SystemExit(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} differs from the header's seed {seed}")
    figures = measure(env, int(seed))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

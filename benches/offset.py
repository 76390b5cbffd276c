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

from filpass import prbs, spice, stimulus  # noqa: E402
import lane  # noqa: E402

# NULLING, AS IN THE LOGIC
ZERO_CODE = 32
STEPS = (16, 8, 4, 2, 1, 1)
CODE_MAX = 63
RESET_CODES = {"t": 16, "ap": 16, "gm": 4, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 0}

# FRONT END, ONE DC SWEEP
OUTPUT_CURRENT = 20e-6   # into the even summer outputs, for their source resistance
PAD_CURRENT_AC = 100e-6  # AC drive of the pads for the allpass gain
GAIN_FREQUENCY = 200e6
BIT_PATH = (32, 33, 35, 39, 47, 63, 31)  # one bit toggled a step, every bit once
# Levels of a code bit between its ends, as fractions of vdd, dense where the bit's inverter switches
RAMP = (0.25, 0.4, 0.44, 0.47, 0.5, 0.53, 0.56, 0.6, 0.75)
CHECK_CODE = 21                          # off the path, for the DAC model
CONFIGS = ("normal", "summer", "allpass")
CONFIG_CODES = {"summer": ZERO_CODE, "allpass": CHECK_CODE}  # code of each nulling configuration's point

# SLICERS IN TRANSIENT
CLOCK_PHASE = 0.1e-9     # first rising clk800p crossing
CLOCK_PERIOD = 1.25e-9
# Inputs change once a cycle, CHANGE_AHEAD before ck_e next crosses mid-supply. The clock buffer's delay
# is read in the first cycle, because it runs from 0.09 ns (fast) to 0.19 ns (slow), and a fixed change
# time either let the even slicers sample the settling source at fast or read the odd decision before
# it had resolved at slow. The 0.12 ns are about eight time constants of the bench source.
CHANGE_AHEAD = 0.12e-9
CLOCK_DELAY_RANGE = (0.03e-9, 0.4e-9)
SLICER_CYCLES = 16
MAX_STEP = 50e-12
SLICER_SEED_OFFSET = 100003
THRESHOLD_SPAN = 128e-3
BISECTION_STEPS = 8
PHASES = ("even", "odd")

# FAR END TRANSMITTING
DRIVEN_SEED = 0b0110101
DRIVEN_BITS = 64
PASS_SETTLE = 6e-9       # after the switches move, for the channel and the allpass
SWITCH_EDGE = 100e-12
SAMPLE_PHASES = 8        # sampling instants tried across the UI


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
def sweep_plan(vdd):
    """Points of the front end's DC sweep in the order solved: (label, code, short, short_ap, output current) each.

    Each point starts from the solution of the one before. Newton fails from there when short falls, and the
    sweep then solves the point again from zero with source stepping (2 to 5 s), so the summer's nulling
    configuration comes last."""
    plan = [(f"normal_{CHECK_CODE}", CHECK_CODE, 0.0, 0.0, 0.0), ("allpass", CONFIG_CODES["allpass"], 0.0, vdd, 0.0)]
    plan += [(f"normal_{code}", code, 0.0, 0.0, 0.0) for code in reversed(BIT_PATH)]
    plan += [("normal_rout", ZERO_CODE, 0.0, 0.0, OUTPUT_CURRENT), ("summer", CONFIG_CODES["summer"], vdd, 0.0, 0.0),
             ("summer_rout", CONFIG_CODES["summer"], vdd, 0.0, OUTPUT_CURRENT)]
    return plan


def sweep_points(plan, vdd):
    """The plan with the steps between its points: (label or None, six bit levels, short, short_ap, current).

    The offset DAC's code inverters switch within about 50 mV of their input. A code bit that crosses that
    in one step, or in steps of a quarter vdd, can leave Newton without convergence, so the bits move
    through the RAMP levels. The switches and the current move first, in a step of their own."""
    def bits(code):
        return tuple(vdd * (code >> bit & 1) for bit in range(CODE_MAX.bit_length()))

    points = []
    for index, (label, code, short, short_ap, current) in enumerate(plan):
        if index:
            _, before, *held = plan[index - 1]
            start, end = bits(before), bits(code)
            if start != end and tuple(held) != (short, short_ap, current):
                points.append((None, start, short, short_ap, current))
            if start != end:
                for fraction in RAMP:
                    points.append((None, tuple(low + (high - low) * fraction for low, high in zip(start, end)),
                                   short, short_ap, current))
        points.append((label, bits(code), short, short_ap, current))
    return points


def bit_weights(path, levels):
    """Weight of each code bit from levels measured along a path that toggles one bit a step."""
    if len(path) != len(levels):
        raise ValueError("one level a code")
    weights = {}
    for (before, after), (low, high) in zip(zip(path, path[1:]), zip(levels, levels[1:])):
        moved = before ^ after
        if moved == 0 or moved & (moved - 1):
            raise ValueError(f"step from code {before} to {after} toggles {bin(moved).count('1')} bits")
        bit = moved.bit_length() - 1
        weight = (high - low) if after & moved else (low - high)
        if not math.isfinite(weight):
            raise ValueError("level is not finite")
        weights[bit] = weight
    missing = sorted(set(range(CODE_MAX.bit_length())) - set(weights))
    if missing:
        raise ValueError(f"bits {missing} never toggled")
    return weights


def dac_level(base_code, base_level, weights, code, scale=1.0):
    """Level at code from the level at base_code and the bit weights, scaled for another output resistance."""
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} out of range")
    return base_level + scale * sum(weight * ((code >> bit & 1) - (base_code >> bit & 1))
                                    for bit, weight in weights.items())


def bisect_both(brackets, decide, steps):
    """Bisect the thresholds of both phases at once; decide(probes) gives {phase: 1 or 0} for one cycle.

    A bracket whose side was never crossed is moved out by its width and searched again once, while the
    other phase is held at its result."""
    brackets = {phase: list(bounds) for phase, bounds in brackets.items()}
    for phase, (low, high) in brackets.items():
        if not low < high:
            raise ValueError(f"empty bracket for {phase}")
    active = set(brackets)
    for attempt in range(2):
        start = {phase: tuple(brackets[phase]) for phase in active}
        seen = {phase: set() for phase in active}
        for _ in range(steps):
            probes = {phase: 0.5 * sum(bounds) for phase, bounds in brackets.items()}
            decisions = decide(probes)
            for phase in active:
                one = bool(decisions[phase])
                seen[phase].add(one)
                brackets[phase][1 if one else 0] = probes[phase]
        moved = set()
        for phase, (low, high) in start.items():
            width = high - low
            if seen[phase] == {True}:
                brackets[phase] = [low - width, low + width / 2 ** steps]
                moved.add(phase)
            elif seen[phase] == {False}:
                brackets[phase] = [high - width / 2 ** steps, high + width]
                moved.add(phase)
        if not moved:
            break
        active = moved
    else:
        raise ValueError("threshold outside twice the bisection span")
    return {phase: 0.5 * sum(bounds) for phase, bounds in brackets.items()}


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


def sampled_windows(time, difference, start, stop, first, ui, phases=SAMPLE_PHASES):
    """Samples of a waveform every second UI, for each of several sampling instants across the UI.

    first is an instant of this slicer; returns one array of samples per instant."""
    if len(time) != len(difference) or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("waveform time must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window outside the waveform")
    windows = []
    for index in range(phases):
        instant = first + index * ui / phases
        count = math.ceil((start - instant) / (2 * ui))
        instants = instant + (count + np.arange(int((stop - instant) // (2 * ui)) - count + 1)) * 2 * ui
        instants = instants[(instants >= start) & (instants <= stop)]
        if instants.size < 3:
            raise ValueError("fewer than three samples in the window")
        windows.append(np.interp(instants, time, difference))
    return windows


# FRONT END
FRONT_TITLE = "Filpass offset bench, front end"
SIDES = {"even": ("sum_ep", "sum_en"), "odd": ("sum_op", "sum_on")}
FRONT_NODES = ["sum_ep", "sum_en", "sum_op", "sum_on", "app", "apn", "rxp", "rxn"]


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def fixed_code_lines(vdd):
    lines = []
    for key, value in RESET_CODES.items():
        prefix, width = lane.BUSES[key]
        for bit in range(width):
            lines.append(f"vc_{prefix}{bit} {prefix}{bit} 0 dc {vdd if value >> bit & 1 else 0}")
    return lines


def table(values):
    """A B-source function of the sweep index that takes values[k] at index k."""
    pairs = ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))
    return f"pwl(v(step), {pairs})"


def front_end_lines(vdd):
    taps = f"{bus('tap1_', 6)} {bus('tap2_', 6)} {bus('tap3_', 6)}"
    return [
        "* RESET CODES",
        *fixed_code_lines(vdd),
        "* TAP INPUTS",
        "* The slicers draw no current at the operating point and run in the slicer deck, so their outputs",
        "* are held here at the levels that they keep in precharge.",
        *[f"vd_{name} {name} 0 dc {level}" for name, level in
          (("d_e", 0), ("d_eb", vdd), ("d_o", 0), ("d_ob", vdd), ("d3_e", 0), ("d3_eb", vdd), ("d3_o", 0), ("d3_ob", vdd))],
        "",
        "* LANE FRONT END",
        "* Both summers take the same offset code.",
        "xpadp rxp vdd 0 pad_esd",
        "xpadn rxn vdd 0 pad_esd",
        f"xterm rxp rxn vtt {bus('t', 5)} vdd 0 termination",
        f"xap rxp rxn app apn vtt {bus('ap', 5)} {bus('gm', 3)} short_ap vdd 0 allpass_core",
        f"xsume app apn sum_ep sum_en d_o d_ob d_e d_eb d3_e d3_eb {taps} {bus('ofs', 6)} short nbias vdd 0 summer",
        f"xsumo app apn sum_op sum_on d_e d_eb d_o d_ob d3_o d3_ob {taps} {bus('ofs', 6)} short nbias vdd 0 summer",
        "xbias nbias vdd 0 bias",
    ]


def front_deck(vdd, points):
    """Pads, termination, allpass, both summers and bias, connected as in the lane, behind a quiet driver
    and the channel, with codes and switches set by the index of one DC sweep."""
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
        "* SWEEP INDEX",
        "vstep step 0 dc 0",
        "* Pad drive for the allpass gain, AC only",
        f"ipad rxn rxp dc 0 ac {PAD_CURRENT_AC:g}",
        f"bout sum_en sum_ep i={table([point[4] for point in points])}",
        *[f"bc_ofs{bit} ofs{bit} 0 v={table([point[1][bit] for point in points])}" for bit in range(6)],
        f"bc_short short 0 v={table([point[2] for point in points])}",
        f"bc_short_ap short_ap 0 v={table([point[3] for point in points])}",
        "",
        *front_end_lines(vdd),
        "",
        "* SOLVER",
        "* The shunt of 0.1 nS on every node holds the idle tap nodes and lets the node of a DAC branch that",
        "* is switched off settle in a few iterations. Gmin stepping is skipped as in the lane deck. Plain",
        "* Newton from zero never converges here, so noopiter goes straight to source stepping (1 s saved).",
        ".options klu rshunt=1e10 gminsteps=0 noopiter",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_figures(points):
    """Levels, DAC bit weights and source resistance from the DC sweep; points maps a plan label to node voltages.

    The bit weights come from the normal configuration. With short high the input pair carries no current,
    so its output conductance leaves the summer output and every DAC step grows with the output resistance.
    Each configuration's scale is its output resistance over the normal one."""
    figures, bases, weights = {}, {}, {}

    def resistance(label, loaded_label):
        quiet, loaded = points[label], points[loaded_label]
        moved = (loaded["sum_ep"] - loaded["sum_en"]) - (quiet["sum_ep"] - quiet["sum_en"])
        value = moved / (2 * OUTPUT_CURRENT)
        if not 50 < value < 5e3:
            raise spice.SimulationError(f"summer output resistance of {value:g} ohm at {label}")
        return value

    figures["summer_rout_ohm"] = resistance("normal_32", "normal_rout")
    figures["summer_rout_nulling_ohm"] = resistance("summer", "summer_rout")
    scales = {"normal": 1.0, "summer": figures["summer_rout_nulling_ohm"] / figures["summer_rout_ohm"],
              "allpass": 1.0}

    def difference(label, phase):
        node_p, node_n = SIDES[phase]
        return points[label][node_p] - points[label][node_n]

    for phase in PHASES:
        levels = [difference(f"normal_{code}", phase) for code in BIT_PATH]
        weights[phase] = bit_weights(BIT_PATH, levels)
        bases[phase] = {"normal": (ZERO_CODE, levels[0])}
        bases[phase].update({config: (code, difference(config, phase)) for config, code in CONFIG_CODES.items()})
    errors = []
    for phase in PHASES:
        modelled = dac_level(*bases[phase]["normal"], weights[phase], CHECK_CODE)
        errors.append(abs(difference(f"normal_{CHECK_CODE}", phase) - modelled) * 1e3)
        figures[f"dac_lsb_{phase}_mv"] = sum(weights[phase].values()) / CODE_MAX * 1e3
        for name, config in (("untrimmed", "normal"), ("untrimmed_short", "summer"), ("untrimmed_short_ap", "allpass")):
            figures[f"{name}_{phase}_mv"] = dac_level(*bases[phase][config], weights[phase], ZERO_CODE,
                                                      scales[config]) * 1e3
    figures["dac_model_error_mv"] = max(errors)
    quiet = points["normal_32"]
    figures["ap_out_offset_mv"] = (quiet["app"] - quiet["apn"]) * 1e3
    common = {phase: 0.5 * (quiet[SIDES[phase][0]] + quiet[SIDES[phase][1]]) for phase in PHASES}
    return figures, bases, weights, scales, common


def allpass_gain(pads, outputs):
    """Allpass gain magnitude from complex pad and output differences at one frequency."""
    if not abs(pads) > 0:
        raise spice.SimulationError("the AC drive did not reach the pads")
    gain = abs(outputs / pads)
    if not 0.1 < gain < 10:
        raise spice.SimulationError(f"allpass gain of {gain:g}")
    return gain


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

    def complex_vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_compdata or info.contents.v_length < 1:
            raise spice.SimulationError(f"no complex vector {name}")
        pairs = ctypes.cast(info.contents.v_compdata, ctypes.POINTER(ctypes.c_double))
        values = np.ctypeslib.as_array(pairs, shape=(2 * info.contents.v_length,))
        return values[0::2] + 1j * values[1::2]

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
        *latch_start_lines(vdd),
        "",
        "* The lane deck's relaxed tolerances with a 50 ps step cap, about half the cost of the defaults. The",
        "* operating point needs gmin stepping, so noopiter skips the plain Newton attempt before it.",
        ".options klu rshunt=1e12 method=gear reltol=3e-3 vntol=1e-4 abstol=1e-9 trtol=15 noopiter",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def latch_start_lines(vdd):
    """Initial conditions that start every latch of the slicer deck resolved.

    The clock starts with ck_o high, so the odd slicers evaluate equal inputs at the operating point, and
    every SR latch and flip-flop stage that holds has a metastable solution."""
    held = {"xsdo.sn": 0, "xsdo.sp": vdd, "xseo.sn": 0, "xseo.sp": vdd}
    for output, complement in (("d_e", "d_eb"), ("e_e", "e_eb"), ("d_o", "d_ob"), ("e_o", "e_ob")):
        held.update({output: vdd, complement: 0})
    held.update({"xd3e.s1": 0, "xd3o.m1": 0})
    return [
        "* LATCH START",
        "* Held for the operating point only. Left to themselves the latches can rest on their metastable",
        "* points and then regenerate together after the first clock edge, where the time step collapsed.",
        *[".ic " + " ".join(f"v({node})={level:g}" for node, level in list(held.items())[start:start + 6])
          for start in range(0, len(held), 6)],
    ]


def first_crossing(time, wave, level, after):
    """Time of the first upward crossing of level after the given time, interpolated."""
    if len(time) != len(wave) or len(time) < 2:
        raise spice.SimulationError("no waveform to find a crossing in")
    for index in range(1, len(time)):
        if time[index] > after and wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise spice.SimulationError(f"no crossing of {level:g} after {after:g} s")


class Slicers:
    """Both data slicers in one clocked transient, paused once a cycle to set the next inputs."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.cycles = 0
        self.unresolved = 0
        self.clock_delay = None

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
        self.session.command("delete all")
        if self.cycles == 0:
            # CLOCK DELAY FROM THE FIRST EDGE
            stop = CLOCK_PHASE + (SLICER_CYCLES + 1) * CLOCK_PERIOD
            self.session.command(f"stop when time > {CLOCK_PHASE + CLOCK_DELAY_RANGE[1]:.6e}")
            self.session.command(f"tran 5p {stop:.6e} 0 {MAX_STEP:g}", pause=True)
            self.clock_delay = first_crossing(self.session.vector("time"), self.session.vector("ck_e"),
                                              self.vdd / 2, CLOCK_PHASE) - CLOCK_PHASE
            if not CLOCK_DELAY_RANGE[0] < self.clock_delay < CLOCK_DELAY_RANGE[1]:
                raise spice.SimulationError(f"ck_e follows clk800p by {self.clock_delay:g} s")
            self.session.command("delete all")
        pause = CLOCK_PHASE + (self.cycles + 1) * CLOCK_PERIOD + self.clock_delay - CHANGE_AHEAD
        self.session.command(f"stop when time > {pause:.6e}")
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


class Sample:
    """Front-end levels and slicer thresholds of one sample, and the logic's passes against them."""

    def __init__(self, bases, weights, thresholds, scales=None):
        self.bases = bases
        self.weights = weights
        self.thresholds = thresholds
        self.scales = scales or {}

    def level(self, config, phase, code):
        return dac_level(*self.bases[phase][config], self.weights[phase], code, self.scales.get(config, 1.0))

    def run_passes(self, shifts=None):
        """Both passes with a noise-free slicer; shifts[config][phase] holds data samples added to the level,
        whose majority then decides each step."""
        def search(config):
            def decide(codes):
                counts = []
                for phase, code in zip(PHASES, codes):
                    margin = self.level(config, phase, code) - self.thresholds[phase]
                    samples = np.zeros(1) if shifts is None else shifts[config][phase]
                    counts.append((int(np.count_nonzero(margin + samples > 0)), samples.size))
                return tuple(counts)
            return decide

        first, _ = null_pass((ZERO_CODE, ZERO_CODE), search("summer"))
        final, _ = null_pass(first, search("allpass"))
        return first, final

    def trimmed_mv(self, final):
        return {phase: residual_mv(self.level("normal", phase, final[index]), self.thresholds[phase])
                for index, phase in enumerate(PHASES)}


def solve_front(session, folder, env, vdd):
    steps = sweep_points(sweep_plan(vdd), vdd)
    deck = spice.render("offset_front.sp", folder, env["header"], env["netlist"], text=front_deck(vdd, steps))
    session.command(f"source {deck.name}")

    # LEVELS AND BIT WEIGHTS IN EACH CONFIGURATION
    session.command(f"dc vstep 0 {len(steps) - 1} 1")
    sweep = {node: session.vector(node) for node in FRONT_NODES}
    if any(len(values) != len(steps) for values in sweep.values()):
        raise spice.SimulationError(f"the front-end sweep has no {len(steps)} points")
    points = {label: {node: values[index] for node, values in sweep.items()}
              for index, (label, *_) in enumerate(steps) if label}
    return front_figures(points)


def measure_gain(session, vdd):
    """Allpass gain at one frequency on the loaded front end at code 32; its own operating point costs about 3 s,
    so only the run with the far end transmitting makes it."""
    steps = sweep_points(sweep_plan(vdd), vdd)
    session.command(f"setcirc {session.circuit_number(FRONT_TITLE)}")
    session.command(f"alter vstep dc={[point[0] for point in steps].index(f'normal_{ZERO_CODE}')}")
    session.command(f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}")
    vectors = {node: session.complex_vector(node)[0] for node in ("rxp", "rxn", "app", "apn")}
    return allpass_gain(vectors["rxp"] - vectors["rxn"], vectors["app"] - vectors["apn"])


def slicer_thresholds(session, folder, env, vdd, rout, common, seeded):
    header, slicer_seed = env["header"], None
    if seeded:
        header, slicer_seed = moved_seed_header(env["header"], folder, SLICER_SEED_OFFSET)
    deck = spice.render("offset_slicers.sp", folder, header, env["netlist"], text=slicer_deck(vdd, rout))
    session.command(f"source {deck.name}")
    slicers = Slicers(session, vdd)

    def decide(probes):
        return slicers.decide({phase: (common[phase] + probe / 2, common[phase] - probe / 2)
                               for phase, probe in probes.items()})

    span = THRESHOLD_SPAN / 2
    thresholds = bisect_both({phase: (-span, span) for phase in PHASES}, decide, BISECTION_STEPS)
    figures = {"slicer_cycles": slicers.cycles, "unresolved_decisions": slicers.unresolved,
               "clock_delay_ps": slicers.clock_delay * 1e12,
               "singular_matrix_warnings": session.singular}
    if slicer_seed is not None:
        figures["slicer_seed"] = slicer_seed
    return thresholds, figures


def measure(env, seed):
    folder = Path(env["folder"]).resolve()
    vdd = env["vdd"]
    session = Shared(folder)
    cwd = os.getcwd()
    os.chdir(folder)
    try:
        figures, bases, weights, scales, common = solve_front(session, folder, env, vdd)
        figures["cpu_front_s"] = cpu_seconds()
        thresholds, found = slicer_thresholds(session, folder, env, vdd, figures["summer_rout_ohm"], common,
                                              seed is not None)
        figures.update(found)
        figures["cpu_slicers_s"] = cpu_seconds() - figures["cpu_front_s"]
    finally:
        session.log()
        os.chdir(cwd)

    sample = Sample(bases, weights, thresholds, scales)
    first, final = sample.run_passes()
    trimmed = sample.trimmed_mv(final)
    for index, phase in enumerate(PHASES):
        figures[f"summer_pass_{phase}_mv"] = residual_mv(sample.level("summer", phase, first[index]), thresholds[phase])
        figures[f"allpass_pass_{phase}_mv"] = residual_mv(sample.level("allpass", phase, final[index]), thresholds[phase])
        figures[f"trimmed_{phase}_mv"] = trimmed[phase]
        figures[f"slicer_threshold_{phase}_mv"] = thresholds[phase] * 1e3
        figures[f"code_first_{phase}"] = first[index]
        figures[f"code_{phase}"] = final[index]
    figures["offset_mv"] = worst_abs(trimmed.values())
    figures["summer_pass_worst_mv"] = worst_abs([figures[f"summer_pass_{phase}_mv"] for phase in PHASES])
    figures["allpass_pass_worst_mv"] = worst_abs([figures[f"allpass_pass_{phase}_mv"] for phase in PHASES])
    figures["code_saturated"] = int(any(code in (0, CODE_MAX) for code in final))
    if seed is not None:
        figures["seed"] = seed
    return figures, sample, session


# FAR END TRANSMITTING
DRIVEN_TITLE = "Filpass offset bench, front end with the far end transmitting"


def driven_plan(vdd):
    """Switch inputs of the two passes as PWL points, held at their last level: the summer's nulling pair
    first (short high), then the allpass input switch (short_ap high)."""
    stop = stimulus.UI * DRIVEN_BITS + 1e-9
    change = 0.5 * stop
    edge = SWITCH_EDGE
    short = [(0.0, vdd), (change, vdd), (change + edge, 0.0)]
    short_ap = [(0.0, 0.0), (change, 0.0), (change + edge, vdd)]
    end = stop - stimulus.UI
    windows = {"summer": (PASS_SETTLE, change), "allpass": (change + PASS_SETTLE, end)}
    return short, short_ap, windows, stop


def switch_source(name, node, points):
    """A PWL voltage source, which holds its last level past its last point."""
    pairs = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"v{name} {node} 0 pwl({pairs})"


def driven_deck(vdd, bits):
    short, short_ap, _, _ = driven_plan(vdd)
    lines = [
        DRIVEN_TITLE,
        ".include @HEADER@",
        ".include @CELLS@",
        ".include @ROOT@/channel/channel.spice",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* DRIVER AND CHANNEL",
        stimulus.driver_lines(bits, "drv", "txp", "txn"),
        "xchannel txp txn rxp rxn channel",
        "",
        "* NULLING SWITCHES AND CODE 32",
        switch_source("c_short", "short_source", short),
        "rc_short short_source short 50",
        switch_source("c_short_ap", "short_ap_source", short_ap),
        "rc_short_ap short_ap_source short_ap 50",
        *[f"vc_ofs{bit} ofs{bit} 0 dc {vdd if ZERO_CODE >> bit & 1 else 0}" for bit in range(6)],
        "",
        *front_end_lines(vdd),
        "",
        "* SOLVER",
        ".options klu reltol=3e-3 method=gear abstol=1e-9 vntol=1e-4 trtol=15 rshunt=1e12 gminsteps=0",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leak_figures(time, differences, windows, quiet, first_instants):
    """Peak data amplitude at each data-slicer input in each pass, its mean shift from the quiet level,
    and the samples that the slicer's majority would see, relative to the quiet level."""
    figures, shifts = {}, {config: [] for config in windows}
    for config, (start, stop) in windows.items():
        peaks, means = [], []
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 10:
            raise ValueError(f"no waveform in the {config} window")
        per_phase = {}
        for phase in PHASES:
            window = differences[phase][keep]
            peaks.append(np.max(np.abs(window - np.mean(window))))
            means.append(np.mean(window) - quiet[config][phase])
            per_phase[phase] = [samples - quiet[config][phase] for samples in
                                sampled_windows(time, differences[phase], start, stop, first_instants[phase],
                                                stimulus.UI)]
        shifts[config] = [{phase: per_phase[phase][index] for phase in PHASES} for index in range(SAMPLE_PHASES)]
        figures[f"driven_leak_{config}_pass_mv"] = max(peaks) * 1e3
        figures[f"driven_shift_{config}_pass_mv"] = means[int(np.argmax(np.abs(means)))] * 1e3
    return figures, shifts


def measure_driven(env, sample, session, quiet):
    folder = Path(env["folder"]).resolve()
    vdd = env["vdd"]
    bits = prbs.prbs7(DRIVEN_BITS, DRIVEN_SEED)
    _, _, windows, stop = driven_plan(vdd)
    start = cpu_seconds()
    cwd = os.getcwd()
    os.chdir(folder)
    try:
        gain = measure_gain(session, vdd)
        deck = spice.render("offset_driven.sp", folder, env["header"], env["netlist"], text=driven_deck(vdd, bits))
        session.command(f"source {deck.name}")
        session.command(f"tran 5p {stop:.6e} 0 25p")
        time = session.vector("time")
        differences = {phase: session.vector(node_p) - session.vector(node_n) for phase, (node_p, node_n) in SIDES.items()}
    finally:
        session.log()
        os.chdir(cwd)
    first = {"even": 0.0, "odd": stimulus.UI}
    levels = {config: {phase: sample.level(config, phase, ZERO_CODE) for phase in PHASES} for config in windows}
    figures, shifts = leak_figures(time, differences, windows, levels, first)

    worst_offset, worst_delta = 0.0, 0.0
    for index in range(SAMPLE_PHASES):
        _, final = sample.run_passes({config: shifts[config][index] for config in shifts})
        for phase, value in sample.trimmed_mv(final).items():
            worst_offset = max(worst_offset, abs(value))
            delta = value - quiet[f"trimmed_{phase}_mv"]
            if abs(delta) > abs(worst_delta):
                worst_delta = delta
    figures["ap_gain"] = gain
    figures["ap_offset_mv"] = quiet["ap_out_offset_mv"] / gain
    figures["offset_driven_mv"] = worst_offset
    figures["offset_driven_delta_mv"] = worst_delta
    figures["cpu_driven_s"] = cpu_seconds() - start
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset nulling of one mismatch sample")
    parser.add_argument("--header", help="corner header while designing (signoff sets SIGNOFF_HEADER)")
    parser.add_argument("--dir", default="build/offset", help="run folder while designing")
    parser.add_argument("--driven", action="store_true",
                        help="also run the nulling switches with the far end transmitting; a header without "
                             "a seed then gives the sample without mismatch")
    args = parser.parse_args(argv)
    env = lane.corner(args)
    env["header"] = str(Path(env["header"]).resolve())
    found = re.search(r"^\.options?\s+seed\s*=\s*(\d+)", Path(env["header"]).read_text(), re.M | re.I)
    if not found and not args.driven:
        raise SystemExit(f"{env['header']} sets no seed, so it draws no mismatch sample")
    seed = int(found.group(1)) if found else None
    if os.environ.get("SIGNOFF_SEED") not in (None, str(seed)):
        raise SystemExit(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} differs from the header's seed {seed}")
    figures, sample, session = measure(env, seed)
    if args.driven:
        figures.update(measure_driven(env, sample, session, figures))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from filpass import spice
from filpass.measure import as_bits
from filpass.prbs import prbs7
from filpass.stimulus import nrz_points, pwl_text

DECK = spice.ROOT / "benches" / "decks" / "demux_tb.sp"
WAVES = "demux_waves.txt"

UI = 625e-12
PERIOD = 2 * UI                   # ck_e and ck_o
FIRST_EDGE = 1e-9                 # start of the first ck_e ramp
RESET_LOW = 0.9e-9                # rst low, after a 100 ps edge
RESET_EDGE = 100e-12
CLOCK_RAMP = 40e-12
SLICER_DELAY = 250e-12            # slicer latch output after the 50 % point of its clock
DATA_RAMP = 40e-12
EDGES = 44                        # ck_e periods simulated
STOP = FIRST_EDGE + EDGES * PERIOD
WINDOW_START = STOP - 32 * PERIOD  # eight whole words
SETTLE = 1e-9                     # outputs stable from clk200 plus this to the next clk200
WORD_BITS = 8
SKIP_WORDS = 2
MAX_LAG = 16                      # ck_e periods searched between slicer edge and word clock
DATA_SEED = 0b1111111
ERROR_SEED = 0b0110101
SETUP_OFFSETS = np.arange(160, -31, -10) * 1e-12
PUSH_OUT = 1.1                    # clock-to-q growth that marks the setup time
LOW, HIGH = 0.3, 0.7              # valid logic levels as fractions of vdd


# WAVEFORM HELPERS

def corner_supply(header):
    """The vdd parameter of a corner header."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise ValueError(f"{header}: no '.param vdd=' line")
    return float(match.group(1))


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines for a waveform file")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise ValueError(f"{path}: non-numeric waveform data") from exc
    if table.ndim != 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise ValueError(f"{path}: ragged or non-finite waveform table")
    return dict(zip(names, table.T))


def _check_waveform(times, *signals):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.isfinite(times).all() or np.any(np.diff(times) <= 0):
        raise ValueError("times must be a finite, strictly increasing 1-D array of two or more points")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != times.shape or not np.isfinite(signal).all():
            raise ValueError("every signal must be finite and sampled at the given times")
        arrays.append(signal)
    return times, arrays


def crossings(times, signal, level, direction=0):
    """Times at which signal crosses level (direction +1 rising, -1 falling, 0 both)."""
    times, (signal,) = _check_waveform(times, signal)
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = signal[index], signal[index + 1]
    return times[index] + (level - v0) / (v1 - v0) * (times[index + 1] - times[index])


# WORD SAMPLING

def sample_words(times, clk200, words, errs, vdd):
    """Word and error bits held between consecutive rising edges of clk200.

    Each bit is read from SETTLE after a rising edge up to the next one. A bit that is not at a
    valid level over that whole window is returned as -1.
    """
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be a positive number, got {vdd!r}")
    if len(words) != WORD_BITS or len(errs) != 2:
        raise ValueError(f"expected {WORD_BITS} word and 2 error waveforms, got {len(words)} and {len(errs)}")
    times, signals = _check_waveform(times, clk200, *words, *errs)
    edges = crossings(times, signals[0], vdd / 2, +1)
    if edges.size < 2:
        raise ValueError("clk200 has fewer than two rising edges")
    if np.min(np.diff(edges)) <= SETTLE:
        raise ValueError("clk200 period is not longer than the settle time")

    def level(signal, start, stop):
        inside = (times > start) & (times < stop)
        values = np.concatenate(([np.interp(start, times, signal)], signal[inside]))
        if np.all(values >= HIGH * vdd):
            return 1
        if np.all(values <= LOW * vdd):
            return 0
        return -1

    samples = []
    for start, stop in zip(edges[:-1] + SETTLE, edges[1:]):
        bits = [level(signal, start, stop) for signal in signals[1:]]
        samples.append((tuple(bits[:WORD_BITS]), tuple(bits[WORD_BITS:])))
    return samples


def check_words(samples, word_edges, ck_e_edges, data, errors, skip=SKIP_WORDS, max_lag=MAX_LAG):
    """Mismatched bits, compared bits, lag and latency in UI of sampled words against the sent bits.

    Sent bit 2n is the even decision at ck_e edge n and bit 2n+1 the odd decision half a period
    later. A word launched after ck_e edge m must hold bits 2(m-L) .. 2(m-L)+7, err0 the error bit
    2(m-L) and err1 the error bit 2(m-L)+1, for one lag L in ck_e periods. Unsettled bits count as
    errors. The lag with the fewest errors is taken among those that can compare every word.
    """
    data = as_bits(data, "data")
    errors = as_bits(errors, "errors")
    word_edges = np.asarray(word_edges, dtype=float)
    ck_e_edges = np.asarray(ck_e_edges, dtype=float)
    if len(samples) != word_edges.size or word_edges.size <= skip:
        raise ValueError("need one clk200 edge per sampled word and more words than are skipped")
    if ck_e_edges.size < 2 or data.size != errors.size:
        raise ValueError("need ck_e edges and equally long data and error streams")

    newest = np.searchsorted(ck_e_edges, word_edges[skip:]) - 1
    chosen = None
    for lag in range(max_lag + 1):
        first = 2 * (newest - lag)
        if first.min() < 0 or first.max() + WORD_BITS > data.size:
            continue
        wrong = 0
        for (word, err), start in zip(samples[skip:], first):
            wrong += sum(bit != data[start + k] for k, bit in enumerate(word))
            wrong += sum(bit != errors[start + k] for k, bit in enumerate(err))
        if chosen is None or wrong < chosen[0]:
            chosen = (wrong, lag)
    if chosen is None:
        raise ValueError("no lag lets every word be compared with the sent bits")
    wrong, lag = chosen
    compared = (len(samples) - skip) * (WORD_BITS + 2)
    latency = np.mean(word_edges[skip:] - ck_e_edges[newest - lag]) / UI
    return int(wrong), compared, lag, float(latency)


# FLIP-FLOP TIMING

def clock_to_q(times, ck, q, vdd, period=PERIOD):
    """Longest delay from a rising clock edge to the output change that follows it."""
    times, (ck, q) = _check_waveform(times, ck, q)
    edges = crossings(times, ck, vdd / 2, +1)
    changes = crossings(times, q, vdd / 2)
    delays = []
    for change in changes:
        before = edges[edges < change]
        if before.size and change - before[-1] < period:
            delays.append(change - before[-1])
    if not delays:
        raise ValueError("the flip-flop output never changes after a clock edge")
    return max(delays)


def setup_time(times, ck, d, q, vdd, push_out=PUSH_OUT, period=PERIOD):
    """Smallest data-to-clock time that still captures with at most push_out times the clock-to-q.

    Each data step is paired with its nearest rising clock edge. Steps in each direction are
    judged apart and the larger setup is returned.
    """
    times, (ck, d, q) = _check_waveform(times, ck, d, q)
    edges = crossings(times, ck, vdd / 2, +1)
    worst = None
    for direction in (+1, -1):
        trials = []
        for step in crossings(times, d, vdd / 2, direction):
            edge = edges[np.argmin(np.abs(edges - step))]
            after = (times > edge) & (times < edge + 0.9 * period)
            captured = (np.interp(edge + 0.9 * period, times, q) > vdd / 2) == (direction > 0)
            moved = crossings(times[after], q[after], vdd / 2, direction) if after.sum() > 1 else []
            delay = moved[0] - edge if captured and len(moved) else math.inf
            trials.append((edge - step, delay))
        if len(trials) < 2:
            raise ValueError("too few data steps for a setup sweep")
        trials.sort(reverse=True)
        reference = trials[0][1]
        if not math.isfinite(reference):
            raise ValueError("the earliest data step was not captured")
        setup = trials[0][0]
        for offset, delay in trials:
            if delay > push_out * reference:
                break
            setup = offset
        worst = setup if worst is None else max(worst, setup)
    return worst


def start_edges(times, ck, div2, div4, vdd):
    """Clock edges that pass before both divider outputs toggle regularly, the whole run long."""
    times, (ck, div2, div4) = _check_waveform(times, ck, div2, div4)
    edges = crossings(times, ck, vdd / 2, +1)
    toggles2 = crossings(times, div2, vdd / 2)
    toggles4 = crossings(times, div4, vdd / 2)
    count2 = np.histogram(toggles2, bins=edges)[0]
    count4 = np.histogram(toggles4, bins=edges[::2])[0]
    bad2 = np.flatnonzero(count2 != 1)
    bad4 = np.flatnonzero(count4 != 1)
    start2 = bad2[-1] + 1 if bad2.size else 0
    start4 = 2 * (bad4[-1] + 1) if bad4.size else 0
    return int(max(start2, start4))


# STIMULUS

def stimulus(vdd):
    """PWL values of the testbench and the bit streams they carry."""
    count = 2 * (EDGES + 2)
    data = prbs7(count, DATA_SEED)
    errors = prbs7(count, ERROR_SEED)
    values = {}
    for name, bits in (("D_E", data[0::2]), ("D_O", data[1::2]), ("E_E", errors[0::2]), ("E_O", errors[1::2])):
        offset = FIRST_EDGE + CLOCK_RAMP / 2 + SLICER_DELAY + (UI if name.endswith("O") else 0.0)
        values[name] = pwl_text(*nrz_points(bits, 0.0, vdd, PERIOD, 0.6 * DATA_RAMP, offset, idle=0.0))

    # Setup sweep: step i lands offset i ahead of edge 2i+1, rising for even i
    points = [(0.0, 0.0)]
    level = 0.0
    for i, offset in enumerate(SETUP_OFFSETS):
        middle = FIRST_EDGE + CLOCK_RAMP / 2 + (2 * i + 1) * PERIOD - offset
        points += [(middle - DATA_RAMP / 2, level), (middle + DATA_RAMP / 2, vdd - level)]
        level = vdd - level
    points.append((STOP, level))
    values["TEST_DATA"] = pwl_text(*zip(*points))

    values.update(FIRST_EDGE=f"{FIRST_EDGE:g}", ODD_EDGE=f"{FIRST_EDGE + UI:g}", STOP=f"{STOP:g}",
                  RESET_FALL=f"{RESET_LOW - RESET_EDGE:g}", RESET_LOW=f"{RESET_LOW:g}",
                  WINDOW_START=f"{WINDOW_START:g}")
    return values, data, errors


# MEASUREMENT

def measure_demux(run_folder, header, netlist=None):
    """Run the demux testbench at one corner and return its figures."""
    folder = Path(run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_supply(header)
    values, data, errors = stimulus(vdd)
    waves_file = folder / WAVES
    waves_file.unlink(missing_ok=True)
    deck = spice.render(DECK, folder, header, netlist, values)
    printed = spice.figures(spice.run(deck, folder))
    for name in ("demux_power_mw", "flipflop_power_mw", "ck_e_load_ff", "ck_o_load_ff", "flipflop_ck_ff"):
        if name not in printed:
            raise spice.SimulationError(f"{deck}: no '{name}' printed")

    waves = read_waves(waves_file)
    times = waves["time"]
    words = [waves[f"w{k}"] for k in range(WORD_BITS)]
    errs = [waves["err0"], waves["err1"]]
    samples = sample_words(times, waves["clk200"], words, errs, vdd)
    word_edges = crossings(times, waves["clk200"], vdd / 2, +1)[:-1]
    ck_e_edges = crossings(times, waves["ck_e"], vdd / 2, +1)
    wrong, compared, _, latency = check_words(samples, word_edges, ck_e_edges, data, errors)

    output_delay = max(clock_to_q(times, waves["clk200"], signal, vdd, 4 * PERIOD) for signal in words + errs)
    return {
        "demux_errors": wrong,
        "demux_bits": compared,
        "demux_power_mw": printed["demux_power_mw"],
        "demux_latency_ui": latency,
        "demux_output_delay_ps": output_delay * 1e12,
        "flipflop_clk_to_q_ps": clock_to_q(times, waves["ck_e"], waves["xdemux.de0"], vdd) * 1e12,
        "flipflop_setup_ps": setup_time(times, waves["ckt"], waves["dt"], waves["qt"], vdd) * 1e12,
        "flipflop_ck_ff": printed["flipflop_ck_ff"],
        "flipflop_power_mw": printed["flipflop_power_mw"],
        "ck_e_load_ff": printed["ck_e_load_ff"],
        "ck_o_load_ff": printed["ck_o_load_ff"],
        "divider_start_edges": start_edges(times, waves["ck_e"], waves["xdemux.div2"], waves["xdemux.div4"], vdd),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="demux testbench at one corner")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--netlist", help="leaf netlist in place of circuits/")
    args = parser.parse_args(argv)
    for name, value in measure_demux(args.dir, args.header, args.netlist).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

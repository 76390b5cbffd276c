"""Slicer and clock-path figures from the StrongARM and clock buffer testbenches."""

import argparse
import math
import re
import sys
from pathlib import Path

from filpass import spice

DECKS = spice.ROOT / "benches" / "decks"
STRONGARM_DECK = DECKS / "strongarm_tb.sp"
CLOCK_DECK = DECKS / "clock_tb.sp"
DELAY_DECK = DECKS / "clock_delay.sp"

THRESHOLD_SERIES = {"offset": "threshold0", "low": "threshold1", "high": "threshold2"}  # data slicer, error slicer at two codes
STEP_SERIES = ("sample0", "sample1")  # rising and falling data step


# PARSED FIGURES

def figure(found, name):
    """One finite figure, or a failure naming what is missing."""
    if name not in found:
        raise ValueError(f"figure {name} missing from the simulation output")
    value = float(found[name])
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite")
    return value


def worst(found, *names):
    """The largest of several figures, such as the rising and falling delay."""
    return max(figure(found, name) for name in names)


def probe_table(found, series, flag):
    """The (value, flag) pairs of a bisection printed as SERIES_probe_K and SERIES_FLAG_K."""
    pattern = re.compile(rf"^{re.escape(series)}_probe_(\d+)$")
    indices = sorted(int(match.group(1)) for name in found if (match := pattern.match(name)))
    if not indices:
        raise ValueError(f"no probes of {series} in the simulation output")
    table = []
    for k in indices:
        value = figure(found, f"{series}_probe_{k}")
        state = figure(found, f"{series}_{flag}_{k}")
        if state not in (0.0, 1.0):
            raise ValueError(f"{series}_{flag}_{k} = {state} is not a logic flag")
        table.append((value, state == 1.0))
    return table


def boundary(table):
    """Midpoint between the highest value flagged below and the lowest value flagged above.

    The flag is true below the boundary. A table with no flip, or with a flagged value above an
    unflagged one, means the bracket or the decision was wrong and fails.
    """
    below = [value for value, flag in table if flag]
    above = [value for value, flag in table if not flag]
    if not below or not above:
        raise ValueError("the probes never change their decision, so the bracket holds no boundary")
    if max(below) >= min(above):
        raise ValueError(f"decisions are not monotonic: {max(below):g} below but {min(above):g} above")
    return 0.5 * (max(below) + min(above))


# DERIVED FIGURES

def sampling_delay_ps(found, series):
    """Sampling instant of one step direction, from the clk800 crossing to the zero crossing at the slicer input."""
    start = boundary(probe_table(found, series, "early"))
    return (start + figure(found, f"{series}_lag") - figure(found, f"{series}_crossing")) * 1e12


def error_figures(strongarm):
    """Error-slicer threshold against the level DAC at two codes, and the straight line through both.

    dlev_error_mv is the threshold less the DAC level at the code where the two differ most, with its sign.
    """
    points = []
    for name in ("low", "high"):
        series = THRESHOLD_SERIES[name]
        index = series[-1]
        code = figure(strongarm, f"dlev{index}_code")
        level = figure(strongarm, f"dlev{index}_mv")
        threshold = boundary(probe_table(strongarm, series, "below"))
        points.append((code, level, threshold))
    (code_low, level_low, low), (code_high, level_high, high) = points
    if code_high == code_low:
        raise ValueError("both error-threshold series ran at the same level code")
    lsb = (high - low) / (code_high - code_low)
    errors = [low - level_low, high - level_high]
    return {
        "error_threshold_low_mv": low,
        "error_threshold_high_mv": high,
        "dlev_low_mv": level_low,
        "dlev_high_mv": level_high,
        "dlev_error_mv": max(errors, key=abs),
        "error_lsb_mv": lsb,
        "error_zero_mv": low - code_low * lsb,
    }


def clock_delay_ps(delay):
    """Sampling instant from the clk800 crossing, the mean of the rising and falling step."""
    rise, fall = (sampling_delay_ps(delay, series) for series in STEP_SERIES)
    return 0.5 * (rise + fall)


def slicer_figures(strongarm, clock, delay):
    """The figures of measure_slicer from the parsed output of the three decks."""
    offset = boundary(probe_table(strongarm, THRESHOLD_SERIES["offset"], "below"))
    figures = {
        "clock_delay_ps": clock_delay_ps(delay),
        "clock_buffer_delay_ps": worst(clock, "clock_e_delay_ps", "clock_o_delay_ps"),
        "slicer_clk_to_q_ps": worst(delay, "slicer_clk_to_q_rise_ps", "slicer_clk_to_q_fall_ps"),
        "slicer_resolve_ps": worst(strongarm, "slicer_resolve_rise_ps", "slicer_resolve_fall_ps"),
        "slicer_offset_mv": offset,
        "slicer_cin_ff": worst(strongarm, "slicer_cin_ff", "slicer_cin_precharge_ff"),
        "slicer_clk_cin_ff": figure(strongarm, "slicer_clk_cin_ff"),
        "slicer_power_mw": figure(strongarm, "slicer_power_mw"),
        "clock_power_mw": figure(clock, "clock_power_mw"),
        "clock_skew_ps": max(abs(figure(clock, "clock_skew_ps")), abs(figure(clock, "clock_skew_fall_ps"))),
        "clock_duty_pct": figure(clock, "clock_e_duty_pct"),
    }
    figures.update(error_figures(strongarm))
    return figures


# SIMULATION

def run_deck(deck, folder, header, netlist=None):
    path = spice.render(deck, folder, header, netlist)
    return spice.figures(spice.run(path, folder))


def measure_slicer(run_folder, header, netlist=None):
    """Run the slicer, clock buffer and clock-delay decks at one corner and return their figures."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    strongarm = run_deck(STRONGARM_DECK, folder, header, netlist)
    clock = run_deck(CLOCK_DECK, folder, header, netlist)
    delay = run_deck(DELAY_DECK, folder, header, netlist)
    return slicer_figures(strongarm, clock, delay)


def measure_clock_delay(run_folder, header, netlist=None):
    """clock_delay.sp alone at one corner, for benches that need the sampling instant."""
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    return clock_delay_ps(run_deck(DELAY_DECK, folder, header, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer and clock-path figures at one corner")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--netlist", help="leaf netlist in place of circuits/")
    args = parser.parse_args(argv)
    for name, value in measure_slicer(args.dir, args.header, args.netlist).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

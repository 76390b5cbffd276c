"""Termination calibration on the transistor replica: the logic's search, its decisions and the result."""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from filpass import spice

DECKS = spice.ROOT / "benches" / "decks"
NOMINAL = 16
TOP = 31
STEPS = (5, 4, 3, 2, 1, 0)  # term_cal bit_index: trial bits 5..1, then the final check
STROBES = 3
REXT_OHM = 500.0
OUT_OF_RANGE_OHM = (250.0, 650.0)  # below code 31 and above code 0 at every corner
TRIM_NAMES = ("term_ohm_p", "term_ohm_n", "term_range_bottom_ohm", "term_range_top_ohm")
VTT_SPAN = 0.05  # range deck, either side of the allpass's vtt
LIMITS_OHM = (46.5, 53.5)  # termination row, each side after calibration
MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

STEP_LINE = re.compile(r"^cal_step_(\d)\s*=\s*(.*)$")
FINAL_LINE = re.compile(r"^cal_final\s*=\s*(.*)$")
PINNED_LINE = re.compile(r"^cal_pinned\s*=\s*(.*)$")


class CalibrationError(ValueError):
    pass


# SEARCH OF THE LOGIC
def decision(strobes):
    """Majority of the three strobes, as term_cal counts its votes."""
    if len(strobes) != STROBES or any(bit not in (0, 1) for bit in strobes):
        raise CalibrationError(f"need {STROBES} strobe bits, got {strobes}")
    return sum(strobes) >= 2


def next_step(term, result, step, decided):
    """term_cal's DECIDE state: the next trial code and result, or the final code and its flags at step 0."""
    if step:
        if decided:
            result = term
        kept = term if decided else result
        trial = kept if step == 1 else kept | (1 << (step - 2))
        return trial, result, False, False
    if term == TOP and decided:
        return NOMINAL, result, True, False
    if term == 0 and not decided:
        return NOMINAL, result, False, True
    return term, result, False, False


def search(decide):
    """Run the search against decide(code) -> three strobe bits. Returns the trials, final code and flags."""
    term, result = NOMINAL, 0
    trials = []
    top = bottom = False
    for step in STEPS:
        strobes = tuple(decide(term))
        trials.append((term, strobes))
        term, result, top, bottom = next_step(term, result, step, decision(strobes))
    return {"trials": trials, "code": term, "pinned_top": top, "pinned_bottom": bottom}


def replay(trials):
    """Check that a deck visited exactly the codes that term_cal would, and return the search result."""
    if len(trials) != len(STEPS):
        raise CalibrationError(f"{len(trials)} search steps, term_cal takes {len(STEPS)}")
    answers = iter(trials)

    def decide(code):
        visited, strobes = next(answers)
        if visited != code:
            raise CalibrationError(f"deck tried code {visited} where term_cal tries {code}")
        return strobes

    return search(decide)


# DECK OUTPUT
def strobe_bit(level, supply):
    """A cal_out level at a strobe as a bit; a level within the middle 60 % of the supply is not a decision."""
    if not math.isfinite(level) or level < -0.2 * supply or level > 1.2 * supply:
        raise CalibrationError(f"cal_out level {level} V out of range")
    if 0.2 * supply < level < 0.8 * supply:
        raise CalibrationError(f"cal_out at {level} V is no decision")
    return int(level > supply / 2)


def read_figures(text, names, deck):
    """The named figures that a deck printed as name = value; a missing or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError as exc:
                raise CalibrationError(f"garbled figure line: {line!r}") from exc
    missing = [name for name in names if name not in found]
    if missing:
        raise CalibrationError(f"figures missing from {deck}: {missing}")
    return found


def read_power(text):
    """Supply power of the replica with its sources, from term_cal.sp's operating point."""
    power = read_figures(text, ["term_replica_power_mw"], "term_cal.sp")["term_replica_power_mw"]
    if not math.isfinite(power) or not 0 < power < 10:
        raise CalibrationError(f"replica power {power} mW out of range")
    return power


def read_search(text, supply):
    """The search steps that term_cal.sp echoes, in its order 5 to 0, with its final code and flags."""
    steps, final, pinned = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if match := STEP_LINE.match(line):
            fields = match.group(2).split()
            if len(fields) != 1 + STROBES:
                raise CalibrationError(f"garbled search step: {line!r}")
            try:
                code = int(fields[0])
                levels = [float(field) for field in fields[1:]]
            except ValueError as exc:
                raise CalibrationError(f"garbled search step: {line!r}") from exc
            step = int(match.group(1))
            if step in steps:
                raise CalibrationError(f"search step {step} printed twice")
            steps[step] = (code, tuple(strobe_bit(level, supply) for level in levels))
        elif match := FINAL_LINE.match(line):
            try:
                final = int(match.group(1))
            except ValueError as exc:
                raise CalibrationError(f"garbled final code: {line!r}") from exc
        elif match := PINNED_LINE.match(line):
            try:
                pinned = tuple(int(float(field)) for field in match.group(1).split())
            except ValueError as exc:
                raise CalibrationError(f"garbled flags: {line!r}") from exc
    missing = [step for step in STEPS if step not in steps]
    if missing or final is None or pinned is None or len(pinned) != 2:
        raise CalibrationError(f"search incomplete: steps {missing} missing, final {final}, flags {pinned}")
    result = replay([steps[step] for step in STEPS])
    if result["code"] != final or (int(result["pinned_top"]), int(result["pinned_bottom"])) != pinned:
        raise CalibrationError(f"deck ended at code {final} with flags {pinned}, term_cal at {result['code']} "
                               f"with {int(result['pinned_top'])} {int(result['pinned_bottom'])}")
    return result


def read_trim(text):
    """Resistance of each side at the code and the ends of the trim range, from term_trim.sp."""
    found = read_figures(text, TRIM_NAMES, "term_trim.sp")
    bad = [name for name in TRIM_NAMES if not math.isfinite(found[name]) or not 5 < found[name] < 500]
    if bad:
        raise CalibrationError(f"termination figures out of range: {[(name, found[name]) for name in bad]}")
    return found


def read_vtt(text, supply):
    """vtt as the allpass sets it, from term_vtt.sp."""
    vtt = read_figures(text, ["term_vtt"], "term_vtt.sp")["term_vtt"]
    if not math.isfinite(vtt) or not 0.1 < vtt < supply / 2:
        raise CalibrationError(f"vtt {vtt} V out of range")
    return vtt


def vtt_values(vtt):
    """Deck fills for a held vtt: the level, 10 mV either side, and the span of the range sweep."""
    return {"VTT": f"{vtt:.4f}", "VTT_BELOW": f"{vtt - 0.01:.4f}", "VTT_ABOVE": f"{vtt + 0.01:.4f}",
            "VTT_LOW": f"{vtt - VTT_SPAN:.4f}", "VTT_HIGH": f"{vtt + VTT_SPAN:.4f}"}


# RUNS
def supply_of(header):
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise CalibrationError(f"{header} sets no vdd")


def allpass_vtt(folder, header, netlist=None):
    """vtt at one corner, set by the allpass with the front end and the replica on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.render(DECKS / "term_vtt.sp", folder, header, netlist)
    return read_vtt(spice.run(deck, folder), supply_of(header))


def calibrate(folder, header, netlist=None, rext_ohm=REXT_OHM, vtt=None):
    """The search on the transistor replica against rext_ohm at one corner, and the termination at its code.

    vtt is held at the allpass's own level, which is measured first unless given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply = supply_of(header)
    if vtt is None:
        vtt = allpass_vtt(folder, header, netlist)
    deck = spice.render(DECKS / "term_cal.sp", folder, header, netlist,
                        values={"REXT": rext_ohm, **vtt_values(vtt)})
    text = spice.run(deck, folder)
    result = read_search(text, supply)
    power = read_power(text)
    code = result["code"]
    bits = {f"T{bit}": supply if code >> bit & 1 else 0 for bit in range(5)}
    deck = spice.render(DECKS / "term_trim.sp", folder, header, netlist, values={**bits, **vtt_values(vtt)})
    figures = read_trim(spice.run(deck, folder))
    figures.update(term_vtt=vtt, term_code=code, term_pinned_top=int(result["pinned_top"]),
                   term_pinned_bottom=int(result["pinned_bottom"]), term_replica_power_mw=power)
    return figures


# MISMATCH SAMPLES
def sample_header(header, folder, seed):
    """The corner header with the kit's mismatch sections and the seed, in the form signoff writes a sample."""
    if seed < 1:
        raise CalibrationError(f"seed {seed} draws no sample, seeds start at 1")
    lines, moved, seeded = [], set(), False
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_FILES:
            if words[2].endswith("_mismatch"):
                raise CalibrationError(f"{header} already draws mismatch: {line!r}")
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            moved.add(Path(words[1]).name)
        elif re.match(r"^\.options?\s+seed\s*=", line, re.I):
            if seeded:
                raise CalibrationError(f"{header} sets its seed twice")
            line = re.sub(r"seed\s*=\s*\S+", f"seed={seed}", line, count=1, flags=re.I)
            seeded = True
        lines.append(line)
    missing = [name for name in MISMATCH_FILES if name not in moved]
    if missing or not seeded:
        raise CalibrationError(f"{header} lacks {missing or ''} {'' if seeded else 'a seed line'}".strip())
    path = Path(folder) / f"sample_{seed}.header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def spread(found, limits=LIMITS_OHM):
    """Mean, sample sigma and extremes of each side over the samples, and the samples that fail the row.

    A sample fails when either side is outside the limits or its search ended on a flag, because a flagged
    search returns to code 16 and its termination was never calibrated."""
    if len(found) < 2:
        raise CalibrationError(f"need two or more samples, got {len(found)}")
    figures, failed, flagged = {}, set(), set()
    low, high = limits
    for side in ("p", "n"):
        values = {}
        for seed, sample in found.items():
            value = sample.get(f"term_ohm_{side}")
            if value is None or not math.isfinite(value):
                raise CalibrationError(f"sample {seed}: term_ohm_{side} missing or not finite ({value})")
            values[seed] = float(value)
            if not low <= value <= high:
                failed.add(seed)
        figures.update({f"term_ohm_{side}_mean": statistics.fmean(values.values()),
                        f"term_ohm_{side}_sigma": statistics.stdev(values.values()),
                        f"term_ohm_{side}_min": min(values.values()),
                        f"term_ohm_{side}_max": max(values.values())})
    for seed, sample in found.items():
        flags = [sample.get("term_pinned_top"), sample.get("term_pinned_bottom")]
        if any(flag not in (0, 1) for flag in flags):
            raise CalibrationError(f"sample {seed}: search flags missing or garbled ({flags})")
        if any(flags):
            flagged.add(seed)
    figures.update(term_samples=len(found), term_samples_flagged=len(flagged),
                   term_samples_failed=len(failed | flagged))
    return figures


def samples(folder, header, seeds, jobs=1, netlist=None):
    """The calibrated termination of each mismatch sample, each with its own vtt from the allpass."""
    folder = Path(folder)

    def one(seed):
        return seed, calibrate(folder / f"sample_{seed}", sample_header(header, folder, seed), netlist)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, seeds))


def seed_range(text):
    """Seeds as first-last or a comma list."""
    try:
        if "-" in text:
            first, last = (int(part) for part in text.split("-"))
            seeds = list(range(first, last + 1))
        else:
            seeds = [int(part) for part in text.split(",")]
    except ValueError as exc:
        raise argparse.ArgumentTypeError(f"seeds {text!r}: give first-last or a comma list") from exc
    if not seeds or min(seeds) < 1:
        raise argparse.ArgumentTypeError(f"seeds {text!r}: at least one seed, each 1 or more")
    return seeds


def out_of_range(folder, header, netlist=None, vtt=None):
    """Searches against a reference below and above the trim range; each must end on its flag."""
    low, high = OUT_OF_RANGE_OHM
    below = calibrate(Path(folder) / "rext_low", header, netlist, low, vtt)
    above = calibrate(Path(folder) / "rext_high", header, netlist, high, vtt)
    return {"term_flag_low_rext": below["term_pinned_top"], "term_flag_high_rext": above["term_pinned_bottom"],
            "term_flag_low_code": below["term_code"], "term_flag_high_code": above["term_code"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="termination calibration on the transistor replica at one corner")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--out-of-range", action="store_true",
                        help=f"also search against {OUT_OF_RANGE_OHM[0]:g} and {OUT_OF_RANGE_OHM[1]:g} ohm")
    parser.add_argument("--seeds", type=seed_range,
                        help="mismatch samples of the corner header instead, as first-last or a comma list")
    parser.add_argument("--jobs", type=int, default=1, help="samples run at once")
    parser.add_argument("--netlist", help="leaf cells in place of circuits/")
    args = parser.parse_args(argv)
    if args.seeds:
        found = samples(Path(args.dir).resolve(), args.header, args.seeds, args.jobs, args.netlist)
        for seed, figures in found.items():
            print(f"sample {seed}: code {figures['term_code']} vtt {figures['term_vtt']:.4f} V "
                  f"p {figures['term_ohm_p']:.3f} n {figures['term_ohm_n']:.3f} ohm "
                  f"flags {figures['term_pinned_top']} {figures['term_pinned_bottom']}")
        for name, value in spread(found).items():
            print(f"{name} = {value:.6g}")
        return 0
    figures = calibrate(Path(args.dir).resolve() / "nominal", args.header, args.netlist)
    if args.out_of_range:
        figures.update(out_of_range(Path(args.dir).resolve(), args.header, args.netlist, figures["term_vtt"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Short own checks at typical, run by the fault entries: termination calibration on the replica, and the
allpass capacitor range at band 4."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filpass import allpass, spice, termination  # noqa: E402

TERM_LIMITS_OHM = (46.5, 53.5)
# The spread of the pole over the capacitor code, read as the ratio of the low-frequency group delays of
# code 31 and code 0. The fixed delay of the buffer and output poles keeps it under the pole ratio itself.
DELAY_RATIO_MIN = 1.7
CORNER_LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


class CheckError(RuntimeError):
    pass


# TYPICAL HEADER
def typical_header(folder):
    """The typical corner header in the form signoff writes, from the kit under PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    missing = [name for name, _ in CORNER_LIBS if not (models / name).is_file()]
    if missing:
        raise CheckError(f"kit model files missing under {models}: {missing}")
    lines = ["* tt"] + [f".lib {models / name} {section}" for name, section in CORNER_LIBS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", ".temp 27", ".param vdd=1.2"]
    path = Path(folder) / "tt.header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# JUDGEMENTS
def judge_termination(figures, limits=TERM_LIMITS_OHM):
    """Both sides inside the limits, and no out-of-range flag against the nominal reference resistor."""
    sides = [figures.get(f"term_ohm_{side}") for side in ("p", "n")]
    if any(value is None or not np.isfinite(value) for value in sides):
        raise CheckError(f"termination figures missing: {sides}")
    flags = [name for name in ("term_pinned_top", "term_pinned_bottom") if figures.get(name) != 0]
    if flags:
        raise CheckError(f"termination calibration flagged against the nominal rext: {flags}")
    low, high = limits
    outside = [value for value in sides if not low <= value <= high]
    if outside:
        raise CheckError(f"termination outside {low} to {high} ohm after calibration: {sides}")
    return sides


def delay_ratio(responses, band=4):
    """Low-frequency group delay at code 31 over code 0 in one band."""
    try:
        top = responses[(band, 31)]
        bottom = responses[(band, 0)]
    except KeyError as exc:
        raise CheckError(f"allpass response missing: {exc}") from exc
    slow, fast = allpass.group_delay(*top), allpass.group_delay(*bottom)
    if not (np.isfinite(slow) and np.isfinite(fast) and fast > 0):
        raise CheckError(f"allpass group delays not usable: {slow}, {fast}")
    return slow / fast


def judge_allpass(ratio, least=DELAY_RATIO_MIN):
    if not ratio >= least:
        raise CheckError(f"allpass range too small: group delay ratio {ratio:.3f} from code 0 to 31, "
                         f"at least {least}")
    return ratio


# RUNS
def run_termination(folder):
    header = typical_header(folder)
    figures = termination.calibrate(Path(folder) / "term", header)
    sides = judge_termination(figures)
    print(f"term_code = {figures['term_code']}")
    for value in sides:
        print(f"term_ohm = {value:.6g}")


def run_allpass(folder):
    header = typical_header(folder)
    deck = spice.render(ROOT / "benches" / "decks" / "allpass_range_ac.sp", folder, header,
                        values={"LOAD_OHM": "48", "LOAD_F": "170f"})
    spice.run(deck, folder)
    bands = allpass.read_bands(Path(folder) / "allpass_range_ac.dat")
    responses = {(band, code): value for band, sweep in bands.items() for code, value in sweep.items()}
    ratio = judge_allpass(delay_ratio(responses))
    print(f"ap_delay_ratio = {ratio:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=["termination", "allpass"])
    parser.add_argument("--dir", default="build/checks")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve() / args.check
    folder.mkdir(parents=True, exist_ok=True)
    try:
        {"termination": run_termination, "allpass": run_allpass}[args.check](folder)
    except (CheckError, spice.SimulationError, termination.CalibrationError, allpass.MeasurementError) as exc:
        print(f"check failed: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

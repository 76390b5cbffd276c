#!/usr/bin/env python3
"""Model margin at 1e-12 against the bench phase, at one corner and one set of codes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import pulse, stateye  # noqa: E402
from model.eye import lane_codes  # noqa: E402

import lane  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="blocks or lane run folder with training.json and corner_model.json")
    parser.add_argument("--out", default="doc/plots/margin_tt.png")
    args = parser.parse_args(argv)

    codes, model = lane.run_codes(args.run)
    codes = lane_codes(codes)
    noise, jitter = stateye.assumptions(model)
    scan = stateye.scan(model, codes)
    phases = [phase for phase, _ in scan]
    margins = [value for _, value in scan]
    quiet = [value for _, value in stateye.scan(model, codes, noise_mv=0, jitter_ps_rms=0)]
    step_ps = pulse.PHASE_STEP * 1e12

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot([p * step_ps for p in phases], quiet, color="0.6", label="no noise or jitter")
    axes.plot([p * step_ps for p in phases], margins, color="C0",
              label=f"{noise:.1f} mV rms noise, {jitter:.0f} ps rms jitter")
    axes.axvline(codes["phase"] * step_ps, color="C1", linestyle="--", label=f"phase code {codes['phase']}")
    axes.axhline(25, color="C3", linewidth=0.8, label="25 mV")
    axes.set_xlabel("bench phase after 1.25 ns (ps)")
    axes.set_ylabel("margin at 1e-12 (mV)")
    axes.set_ylim(bottom=min(0.0, min(margins)))
    axes.set_title(f"Model margin, {model.name}, allpass {codes['ap']} band {codes['gm']}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}, margin {margins[phases.index(codes['phase'])]:.1f} mV at phase {codes['phase']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Eye at the even data-slicer input from a lane run's waveform file."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from filpass import eyeplot  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/filpass.sim.lane/spec/lane/tt",
                        help="lane run folder with lane.dat, training.json and corner_model.json")
    parser.add_argument("--out", default="doc/plots/eye_tt.png")
    parser.add_argument("--title", default="Even data-slicer input, transistor lane, typical (schematic)")
    args = parser.parse_args(argv)

    codes, _ = lane.run_codes(args.run)
    wave = lane.read_wrdata(Path(args.run) / "lane.dat")
    time = wave["time"]
    diff = wave["v(xlane.sum_ep)"] - wave["v(xlane.sum_en)"]
    even, _ = lane.slicer_instants(codes, float(time[-1]))
    # skip the warm-up bits and the channel delay
    keep = time > even[0] + (lane.WARMUP_BITS + 10) * lane.UI
    start = even[even > time[keep][0]][0]
    traces = eyeplot.plot_eye(time[keep], diff[keep], lane.UI, start, args.out, args.title)
    print(f"wrote {args.out} with {traces} traces")
    return 0


if __name__ == "__main__":
    sys.exit(main())

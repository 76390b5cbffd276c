#!/usr/bin/env python3
"""Block sweeps kept out of the blocks bench: tap-1 loop, bias start-up, allpass linearity and the old
40 fF allpass AC at every band."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filpass import allpass, loop, slicer, summer  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="corner header")
    parser.add_argument("--dir", default="build/sweeps", help="run folder")
    parser.add_argument("--clock-delay-ps", type=float,
                        help="blocks figure clock_delay_ps of the same corner; measured here when left out")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    figures = {}
    delay = args.clock_delay_ps
    if delay is None:
        delay = slicer.measure_clock_delay(folder / "delay", args.header)
        figures["clock_delay_ps"] = delay
    figures.update(loop.measure_tap1_loop(folder / "loop", args.header, clock_delay_ps=delay))
    figures.update(summer.measure_start(folder / "start", args.header))
    for code in (0, 12, 31):
        for name, value in allpass.measure_linearity(folder / f"linearity{code}", args.header, code=code).items():
            figures[f"{name}_code{code}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

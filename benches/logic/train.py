#!/usr/bin/env python3
"""Trains the RTL on one corner's lane model and writes the final codes, status, flags and trace."""

import argparse
import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import run  # noqa: E402

CODE_NAMES = ["t", "ap", "gm", "tap1", "tap2", "tap3", "dlev", "ofse", "ofso", "phase", "short", "short_ap"]


def result_file(record):
    """The harness result: final codes, training time, status, flags and a trace of codes against time."""
    codes = {name: int(record["codes"][name]) for name in CODE_NAMES}
    return {
        "codes": codes,
        "train_us": record["train_us"],
        "done": record["step"] == "done",
        "step": record["step"],
        "status": record["status"],
        "flags": record["flags"],
        "steps": record["steps"],
        "prbs7": record.get("prbs7"),
        "model": record.get("model"),
        "trace": record["trace"],
    }


def trained(result):
    return result["done"] and result["status"] == "none" and result["codes"]["short"] == 0 \
        and result["codes"]["short_ap"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corner JSON written by model.corner.save")
    parser.add_argument("--out", required=True, help="result JSON")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", default=None, help="simulation folder (default build/logic/train-PID)")
    args = parser.parse_args(argv)

    corner = Path(args.corner).resolve()
    if not corner.is_file():
        raise SystemExit(f"no corner file {corner}")
    out = Path(args.out)
    out.unlink(missing_ok=True)
    folder = Path(args.dir) if args.dir else run.ROOT / "build" / "logic" / f"train-{os.getpid()}"
    records = run.run_cases(folder, ["harness"],
                            extra_env={"LOGIC_CORNER": str(corner), "LOGIC_SEED": str(args.seed)})
    record = records.get("normal")
    if record is None:
        raise SystemExit(f"training produced no result; see {folder / 'test.log'}")
    result = {"corner": str(corner), "seed": args.seed, **result_file(record)}
    out.write_text(json.dumps(result, indent=1) + "\n")
    codes = " ".join(f"{name}={value}" for name, value in result["codes"].items())
    print(f"{result['step']}, status {result['status']}, flags {result['flags'] or 'none'}, "
          f"train_us = {result['train_us']}")
    print(codes)
    return 0 if trained(result) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus with its loops closed around the bit-by-bit lane model."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def build(build_dir):
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, HERE / "tb_logic.sv"], hdl_toplevel="tb_logic", build_dir=build_dir,
                 timescale=("1ns", "1ps"), always=True, log_file=build_dir / "build.log")
    return runner


def run_cases(build_dir, cases, extra_env=None):
    """Runs the named cocotb tests and returns their records, one dict a case."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = build(build_dir)
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"LOGIC_RESULTS": str(results), **(extra_env or {})}
    runner.test(test_module="logic_cases", hdl_toplevel="tb_logic", testcase=cases, build_dir=build_dir,
                test_dir=build_dir, extra_env=env, log_file=build_dir / "test.log")
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    return records

#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus with its loops closed around the bit-by-bit lane model."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lane_loop import WRAPPED  # noqa: E402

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


# EXPECTED OUTCOMES
BUDGET_US = {"settle": 2, "termination": 2, "offset_summer": 12, "offset_allpass": 4, "acquire": 4,
             "adapt": 48, "phase": 12, "taps": 5, "freeze": 1}
TRAIN_LIMIT_US = 100.0
NULL_CODES = 2.0
TAP_LSBS = 3
DLEV_LSBS = 2
H2_NULL_MV = 3.0


def completes(result, status="none", flags=()):
    return [
        ("ends done", result["step"] == "done"),
        (f"status {status}", result["status"] == status),
        (f"flags {list(flags)}", sorted(result["flags"]) == sorted(flags)),
        ("within 100 us", result["train_us"] <= TRAIN_LIMIT_US),
    ]


def nominal_termination(result, flag):
    return completes(result, "termination", [flag]) + [("termination at code 16", result["codes"]["t"] == 16)]


def checks_for(case, result):
    wraps = result.get("wraps", {})
    unwrapped = set(WRAPPED) <= set(wraps) and not any(wraps.values())
    return [("no code wrapped", unwrapped)] + case_checks(case, result)


def trained_like_the_model(result):
    """Phase at an h(-1) null, taps and dLev at the model's pulse, PRBS7 clean on the trained codes."""
    model = result.get("model", {})
    h, trained, lsb = model.get("h", {}), model.get("trained", {}), model.get("lsb", {})
    prbs = result.get("prbs7", {})

    def near(key, steps):
        return key in h and key in trained and key in lsb and abs(trained[key] - h[key]) <= steps * lsb[key]

    return [
        ("phase within 2 codes of the h(-1) null",
         model.get("null_distance") is not None and model["null_distance"] <= NULL_CODES),
        *[(f"tap{k} within {TAP_LSBS} LSB of h{k}", near(str(k), TAP_LSBS)) for k in (1, 2, 3)],
        (f"dLev within {DLEV_LSBS} LSB of h0", near("0", DLEV_LSBS)),
        ("PRBS7 checker locked", prbs.get("locked") is True),
        ("PRBS7 error-free", prbs.get("errors") == 0),
        ("PRBS7 bits compared", prbs.get("bits", 0) >= 4000),
    ]


def case_checks(case, result):
    codes = result["codes"]
    h2 = result.get("model", {}).get("h", {}).get("-2")
    nulled = (f"h(-2) within {H2_NULL_MV} mV of zero", h2 is not None and abs(h2) <= H2_NULL_MV)
    if case == "normal":
        return completes(result) + trained_like_the_model(result) + [("allpass inside 1..30", 1 <= codes["ap"] <= 30), nulled]
    if case == "precursor":
        # less second precursor moves the null to lower poles, below band 4 at its top code
        return completes(result) + trained_like_the_model(result) + [
            ("allpass inside 1..30", 1 <= codes["ap"] <= 30), ("gm band stepped down", codes["gm"] < 4), nulled]
    if case == "precursor_high":
        return completes(result, "none", ["ap_end"]) + trained_like_the_model(result) + [
            ("gm band stepped down to 0", codes["gm"] == 0), ("allpass at 31", codes["ap"] == 31)]
    if case == "precursor_plus":
        return completes(result, "none", ["ap_end"]) + trained_like_the_model(result) + [
            ("gm band stepped up to 7", codes["gm"] == 7), ("allpass at code 1 or below", codes["ap"] <= 1)]
    if case == "prbs7":
        return completes(result, "none", [flag for flag in result["flags"] if flag == "ap_end"]) + \
            trained_like_the_model(result)
    if case in ("rext_high", "comparator_stuck_0"):
        return nominal_termination(result, "term_bottom")
    if case in ("rext_low", "comparator_stuck_1"):
        return nominal_termination(result, "term_top")
    if case == "no_signal":
        return [
            ("halts", result["step"] == "halt"),
            ("status acquire", result["status"] == "acquire"),
            ("flags ['no_signal']", result["flags"] == ["no_signal"]),
            ("within 100 us", result["train_us"] <= TRAIN_LIMIT_US),
        ]
    raise KeyError(case)


CASES = ["normal", "precursor", "precursor_high", "precursor_plus", "prbs7", "rext_high", "rext_low", "no_signal",
         "comparator_stuck_0", "comparator_stuck_1"]


def step_times(result):
    """Time spent in each step, from the recorded step entries."""
    entries = [(entry["time_us"], entry["step"]) for entry in result["steps"]]
    times = {}
    for (start, step), (end, _) in zip(entries, entries[1:] + [(result["sim_us"], None)]):
        if step in ("done", "halt"):
            continue
        times[step] = times.get(step, 0.0) + end - start
    return times


def print_budget(result):
    times = step_times(result)
    print("step             used_us  budget_us")
    for step, budget in BUDGET_US.items():
        print(f"{step:<16} {times.get(step, 0.0):7.2f}  {budget:g}")
    print(f"{'total':<16} {result['train_us']:7.2f}  {TRAIN_LIMIT_US:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--cases", default=",".join(CASES))
    args = parser.parse_args(argv)
    cases = [case for case in args.cases.split(",") if case]
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise SystemExit(f"unknown cases {unknown}")

    build_dir = Path(args.dir).resolve()
    records = run_cases(build_dir, ["reset_outputs", *cases])

    failures = 0
    reset = records.get("reset")
    if reset is None:
        print("reset: no result")
        unknown_outputs = 1
        failures += 1
    else:
        unknown_outputs = reset["unknown_outputs"]
        print(f"reset: unknown output bits {reset['per_output']}")

    for case in cases:
        result = records.get(case)
        if result is None:
            print(f"{case}: no result (the cocotb test failed or crashed)")
            failures += 1
            continue
        failed = [name for name, ok in checks_for(case, result) if not ok]
        failures += len(failed)
        codes = " ".join(f"{key}={value}" for key, value in result["codes"].items())
        print(f"{case}: {'pass' if not failed else 'FAIL ' + ', '.join(failed)}")
        print(f"  step {result['step']}, status {result['status']}, flags {result['flags'] or 'none'}, "
              f"{result['train_us']} us; {codes}")
        if "model" in result:
            model = result["model"]
            pairs = ", ".join(f"{name} {model['trained'][key]:.1f}/{model['h'][key]:.1f}"
                              for name, key in (("dLev", "0"), ("tap1", "1"), ("tap2", "2"), ("tap3", "3")))
            distance = "no" if model["null_distance"] is None else f"{model['null_distance']:.2f}"
            print(f"  model at the trained codes: phase {distance} codes from the h(-1) null, "
                  f"h(-1) {model['h']['-1']:.1f} mV, h(-2) {model['h']['-2']:.1f} mV; trained/model mV {pairs}")
        if "prbs7" in result:
            print(f"  PRBS7 on the trained codes: {result['prbs7']}")
        if case == "normal":
            (build_dir / "normal.json").write_text(json.dumps(result, indent=1) + "\n")
            print_budget(result)

    normal = records.get("normal")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    if normal is not None:
        print(f"train_us = {normal['train_us']}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

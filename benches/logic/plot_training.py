#!/usr/bin/env python3
"""Plots the codes against time from a logic-bench or harness result (normal case)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SHOWN = [("ap", "allpass code"), ("gm", "gm band"), ("tap1", "tap 1"), ("tap2", "tap 2"), ("tap3", "tap 3"),
         ("dlev", "dLev"), ("phase", "phase"), ("ofse", "offset even"), ("ofso", "offset odd")]
MARKED = {"offset_summer", "offset_allpass", "acquire", "adapt", "phase", "taps", "done"}


def load_trace(path):
    data = json.loads(Path(path).read_text())
    trace = data.get("trace")
    if not trace or not all("time_us" in point for point in trace):
        raise ValueError(f"{path}: no trace of codes against time")
    return data, trace


def plot(data, trace, out, title):
    figure, axis = plt.subplots(figsize=(8.0, 3.6), dpi=90)
    time = [point["time_us"] for point in trace]
    for key, label in SHOWN:
        axis.step(time, [point[key] for point in trace], where="post", label=label, linewidth=1.0)
    for entry in data.get("steps", []):
        if entry["step"] in MARKED:
            axis.axvline(entry["time_us"], color="0.75", linewidth=0.6)
            axis.text(entry["time_us"], 65, entry["step"].replace("_", " "), rotation=90, fontsize=6,
                      va="top", ha="right", color="0.4")
    axis.set_xlabel("time from reset release (µs)")
    axis.set_ylabel("code")
    axis.set_ylim(0, 66)
    axis.set_title(title, fontsize=9)
    # beside the axes, because the allpass code and the gm band run along the bottom
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", nargs="?", default=str(ROOT / "build" / "logic" / "bench" / "normal.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args(argv)
    data, trace = load_trace(args.result)
    title = f"Training on the nominal typical model, RTL in Icarus ({data['train_us']} µs to done)"
    plot(data, trace, args.out, title)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model eye against the transistor eye of one lane run, over the same bits, codes and instants."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from filpass import measure, prbs  # noqa: E402
from model import corner as corners  # noqa: E402
from model.eye import model_eye  # noqa: E402


def transistor_eyes(wave, codes, bits, stop):
    """Eye heights (mV) at the even and odd data-slicer inputs, read as the lane bench reads them."""
    time = wave["time"]
    even, odd = lane.slicer_instants(codes, stop)
    heights = []
    for instants, node_p, node_n in ((even, "xlane.sum_ep", "xlane.sum_en"), (odd, "xlane.sum_op", "xlane.sum_on")):
        diff = wave[f"v({node_p})"] - wave[f"v({node_n})"]
        samples = measure.sample_waveform(time, diff, instants)
        delay = measure.data_delay(instants, samples, bits, lane.UI, lane.WARMUP_BITS)
        keep, labels = measure.labelled(instants, bits, delay, lane.UI, lane.WARMUP_BITS)
        heights.append(1e3 * measure.eye_height(samples[keep], labels))
    return heights


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="lane run folder holding lane.dat")
    parser.add_argument("--codes", default=str(lane.CODES))
    parser.add_argument("--corner", help="corner_model.json (default: the typical model)")
    parser.add_argument("--bits", type=int, default=lane.SENT_BITS)
    args = parser.parse_args(argv)
    codes = lane.load_codes(args.codes)
    bits = prbs.prbs7(args.bits)
    stop = args.bits * lane.UI + 40 * lane.UI
    wave = lane.read_wrdata(Path(args.run) / "lane.dat")
    model = corners.load(args.corner) if args.corner else corners.nominal()
    first = (codes["phase_ps"] + codes["clock_delay_ps"]) * 1e-12
    transistor = transistor_eyes(wave, codes, bits, stop)
    modelled = model_eye(model, bits, codes, first, stop)
    for name, t_mv, m_mv in zip(("even", "odd"), transistor, modelled):
        print(f"eye_height_{name}_mv = {t_mv:.6g}")
        print(f"model_eye_{name}_mv = {m_mv:.6g}")
    error = max(abs(m - t) / t for m, t in zip(modelled, transistor)) * 100
    print(f"model_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

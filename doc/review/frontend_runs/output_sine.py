"""Fundamental gain of the output stage (loop settled) for a 400 mV differential sine, from the DC transfer
curves that output_stage.py writes: quasi-static, at the plan's x3 swing of its band."""
import numpy as np

for corner in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    row = []
    for band in (0, 1, 4, 7):
        data = np.loadtxt(f"out/output_stage_{corner}_b{band}_dc.txt")
        u, out = data[:, 0], data[:, 1]
        slope = (np.interp(0.005, u, out) - np.interp(-0.005, u, out)) / 0.01
        theta = np.linspace(0, 2 * np.pi, 720, endpoint=False)
        wave = np.interp(0.2 * np.sin(theta), u, out)
        fundamental = 2 * np.mean(wave * np.sin(theta))
        row.append(f"band {band}: {20 * np.log10(fundamental / (slope * 0.2)):+.2f} dB")
    print(f"{corner:13s}", " | ".join(row))

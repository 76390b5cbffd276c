"""gm of the 3.2 um input PMOS against its gate (vtt) with the drain at vj, the level at which the plan's replica
runs, at slow and the cold crossing, with the target of the gm.R rule (0.88 mS times 552 ohm over the corner's
segment)."""
import numpy as np
import runner

for corner, target in (("slow", 0.796e-3), ("slow_cold", 0.809e-3), ("tt", 0.88e-3)):
    data = np.loadtxt(f"out/{corner}_pmos.txt")
    gates = np.arange(-0.3, 0.9 + 1e-9, 0.005)
    drains = np.unique(np.round(data[:, 1], 4))
    gm = np.abs(data[:, 5]).reshape(len(drains), len(gates))
    ids = np.abs(data[:, 3]).reshape(len(drains), len(gates))
    log = open(f"out/sweeps_{corner}.log").read().split("RESULT vj")[1].split()
    for band, vj in zip((0, 4, 7), map(float, log[:3])):
        row = np.array([np.interp(vj, drains, gm[:, k]) for k in range(len(gates))])
        cur = np.array([np.interp(vj, drains, ids[:, k]) for k in range(len(gates))])
        k = np.argmax(row)
        picks = [f"{g:+.2f} V {np.interp(g, gates, row) * 1e3:.3f} mS" for g in (0.2, 0.1, 0.0, -0.1, -0.2)]
        print(f"{corner} band {band} drain {vj:.3f}: target {target * 1e3:.3f} mS, peak {row[k] * 1e3:.3f} mS at gate "
              f"{gates[k]:+.3f} V ({cur[k] * 1e6:.0f} uA); " + ", ".join(picks))

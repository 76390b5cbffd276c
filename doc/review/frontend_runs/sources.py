"""PMOS L 0.3u source at 40 uA/um (set at Vsd 0.55 V): current and gds against Vsd, per um."""
import numpy as np

WIDTH = 10.0
for corner in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    data = np.loadtxt(f"out/devices_{corner}_p3.txt")
    vg = data[:, 0]
    vgs = np.unique(np.round(vg, 4))
    nd = len(vg) // len(vgs)
    ids = np.abs(data[:, 1]).reshape(nd, len(vgs)) / WIDTH * 1e6
    gds = np.abs(data[:, 3]).reshape(nd, len(vgs)) / WIDTH * 1e6
    gm = np.abs(data[:, 5]).reshape(nd, len(vgs)) / WIDTH * 1e6
    vds = np.round(np.arange(0.05, 0.8 + 1e-9, 0.01)[:nd], 3)
    k55 = np.argmin(abs(vds - 0.55))
    vsg = np.interp(40, ids[k55, :], vgs)
    row = []
    for v in (0.55, 0.46, 0.40, 0.335, 0.30):
        k = np.argmin(abs(vds - v))
        i = np.interp(vsg, vgs, ids[k, :])
        g = np.interp(vsg, vgs, gds[k, :])
        row.append(f"Vsd {v:.3f}: {i:5.1f} uA/um gds {g:5.1f} uS/um")
    print(corner, f"Vsg {vsg:.3f}", " | ".join(row))

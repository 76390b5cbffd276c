# Node common mode if the band scales current 1:3 at fixed NMOS widths (nominal band 4 at 17.5 uA/um)
import numpy as np
W = 10.0
for c in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    d = np.loadtxt(f"out/nmos_sweep_{c}.txt")
    i, vgs, gm = d[:, 0], d[:, 1], d[:, 3]
    row = []
    for band in [0, 4, 7]:
        J = 17.5 * 3 ** ((band - 4) / 7)
        k = J * W * 1e-6
        row.append(f"band {band} J {J:4.1f}: Vgs {np.interp(k, i, vgs):.3f} gm {1e3*np.interp(k, i, gm)/W:.3f} mS/um")
    print(f"{c:13s} " + " | ".join(row))

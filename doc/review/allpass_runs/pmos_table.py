import numpy as np
for c in ["tt", "slow_cold", "fast_hot_low"]:
    d = np.loadtxt(f"out/pmos_sweep_{c}.txt")
    # rows: vd outer? columns: vg, ids, vg, gds, vg, vdss, vg, gm; inner sweep is vg
    vg = d[:, 0]; ids = abs(d[:, 1]); gds = d[:, 3]; vdss = d[:, 5]; gm = d[:, 7]
    nvd = np.sum(vg == vg[0])
    vgs = vg.reshape(nvd, -1)[0]; vds = np.arange(0.1, 0.6001, 0.02)
    I = ids.reshape(nvd, -1); G = gds.reshape(nvd, -1); V = vdss.reshape(nvd, -1); GM = gm.reshape(nvd, -1)
    print(c)
    for J in [5, 10, 20, 40]:   # uA/um
        # Vsg giving J at Vsd 0.5
        k = np.argmin(abs(vds - 0.5))
        vsg = np.interp(J * 1e-5, I[k], vgs)
        row = []
        for vsd in [0.16, 0.2, 0.24, 0.3, 0.4, 0.52]:
            kk = np.argmin(abs(vds - vsd))
            i = np.interp(vsg, vgs, I[kk]); g = np.interp(vsg, vgs, G[kk]); gmm = np.interp(vsg, vgs, GM[kk])
            row.append(f"Vsd {vds[kk]:.2f}: I/I0 {i/(J*1e-5):.2f} gds/Id {g/i:4.2f}")
        print(f"  J {J:3d} uA/um Vsg {vsg:.3f} | " + " | ".join(row))

import numpy as np
for name, c in [("ns_tt", "tt"), ("ns_sc", "slow_cold"), ("ns_fhl", "fast_hot_low")]:
    d = np.loadtxt(f"out/{name}_{c}.txt")
    i, vp, vn = d[:, 0], d[:, 1], d[:, 3]
    vd = vp - vn
    dv = np.gradient(vd, i)
    print(c, "vd range %.3f..%.3f" % (vd.min(), vd.max()))
    for target in [0.0, 0.1, 0.2, 0.3, 0.4]:
        k = np.argmin(abs(vd - target))
        print(f"   vd {vd[k]:+.3f} V at idd {1e6*i[k]:+6.1f} uA: vp {vp[k]:.3f} vn {vn[k]:.3f}  dvd/di {dv[k]/1e3:8.1f} kohm")
    print("   monotonic:", bool(np.all(np.diff(vd) > 0)), " jumps >50 mV:", int(np.sum(abs(np.diff(vd)) > 0.05)))

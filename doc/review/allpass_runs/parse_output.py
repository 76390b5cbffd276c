import numpy as np
for c in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    d = np.loadtxt(f"out/output_stage_{c}_dc.txt")
    i, vp, vn = d[:, 0], d[:, 1], d[:, 3]
    vd = vp - vn
    k0 = np.argmin(abs(i))
    slope = np.gradient(vd, i)[k0]
    out = []
    for target in [0.2, 0.3, 0.4]:
        if vd.max() < target:
            out.append(f"vd {target}: not reached (max {vd.max():.3f})")
            continue
        k = np.argmin(abs(vd - target))
        out.append(f"vd {vd[k]:.2f}: gain {vd[k]/(slope*i[k]):.3f} cm {0.5*(vp[k]+vn[k]):.3f} low side {vn[k]:.3f}")
    print(f"{c:13s} cm0 {vp[k0]:.3f} | " + " | ".join(out))

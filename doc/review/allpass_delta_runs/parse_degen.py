import numpy as np
W = 20.0
cases = {"slow_cold": [0.46, 0.526, 0.59], "tt": [0.464, 0.505, 0.547], "fast_hot_low": [0.395, 0.45, 0.499], "slow": [0.476, 0.57], "fast": [0.448, 0.524]}
for c, vgs in cases.items():
    d = np.loadtxt(f"out/degen_{c}.txt")
    vg = d[:, 0]
    col = lambda k: d[:, 2*k+1]
    ida = [col(k) for k in range(5)]; vs = [None] + [col(5+k) for k in range(4)]
    idb = [col(9+k) for k in range(5)]
    cg = col(14) + col(15) + col(16)
    print(f"== {c}")
    for v in vgs:
        i = np.argmin(abs(vg - v))
        line = f" Vg {v:.3f}: Cg0 {cg[i]/W*1e15:.2f} fF/um |"
        for k in range(5):
            gm = np.gradient(ida[k], vg)[i]; gmb = np.gradient(idb[k], vg)[i]
            rs = vs[k][i]/ida[k][i] if k else 0.0
            line += f" Rs {rs:4.0f}: I {ida[k][i]/W*1e6:6.2f} uA/um gm {gm/W*1e3:.3f} mS/um share {gm*rs:.2f} gm(0.375)/gm {gmb/gm:.2f} |"
        print(line)
    # band dependence at each Rs: gm_eff at top vs bottom Vg
    lo, hi = np.argmin(abs(vg-vgs[0])), np.argmin(abs(vg-vgs[-1]))
    r = [20*np.log10(np.gradient(ida[k], vg)[hi]/np.gradient(ida[k], vg)[lo]) for k in range(5)]
    cur = [ida[k][hi]/ida[k][lo] for k in range(5)]
    print("  gm_eff ratio top/bottom Vg (dB): " + " ".join(f"{x:.1f}" for x in r) + "   current ratio: " + " ".join(f"{x:.1f}" for x in cur))

import numpy as np
corners = ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]
data = {}
for c in corners:
    d = np.loadtxt(f"out/nmos_sweep_{c}.txt")
    data[c] = dict(i=d[:, 0], vgs=d[:, 1], gm=d[:, 3], gds=d[:, 5], vdsat=d[:, 7], vth=d[:, 9])
W = 10.0
print("density where Vgs = 0.62 V at slow_cold and 0.45 V at fast_hot_low, uA/um")
for c, v in [("slow_cold", 0.62), ("fast_hot_low", 0.45)]:
    x = data[c]
    print(c, np.interp(v, x["vgs"], x["i"]) / W * 1e6)
for J in [10, 20, 40, 60, 100]:
    print(f"J = {J} uA/um")
    for c in corners:
        x = data[c]; i = J * W * 1e-6
        g = lambda k: np.interp(i, x["i"], x[k])
        print(f"  {c:13s} Vgs {g('vgs'):.3f} Vth {g('vth'):.3f} gm/Id {g('gm')/i:5.1f} gm/gds {g('gm')/g('gds'):5.1f} vdsat {g('vdsat'):.3f}")

"""Device table from devices.sp: Vgs, gm, gm/Id, gds and gate capacitance per um at a given density."""
import sys
import numpy as np

CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]
WIDTH = 10.0  # um in every deck device


def load(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1::2]


def at_density(path, density):
    sweep, cols = load(path)
    ids = np.abs(cols[:, 0]) / WIDTH * 1e6
    vgs = np.interp(density, ids, sweep)
    row = [np.interp(density, ids, cols[:, k]) for k in range(1, cols.shape[1])]
    return vgs, row


def pmos_vsat(path, density):
    """Vsd at which the L 0.3u source current drops 5 % under its value at Vsd 0.55 V, at the Vsg that gives
    the density at 0.55 V."""
    data = np.loadtxt(path)
    vg = data[:, 0]
    ids = np.abs(data[:, 1]) / WIDTH * 1e6
    vgs = np.unique(np.round(vg, 4))
    nd = len(ids) // len(vgs)
    ids = ids.reshape(-1, len(vgs)).T if False else ids.reshape(nd, len(vgs))
    vds = np.arange(0.05, 0.8 + 1e-9, 0.01)[:nd]
    at55 = ids[np.argmin(abs(vds - 0.55)), :]
    vsg = np.interp(density, at55, vgs)
    col = np.array([np.interp(vsg, vgs, ids[k, :]) for k in range(nd)])
    ref = np.interp(0.55, vds, col)
    vsat = np.interp(0.95 * ref, col, vds)
    return vsg, vsat


for corner in CORNERS:
    base = f"out/devices_{corner}"
    out = [corner]
    v, (gm, gds, cgg) = at_density(base + "_n.txt", 30)
    out.append(f"N30 vgs {v:.3f} gm {gm*1e3/WIDTH:.3f} gm/Id {gm/(30e-6*WIDTH):.2f} gds {gds*1e6/WIDTH:.1f} cgg {cgg*1e15/WIDTH:.2f}")
    v, (gm, gds, cgg) = at_density(base + "_n.txt", 14)
    out.append(f"N14 vgs {v:.3f} gm/Id {gm/(14e-6*WIDTH):.2f} gds {gds*1e6/WIDTH:.1f}")
    for dens in (30, 40, 50):
        v, (gm, gds, cgg) = at_density(base + "_p.txt", dens)
        out.append(f"P{dens} vsg {v:.3f} gm {gm*1e3/WIDTH:.3f} gm/Id {gm/(dens*1e-6*WIDTH):.2f} gds {gds*1e6/WIDTH:.1f} cgg {cgg*1e15/WIDTH:.2f}")
    v, (gm, gds) = at_density(base + "_pd.txt", 40)
    out.append(f"P40diode vsg {v:.3f} gm/Id {gm/(40e-6*WIDTH):.2f}")
    vsg, vsat = pmos_vsat(base + "_p3.txt", 40)
    out.append(f"P(L0.3)40 vsg {vsg:.3f} vsd95 {vsat:.3f}")
    print("\n  ".join(out))

"""Reads the sweeps of sweeps.py and prints the revised plan's operating points at every corner."""
import numpy as np
import runner

VTT = {"tt": 0.34, "slow": 0.09, "fast": 0.50, "slow_cold": 0.26, "fast_hot_low": 0.30}
VCM = {"tt": 0.70, "slow": 0.65, "fast": 0.70, "slow_cold": 0.65, "fast_hot_low": 0.65}
RSEG_TT = 552.0
PEAK = 0.183                      # PRBS15 peak per side at the pad
OUT_PEAK = 0.70 * 2 * PEAK * 1.07 / 2   # per side at the allpass output
DENSITY = {0: 20e-6, 4: 30e-6, 7: 45e-6}
BANDS = [0, 4, 7]


def load(name, columns):
    data = np.loadtxt(f"out/{name}.txt")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def table(corner):
    vdd = runner.VDD[corner]
    log = open(f"out/sweeps_{corner}.log").read()
    fields = log.split("RESULT vj")[1].split("\n")[0].split()
    vj = dict(zip(BANDS, map(float, fields[:3])))
    rseg = 0.1 / abs(float(fields[4]))
    return vdd, vj, rseg


def cascode(corner):
    vdd, vj, rseg = table(corner)
    vout, cols = load(f"{corner}_cascode", 10)
    vcg = cols[0]
    print(f"-- {corner}: cascode (32 um, L 0.13) on gout_x (16 um), output cm {VCM[corner]} V, "
          f"low peak {VCM[corner] - OUT_PEAK:.3f} V")
    for k, band in enumerate(BANDS):
        drain, current = cols[1 + k], np.abs(cols[4 + k])
        top = np.isclose(vout, vout[vout <= vdd + 1e-9].max())
        gates = vcg[top]
        need = np.interp(vj[band], drain[top], gates)
        ideal = 16 / 7 * 7e-6 * DENSITY[band] / 1e-6
        at_vdd = np.isclose(vcg, np.round(vdd / 0.02) * 0.02) & ~np.isclose(vout, 0)
        rows = []
        for level in (VCM[corner], VCM[corner] - OUT_PEAK):
            pick = at_vdd & np.isclose(vout, np.round(level / 0.005) * 0.005)
            i = np.argmax(pick)
            sel = np.where(at_vdd)[0]
            g = np.gradient(current[sel], vout[sel])
            gout = np.interp(vout[i], vout[sel], g)
            rows.append(f"out {vout[i]:.3f}: drain {drain[i]:.3f} V, current {current[i] / ideal:.3f} of 16/7, "
                        f"gds {gout * 1e6:.0f} uS")
        print(f"  band {band}: vj {vj[band]:.3f} V, cascode gate for drain at vj {need:.2f} V (vdd {vdd}); "
              f"gate at vdd: " + "; ".join(rows))


def pmos(corner):
    vdd, vj, rseg = table(corner)
    _, cols = load(f"{corner}_pmos", 5)
    vdp = cols[0]
    ids, gm, gds, cgg = (np.abs(c) for c in cols[1:])
    gates = np.arange(-0.3, 0.9 + 1e-9, 0.005)
    drains = np.unique(np.round(vdp, 4))
    shape = (len(gates), len(drains))
    ids, gm, gds, cgg = (x.reshape(shape[::-1]).T for x in (ids, gm, gds, cgg))

    def at(grid, vg, vd):
        column = np.array([np.interp(vd, drains, grid[r]) for r in range(len(gates))])
        return np.interp(vg, gates, column)

    target = 0.88e-3 * RSEG_TT / rseg
    vtt = VTT[corner]
    print(f"-- {corner}: gin 3.2 um, plan vtt {vtt} V, gm target {target * 1e3:.3f} mS")
    print(f"  at plan vtt, drain 0.55 V: gm {at(gm, vtt, 0.55) * 1e3:.3f} mS, {at(ids, vtt, 0.55) * 1e6:.0f} uA")
    for band in BANDS:
        swing = PEAK * {0: 0.65, 4: 0.5, 7: 0.5}[band]
        d = vj[band]
        column = np.array([np.interp(d, drains, gm[r]) for r in range(len(gates))])
        best = column.max()
        need = gates[np.where(column >= target)[0].max()] if best >= target else float("nan")
        rest = (at(ids, vtt, d), at(gm, vtt, d), at(gds, vtt, d))
        low = (at(ids, vtt - PEAK, d + swing), at(gm, vtt - PEAK, d + swing), at(gds, vtt - PEAK, d + swing))
        print(f"  band {band}: drain vj {d:.3f}: vtt for target {need:.3f} V (max gm {best * 1e3:.3f} mS); "
              f"rest {rest[0] * 1e6:.0f} uA gm {rest[1] * 1e3:.3f} gds/gm {rest[2] / rest[1]:.3f}; "
              f"gate -183 mV, drain +{swing * 1e3:.0f} mV: {low[0] * 1e6:.0f} uA gm {low[1] * 1e3:.3f} "
              f"gds/gm {low[2] / low[1]:.3f}; gdf {7 * DENSITY[band] * 1e6:.0f} uA")
        def harmonic(amplitude):
            theta = np.linspace(0, 2 * np.pi, 128, endpoint=False)
            v = amplitude * np.sin(theta)
            gain_x = {0: 0.65, 4: 0.5, 7: 0.5}[band]
            plus = np.array([at(ids, vtt - x, d + gain_x * x) for x in v])
            minus = np.array([at(ids, vtt + x, d - gain_x * x) for x in v])
            return 2 * np.mean((plus - minus) * np.sin(theta)) / amplitude, np.mean((plus + minus) / 2) - at(ids, vtt, d)
        small, _ = harmonic(0.01)
        for amplitude, label in ((0.1, "400 mV sine"), (PEAK, "PRBS15 peak")):
            fundamental, common = harmonic(amplitude)
            print(f"    {label}: differential fundamental {20 * np.log10(fundamental / small):+.2f} dB "
                  f"against 10 mV, mean common-mode current {common * 1e6:+.1f} uA a side")


def gate(corner):
    vdd, vj, rseg = table(corner)
    va, cols = load(f"{corner}_gate", 1)
    r = 0.001 / np.abs(cols[0])
    vtt = VTT[corner]
    out = []
    for level in (vtt - PEAK, vtt, vtt + 0.1, vtt + PEAK):
        res = np.interp(level, va, r)
        loss = 10 * np.log10(1 + (2 * np.pi * 800e6 * res * 15e-15) ** 2)
        out.append(f"{level:.3f} V {res:.0f} ohm ({loss:.2f} dB at 800 MHz, 15 fF)")
    print(f"-- {corner}: transmission gate: " + "; ".join(out))


def esd(corner):
    vdd, vj, rseg = table(corner)
    vp, cols = load(f"{corner}_esd", 2)
    low = VTT[corner] - PEAK
    i1 = np.interp(low, vp, cols[0])
    g = np.gradient(cols[0], vp)
    print(f"-- {corner}: diodevss at pad {low:.3f} V: {i1 * 1e9:.2f} nA, {np.interp(low, vp, g) * 1e6:.3f} uS; "
          f"at -0.3 V {np.interp(-0.3, vp, cols[0]) * 1e6:.2f} uA")


def square(corner):
    vdd, vj, rseg = table(corner)
    vsw, cols = load(f"{corner}_square", 6)
    rl = 700 * rseg / RSEG_TT
    print(f"-- {corner}: output devices (24 um a side), R_L {rl:.0f} ohm, output cm {VCM[corner]} V")
    for k, band in enumerate(BANDS):
        i = np.abs(cols[k]) * 24 / 8
        i0 = np.interp(0, vsw, i)
        gm = np.interp(0, vsw, np.gradient(i, vsw))
        swing = PEAK * {0: 0.65, 4: 0.5, 7: 0.5}[band]
        if band == 7:
            gm4 = np.interp(0, vsw, np.gradient(np.abs(cols[1]) * 24 / 8, vsw))
            swing = PEAK * 0.5 * gm4 / gm
        cm = (np.interp(swing, vsw, i) + np.interp(-swing, vsw, i)) / 2 - i0
        load_current = (vdd - VCM[corner]) / rl
        print(f"  band {band}: current {i0 * 1e6:.0f} uA, load {load_current * 1e6:.0f} uA, common-mode source "
              f"needs {(i0 - load_current) * 1e6:+.0f} uA; gate swing {swing * 1e3:.0f} mV, common-mode current "
              f"{cm * 1e6:.1f} uA a side, {cm * rl * 1e3:.1f} mV on R_L alone, {cm / 0.015 * 1e3 - 1e3 / rl:.2f} mS more "
              f"for 15 mV")


def cmload(corner):
    vdd, vj, rseg = table(corner)
    vcm, cols = load(f"{corner}_cmload", 5)
    level = VCM[corner]
    j13, gm13, j30, gm30 = (np.abs(np.interp(level, vcm, c)) / 10 for c in cols[:4])
    print(f"-- {corner}: PMOS diode at {level} V (vsg {vdd - level:.2f}): L 0.13 {j13 * 1e6:.2f} uA/um "
          f"{gm13 * 1e6:.1f} uS/um; L 0.3 {j30 * 1e6:.2f} uA/um {gm30 * 1e6:.1f} uS/um")


if __name__ == "__main__":
  for corner in runner.CORNERS:
    print(f"== {corner}: vj and rppd segment", table(corner))
    cascode(corner)
    pmos(corner)
    gate(corner)
    esd(corner)
    square(corner)
    cmload(corner)

"""Best-case allpass gain at 100 MHz against tt, per band and corner, from the sweeps: R_L.(gout_f/gdf).gff with
gff set by the gm.R loop with the replica's drain at vj (at its gm peak where the target is out of reach), gff's own drain conductance on f, the output devices' current against
their width ratio with the cascode gate at vdd and the output at its common mode, and the cascoded output devices'
conductance on R_L. f's common-mode load and source, the output sources and the common-mode load are left out."""
import numpy as np
import analysis
import runner

TARGET = 0.88e-3


def gain(corner, band):
    vdd, vj, rseg = analysis.table(corner)
    d = vj[band]
    _, cols = analysis.load(f"{corner}_pmos", 5)
    gates = np.arange(-0.3, 0.9 + 1e-9, 0.005)
    drains = np.unique(np.round(cols[0], 4))
    gm, gds = (np.abs(c).reshape(len(drains), len(gates)).T for c in cols[2:4])
    target = TARGET * analysis.RSEG_TT / rseg
    curve = np.array([np.interp(d, drains, row) for row in gm])
    above = np.where(curve >= target)[0]
    vtt = gates[above.max()] if len(above) else gates[np.argmax(curve)]
    gm_ff = min(np.interp(vtt, gates, curve), target) if len(above) else curve.max()
    gds_ff = np.interp(vtt, gates, [np.interp(d, drains, row) for row in gds])
    vsw, square = analysis.load(f"{corner}_square", 3)
    k = analysis.BANDS.index(band)
    gm_df = np.interp(0, vsw, np.gradient(np.abs(square[k]), vsw)) * 7 / 8
    vout, casc = analysis.load(f"{corner}_cascode", 10)
    at_vdd = np.isclose(casc[0], np.round(vdd / 0.02) * 0.02)
    current = np.abs(casc[4 + k])[at_vdd]
    level = analysis.VCM[corner]
    mirror = np.interp(level, vout[at_vdd], current) / (16 * analysis.DENSITY[band])
    g_out = 1.5 * np.interp(level, vout[at_vdd], np.gradient(current, vout[at_vdd]))
    r_load = 700 * rseg / analysis.RSEG_TT
    terms = (gm_ff / target, mirror, 1 / (1 + gds_ff / gm_df), 1 / (1 + g_out * r_load))
    return float(np.prod(terms)), terms, vtt


if __name__ == "__main__":
    reference, _, _ = gain("tt", 4)
    for corner in runner.CORNERS:
        for band in analysis.BANDS:
            value, terms, vtt = gain(corner, band)
            print(f"{corner} band {band}: {20 * np.log10(value / reference):+.2f} dB against tt band 4 "
                  f"(vtt {vtt:.3f} V, gff/target {terms[0]:.3f}, output current/width ratio {terms[1]:.3f}, "
                  f"gff drain on f {terms[2]:.3f}, output conductance {terms[3]:.3f})")

"""Loss of node x1 with the plan's devices: g12 drains (NMOS 9.8u, L 0.18u), a loss pair of a 4u diode and a
cross-coupled device (4u + dw), and a PMOS source (L 0.3u, 13.4u) carrying the node current from a diode at the
same length. The cross-pair excess dw is fixed at tt band 4 so that g12 over the node's net conductance is 60.
Prints that figure (effective gm*ro, which must stay at 40 or more and positive) at every corner and band."""
import runner
from output_stage import DAC, BANDS

TEXT = """* x1 loss, {corner}, band {band}
.include {head}/{corner}.spice
.param dw={dw}
vdd vdd 0 {{vdd}}
ivj vdd vj {ivj}
xvj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ex1 x1 0 vj 0 1
xg12 x1 vj 0 0 sg13_lv_nmos w=9.8u l=0.18u ng=5
xld x1 x1 0 0 sg13_lv_nmos w=4u l=0.18u ng=2
xlc x1 vj 0 0 sg13_lv_nmos w={{4u+dw}} l=0.18u ng=2
isrc pb 0 {isrc}
xsd pb pb vdd vdd sg13_lv_pmos w=13.4u l=0.3u ng=6
xsrc x1 pb vdd vdd sg13_lv_pmos w=13.4u l=0.3u ng=6
.control
set num_threads=1
op
let g = @n.xg12.nsg13_lv_nmos[gds] + @n.xld.nsg13_lv_nmos[gds] + @n.xlc.nsg13_lv_nmos[gds] + @n.xsrc.nsg13_lv_pmos[gds] + @n.xld.nsg13_lv_nmos[gm] - @n.xlc.nsg13_lv_nmos[gm]
let gmro = @n.xg12.nsg13_lv_nmos[gm]/g
let gsrc = @n.xsrc.nsg13_lv_pmos[gds]
let gcross = @n.xlc.nsg13_lv_nmos[gm] - @n.xld.nsg13_lv_nmos[gm]
echo "RESULT gmro $&gmro g_us $&g src_gds $&gsrc cross_net $&gcross vj $&v(vj)"
quit
.endc
.end
"""


def decks(dw, cases):
    out = []
    for corner, band in cases:
        index = BANDS.index(band)
        density = 30 * DAC[corner][index] / DAC["tt"][3]
        width = 9.8 + 8 + dw * 1e6
        out.append((f"x1_loss_{corner}_b{band}", TEXT.format(corner=corner, band=band, head=runner.HEAD, dw=dw,
                    ivj=density * 10e-6, isrc=density * 1e-6 * width)))
    return out


def gmro(dw, cases):
    res = runner.run(decks(dw, cases))
    return {name: float(lines[0].split()[1]) for name, lines in res.items()}


# fix dw at tt band 4 for gm*ro = 60 by bisection on 1/gmro
low, high = 0.0, 4e-6
for _ in range(18):
    mid = 0.5 * (low + high)
    value = gmro(mid, [("tt", 4)])["x1_loss_tt_b4"]
    if 0 < value < 60:
        low = mid
    else:
        high = mid
dw = 0.5 * (low + high)
print(f"cross-pair excess dw = {dw*1e6:.3f} um")
cases = [(c, b) for c in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"] for b in (0, 4, 7)]
for name, lines in runner.run(decks(dw, cases)).items():
    print(name, *lines)

"""Allpass balance (gout/gd)*(gin/gff) = 2 over bands and corners with the plan's x3 node: damping diode 6.9u,
g32 drains 9.8u and common-mode load 8u (NMOS, L 0.18u, drains at vj), gin PMOS 5.8u (L 0.13u, drain at vj),
x3 PMOS source (L 0.3u, 12.7u) for the rest of the node current, gout NMOS 13u with its drain at the output
common mode 0.62 V, gff PMOS 5.6u with its drain at 0.62 V, vtt from output_stage.py. The damping conductance
is the diode's gm plus every drain conductance on x3. Prints the balance relative to tt band 4. With the argument ideal, the x3 source is left out (an ideal
source, whose current the forcing source supplies)."""
import sys
import runner
from output_stage import DAC, BANDS

VTT = {"tt": 0.472, "slow": 0.357, "fast": 0.587, "slow_cold": 0.372, "fast_hot_low": 0.472}
TEXT = """* balance, {corner}, band {band}
.include {head}/{corner}.spice
vdd vdd 0 {{vdd}}
ivj vdd vj {ivj}
xvj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
vtt vtt 0 {vtt}
vcm cm 0 0.62
* x3 at its rest level vj, every device with its drain there
ex3 x3 0 vj 0 1
xgd x3 x3 0 0 sg13_lv_nmos w=6.9u l=0.18u ng=3
xg32 x3 vj 0 0 sg13_lv_nmos w=9.8u l=0.18u ng=5
xcml x3 vj 0 0 sg13_lv_nmos w=8u l=0.18u ng=4
xgin x3 vtt vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
isrc pb 0 {isrc}
xsd pb pb vdd vdd sg13_lv_pmos w=12.7u l=0.3u ng=6
xsrc x3 pb vdd vdd sg13_lv_pmos w=12.7u l=0.3u ng=6
* output devices
xgout cm vj 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xgff cm vtt vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
.control
set num_threads=1
op
let gd = @n.xgd.nsg13_lv_nmos[gm] + @n.xgd.nsg13_lv_nmos[gds] + @n.xg32.nsg13_lv_nmos[gds] + @n.xcml.nsg13_lv_nmos[gds] + @n.xgin.nsg13_lv_pmos[gds] + @n.xsrc.nsg13_lv_pmos[gds]
let gdiode = @n.xgd.nsg13_lv_nmos[gm]
let drains = gd - gdiode
let gout = @n.xgout.nsg13_lv_nmos[gm]
let gin = @n.xgin.nsg13_lv_pmos[gm]
let gff = @n.xgff.nsg13_lv_pmos[gm]
let bal = (gout/gd)*(gin/gff)
echo "RESULT vj $&v(vj) gd_ms $&gd drains_share $&drains gout_ms $&gout gin_over_gff $&gin $&gff balance $&bal"
quit
.endc
.end
"""
IDEAL = len(sys.argv) > 1 and sys.argv[1] == "ideal"
if IDEAL:
    TEXT = TEXT.replace("xsrc x3 pb", "* xsrc x3 pb").replace("+ @n.xsrc.nsg13_lv_pmos[gds]", "")
decks = []
for corner in VTT:
    for index, band in enumerate(BANDS):
        density = 30 * DAC[corner][index] / DAC["tt"][3]
        inode = density * 1e-6 * (6.9 + 9.8 + 8)
        igin = 5.8 * 33e-6  # about the gff density of the gm*R rule
        decks.append((f"balance{'_ideal' if IDEAL else ''}_{corner}_b{band}", TEXT.format(corner=corner, band=band, head=runner.HEAD,
                      ivj=density * 10e-6, vtt=VTT[corner], isrc=max(inode - igin, 1e-6))))
results = runner.run(decks)
values = {}
for name, lines in results.items():
    fields = lines[0].split()
    values[name] = dict(vj=float(fields[1]), gd=float(fields[3]), drains=float(fields[5]), gout=float(fields[7]),
                        gin=float(fields[9]), gff=float(fields[10]), balance=float(fields[12]))
ref = values[f"balance{'_ideal' if IDEAL else ''}_tt_b4"]["balance"]
for name, v in values.items():
    print(f"{name:24s} vj {v['vj']:.3f} gd_eff {v['gd']*1e3:.2f} mS drains {100*v['drains']/v['gd']:.0f} % "
          f"gin/gff {v['gin']/v['gff']:.3f} balance/tt_b4 {v['balance']/ref:.3f}")

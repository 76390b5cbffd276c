"""Cascode gate that puts gout_x's drain at vj, with the cascode 32, 128 and 512 um wide (L 0.13) and its drain at vdd,
band 4 (gdf 7 um at 210 uA, gout_x 16 um). Also the gate capacitance per um of the output common-mode PMOS diode."""
import runner

TEXT = """* cascode width, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {vdd}
i4 vdd j4 210u
xd4 j4 j4 0 0 sg13_lv_nmos w=7u l=0.18u ng=2
{cascodes}
vcg vcg 0 {vdd}
vcm cm 0 {vcm}
xcm cm cm vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
.control
set num_threads=1
op
print @n.xcm.nsg13_lv_pmos[cgg] @n.xcm.nsg13_lv_pmos[ids] @n.xcm.nsg13_lv_pmos[gm]
dc vcg 0.8 2.0 0.005
{meas}
echo "RESULT {names}"
quit
.endc
.end
"""
WIDTHS = [32, 128, 512]
decks = []
for corner in ["tt", "slow", "slow_cold"]:
    cascodes = "\n".join(f"xo{w} m{w} j4 0 0 sg13_lv_nmos w=16u l=0.18u ng=4\n"
                         f"xc{w} vdd vcg m{w} 0 sg13_lv_nmos w={w}u l=0.13u ng={w // 4}" for w in WIDTHS)
    meas = "\n".join(f"meas dc g{w} when v(m{w})=v(j4)" for w in WIDTHS)
    names = " ".join(f"w{w} $&g{w}" for w in WIDTHS)
    decks.append((f"cascode_wide_{corner}", TEXT.format(corner=corner, head=runner.HEAD, vdd=runner.VDD[corner],
                  vcm={"tt": 0.70}.get(corner, 0.65), cascodes=cascodes, meas=meas, names=names)))
for name, lines in runner.run(decks).items():
    print(name, *lines)

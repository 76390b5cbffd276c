"""DC sweeps of the revised front end's devices at one corner each, written to out/<corner>_*.txt."""
import sys
import runner

TEXT = """* revised front-end devices, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {vdd}

* LADDER DIODES AND CASCODED OUTPUT DEVICES, BANDS 0, 4 AND 7
i0 vdd j0 140u
xd0 j0 j0 0 0 sg13_lv_nmos w=7u l=0.18u ng=2
xo0 m0 j0 0 0 sg13_lv_nmos w=16u l=0.18u ng=4
xc0 o0 vcg m0 0 sg13_lv_nmos w=32u l=0.13u ng=8
vo0 vout o0 0
i4 vdd j4 210u
xd4 j4 j4 0 0 sg13_lv_nmos w=7u l=0.18u ng=2
xo4 m4 j4 0 0 sg13_lv_nmos w=16u l=0.18u ng=4
xc4 o4 vcg m4 0 sg13_lv_nmos w=32u l=0.13u ng=8
vo4 vout o4 0
i7 vdd j7 315u
xd7 j7 j7 0 0 sg13_lv_nmos w=7u l=0.18u ng=2
xo7 m7 j7 0 0 sg13_lv_nmos w=16u l=0.18u ng=4
xc7 o7 vcg m7 0 sg13_lv_nmos w=32u l=0.13u ng=8
vo7 vout o7 0
vcg vcg 0 {vdd}
vout vout 0 0.7

* OUTPUT DEVICE SQUARE LAW, 8 UM AT EACH BAND DENSITY
vsw sw 0 0
bg0 g0 0 v=v(j0)+v(sw)
bg4 g4 0 v=v(j4)+v(sw)
bg7 g7 0 v=v(j7)+v(sw)
vq qd 0 0.6
vq0 qd q0 0
vq4 qd q4 0
vq7 qd q7 0
xq0 q0 g0 0 0 sg13_lv_nmos w=8u l=0.18u ng=2
xq4 q4 g4 0 0 sg13_lv_nmos w=8u l=0.18u ng=2
xq7 q7 g7 0 0 sg13_lv_nmos w=8u l=0.18u ng=2

* INPUT PMOS, 3.2 UM (GIN OR GFF)
vgp gp 0 0.34
vdp dp 0 0.6
xgin dp gp vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2

* PAD-SIDE TRANSMISSION GATE, 1 MV ACROSS
va a 0 0.3
xtn a vdd mt 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtp a 0 mt vdd sg13_lv_pmos w=3u l=0.13u ng=1
vam mt ct 0
bct ct 0 v=v(a)+0.001

* ESD DIODES
vpad pad 0 0
vp1 pad p1 0
vp2 pad p2 0
xesd vdd p1 0 diodevss_2kv
xesu vdd p2 0 diodevdd_2kv

* OUTPUT COMMON-MODE LOAD, PMOS DIODE 10 UM
vcm cm 0 0.7
xcm cm cm vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xcm3 cm cm vdd vdd sg13_lv_pmos w=10u l=0.3u ng=5

* RPPD SEGMENT
vr ra 0 0.1
xr ra 0 0 rppd w=2u l=4u b=0

.control
set num_threads=1
op
echo "RESULT vj $&v(j0) $&v(j4) $&v(j7) rseg $&i(vr)"
dc vout 0.2 1.3 0.005 vcg 0.6 1.8 0.02
wrdata out/{corner}_cascode.txt v(vcg) v(m0) v(m4) v(m7) i(vo0) i(vo4) i(vo7) v(j0) v(j4) v(j7)
dc vsw -0.2 0.2 0.002
wrdata out/{corner}_square.txt i(vq0) i(vq4) i(vq7) v(j0) v(j4) v(j7)
save v(gp) v(dp) @n.xgin.nsg13_lv_pmos[ids] @n.xgin.nsg13_lv_pmos[gm] @n.xgin.nsg13_lv_pmos[gds] @n.xgin.nsg13_lv_pmos[cgg]
dc vgp -0.3 0.9 0.005 vdp 0.2 {vdd} 0.01
wrdata out/{corner}_pmos.txt v(dp) @n.xgin.nsg13_lv_pmos[ids] @n.xgin.nsg13_lv_pmos[gm] @n.xgin.nsg13_lv_pmos[gds] @n.xgin.nsg13_lv_pmos[cgg]
save all
dc va -0.3 1.0 0.005
wrdata out/{corner}_gate.txt i(vam)
dc vpad -0.4 0.9 0.005
wrdata out/{corner}_esd.txt i(vp1) i(vp2)
save v(cm) @n.xcm.nsg13_lv_pmos[ids] @n.xcm.nsg13_lv_pmos[gm] @n.xcm3.nsg13_lv_pmos[ids] @n.xcm3.nsg13_lv_pmos[gm] @n.xcm.nsg13_lv_pmos[cgg]
dc vcm 0.3 1.2 0.005
wrdata out/{corner}_cmload.txt @n.xcm.nsg13_lv_pmos[ids] @n.xcm.nsg13_lv_pmos[gm] @n.xcm3.nsg13_lv_pmos[ids] @n.xcm3.nsg13_lv_pmos[gm] @n.xcm.nsg13_lv_pmos[cgg]
quit
.endc
.end
"""

corners = sys.argv[1].split(",") if len(sys.argv) > 1 else runner.CORNERS
decks = [(f"sweeps_{c}", TEXT.format(corner=c, head=runner.HEAD, vdd=runner.VDD[c])) for c in corners]
for name, lines in runner.run(decks).items():
    print(name, lines)

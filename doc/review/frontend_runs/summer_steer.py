"""Summer input pair as a pure transconductor: outputs held at the load common mode by sources (as when trained
taps cancel most of the swing), so only the pair's steering compresses. Same pair, tail and corners as
summer_pair.py. Prints the compression of the differential current at the input that gives 550 mV across 550 ohm
in the small-signal limit."""
import sys
import runner
from summer_pair import RLOAD, VDD

TEXT = """* summer pair steering, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {{vdd}}
vcm cm 0 0.62
vdi di 0 dc 0
eip ip cm di 0 0.5
ein in cm di 0 -0.5
vop outp 0 {vout}
von outn 0 {vout}
xmp outn ip sp 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
xmn outp in sn 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
xrsp sp tail 0 rppd w=5u l={ls}u b=0
xrsn sn tail 0 rppd w=5u l={ls}u b=0
itail tail 0 {itail}
.control
set num_threads=1
dc vdi -0.6 0.6 0.002
let dout = (i(von)-i(vop))*550
meas dc d10 find dout at=0.01
meas dc dm10 find dout at=-0.01
let g0 = (d10-dm10)/0.02
let vin = 0.55/g0
set vi = "$&vin"
meas dc dlarge find dout at=$vi
let comp = 100*(1-dlarge/0.55)
echo "RESULT gm_times_550 $&g0 vin_mv $&vin compression_pct $&comp"
quit
.endc
.end
"""
w, l, ls = float(sys.argv[1]), float(sys.argv[2]), float(sys.argv[3])
decks = []
for corner in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    scale = 1 / RLOAD[corner]
    vout = VDD[corner] - 550 * (0.7e-3 + 389e-6 * VDD[corner] / 1.2)
    decks.append((f"summer_steer_w{w}_{corner}", TEXT.format(corner=corner, head=runner.HEAD, w=w, l=l,
                  ng=max(1, round(w / 2)), ls=ls, itail=1.4e-3 * scale, vout=vout)))
for name, lines in runner.run(decks).items():
    print(name, *lines)

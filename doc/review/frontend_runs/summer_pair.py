"""Planned summer input pair: NMOS pair (W, L) with rppd degeneration per side, rppd loads 2u x 4u (about 550
ohm), 1.4 mA tail scaled as 1/R of the load, tap and offset DACs split evenly into both loads (389 uA per load at
tt, scaled as vdd/R), input common mode 0.62 V. The tail is an ideal source, the best case for headroom.
Prints the small-signal gain, the output common mode, the tail node, the input at which the output reaches 550 mV
differential and the compression there, and the input capacitance at 800 MHz."""
import sys
import runner

CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]
RLOAD = {"tt": 1.0, "slow": 667.7 / 603.6, "fast": 544.1 / 603.6, "slow_cold": 656.7 / 603.6,
         "fast_hot_low": 552.2 / 603.6}
VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26, "slow_cold": 1.14, "fast_hot_low": 1.14}
TEXT = """* summer input pair, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {{vdd}}
vcm cm 0 0.62
vdi di 0 dc 0 ac 1
eip ip cm di 0 0.5
ein in cm di 0 -0.5
xrp vdd outp 0 rppd w=2u l=4u b=0
xrn vdd outn 0 rppd w=2u l=4u b=0
xmp outn ip sp 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
xmn outp in sn 0 sg13_lv_nmos w={w}u l={l}u ng={ng}
xrsp sp tail 0 rppd w=5u l={ls}u b=0
xrsn sn tail 0 rppd w=5u l={ls}u b=0
itail tail 0 {itail}
idp outp 0 {idac}
idn outn 0 {idac}
xwp outp 0 cparasitic c=60f
xwn outn 0 cparasitic c=60f
.control
set num_threads=1
op
echo "RESULT cm $&v(outp) tail $&v(tail)"
ac lin 1 800meg 800meg
let gain = mag(v(outp)-v(outn))
let cin = abs(imag(i(eip)))/(2*pi*800e6)*1e15*2
echo "RESULT gain800 $&gain cin_per_side_ff $&cin"
dc vdi -0.6 0.6 0.002
let dout = v(outp)-v(outn)
meas dc d10 find dout at=0.01
meas dc dm10 find dout at=-0.01
let g0 = (d10-dm10)/0.02
meas dc vin550 find v(di) when dout=0.55
let comp = 100*(1 - 0.55/(g0*vin550))
meas dc vlow find v(outn) when dout=0.55
echo "RESULT gain_dc $&g0 vin_for_550 $&vin550 compression_pct $&comp low_side_v $&vlow"
quit
.endc
.end
"""


def deck(corner, w, l, ls):
    scale = 1 / RLOAD[corner]
    return TEXT.format(corner=corner, head=runner.HEAD, w=w, l=l, ng=max(1, round(w / 2)), ls=ls,
                       itail=1.4e-3 * scale, idac=389e-6 * scale * VDD[corner] / 1.2)


if __name__ == "__main__":
    w, l = float(sys.argv[1]), float(sys.argv[2])
    lengths = [float(x) for x in sys.argv[3].split(",")]
    corners = sys.argv[4].split(",") if len(sys.argv) > 4 else CORNERS
    decks = [(f"summer_pair_w{w}_l{l}_s{ls}_{c}", deck(c, w, l, ls)) for ls in lengths for c in corners]
    for name, lines in runner.run(decks).items():
        print(name, " | ".join(lines))

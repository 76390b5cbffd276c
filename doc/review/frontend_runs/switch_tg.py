"""Transmission-gate variant of the series switch: NMOS 3u (gate vdd) with PMOS 4u (gate vss, well vdd), L 0.13u.
On-resistance over the pad swing and added pad capacitance at 800 MHz."""
import runner

VTT = {"tt": 0.472, "fast": 0.587, "slow_cold": 0.372, "slow": 0.357, "fast_hot_low": 0.472}
TEXT = """* transmission gate, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {{vdd}}
vpad pad 0 dc {vtt} ac 1
xsn pad vdd g 0 sg13_lv_nmos w=3u l=0.13u ng=1
xsp pad 0 g vdd sg13_lv_pmos w=4u l=0.13u ng=1
xgin x3 g vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgff out g vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
vx3 x3 0 0.6
vout out 0 0.62
xroute g 0 cparasitic c=5f
.control
set num_threads=1
save all @n.xsn.nsg13_lv_nmos[gds] @n.xsp.nsg13_lv_pmos[gds]
{body}
quit
.endc
.end
"""
decks = []
for corner, vtt in VTT.items():
    body = []
    for step in (-0.183, 0.0, 0.183):
        body += [f"alter vpad dc = {vtt + step:.4f}", "op",
                 "let ron = 1/(@n.xsn.nsg13_lv_nmos[gds]+@n.xsp.nsg13_lv_pmos[gds])", "set r = \"$&ron\"",
                 "ac lin 1 800meg 800meg", "let loss = db(v(g)/v(pad))",
                 "let cin = -imag(i(vpad))/(2*pi*800e6)*1e15",
                 f"echo \"RESULT v {step:+.3f} ron_ohm $r loss800_db $&loss c_pad_ff $&cin\""]
    decks.append((f"switch_tg_{corner}", TEXT.format(corner=corner, head=runner.HEAD, vtt=vtt, body="\n".join(body))))
for name, lines in runner.run(decks).items():
    print(name)
    for line in lines:
        print("  ", line)

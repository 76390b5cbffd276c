"""StrongARM clock-to-q at the summer output common mode of today (0.69 V at ss, 1.14 V, -40 C) and of the
plan (0.55 V at 1.14 V, summer_pair.py), as drawn and with the planned precharge of xn and xp. Inputs through
550 ohm with 150 fF (summer load), references at the common mode, +-10 mV differential, alternating every cycle so that every strobe flips the outputs. The clock is a bench
pulse with 30 ps edges, so only differences between the cases are read."""
import runner

TEXT = """* slicer delay, {corner}, cm {cm}, {cell}
.include {head}/{corner}.spice
.include ../../../../circuits/strongarm.spice
.include ../strongarm_pre.spice
vdd vdd 0 {{vdd}}
vip ipx 0 pulse({vp} {vn} 0.4n 20p 20p 1.23n 2.5n)
vin inx 0 pulse({vn} {vp} 0.4n 20p 20p 1.23n 2.5n)
rip ipx inp 550
rin inx inn 550
cip inp 0 150f
cin inn 0 150f
vref ref 0 {cm}
vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p 595p 1.25n)
xs inp inn ref ref clk q qb vdd 0 {cell}
.control
set num_threads=1
tran 2p 6n
let half = 0.5*v(vdd)
meas tran tq trig v(clk) val=0.57 rise=3 targ v(q) val=0.57 td=3.5n cross=1
meas tran tqb trig v(clk) val=0.57 rise=4 targ v(qb) val=0.57 td=4.75n cross=1
echo "RESULT q_ps $&tq qb_ps $&tqb"
quit
.endc
.end
"""
decks = []
import sys
CMS = [float(x) for x in sys.argv[2].split(",")] if len(sys.argv) > 2 else [0.69, 0.55]
CORNERS = sys.argv[1].split(",") if len(sys.argv) > 1 else ["slow_cold", "slow"]
for corner in CORNERS:
    for cm in CMS:
        for cell in ("strongarm", "strongarm_pre"):
            decks.append((f"slicer_cm_{corner}_{round(cm*100)}_{cell}", TEXT.format(corner=corner, head=runner.HEAD,
                          cm=cm, vp=cm + 0.005, vn=cm - 0.005, cell=cell)))
for name, lines in runner.run(decks).items():
    print(name, *lines)

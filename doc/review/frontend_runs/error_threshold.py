"""Error-slicer threshold with the data and reference pairs at the same common mode (the plan's tracking).
Data through 550 ohm with 150 fF (summer load); references through dLev's 4 kohm loads with 340 fF decoupling;
the reference at +-dlev/2 around the common mode. The data steps by 1 mV a cycle across dLev, 600 ps ahead of each
strobe. Prints the threshold less dLev, as drawn and with the planned precharge."""
import sys
import runner

PERIOD = 1.25e-9
SPAN = 0.020
TEXT = """* error threshold, {corner}, cm {cm}, dlev {dlev}, {cell}
.include {head}/{corner}.spice
.include ../../../../circuits/strongarm.spice
.include ../strongarm_pre.spice
.include ../strongarm_refcap.spice
vdd vdd 0 {{vdd}}
vd d 0 pwl({pwl})
vcm cm 0 {cm}
eip ipx cm d 0 0.5
ein inx cm d 0 -0.5
rip ipx inp 550
rin inx inn 550
cip inp 0 150f
cin inn 0 150f
vrp rpx 0 {refp}
vrn rnx 0 {refn}
rrp rpx refp 4k
rrn rnx refn 4k
crp refp 0 340f
crn refn 0 340f
vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p 595p {period})
xs inp inn refp refn clk q qb vdd 0 {cell}
.control
set num_threads=1
tran 5p {stop}
{meas}
quit
.endc
.end
"""


def deck(corner, cm, dlev, cell, steps=41, span=0.020):
    span = SPAN
    levels = [dlev - span + 2 * span * k / (steps - 1) for k in range(steps)]
    pwl, meas = [], []
    for k, level in enumerate(levels):
        start = 0.4e-9 + k * PERIOD
        pwl += [f"{start:.4e} {level:.5f}", f"{start + 20e-12:.4e} {level:.5f}"] if k else [f"0 {level:.5f}"]
        sample = 1e-9 + k * PERIOD + 0.55e-9
        meas.append(f"meas tran q{k} find v(q) at={sample:.4e}")
    pwl_text = " ".join(pwl)
    levels_text = " ".join(f"{x:.5f}" for x in levels)
    meas.append("echo \"RESULT " + " ".join(f"$&q{k}" for k in range(steps)) + "\"")
    meas.append(f"echo \"LEVELS {levels_text}\"")
    return TEXT.format(corner=corner, head=runner.HEAD, cm=cm, dlev=dlev, cell=cell, pwl=pwl_text,
                       refp=cm + dlev / 2, refn=cm - dlev / 2, period=PERIOD, stop=1e-9 + steps * PERIOD,
                       meas="\n".join(meas))


corners = sys.argv[1].split(",")
SPAN = float(sys.argv[4]) if len(sys.argv) > 4 else SPAN
CELLS = sys.argv[5].split(",") if len(sys.argv) > 5 else ["strongarm", "strongarm_pre"]
cms = [float(x) for x in sys.argv[2].split(",")]
dlevs = [float(x) for x in sys.argv[3].split(",")]
decks = []
for corner in corners:
    for cm in cms:
        for dlev in dlevs:
            for cell in CELLS:
                decks.append((f"error_threshold_{corner}_{round(cm*100)}_{round(dlev*1000)}_{cell}",
                              deck(corner, cm, dlev, cell)))
for name, lines in runner.run(decks).items():
    text = open(f"out/{name}.log").read()
    levels = [float(x) for x in text.split("LEVELS")[1].split("\n")[0].split()]
    if not lines:
        print(name, "no result")
        continue
    q = [float(x) for x in lines[0].split()]
    bits = [1 if x > 0.5 else 0 for x in q]
    flips = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    dlev = float(name.split("_")[-2 if name.endswith("pre") else -1]) / 1000 if False else None
    print(name, "".join(map(str, bits)), "first flip at", [round((levels[k] - levels[0] - SPAN) * 1000, 1) for k in flips][:3], "mV from dLev")

"""Error-slicer threshold with the revised fix: precharge, and each reference gate behind one summer load segment
and a cap_cmim equal to the summer output's 150 fF. The data steps by 1 mV a cycle across dLev, 600 ps ahead of
each strobe, through 550 ohm and 150 fF per side, and dLev's outputs have their 4 kohm and 340 fF. 'alone' has only
the error slicer on the summer node, 'shared' adds the data slicer of the same phase on the same node and clock,
with its reference gates on dLev's refcm, as in the lane. Prints the first flip less dLev."""
import sys
import runner

PERIOD = 1.25e-9
SPAN = float(sys.argv[1]) if len(sys.argv) > 1 else 0.030
STEPS = int(sys.argv[2]) if len(sys.argv) > 2 else 31
TEXT = """* error threshold, {corner}, cm {cm}, dlev {dlev}, {case}
.include {head}/{corner}.spice
.include ../../frontend_runs/strongarm_pre.spice
.include ../strongarm_pre_refcap.spice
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
rrc cm refcm 4k
crc refcm 0 340f
vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p 595p {period})
xse inp inn refp refn clk q qb vdd 0 strongarm_pre_refcap
{data_slicer}
.control
set num_threads=1
tran 5p {stop}
{meas}
quit
.endc
.end
"""


def deck(corner, cm, dlev, case):
    levels = [dlev - SPAN + 2 * SPAN * k / (STEPS - 1) for k in range(STEPS)]
    pwl, meas = [], []
    for k, level in enumerate(levels):
        start = 0.4e-9 + k * PERIOD
        pwl += [f"{start:.4e} {level:.5f}", f"{start + 20e-12:.4e} {level:.5f}"] if k else [f"0 {level:.5f}"]
        meas.append(f"meas tran q{k} find v(q) at={1e-9 + k * PERIOD + 0.55e-9:.4e}")
    meas.append("echo \"RESULT " + " ".join(f"$&q{k}" for k in range(STEPS)) + "\"")
    data = "xsd inp inn refcm refcm clk dq dqb vdd 0 strongarm_pre" if case == "shared" else ""
    return TEXT.format(corner=corner, head=runner.HEAD, cm=cm, dlev=dlev, case=case, pwl=" ".join(pwl),
                       refp=cm + dlev / 2, refn=cm - dlev / 2, period=PERIOD, stop=1e-9 + STEPS * PERIOD,
                       meas="\n".join(meas), data_slicer=data), levels


cases = [("tt", 0.70, 0.2), ("tt", 0.70, 0.3), ("slow_cold", 0.65, 0.2)]
KINDS = sys.argv[3].split(",") if len(sys.argv) > 3 else ["alone", "shared"]
decks, levels = [], {}
for corner, cm, dlev in cases:
    for case in KINDS:
        name = f"error_threshold2_{corner}_{round(dlev * 1000)}_{case}"
        text, levels[name] = deck(corner, cm, dlev, case)
        decks.append((name, text))
for name, lines in runner.run(decks).items():
    if not lines:
        print(name, "no result")
        continue
    bits = [1 if float(x) > 0.5 else 0 for x in lines[0].split()]
    dlev = float(name.split("_")[-2]) / 1000
    flips = [round((levels[name][k] - dlev) * 1000, 1) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    print(name, "".join(map(str, bits)), "flips at", flips[:3], "mV from dLev")

"""Termination range with the fixed leg lengthened as planned (code 0 at about 53.9 ohm at ff, 1.14 V, 105 C).
Each side's resistance at 1 MHz at codes 0, 31 and the code that lands nearest 50.6 ohm (the calibrated level of
today's benches at the crossings), at the five corners and at tt with res bcs and cap wcs, with vtt at today's level and at the plan's replica level."""
import runner

HEADS = {"passives": "/work/main/doc/review/frontend_runs/h"}
VTT_TODAY = {"passives": 0.368, "tt": 0.368, "slow": 0.261, "fast": 0.465, "slow_cold": 0.339, "fast_hot_low": 0.311}
VTT_PLAN = {"passives": 0.45, "tt": 0.472, "slow": 0.357, "fast": 0.587, "slow_cold": 0.372, "fast_hot_low": 0.472}
TEXT = """* termination range, {corner}
.include {head}/{corner}.spice
.include ../termination_{tag}.spice
vdd vdd 0 {{vdd}}
vtt vtt 0 {vtt}
iin 0 inp dc 0 ac 1
vinn inn vtt 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xterm inp inn vtt t0 t1 t2 t3 t4 vdd 0 {cell}
.control
set num_threads=1
{body}
quit
.endc
.end
"""


def deck(corner, vtt, tag, cell):
    body = []
    for code in range(32):
        for bit in range(5):
            body.append(f"alter vt{bit} dc = {((code >> bit) & 1) * 1.14:.2f}")
        body += ["ac lin 1 1meg 1meg", "let r = real(v(inp)-v(vtt))", f"echo \"RESULT {code} $&r\""]
    return TEXT.format(corner=corner, head=HEADS.get(corner, runner.HEAD), vtt=vtt, tag=tag, cell=cell, body="\n".join(body))


def main(lfix):
    with open("termination_long.spice", "w") as handle:
        handle.write(open("termination_long.template").read().replace("LFIX", lfix))
    with open("termination_today.spice", "w") as handle:
        handle.write(open("../../../circuits/termination.spice").read())
    decks = []
    for corner in ["slow_cold", "fast_hot_low", "tt", "slow", "fast", "passives"]:
        decks.append((f"termination_today_{corner}", deck(corner, VTT_TODAY[corner], "today", "termination")))
        decks.append((f"termination_long_{corner}", deck(corner, VTT_PLAN[corner], "long", "termination_long")))
    for name, lines in runner.run(decks).items():
        curve = [float(line.split()[1]) for line in lines]
        best = min(range(32), key=lambda c: abs(curve[c] - 50.6))
        print(f"{name:32s} code0 {curve[0]:.2f} code31 {curve[31]:.2f} code_at_50.6 {best} ({curve[best]:.2f})"
              f" codes_to_top {31 - best}")


if __name__ == "__main__":
    import sys
    main(sys.argv[1])

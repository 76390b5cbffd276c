"""Input capacitance per side at 800 MHz with the revised input network: transmission gate (NMOS 6u, PMOS 3u) into
the gin and gff gates (PMOS 3.2u each) with 5 fF of route, drains on x3 and f at vj carrying -0.5 of the pad, the
lengthened fixed leg at the codes of the first review and vtt at the revised plan's replica level. The network
alone is measured beside it on a second pad with no pad, ESD or termination."""
import sys
import runner

HEADS = {"passives": "/work/main/doc/review/frontend_runs/h"}
CODES = {"tt": 16, "slow": 25, "fast": 7, "slow_cold": 27, "fast_hot_low": 6, "passives": 6}
VTT = {"tt": 0.34, "slow": 0.09, "fast": 0.50, "slow_cold": 0.26, "fast_hot_low": 0.30, "passives": 0.34}
VJ = {"tt": 0.583, "slow": 0.610, "fast": 0.555, "slow_cold": 0.660, "fast_hot_low": 0.501, "passives": 0.583}
TEXT = """* c_in, {corner}, revised plan
.include {head}/{corner}.spice
.include ../../../../circuits/pad_esd.spice
.include ../../frontend_runs/termination_long.spice
vdd vdd 0 {{vdd}}
{codes}
vtt vtt 0 {vtt}
vpadp rxp vtt dc 0 ac 1
xpadp rxp vdd 0 pad_esd
vpadn rxn vtt dc 0 ac 1 180
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd 0 termination_long
{network_p}
{network_n}
vnet net vtt dc 0 ac 1
{network_alone}
.control
set num_threads=1
op
ac lin 1 800e6 800e6
let omega = 2*pi*real(frequency)
let cp = -imag(i(vpadp)/v(rxp))/omega*1e15
let cnet = -imag(i(vnet))/omega*1e15
echo "RESULT c_in_p_ff $&cp c_network_ff $&cnet"
quit
.endc
.end
"""
NETWORK = """xtn{s} {pad} vdd g{s} 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtp{s} {pad} 0 g{s} vdd sg13_lv_pmos w=3u l=0.13u ng=1
xgin{s} x{s} g{s} vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
xgff{s} f{s} g{s} vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
ex{s} x{s} 0 vol='{vj} - 0.5*(v({pad})-{vtt})'
ef{s} f{s} 0 vol='{vj} - 0.5*(v({pad})-{vtt})'
xr{s} g{s} 0 cparasitic c=5f"""


def codes(code):
    return "\n".join(f"vt{bit} t{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(5))


decks = []
for corner in CODES:
    head = HEADS.get(corner, runner.HEAD)
    parts = {name: NETWORK.format(s=name, pad=pad, vj=VJ[corner], vtt=VTT[corner])
             for name, pad in (("p", "rxp"), ("n", "rxn"), ("a", "net"))}
    if "gates" in sys.argv[1:]:
        parts["a"] = "\n".join(line for line in parts["a"].split("\n") if not line.startswith("xt")).replace("ga", "net")
    decks.append((f"c_in2_{corner}{'_gates' if 'gates' in sys.argv[1:] else ''}", TEXT.format(corner=corner, head=head, codes=codes(CODES[corner]),
                  vtt=VTT[corner], network_p=parts["p"], network_n=parts["n"], network_alone=parts["a"])))
for name, lines in runner.run(decks).items():
    print(name, *lines)

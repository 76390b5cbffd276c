"""Input capacitance per side at 800 MHz: pad and ESD, termination at its calibrated code and the allpass input.
'today' is the landed allpass_core (band 4, code 16) with today's termination and codes, which the blocks bench
measured. 'plan' is the planned input network (series NMOS 3u into the gin and gff gates, with their drains
carrying -0.7 and +0.7 of the pad), the lengthened fixed leg at its new calibrated code, and vtt at the plan's
replica level. 'passives' is tt with res bcs and cap wcs."""
import runner

HEADS = {"passives": "/work/main/doc/review/frontend_runs/h"}
CODES_TODAY = {"tt": 10, "slow": 18, "fast": 3, "slow_cold": 21, "fast_hot_low": 2, "passives": 2}
CODES_PLAN = {"tt": 16, "slow": 25, "fast": 7, "slow_cold": 27, "fast_hot_low": 6, "passives": 6}
VTT_PLAN = {"tt": 0.472, "slow": 0.357, "fast": 0.587, "slow_cold": 0.372, "fast_hot_low": 0.472, "passives": 0.45}
TEXT = """* c_in, {corner}, {tag}
.include {head}/{corner}.spice
.include ../../../../circuits/pad_esd.spice
.include ../../../../circuits/termination.spice
.include ../../../../circuits/allpass_core.spice
.include ../../../../circuits/gm_cell.spice
.include ../../../../circuits/cap_array.spice
.include ../../../../circuits/gm_bias_dac.spice
.include ../termination_long.spice
vdd vdd 0 {{vdd}}
vlo lo 0 0
vhi hi 0 {{vdd}}
{codes}
vpadp rxp vtt dc 0 ac 1
vpadn rxn vtt dc 0 ac 1 180
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
{body}
.control
set num_threads=1
op
ac lin 1 800e6 800e6
let omega = 2*pi*real(frequency)
let cp = -imag(i(vpadp)/v(rxp))/omega*1e15
let cn = -imag(i(vpadn)/v(rxn))/omega*1e15
echo "RESULT c_in_p_ff $&cp c_in_n_ff $&cn"
quit
.endc
.end
"""
TODAY = """xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd 0 termination
xallpass rxp rxn app apn vtt lo lo lo lo hi lo lo hi lo vdd 0 allpass_core
"""
PLAN = """vtt vtt 0 {vtt}
xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd 0 termination_long
xswp rxp vdd gp 0 sg13_lv_nmos w=3u l=0.13u ng=1
xswn rxn vdd gn 0 sg13_lv_nmos w=3u l=0.13u ng=1
xginp x3p gp vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgffp outp gp vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xginn x3n gn vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgffn outn gn vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
ex3p x3p 0 vol='0.6 - 0.7*(v(rxp)-{vtt})'
ex3n x3n 0 vol='0.6 - 0.7*(v(rxn)-{vtt})'
eoutp outp 0 vol='0.62 + 0.7*(v(rxp)-{vtt})'
eoutn outn 0 vol='0.62 + 0.7*(v(rxn)-{vtt})'
xrgp gp 0 cparasitic c=5f
xrgn gn 0 cparasitic c=5f
"""


def codes(code):
    return "\n".join(f"vt{bit} t{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(5))


decks = []
for corner in CODES_TODAY:
    head = HEADS.get(corner, runner.HEAD)
    decks.append((f"c_in_today_{corner}", TEXT.format(corner=corner, tag="today", head=head,
                  codes=codes(CODES_TODAY[corner]), body=TODAY)))
    decks.append((f"c_in_plan_{corner}", TEXT.format(corner=corner, tag="plan", head=head,
                  codes=codes(CODES_PLAN[corner]), body=PLAN.format(vtt=VTT_PLAN[corner]))))
for name, lines in runner.run(decks).items():
    print(name, *lines)

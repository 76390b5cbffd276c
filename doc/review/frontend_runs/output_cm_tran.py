"""Output common mode of the planned output stage under a 100 MHz sine of 366 mV differential at the pad (the
PRBS15 peak), band 4, x3 at -0.7 of the pad per side. The common-mode loop is an integrator with a 1 us time
constant (slow, as planned), settled at zero signal before the sine starts. Prints the common-mode ripple
(peak to peak) and the mean shift over the last 20 ns of a 60 ns run."""
import runner
from output_stage import DAC

VTT = {"tt": 0.472, "slow_cold": 0.372, "fast": 0.587, "fast_hot_low": 0.472, "slow": 0.357}
TEXT = """* output common mode in transient, {corner}
.include {head}/{corner}.spice
vdd vdd 0 {{vdd}}
ivj vdd vj {ivj}
xvj vj vj 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
vu u 0 dc 0 sin(0 0.183 100meg 5n)
vtt vtt 0 {vtt}
egfp gfp vtt u 0 1
egfn gfn vtt u 0 -1
egop gop vj u 0 -0.7
egon gon vj u 0 0.7
xffp outp gfp vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xffn outn gfn vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xgop outp gop 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xgon outn gon 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xrlp outp vc 0 rppd w=2u l=4.4u b=0
xrln outn vc 0 rppd w=2u l=4.4u b=0
xsp outp pg vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xsn outn pg vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xcp outp 0 cparasitic c=80f
xcn outn 0 cparasitic c=80f
* slow loop: pg integrates the common-mode error with a 1 us time constant
gint 0 pg vc vref 1u
cint pg 0 1p
vref vref 0 0.62
.control
set num_threads=1
op
tran 5p 60n 0 5p
let cm = (v(outp)+v(outn))/2
meas tran cmmax max cm from=40n to=60n
meas tran cmmin min cm from=40n to=60n
meas tran cmavg avg cm from=40n to=60n
meas tran cm0 find cm at=4n
let pp = (cmmax-cmmin)*1000
let shift = (cmavg-cm0)*1000
echo "RESULT cm_rest $&cm0 ripple_pp_mv $&pp mean_shift_mv $&shift"
quit
.endc
.end
"""
decks = []
for corner, vtt in VTT.items():
    density = 30 * DAC[corner][3] / DAC["tt"][3]
    decks.append((f"output_cm_tran_{corner}", TEXT.format(corner=corner, head=runner.HEAD, vtt=vtt,
                  ivj=density * 13e-6)))
for name, lines in runner.run(decks).items():
    print(name, *lines)

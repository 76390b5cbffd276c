* Summer step responses, input step and tap 1 step
.include @HEADER@
.include @CELLS@

.param vcm=0.625
.param step=0.1 ; differential input step
.param rsource=50 ; stiff source per side, so the figures are the summer alone

* SUPPLIES AND BIAS
vdd vdd 0 'vdd'
vss vss 0 0
vhi hi 0 'vdd'
vlo lo 0 0
xbias nbias vdd vss bias
xwb nbias vss cparasitic c=50f

* INPUT STEP AT 0.5 NS, 20 PS EDGES
vip srcp 0 pwl(0 'vcm-step/4' 0.5n 'vcm-step/4' 0.52n 'vcm+step/4')
vin srcn 0 pwl(0 'vcm+step/4' 0.5n 'vcm+step/4' 0.52n 'vcm-step/4')
rip srcp inp 'rsource'
rin srcn inn 'rsource'

* TAP 1 STEP AT 2 NS, DECISION 0 TO 1, 40 PS EDGES BEHIND A LATCH-LIKE 500 OHM
vd1p dsp 0 pwl(0 0 2n 0 2.04n 'vdd')
vd1n dsn 0 pwl(0 'vdd' 2n 'vdd' 2.04n 0)
rd1p dsp d1p 500
rd1n dsn d1n 500
xwd1p d1p vss cparasitic c=10f
xwd1n d1n vss cparasitic c=10f

* SUMMER, TAPS AT CODE 32, OFFSET AT CODE 32
xsum inp inn outp outn d1p d1n lo hi lo hi
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo nbias vdd vss summer

* SLICER LOAD
* The data and error slicers of one phase, as in the lane. Their clock is held high through 50 ohm, so
* the latches have resolved and the input pairs present their largest gate load (6.8 fF against 3.5 fF
* in precharge at tt); a running clock would put its kickback on the step. The reference inputs sit at
* the summer output common mode.
vslref slref 0 '0.6*vdd'
vslck slcks 0 'vdd'
rslck slcks slck 50
xlsd outp outn slref slref slck lsdq lsdqb vdd 0 strongarm
xlse outp outn slref slref slck lseq lseqb vdd 0 strongarm
xwp outp vss cparasitic c=15f ; wiring
xwn outn vss cparasitic c=15f

* LATCH START
* The latches start resolved the way the summer output drives them. From the operating point alone
* they can rest on the metastable point and regenerate during the step, which moved the time constant
* by 1 % between runs.
.nodeset v(xlsd.sn)=0 v(xlsd.sp)={vdd} v(xlse.sn)=0 v(xlse.sp)={vdd}

.control
tran 5p 3.5n
let vin_diff = v(inp)-v(inn)
let vout_diff = v(outp)-v(outn)
let vtap = v(d1p)-v(d1n)
wrdata summer_step.txt vin_diff vout_diff vtap
.endc
.end

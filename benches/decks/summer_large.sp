* Summer at large inputs, taps at code 0 and at full scale: DC transfer to +-0.4 V and a 0.3 V sine at 200 MHz
.include @HEADER@
.include @CELLS@

.param vcm=0.625
.param amp=0.3 ; differential peak of the sine

* SUPPLIES AND BIAS
vdd vdd 0 'vdd'
vss vss 0 0
vhi hi 0 'vdd'
vlo lo 0 0
xbias nbias vdd vss bias
xwb nbias vss cparasitic c=50f

* INPUT BEHIND THE ALLPASS OUTPUT LOAD, 300 OHM A SIDE
vdiff d 0 dc 0 sin(0 'amp' 200meg 1n)
ecp srcp 0 vol='vcm+v(d)/2'
ecn srcn 0 vol='vcm-v(d)/2'
rip srcp inp 300
rin srcn inn 300

* SUMMERS, TAPS AT CODE 0 AND AT FULL SCALE WITH DECISION 1, OFFSET AT CODE 32
xsum inp inn outp outn hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xsuf inp inn fulp fuln hi lo hi lo hi lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd vss summer

* SLICER LOAD
* The data and error slicers of one phase held in precharge, as in summer_sweep.sp.
vslref slref 0 '0.6*vdd'
rslck slck 0 50
xlsd outp outn slref slref slck lsdq lsdqb vdd 0 strongarm
xlse outp outn slref slref slck lseq lseqb vdd 0 strongarm
xwp outp vss cparasitic c=15f ; wiring
xwn outn vss cparasitic c=15f
xlfd fulp fuln slref slref slck lfdq lfdqb vdd 0 strongarm
xlfe fulp fuln slref slref slck lfeq lfeqb vdd 0 strongarm
xwfp fulp vss cparasitic c=15f
xwfn fuln vss cparasitic c=15f

.csparam amp={amp}
.control
set num_threads=1

* DC TRANSFER
* Suffix z is the summer with its taps at code 0, f the one with every tap at full scale.
dc vdiff -0.4 0.4 0.01
let vout_z = v(outp)-v(outn)
let vcm_z = (v(outp)+v(outn))/2
meas dc out_zero_z find vout_z at=0
meas dc out_p1_z find vout_z at=0.01
meas dc out_m1_z find vout_z at=-0.01
meas dc out_p3_z find vout_z at=0.3
meas dc out_m3_z find vout_z at=-0.3
meas dc cm_zero_z find vcm_z at=0
meas dc cm_p3_z find vcm_z at=0.3
meas dc cm_m3_z find vcm_z at=-0.3
let gain_z = (out_p1_z-out_m1_z)/0.02
let large_gain_p3_pct_z = 100*(out_p3_z-out_zero_z)/0.3/gain_z
let large_gain_m3_pct_z = 100*(out_zero_z-out_m3_z)/0.3/gain_z
let large_cm_p3_mv_z = 1000*(cm_p3_z-cm_zero_z)
let large_cm_m3_mv_z = 1000*(cm_m3_z-cm_zero_z)
print gain_z cm_zero_z large_gain_p3_pct_z large_gain_m3_pct_z large_cm_p3_mv_z large_cm_m3_mv_z
let vout_f = v(fulp)-v(fuln)
let vcm_f = (v(fulp)+v(fuln))/2
meas dc out_zero_f find vout_f at=0
meas dc out_p1_f find vout_f at=0.01
meas dc out_m1_f find vout_f at=-0.01
meas dc out_p3_f find vout_f at=0.3
meas dc out_m3_f find vout_f at=-0.3
meas dc cm_zero_f find vcm_f at=0
meas dc cm_p3_f find vcm_f at=0.3
meas dc cm_m3_f find vcm_f at=-0.3
let gain_f = (out_p1_f-out_m1_f)/0.02
let large_gain_p3_pct_f = 100*(out_p3_f-out_zero_f)/0.3/gain_f
let large_gain_m3_pct_f = 100*(out_zero_f-out_m3_f)/0.3/gain_f
let large_cm_p3_mv_f = 1000*(cm_p3_f-cm_zero_f)
let large_cm_m3_mv_f = 1000*(cm_m3_f-cm_zero_f)
print gain_f cm_zero_f large_gain_p3_pct_f large_gain_m3_pct_f large_cm_p3_mv_f large_cm_m3_mv_f

* SINE, TEN CYCLES AFTER FIVE TO SETTLE
tran 5p 51n 0 10p
let tout_z = v(outp)-v(outn)
let tcm_z = (v(outp)+v(outn))/2
meas tran max_z max tout_z from=26n to=51n
meas tran min_z min tout_z from=26n to=51n
meas tran cm_avg_z avg tcm_z from=26n to=51n
meas tran cm_max_z max tcm_z from=26n to=51n
meas tran cm_min_z min tcm_z from=26n to=51n
let sine_gain_pct_z = 100*(max_z-min_z)/(2*amp)/dc1.gain_z
let sine_mid_mv_z = 1000*(max_z+min_z)/2
let sine_cm_mv_z = 1000*(cm_avg_z-dc1.cm_zero_z)
let sine_cm_pp_mv_z = 1000*(cm_max_z-cm_min_z)
print sine_gain_pct_z sine_mid_mv_z sine_cm_mv_z sine_cm_pp_mv_z
let tout_f = v(fulp)-v(fuln)
let tcm_f = (v(fulp)+v(fuln))/2
meas tran max_f max tout_f from=26n to=51n
meas tran min_f min tout_f from=26n to=51n
meas tran cm_avg_f avg tcm_f from=26n to=51n
meas tran cm_max_f max tcm_f from=26n to=51n
meas tran cm_min_f min tcm_f from=26n to=51n
let sine_gain_pct_f = 100*(max_f-min_f)/(2*amp)/dc1.gain_f
let sine_mid_mv_f = 1000*(max_f+min_f)/2
let sine_cm_mv_f = 1000*(cm_avg_f-dc1.cm_zero_f)
let sine_cm_pp_mv_f = 1000*(cm_max_f-cm_min_f)
print sine_gain_pct_f sine_mid_mv_f sine_cm_mv_f sine_cm_pp_mv_f
.endc
.end

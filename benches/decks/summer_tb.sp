* Summer and dLev block, DC figures
.include @HEADER@
.include @CELLS@

.param vcm=0.625
.csparam supply={vdd}
.csparam vcm={vcm}

* SUPPLIES AND BIAS
vdd vdd 0 'vdd'
vss vss 0 0
vhi hi 0 'vdd'
vlo lo 0 0
vsum vdd vdd_sum 0
vlev vdd vdd_lev 0
vbias vdd vdd_bias 0
xbias nbias vdd_bias vss bias
xwb nbias vss cparasitic c=50f

* INPUTS
* Both sides sit at the common mode, except in two cases that put 20 mV across the inputs behind
* 1 kohm per side. The control block sets the sources and the resistors.
vshp shsp 0 dc 'vcm' ac 0.5
vshn shsn 0 dc 'vcm' ac -0.5
rshp shsp inp 1m
rshn shsn inn 1m

* DECISIONS AND CODES
* One summer takes every configuration in turn, so the control block sets these sources.
vd1p d1p 0 0
vd1n d1n 0 0
vd2p d2p 0 0
vd2n d2n 0 0
vd3p d3p 0 0
vd3n d3n 0 0
vtap1_0 tap1_0 0 0
vtap1_1 tap1_1 0 0
vtap1_2 tap1_2 0 0
vtap1_3 tap1_3 0 0
vtap1_4 tap1_4 0 0
vtap1_5 tap1_5 0 0
vtap2_0 tap2_0 0 0
vtap2_1 tap2_1 0 0
vtap2_2 tap2_2 0 0
vtap2_3 tap2_3 0 0
vtap2_4 tap2_4 0 0
vtap2_5 tap2_5 0 0
vtap3_0 tap3_0 0 0
vtap3_1 tap3_1 0 0
vtap3_2 tap3_2 0 0
vtap3_3 tap3_3 0 0
vtap3_4 tap3_4 0 0
vtap3_5 tap3_5 0 0
vofs_0 ofs0 0 0
vofs_1 ofs1 0 0
vofs_2 ofs2 0 0
vofs_3 ofs3 0 0
vofs_4 ofs4 0 0
vofs_5 ofs5 0 0
vshort short 0 0

xsum inp inn outp outn d1p d1n d2p d2n d3p d3n
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 short nbias vdd_sum vss summer

* SLICER LOAD
* The data and error slicers of one phase, as in the lane, held in precharge with their clock low
* through 50 ohm; their reference inputs sit at the summer output common mode.
vslref slref 0 '0.6*vdd'
rslck slck 0 50
xsd outp outn slref slref slck dq dqb vdd 0 strongarm
xse outp outn slref slref slck eq eqb vdd 0 strongarm
xwp outp 0 cparasitic c=15f ; wiring
xwn outn 0 cparasitic c=15f

* DLEV
vlev_0 dl0 0 0
vlev_1 dl1 0 0
vlev_2 dl2 0 0
vlev_3 dl3 0 0
vlev_4 dl4 0 0
vlev_5 dl5 0 0
xlev dl0 dl1 dl2 dl3 dl4 dl5 lp ln lc nbias vdd_lev vss dlev

* REFERENCE LOADS
xgp lp 0 cparasitic c=16f ; two StrongARM reference gates
xgn ln 0 cparasitic c=16f
xgc lc 0 cparasitic c=32f ; four data-slicer reference gates
xlwp lp 0 cparasitic c=30f ; wiring
xlwn ln 0 cparasitic c=30f
xlwc lc 0 cparasitic c=30f

.control
set num_threads=1

* CONFIGURATIONS
* One operating point each, in plots op1 to op19:
*   1 fs1, 2 fs0   every tap at full scale, decisions 1 then 0
*   3 to 8         one tap at full scale (taps 1, 2, 3), decisions 1 then 0
*   9 to 12        tap 1 at codes 31 and 32, decisions 1 then 0
*   13 to 16       offset codes 0, 31, 32 and 63, taps at code 0
*   17             input short on, 20 mV at the inputs
*   18             input short on, inputs at the common mode
*   19             input short off, 20 mV at the inputs
* An 800 MHz AC point follows op15 and op18 (plots ac15 and ac18, numbered with the operating points).
* The dLev runs at code 0 in op1, code 1 in op2 and code 63 in op3. It shares only the bias gates with
* the summer, so its figures don't depend on the summer configuration.
compose decision values 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1
compose tap1 values 63 63 63 63 0 0 0 0 31 31 32 32 0 0 0 0 0 0 0
compose tap2 values 63 63 0 0 63 63 0 0 0 0 0 0 0 0 0 0 0 0 0
compose tap3 values 63 63 0 0 0 0 63 63 0 0 0 0 0 0 0 0 0 0 0
compose ofs values 32 32 32 32 32 32 32 32 32 32 32 32 0 31 32 63 32 32 32
compose lev values 0 1 63 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose shorted values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0
compose driven values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1
let k = 0
while k < 19
  let high = supply*decision[k]
  let low = supply - high
  foreach pin d1 d2 d3
    alter v{$pin}p dc = $&high
    alter v{$pin}n dc = $&low
  end
  foreach bus tap1 tap2 tap3 ofs lev
    let code = {$bus}[k]
    foreach bit 0 1 2 3 4 5
      let bit_v = supply*(code - 2*floor(code/2))
      let code = floor(code/2)
      alter v{$bus}_$bit dc = $&bit_v
    end
  end
  let short_v = supply*shorted[k]
  let input_v = vcm + 0.01*driven[k]
  let input_n = vcm - 0.01*driven[k]
  let series_r = 1e-3 + 1e3*driven[k]
  alter vshort dc = $&short_v
  alter vshp dc = $&input_v
  alter vshn dc = $&input_n
  alter rshp = $&series_r
  alter rshn = $&series_r
  op
  if (k eq 14) or (k eq 17)
    ac lin 1 800meg 800meg
  end
  let k = k + 1
end

* FIGURES
let out_cm_v = (op1.v(outp)+op1.v(outn))/2
let in_cm_v = op1.v(inp)
let tail_v = op1.v(xsum.sp)
let tap1_fs_mv = 1000*((op4.v(outp)-op4.v(outn))-(op3.v(outp)-op3.v(outn)))/2
let tap2_fs_mv = 1000*((op6.v(outp)-op6.v(outn))-(op5.v(outp)-op5.v(outn)))/2
let tap3_fs_mv = 1000*((op8.v(outp)-op8.v(outn))-(op7.v(outp)-op7.v(outn)))/2
let taps_fs_mv = 1000*((op2.v(outp)-op2.v(outn))-(op1.v(outp)-op1.v(outn)))/2
let tap1_lsb_mv = tap1_fs_mv/63
let tap2_lsb_mv = tap2_fs_mv/63
let tap3_lsb_mv = tap3_fs_mv/63
let ofs_lsb_mv = 1000*((op16.v(outp)-op16.v(outn))-(op13.v(outp)-op13.v(outn)))/63
let ofs_zero_mv = 1000*(op15.v(outp)-op15.v(outn))
let ofs_min_mv = 1000*(op13.v(outp)-op13.v(outn))
let ofs_max_mv = 1000*(op16.v(outp)-op16.v(outn))
let zero_cm_v = (op15.v(outp)+op15.v(outn))/2
let short_residual_mv = 20*((op17.v(outp)-op17.v(outn))-(op18.v(outp)-op18.v(outn)))/((op19.v(outp)-op19.v(outn))-(op15.v(outp)-op15.v(outn)))
let short_shift_mv = 1000*((op18.v(outp)-op18.v(outn))-(op15.v(outp)-op15.v(outn)))
let short_cm_shift_mv = 1000*((op18.v(outp)+op18.v(outn))/2-zero_cm_v)
let short_leak_pct = 100*mag(ac18.v(outp)-ac18.v(outn))/mag(ac15.v(outp)-ac15.v(outn))
let tap1_dnl_lsb = 1000*((op12.v(outp)-op12.v(outn))-(op11.v(outp)-op11.v(outn))-(op10.v(outp)-op10.v(outn))+(op9.v(outp)-op9.v(outn)))/2/tap1_lsb_mv-1
let ofs_dnl_lsb = 1000*((op15.v(outp)-op15.v(outn))-(op14.v(outp)-op14.v(outn)))/ofs_lsb_mv-1
let dlev_lsb_mv = 1000*((op3.v(lp)-op3.v(ln))-(op1.v(lp)-op1.v(ln)))/63
let dlev_fs_mv = 1000*(op3.v(lp)-op3.v(ln))
let dlev_zero_mv = 1000*(op1.v(lp)-op1.v(ln))
let dlev_dnl0_lsb = 1000*((op2.v(lp)-op2.v(ln))-(op1.v(lp)-op1.v(ln)))/dlev_lsb_mv-1
let dlev_cm_v = op1.v(lc)
let dlev_cm_shift_mv = 1000*(op3.v(lc)-op1.v(lc))
let dlev_cm_offset_mv = 1000*(op1.v(lc)-out_cm_v)
let summer_power_mw = 1000*op1.v(vdd)*op1.i(vsum)
let bias_power_mw = 1000*op1.v(vdd)*op1.i(vbias)
let dlev_power_mw = 1000*op1.v(vdd)*op1.i(vlev)
let dac_bias_power_mw = bias_power_mw+dlev_power_mw
let summer_current_ma = 1000*op1.i(vsum)
let dlev_current_ua = 1e6*op1.i(vlev)
let bias_current_ua = 1e6*op1.i(vbias)
let nbias_v = op1.v(nbias)
print out_cm_v in_cm_v tail_v zero_cm_v nbias_v
print tap1_fs_mv tap2_fs_mv tap3_fs_mv taps_fs_mv tap1_lsb_mv tap2_lsb_mv tap3_lsb_mv
print tap1_dnl_lsb short_residual_mv short_shift_mv short_cm_shift_mv short_leak_pct
print ofs_lsb_mv ofs_zero_mv ofs_min_mv ofs_max_mv ofs_dnl_lsb
print dlev_lsb_mv dlev_fs_mv dlev_zero_mv dlev_dnl0_lsb dlev_cm_v dlev_cm_shift_mv dlev_cm_offset_mv
print summer_power_mw bias_power_mw dlev_power_mw dac_bias_power_mw
print summer_current_ma dlev_current_ua bias_current_ua
.endc
.end

* Summer and dLev block, DC figures
.include @HEADER@
.include @CELLS@

.param vcm=0.625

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
vcm cm 0 'vcm'
vip inp cm dc 0 ac 0.5
vin cm inn dc 0 ac 0.5
vcmq cmq 0 'vcm'

* ALL TAPS AT FULL SCALE, DECISIONS 1 THEN 0
xfs1 inp inn fs1p fs1n hi lo hi lo hi lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd_sum vss summer
xfs0 cmq cmq fs0p fs0n lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd vss summer

* ONE TAP AT FULL SCALE
xt1a cmq cmq t1ap t1an hi lo hi lo hi lo
+ hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xt1b cmq cmq t1bp t1bn lo hi lo hi lo hi
+ hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xt2a cmq cmq t2ap t2an hi lo hi lo hi lo
+ lo lo lo lo lo lo hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xt2b cmq cmq t2bp t2bn lo hi lo hi lo hi
+ lo lo lo lo lo lo hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xt3a cmq cmq t3ap t3an hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd vss summer
xt3b cmq cmq t3bp t3bn lo hi lo hi lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd vss summer

* TAP 1 AT CODES 31 AND 32
xc31a cmq cmq c31ap c31an hi lo hi lo hi lo
+ hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xc31b cmq cmq c31bp c31bn lo hi lo hi lo hi
+ hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xc32a cmq cmq c32ap c32an hi lo hi lo hi lo
+ lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xc32b cmq cmq c32bp c32bn lo hi lo hi lo hi
+ lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer

* OFFSET CODES 0, 31, 32 AND 63, TAPS AT CODE 0
xo0 cmq cmq o0p o0n hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo nbias vdd vss summer
xo31 cmq cmq o31p o31n hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo nbias vdd vss summer
xo32 cmq cmq o32p o32n hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd vss summer
xo63 cmq cmq o63p o63n hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi lo nbias vdd vss summer

* INPUT SHORT, 20 MV AT THE INPUTS BEHIND 1 KOHM PER SIDE
vshp shsp 0 'vcm+0.01'
vshn shsn 0 'vcm-0.01'
rshp shsp shp 1k
rshn shsn shn 1k
xsh shp shn shop shon hi lo hi lo hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi nbias vdd vss summer

* SLICER LOADS
* The data and error slicers of one phase, as in the lane, held in precharge with their clock low
* through 50 ohm; their reference inputs sit at the summer output common mode.
vslref slref 0 '0.6*vdd'
rslck slck 0 50
.subckt slicer_load p n ref clk vdd
xsd p n ref ref clk dq dqb vdd 0 strongarm
xse p n ref ref clk eq eqb vdd 0 strongarm
xwp p 0 cparasitic c=15f ; wiring
xwn n 0 cparasitic c=15f
.ends slicer_load
xlfs1 fs1p fs1n slref slck vdd slicer_load
xlfs0 fs0p fs0n slref slck vdd slicer_load
xlt1a t1ap t1an slref slck vdd slicer_load
xlt1b t1bp t1bn slref slck vdd slicer_load
xlt2a t2ap t2an slref slck vdd slicer_load
xlt2b t2bp t2bn slref slck vdd slicer_load
xlt3a t3ap t3an slref slck vdd slicer_load
xlt3b t3bp t3bn slref slck vdd slicer_load
xlo0 o0p o0n slref slck vdd slicer_load
xlo31 o31p o31n slref slck vdd slicer_load
xlo32 o32p o32n slref slck vdd slicer_load
xlsh shop shon slref slck vdd slicer_load
xlc31a c31ap c31an slref slck vdd slicer_load
xlc31b c31bp c31bn slref slck vdd slicer_load
xlc32a c32ap c32an slref slck vdd slicer_load
xlc32b c32bp c32bn slref slck vdd slicer_load
xlo63 o63p o63n slref slck vdd slicer_load

* DLEV AT CODES 0, 1 AND 63
xlev0 lo lo lo lo lo lo l0p l0n l0c nbias vdd_lev vss dlev
xlev1 hi lo lo lo lo lo l1p l1n l1c nbias vdd vss dlev
xlev63 hi hi hi hi hi hi l63p l63n l63c nbias vdd vss dlev

* REFERENCE LOADS
.subckt reference_load p n c
xgp p 0 cparasitic c=16f ; two StrongARM reference gates
xgn n 0 cparasitic c=16f
xgc c 0 cparasitic c=32f ; four data-slicer reference gates
xwp p 0 cparasitic c=30f ; wiring
xwn n 0 cparasitic c=30f
xwc c 0 cparasitic c=30f
.ends reference_load
xll0 l0p l0n l0c reference_load
xll1 l1p l1n l1c reference_load
xll63 l63p l63n l63c reference_load

.control
op
let out_cm_v = (v(fs1p)+v(fs1n))/2
let in_cm_v = v(cm)
let tail_v = v(xfs1.sp)
let tap1_fs_mv = 1000*((v(t1bp)-v(t1bn))-(v(t1ap)-v(t1an)))/2
let tap2_fs_mv = 1000*((v(t2bp)-v(t2bn))-(v(t2ap)-v(t2an)))/2
let tap3_fs_mv = 1000*((v(t3bp)-v(t3bn))-(v(t3ap)-v(t3an)))/2
let taps_fs_mv = 1000*((v(fs0p)-v(fs0n))-(v(fs1p)-v(fs1n)))/2
let tap1_lsb_mv = tap1_fs_mv/63
let tap2_lsb_mv = tap2_fs_mv/63
let tap3_lsb_mv = tap3_fs_mv/63
let ofs_lsb_mv = 1000*((v(o63p)-v(o63n))-(v(o0p)-v(o0n)))/63
let ofs_zero_mv = 1000*(v(o32p)-v(o32n))
let ofs_min_mv = 1000*(v(o0p)-v(o0n))
let ofs_max_mv = 1000*(v(o63p)-v(o63n))
let zero_cm_v = (v(o32p)+v(o32n))/2
let short_residual_mv = 1000*(v(shp)-v(shn))
let tap1_dnl_lsb = 1000*((v(c32bp)-v(c32bn))-(v(c32ap)-v(c32an))-(v(c31bp)-v(c31bn))+(v(c31ap)-v(c31an)))/2/tap1_lsb_mv-1
let ofs_dnl_lsb = 1000*((v(o32p)-v(o32n))-(v(o31p)-v(o31n)))/ofs_lsb_mv-1
let dlev_lsb_mv = 1000*((v(l63p)-v(l63n))-(v(l0p)-v(l0n)))/63
let dlev_fs_mv = 1000*(v(l63p)-v(l63n))
let dlev_zero_mv = 1000*(v(l0p)-v(l0n))
let dlev_dnl0_lsb = 1000*((v(l1p)-v(l1n))-(v(l0p)-v(l0n)))/dlev_lsb_mv-1
let dlev_cm_v = v(l0c)
let dlev_cm_shift_mv = 1000*(v(l63c)-v(l0c))
let dlev_cm_offset_mv = 1000*(v(l0c)-out_cm_v)
let summer_power_mw = 1000*v(vdd)*i(vsum)
let bias_power_mw = 1000*v(vdd)*i(vbias)
let dlev_power_mw = 1000*v(vdd)*i(vlev)
let dac_bias_power_mw = bias_power_mw+dlev_power_mw
let summer_current_ma = 1000*i(vsum)
let dlev_current_ua = 1e6*i(vlev)
let bias_current_ua = 1e6*i(vbias)
let nbias_v = v(nbias)
print out_cm_v in_cm_v tail_v zero_cm_v nbias_v
print tap1_fs_mv tap2_fs_mv tap3_fs_mv taps_fs_mv tap1_lsb_mv tap2_lsb_mv tap3_lsb_mv
print tap1_dnl_lsb short_residual_mv
print ofs_lsb_mv ofs_zero_mv ofs_min_mv ofs_max_mv ofs_dnl_lsb
print dlev_lsb_mv dlev_fs_mv dlev_zero_mv dlev_dnl0_lsb dlev_cm_v dlev_cm_shift_mv dlev_cm_offset_mv
print summer_power_mw bias_power_mw dlev_power_mw dac_bias_power_mw
print summer_current_ma dlev_current_ua bias_current_ua
.endc
.end

* Input capacitance at the pads at 800 MHz

.include @HEADER@
.include @CELLS@

* ALLPASS INPUT STAND-IN
* Stands for the allpass input pair and its short switch until allpass_core is connected in its place.
.subckt allpass_standin inp inn vtt vdd vss
xcp inp vss cparasitic c=30f
xcn inn vss cparasitic c=30f
.ends allpass_standin

* SUPPLIES AND CALIBRATED CODE
vdd vdd 0 {vdd}
vddpart vddpart 0 {vdd}
vtt vtt 0 0.6 ; allpass vtt, held by the bench
vt0 t0 0 @T0@
vt1 t1 0 @T1@
vt2 t2 0 @T2@
vt3 t3 0 @T3@
vt4 t4 0 @T4@

* LANE FRONT END
* The pads sit at vtt because the link is AC-coupled, so no DC current flows in the termination.
vpadp rxp 0 dc 0.6 ac 1
vpadn rxn 0 dc 0.6 ac 1 180
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd 0 termination
xallpass rxp rxn vtt vdd 0 allpass_standin

* PARTS ALONE
vpadpart padpart 0 dc 0.6 ac 1
vtermp termp 0 dc 0.6 ac 1
vtermn termn 0 dc 0.6 ac 1 180
xpadpart padpart vddpart 0 pad_esd
xtermpart termp termn vtt t0 t1 t2 t3 t4 vddpart 0 termination

.control
set num_threads=1

op
let pad_power_mw = -i(vdd)*v(vdd)*1e3
print pad_power_mw

ac lin 1 800e6 800e6
let omega = 2*pi*real(frequency)
let c_in_p_ff = -imag(i(vpadp)/v(rxp))/omega*1e15
let c_in_n_ff = -imag(i(vpadn)/v(rxn))/omega*1e15
let c_in_ff = (c_in_p_ff+c_in_n_ff)/2+abs(c_in_p_ff-c_in_n_ff)/2
let c_pad_esd_ff = -imag(i(vpadpart)/v(padpart))/omega*1e15
let c_term_p_ff = -imag(i(vtermp)/v(termp))/omega*1e15
let c_term_n_ff = -imag(i(vtermn)/v(termn))/omega*1e15

print c_in_ff c_in_p_ff c_in_n_ff c_pad_esd_ff c_term_p_ff c_term_n_ff
.endc

.end

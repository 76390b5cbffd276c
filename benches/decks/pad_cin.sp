* Input capacitance at the pads at 800 MHz

.include @HEADER@
.include @CELLS@

* SUPPLIES AND CALIBRATED CODE
vdd vdd 0 {vdd}
vddpart vddpart 0 {vdd}
vddap vddap 0 {vdd} ; allpass only
vlo lo 0 0
vhi hi 0 {vdd}
vt0 t0 0 @T0@
vt1 t1 0 @T1@
vt2 t2 0 @T2@
vt3 t3 0 @T3@
vt4 t4 0 @T4@

* LANE FRONT END, ALLPASS AT BAND 4 AND CODE 16
* The pads sit at vtt, which the allpass sets, because the link is AC-coupled. The drive is differential,
* so the currents of two matched sides cancel in vtt.
vpadp rxp vtt dc 0 ac 1
vpadn rxn vtt dc 0 ac 1 180
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd 0 termination
xallpass rxp rxn app apn vtt lo lo lo lo hi lo lo hi lo vddap 0 allpass_core

* PARTS ALONE
vpadpart padpart 0 dc 0.4 ac 1 ; moved to vtt after the operating point
vtermp termp vtt dc 0 ac 1
vtermn termn vtt dc 0 ac 1 180
xpadpart padpart vddpart 0 pad_esd
xtermpart termp termn vtt t0 t1 t2 t3 t4 vddpart 0 termination

.control
set num_threads=1

op
let pad_power_mw = -i(vdd)*v(vdd)*1e3
let pad_vtt = v(vtt)
print pad_power_mw pad_vtt
alter vpadpart dc = $&pad_vtt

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

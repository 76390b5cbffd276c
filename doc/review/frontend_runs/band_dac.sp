* Band DAC current with its source diode at today's L 0.5u (about 10 uA/um) and at the plan's L 0.3u
* (about 40 uA/um), every band. vpb and the diode current are printed.
.include HEADER
.include ../../../../circuits/gm_bias_dac.spice
.include ../gm_bias_dac_l03.spice
vdd vdd 0 {vdd}
vg0 g0 0 0 ; code bits driven to 1 V, above the switches threshold at every corner
vg1 g1 0 0
vg2 g2 0 0
xold vpbo vbno g0 g1 g2 vdd 0 gm_bias_dac
xnew vpbn vbnn g0 g1 g2 vdd 0 gm_bias_dac_l03
.control
set num_threads=1
save all @n.xold.xhd.nsg13_lv_pmos[ids] @n.xnew.xhd.nsg13_lv_pmos[ids] v(vpbo) v(vpbn) v(vdd)
alter vg0 dc = 0.0
alter vg1 dc = 0.0
alter vg2 dc = 0.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 0 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 1.0
alter vg1 dc = 0.0
alter vg2 dc = 0.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 1 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 0.0
alter vg1 dc = 1.0
alter vg2 dc = 0.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 2 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 1.0
alter vg1 dc = 1.0
alter vg2 dc = 0.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 3 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 0.0
alter vg1 dc = 0.0
alter vg2 dc = 1.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 4 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 1.0
alter vg1 dc = 0.0
alter vg2 dc = 1.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 5 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 0.0
alter vg1 dc = 1.0
alter vg2 dc = 1.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 6 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
alter vg0 dc = 1.0
alter vg1 dc = 1.0
alter vg2 dc = 1.0
op
let iold = abs(@n.xold.xhd.nsg13_lv_pmos[ids])*1e6
let inew = abs(@n.xnew.xhd.nsg13_lv_pmos[ids])*1e6
echo "band 7 iold_ua $&iold inew_ua $&inew vpb_old $&v(vpbo) vpb_new $&v(vpbn)"
quit
.endc
.end

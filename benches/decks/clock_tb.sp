Clock buffer from the bench clock to ck_e and ck_o, delay, duty cycle, edges and power
.include @HEADER@
.include @CELLS@

.param cm=0.6 swing=0.4 tper=1.25n tramp=100p

* SUPPLIES
vdd vdd 0 {vdd}
vbuffer vbuffer 0 {vdd}                             ; clock buffer only

* BENCH CLOCK
* 0.4 Vpp per side behind 50 ohm, ramps of 100 ps for 60 ps from 20 to 80 %.
vclockp clock_source_p 0 pulse({cm-swing/2} {cm+swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
vclockn clock_source_n 0 pulse({cm+swing/2} {cm-swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
rclockp clock_source_p clk800p 50
rclockn clock_source_n clk800n 50

xdut clk800p clk800n ck_e ck_o vbuffer 0 clock_buffer

* LOAD
* Per phase two slicers and ten flip-flop clock pins of 3 fF. The 40 fF route is inside the buffer.
vslicep slice_p 0 {cm+0.01}
vslicen slice_n 0 {cm-0.01}
vsliceref slice_ref 0 {cm}
xslice_e1 slice_p slice_n slice_ref slice_ref ck_e q_e1 qb_e1 vdd 0 strongarm
xslice_e2 slice_n slice_p slice_ref slice_ref ck_e q_e2 qb_e2 vdd 0 strongarm
xslice_o1 slice_p slice_n slice_ref slice_ref ck_o q_o1 qb_o1 vdd 0 strongarm
xslice_o2 slice_n slice_p slice_ref slice_ref ck_o q_o2 qb_o2 vdd 0 strongarm
xpins_e ck_e 0 cparasitic c=30f
xpins_o ck_o 0 cparasitic c=30f

.control
set num_threads=1
tran 5p 6.45n
let half = 0.5*v(vbuffer)[0]
let low = 0.2*v(vbuffer)[0]
let high = 0.8*v(vbuffer)[0]
let clock = v(clk800p) - v(clk800n)

* DELAY
meas tran t_cross_rise when clock=0 rise=3
meas tran t_cross_fall when clock=0 fall=3
meas tran t_e_rise when v(ck_e)=$&half rise=3
meas tran t_e_fall when v(ck_e)=$&half fall=3
meas tran t_o_rise when v(ck_o)=$&half rise=3
meas tran t_o_fall when v(ck_o)=$&half fall=3
meas tran t_e_next when v(ck_e)=$&half rise=4
meas tran t_o_next when v(ck_o)=$&half rise=4
meas tran t_o_fall_next when v(ck_o)=$&half fall=4
let clock_e_delay_ps = (t_e_rise - t_cross_rise)*1e12
let clock_o_delay_ps = (t_o_rise - t_cross_fall)*1e12
let clock_e_fall_delay_ps = (t_e_fall - t_cross_fall)*1e12
let clock_o_fall_delay_ps = (t_o_fall - t_cross_rise)*1e12
let clock_skew_ps = (t_e_rise - t_o_fall)*1e12
let clock_skew_fall_ps = (t_e_fall - t_o_rise)*1e12
print clock_e_delay_ps clock_o_delay_ps clock_e_fall_delay_ps clock_o_fall_delay_ps
print clock_skew_ps clock_skew_fall_ps

* DUTY CYCLE
* ck_o starts high, so its high phase ends at the fourth falling edge.
let clock_e_duty_pct = (t_e_fall - t_e_rise)/(t_e_next - t_e_rise)*100
let clock_o_duty_pct = (t_o_fall_next - t_o_rise)/(t_o_next - t_o_rise)*100
print clock_e_duty_pct clock_o_duty_pct

* EDGES
meas tran t_e_rise_20 when v(ck_e)=$&low rise=3
meas tran t_e_rise_80 when v(ck_e)=$&high rise=3
meas tran t_e_fall_80 when v(ck_e)=$&high fall=3
meas tran t_e_fall_20 when v(ck_e)=$&low fall=3
let clock_rise_ps = (t_e_rise_80 - t_e_rise_20)*1e12
let clock_fall_ps = (t_e_fall_20 - t_e_fall_80)*1e12
print clock_rise_ps clock_fall_ps

* POWER
meas tran i_buffer avg i(vbuffer) from=2.7n to=6.45n
let clock_supply_ua = -i_buffer*1e6
let clock_power_mw = -i_buffer*v(vbuffer)[0]*1e3
print clock_supply_ua clock_power_mw
.endc
.end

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
* The real next stages of each phase: its data and error slicers, its tap-3 flip-flop and the demux
* clock pins with the dividers running. The 40 fF route is inside the buffer.
vhi hi 0 {vdd}
vlo lo 0 0
xbias nbias vdd 0 bias
xlevel lo lo lo lo hi lo refp refn refcm nbias vdd 0 dlev
vslicep slice_p 0 {cm+0.01}
vslicen slice_n 0 {cm-0.01}
xdata_e slice_p slice_n refcm refcm ck_e d_e d_eb vdd 0 strongarm
xerror_e slice_p slice_n refp refn ck_e e_e e_eb vdd 0 strongarm
xdata_o slice_n slice_p refcm refcm ck_o d_o d_ob vdd 0 strongarm
xerror_o slice_n slice_p refp refn ck_o e_o e_ob vdd 0 strongarm
xtap3_e d_o ck_e d3_e d3_eb vdd 0 flipflop
xtap3_o d_e ck_o d3_o d3_ob vdd 0 flipflop
vreset reset_source 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
rreset reset_source rst 50
xdemux d_e d_o e_e e_o ck_e ck_o rst w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 vdd 0 demux
.options rshunt=1e12

.control
set num_threads=1
tran 5p 7.7n
let half = 0.5*v(vbuffer)[0]
let low = 0.2*v(vbuffer)[0]
let high = 0.8*v(vbuffer)[0]
let clock = v(clk800p) - v(clk800n)

* DELAY
meas tran t_cross_rise when clock=0 rise=3
meas tran t_cross_fall when clock=0 fall=3
* Each buffer edge is the first one after its own crossing, whatever the delay.
meas tran t_e_rise when v(ck_e)=$&half rise=1 td=$&t_cross_rise
meas tran t_e_fall when v(ck_e)=$&half fall=1 td=$&t_cross_fall
meas tran t_o_rise when v(ck_o)=$&half rise=1 td=$&t_cross_fall
meas tran t_o_fall when v(ck_o)=$&half fall=1 td=$&t_cross_rise
let next_rise = t_cross_rise + 1.25e-9
let next_fall = t_cross_fall + 1.25e-9
meas tran t_e_next when v(ck_e)=$&half rise=1 td=$&next_rise
meas tran t_o_next when v(ck_o)=$&half rise=1 td=$&next_fall
meas tran t_o_fall_next when v(ck_o)=$&half fall=1 td=$&next_rise
let clock_e_delay_ps = (t_e_rise - t_cross_rise)*1e12
let clock_o_delay_ps = (t_o_rise - t_cross_fall)*1e12
let clock_e_fall_delay_ps = (t_e_fall - t_cross_fall)*1e12
let clock_o_fall_delay_ps = (t_o_fall - t_cross_rise)*1e12
let clock_skew_ps = (t_e_rise - t_o_fall)*1e12
let clock_skew_fall_ps = (t_e_fall - t_o_rise)*1e12
print clock_e_delay_ps clock_o_delay_ps clock_e_fall_delay_ps clock_o_fall_delay_ps
print clock_skew_ps clock_skew_fall_ps

* DUTY CYCLE
let clock_e_duty_pct = (t_e_fall - t_e_rise)/(t_e_next - t_e_rise)*100
let clock_o_duty_pct = (t_o_fall_next - t_o_rise)/(t_o_next - t_o_rise)*100
print clock_e_duty_pct clock_o_duty_pct

* EDGES
meas tran t_e_rise_20 when v(ck_e)=$&low rise=1 td=$&t_cross_rise
meas tran t_e_rise_80 when v(ck_e)=$&high rise=1 td=$&t_cross_rise
meas tran t_e_fall_80 when v(ck_e)=$&high fall=1 td=$&t_cross_fall
meas tran t_e_fall_20 when v(ck_e)=$&low fall=1 td=$&t_cross_fall
let clock_rise_ps = (t_e_rise_80 - t_e_rise_20)*1e12
let clock_fall_ps = (t_e_fall_20 - t_e_fall_80)*1e12
print clock_rise_ps clock_fall_ps

* POWER
meas tran i_buffer avg i(vbuffer) from=2.7n to=7.7n
let clock_supply_ua = -i_buffer*1e6
let clock_power_mw = -i_buffer*v(vbuffer)[0]*1e3
print clock_supply_ua clock_power_mw
.endc
.end

* Demux, divider and flip-flop testbench
.include @HEADER@
.include @CELLS@

* SUPPLIES
vddd vdd 0 {vdd}
vddc vddc 0 {vdd}

* HALF-RATE CLOCKS
* The 100 ohm source resistance stands for the clock buffer output.
vcke cke_source 0 pulse(0 {vdd} @FIRST_EDGE@ 40p 40p 585p 1.25n)
rcke cke_source ck_e 100
vcko cko_source 0 pulse(0 {vdd} @ODD_EDGE@ 40p 40p 585p 1.25n)
rcko cko_source ck_o 100

* RESET
* High from the start and released with a 100 ps edge through 50 ohm before the first ck_e edge.
vrst rst_source 0 pwl(0 {vdd} @RESET_FALL@ {vdd} @RESET_LOW@ 0)
rrst rst_source rst 50

* SLICER OUTPUTS
vde de_source 0 @D_E@
rde de_source d_e 1k ; slicer latch output
vdo do_source 0 @D_O@
rdo do_source d_o 1k
vee ee_source 0 @E_E@
ree ee_source e_e 1k
veo eo_source 0 @E_O@
reo eo_source e_o 1k

* DEMUX AND LOGIC INPUT LOADS
xdemux d_e d_o e_e e_o ck_e ck_o rst w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 vdd 0 demux
xlw0 w0 0 cparasitic c=5f
xlw1 w1 0 cparasitic c=5f
xlw2 w2 0 cparasitic c=5f
xlw3 w3 0 cparasitic c=5f
xlw4 w4 0 cparasitic c=5f
xlw5 w5 0 cparasitic c=5f
xlw6 w6 0 cparasitic c=5f
xlw7 w7 0 cparasitic c=5f
xlerr0 err0 0 cparasitic c=5f
xlerr1 err1 0 cparasitic c=5f
xlclk clk200 0 cparasitic c=5f

* FLIP-FLOP TIMING
* Data steps towards every other clock edge, each step closer than the last and opposite in sign.
vckt ckt_source 0 pulse(0 {vdd} @FIRST_EDGE@ 40p 40p 585p 1.25n)
rckt ckt_source ckt 100
vdt dt_source 0 @TEST_DATA@
rdt dt_source dt 1k
xflop dt ckt qt qtb vddc 0 flipflop
xflopload qt 0 cparasitic c=2f ; next stage input and wiring

* The TSPC flip-flops have dynamic nodes with no DC path. At ss and -40 C their leakage is too small
* to define them and the operating point ends in NaN, so every node gets a 1 Tohm shunt.
.options rshunt=1e12
.tran 50p @STOP@

.control
set num_threads=1
run

* POWER AND CLOCK LOADS
* Clock pin charge is the current into the pin while it flows inwards, once per period.
let demux_watts = -v(vdd)*i(vddd)
let flop_watts = -v(vddc)*i(vddc)
let cke_charging = (abs(i(vcke)) - i(vcke))/2
let cko_charging = (abs(i(vcko)) - i(vcko))/2
let flop_ck_charging = (abs(i(vckt)) - i(vckt))/2
meas tran supply avg v(vdd) from=@WINDOW_START@ to=@STOP@
meas tran demux_watts_avg avg demux_watts from=@WINDOW_START@ to=@STOP@
meas tran flop_watts_avg avg flop_watts from=@WINDOW_START@ to=@STOP@
meas tran cke_amps avg cke_charging from=@WINDOW_START@ to=@STOP@
meas tran cko_amps avg cko_charging from=@WINDOW_START@ to=@STOP@
meas tran flop_ck_amps avg flop_ck_charging from=@WINDOW_START@ to=@STOP@
let demux_power_mw = demux_watts_avg*1e3
let flipflop_power_mw = flop_watts_avg*1e3
let ck_e_load_ff = cke_amps/(supply*800e6)*1e15
let ck_o_load_ff = cko_amps/(supply*800e6)*1e15
let flipflop_ck_ff = flop_ck_amps/(supply*800e6)*1e15
print demux_power_mw flipflop_power_mw ck_e_load_ff ck_o_load_ff flipflop_ck_ff

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata demux_waves.txt v(ck_e) v(ck_o) v(clk200) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(err0) v(err1) v(xdemux.de0) v(ckt) v(dt) v(qt) v(xdemux.div2) v(xdemux.div4)
.endc

.end

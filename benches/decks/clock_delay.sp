Clock path to the effective sampling instant of an even data slicer, and clk800 to q
.include @HEADER@
.include @CELLS@

.param cm=0.6 swing=0.4 tper=1.25n tramp=100p
.param step=0.1 vin=0.02
.csparam cm={cm}
.csparam step={step}
.csparam vin={vin}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
xbias nbias vdd 0 bias

* BENCH CLOCK
* 0.4 Vpp per side behind 50 ohm, ramps of 100 ps for 60 ps from 20 to 80 %. The differential
* clock rises through zero at 0.25 ns, 1.5 ns, 2.75 ns and so on.
vclockp clock_source_p 0 pulse({cm-swing/2} {cm+swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
vclockn clock_source_n 0 pulse({cm+swing/2} {cm-swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
rclockp clock_source_p clk800p 50
rclockn clock_source_n clk800n 50

xclock clk800p clk800n ck_e ck_o vdd 0 clock_buffer

* SLICER INPUT SOURCE
* The summer output as a Thevenin source: its load resistor (rppd, about 550 ohm) and its own drain
* and route capacitance (49 fF, from its 44 ps time constant at tt less the 31 fF slicer load that
* gave it). The control block rewrites both pulses.
vdatap datap 0 pulse({cm-step/4} {cm+step/4} 1.3n {tramp} {tramp} 5n 10n)
vdatan datan 0 pulse({cm+step/4} {cm-step/4} 1.3n {tramp} {tramp} 5n 10n)
xloadp datap inp 0 rppd w=2u l=4u b=0
xloadn datan inn 0 rppd w=2u l=4u b=0
xdrainp inp 0 cparasitic c=49f
xdrainn inn 0 cparasitic c=49f
xlevel lo lo lo lo vdd lo refp refn refcm nbias vdd 0 dlev

* SLICER OUTPUT LOAD
* Tap-1 and tap-2 switch gates (6 and 4 um) at the tap node level of about 0.3 V, as d_o drives them.
vtap tap_node 0 0.3
xtap1p tap_node q tap_node 0 sg13_lv_nmos w=6u l=0.13u
xtap2p tap_node q tap_node 0 sg13_lv_nmos w=4u l=0.13u
xtap1n tap_node qb tap_node 0 sg13_lv_nmos w=6u l=0.13u
xtap2n tap_node qb tap_node 0 sg13_lv_nmos w=4u l=0.13u
xdemux_d q ck_e dq dqb vdd 0 tspc_flipflop

* SLICERS
xdut inp inn refcm refcm ck_e q qb vdd 0 strongarm
xerror_e inp inn refp refn ck_e e_e e_eb vdd 0 strongarm
vodd_p odd_p 0 {cm+0.01}
vodd_n odd_n 0 {cm-0.01}
xdata_o odd_p odd_n refcm refcm ck_o d_o d_ob vdd 0 strongarm
xerror_o odd_p odd_n refp refn ck_o e_o e_ob vdd 0 strongarm

* TAP-3 FLIP-FLOPS AND DEMUX CLOCK PINS
* The clock buffer carries two slicers, a tap-3 flip-flop and the demux clock pins per phase. The
* demux is cut to the flip-flops on ck_e and ck_o (seven and six as in the cell, one of them the data input above), with their data
* held, because the whole demux made this bench six times slower. clock_tb.sp runs the whole demux.
xtap3_e d_o ck_e d3_e d3_eb vdd 0 flipflop
xtap3_o q ck_o d3_o d3_ob vdd 0 flipflop
xpin_e1 lo ck_e pe1 pe1b vdd 0 tspc_flipflop
xpin_e2 hi ck_e pe2 pe2b vdd 0 tspc_flipflop
xpin_e3 lo ck_e pe3 pe3b vdd 0 tspc_flipflop
xpin_e4 hi ck_e pe4 pe4b vdd 0 tspc_flipflop
xpin_e5 lo ck_e pe5 pe5b vdd 0 tspc_flipflop
xpin_e6 hi ck_e pe6 pe6b vdd 0 tspc_flipflop
xpin_o1 lo ck_o po1 po1b vdd 0 tspc_flipflop
xpin_o2 hi ck_o po2 po2b vdd 0 tspc_flipflop
xpin_o3 lo ck_o po3 po3b vdd 0 tspc_flipflop
xpin_o4 hi ck_o po4 po4b vdd 0 tspc_flipflop
xpin_o5 lo ck_o po5 po5b vdd 0 tspc_flipflop
xpin_o6 hi ck_o po6 po6b vdd 0 tspc_flipflop
xspine_e ck_e 0 cparasitic c=15f ; demux clock spine, as in the cell
xspine_o ck_o 0 cparasitic c=15f
.options rshunt=1e12

.control
set num_threads=1

* CLOCK DELAY AND CLOCK TO Q
* Data alternating at +-vin at the slicer, changing 0.9 ns after the start and every 1.25 ns after
* that, which is 0.4 to 0.55 ns after each sampling instant at every corner, so the crossing at
* 1.5 ns samples +vin and the one at 2.75 ns -vin. The first edge only sets q. The same run gives
* the ck_e delay, which places the bisection bracket below.
let inp_high = cm + vin/2
let inp_low = cm - vin/2
alter @vdatap[pulse] = [ $&inp_low $&inp_high 0.9n 60p 60p 1.19n 2.5n ]
alter @vdatan[pulse] = [ $&inp_high $&inp_low 0.9n 60p 60p 1.19n 2.5n ]
tran 5p 3.8n
let half = 0.5*v(vdd)[0]
let clock = v(clk800p) - v(clk800n)
meas tran t_cross_2 when clock=0 rise=2
meas tran t_cross_3 when clock=0 rise=3
meas tran t_q_rise when v(q)=$&half rise=1 td=$&t_cross_2
meas tran t_q_fall when v(q)=$&half fall=1 td=$&t_cross_3
meas tran t_e_2 when v(ck_e)=$&half rise=2
meas tran t_e_3 when v(ck_e)=$&half rise=3
let slicer_clk_to_q_rise_ps = (t_q_rise - t_cross_2)*1e12
let slicer_clk_to_q_fall_ps = (t_q_fall - t_cross_3)*1e12
let slicer_clk_to_q_ps = max(vecmax(slicer_clk_to_q_rise_ps), vecmax(slicer_clk_to_q_fall_ps))
let slicer_ck_to_q_rise_ps = (t_q_rise - t_e_2)*1e12
let slicer_ck_to_q_fall_ps = (t_q_fall - t_e_3)*1e12
let clock_e_delay_ps = (t_e_2 - t_cross_2)*1e12
print slicer_clk_to_q_rise_ps slicer_clk_to_q_fall_ps slicer_clk_to_q_ps
let qdiff = v(q) - v(qb)
meas tran t_qdiff_rise when qdiff=0 rise=1 td=$&t_cross_2
meas tran t_qdiff_fall when qdiff=0 fall=1 td=$&t_cross_3
let slicer_clk_to_cross_rise_ps = (t_qdiff_rise - t_cross_2)*1e12
let slicer_clk_to_cross_fall_ps = (t_qdiff_fall - t_cross_3)*1e12
print slicer_clk_to_cross_rise_ps slicer_clk_to_cross_fall_ps
print slicer_ck_to_q_rise_ps slicer_ck_to_q_fall_ps clock_e_delay_ps
let buffer_delay = t_e_2 - t_cross_2
set buffer = "$&buffer_delay"
destroy all
let buffer_delay = $buffer

* SAMPLING INSTANT
* The step is swept across the rising crossing at 1.5 ns, rising in series 0 and falling in
* series 1. A step ahead of the sampling instant is decided at that edge and a later one only at the
* next edge, so q read 150 ps after ck_e falls tells which side the step time lies on. The edge at
* 0.25 ns is not probed, because a decision right after the operating point came 17 ps later at
* typical than one with a cycle before it. The rising step that is just decided starts 60 ps
* (ss, 1.14 V, -40 C) to 70 ps (tt) ahead of the ck_e edge, and the falling one about 10 ps
* earlier. Series 0 halves 128 ps around 65 ps before the edge seven times (1.0 ps), and series 1
* halves 64 ps around 10 ps before the series 0 result six times (1.0 ps). A series that never
* changes its decision takes the whole bracket from 300 ps before to 600 ps after the ck_e edge and
* halves it nine times (1.8 ps). Every probe is printed with a flag that is 1 when the step was
* early, and the table must hold a change of decision. The last probe also gives the lag from the
* start of the source step to the zero crossing at the slicer input, so the instant is referred to
* the pins.
let read_v = 1.5e-9 + buffer_delay + 0.775e-9
set read = "$&read_v"
set centre = "0"
foreach series 0 1
  let direction = 1 - 2*$series
  let before = cm - direction*step/4
  let after = cm + direction*step/4
  let before_n = cm + direction*step/4
  let after_n = cm - direction*step/4
  let wide_low = 1.5e-9 + buffer_delay - 0.3e-9
  let wide_high = 1.5e-9 + buffer_delay + 0.6e-9
  let low_v = 1.5e-9 + buffer_delay - 65e-12 - 64e-12
  let high_v = 1.5e-9 + buffer_delay - 65e-12 + 64e-12
  let halvings = 7
  if $series eq 1
    let low_v = $centre - 10e-12 - 32e-12
    let high_v = $centre - 10e-12 + 32e-12
    let halvings = 6
  end
  set low = "$&low_v"
  set high = "$&high_v"
  let seen_early = 0
  let seen_late = 0
  let probe = 0
  let count = 0
  let widened = 0
  while probe lt halvings
    let start_v = ($low + $high)/2
    alter @vdatap[pulse] = [ $&before $&after $&start_v 100p 100p 5n 10n ]
    alter @vdatan[pulse] = [ $&before_n $&after_n $&start_v 100p 100p 5n 10n ]
    tran 10p $read
    let decision = v(q)[length(v(q))-1] gt 0.5*v(vdd)[0]
    let early = decision eq (direction gt 0)
    echo sample{$series}_probe_$&count = $&start_v
    echo sample{$series}_early_$&count = $&early
    let clock = v(clk800p) - v(clk800n)
    let data = direction*(v(inp) - v(inn))
    meas tran t_cross when clock=0 rise=2
    meas tran t_data when data=0 rise=1 td=1n
    let lag = t_data - start_v
    set lag_s = "$&lag"
    set cross_s = "$&t_cross"
    set early_flag = "$&early"
    set probed = "$&start_v"
    destroy all
    if $early_flag
      set low = "$probed"
      let seen_early = 1
    else
      set high = "$probed"
      let seen_late = 1
    end
    let probe = probe + 1
    let count = count + 1
    if probe eq halvings
      if widened eq 0
        if seen_early*seen_late eq 0
          set low = "$&wide_low"
          set high = "$&wide_high"
          let halvings = 9
          let probe = 0
          let widened = 1
        end
      end
    end
  end
  let final_v = ($low + $high)/2
  set centre = "$&final_v"
  echo sample{$series}_lag = $lag_s
  echo sample{$series}_crossing = $cross_s
end
.endc
.end

Clock path to the effective sampling instant of an even data slicer, and clk800 to q
.include @HEADER@
.include @CELLS@

.param cm=0.6 swing=0.4 tper=1.25n tramp=100p
.param step=0.1 vin=0.02 rsource=720
.csparam cm={cm}
.csparam step={step}
.csparam vin={vin}

* SUPPLIES
vdd vdd 0 {vdd}

* BENCH CLOCK
* 0.4 Vpp per side behind 50 ohm, ramps of 100 ps for 60 ps from 20 to 80 %. The differential
* clock rises through zero at 0.25 ns, 1.5 ns, 2.75 ns and so on.
vclockp clock_source_p 0 pulse({cm-swing/2} {cm+swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
vclockn clock_source_n 0 pulse({cm+swing/2} {cm-swing/2} 0.2n {tramp} {tramp} {tper/2-tramp} {tper})
rclockp clock_source_p clk800p 50
rclockn clock_source_n clk800n 50

xclock clk800p clk800n ck_e ck_o vdd 0 clock_buffer

* DATA
* A differential step of 100 mV with 100 ps ramps. The source resistance and wire load stand for the
* summer output node. The transient passes below rewrite both pulses.
vdatap datap 0 pulse({cm-step/4} {cm+step/4} 1.3n {tramp} {tramp} 5n 10n)
vdatan datan 0 pulse({cm+step/4} {cm-step/4} 1.3n {tramp} {tramp} 5n 10n)
rdatap datap inp {rsource}
rdatan datan inn {rsource}
xwirep inp 0 cparasitic c=40f
xwiren inn 0 cparasitic c=40f
vreference reference 0 {cm}

xdut inp inn reference reference ck_e q qb vdd 0 strongarm

* LOAD
* The error slicer of the same phase, the odd pair and ten flip-flop clock pins per phase. Slicer
* outputs carry two tap gates, a flip-flop and a demux input.
vslicep slice_p 0 {cm+0.01}
vslicen slice_n 0 {cm-0.01}
xslice_e slice_p slice_n reference reference ck_e q_e qb_e vdd 0 strongarm
xslice_o1 slice_p slice_n reference reference ck_o q_o1 qb_o1 vdd 0 strongarm
xslice_o2 slice_n slice_p reference reference ck_o q_o2 qb_o2 vdd 0 strongarm
xpins_e ck_e 0 cparasitic c=30f
xpins_o ck_o 0 cparasitic c=30f
xloadq q 0 cparasitic c=14f
xloadqb qb 0 cparasitic c=14f

.control
set num_threads=1

* CLOCK TO Q
* Data alternating at +-vin, changing near the falling crossings. The rising crossing at 2.75 ns
* samples -vin and the one at 4.0 ns samples +vin.
let inp_high = cm + vin/2
let inp_low = cm - vin/2
alter @vdatap[pulse] = [ $&inp_low $&inp_high 0.85n 60p 60p 1.19n 2.5n ]
alter @vdatan[pulse] = [ $&inp_high $&inp_low 0.85n 60p 60p 1.19n 2.5n ]
tran 5p 5.1n
let half = 0.5*v(vdd)[0]
let clock = v(clk800p) - v(clk800n)
meas tran t_cross_3 when clock=0 rise=3
meas tran t_cross_4 when clock=0 rise=4
meas tran t_q_fall when v(q)=$&half fall=1 td=2.75n
meas tran t_q_rise when v(q)=$&half rise=1 td=4.0n
meas tran t_e_3 when v(ck_e)=$&half rise=3
meas tran t_e_4 when v(ck_e)=$&half rise=4
let slicer_clk_to_q_fall_ps = (t_q_fall - t_cross_3)*1e12
let slicer_clk_to_q_rise_ps = (t_q_rise - t_cross_4)*1e12
let slicer_clk_to_q_ps = max(vecmax(slicer_clk_to_q_rise_ps), vecmax(slicer_clk_to_q_fall_ps))
let slicer_ck_to_q_fall_ps = (t_q_fall - t_e_3)*1e12
let slicer_ck_to_q_rise_ps = (t_q_rise - t_e_4)*1e12
let clock_e_delay_ps = (t_e_4 - t_cross_4)*1e12
print slicer_clk_to_q_rise_ps slicer_clk_to_q_fall_ps slicer_clk_to_q_ps
let qdiff = v(q) - v(qb)
meas tran t_qdiff_fall when qdiff=0 fall=1 td=2.75n
meas tran t_qdiff_rise when qdiff=0 rise=1 td=4.0n
let slicer_clk_to_cross_fall_ps = (t_qdiff_fall - t_cross_3)*1e12
let slicer_clk_to_cross_rise_ps = (t_qdiff_rise - t_cross_4)*1e12
print slicer_clk_to_cross_rise_ps slicer_clk_to_cross_fall_ps
print slicer_ck_to_q_rise_ps slicer_ck_to_q_fall_ps clock_e_delay_ps
destroy all

* SAMPLING INSTANT
* The step is swept across the rising crossing at 1.5 ns, rising in series 0 and falling in
* series 1. A step ahead of the sampling instant is decided at that edge, a later one only at the
* next edge, so q read at 2.7 ns tells which side the step time lies on. Probes 0 and 1 are the ends
* of a 600 ps bracket and nine halvings follow (1.2 ps). Every probe is printed with a flag that is
* 1 when the step was early. A last run at the final midpoint gives the lag from the start of the
* source step to the zero crossing at the slicer input, so the instant is referred to the pins.
foreach series 0 1
  let direction = 1 - 2*$series
  let before = cm - direction*step/4
  let after = cm + direction*step/4
  let before_n = cm + direction*step/4
  let after_n = cm - direction*step/4
  let low_v = 1.3e-9
  let high_v = 1.9e-9
  set low = "$&low_v"
  set high = "$&high_v"
  let probe = 0
  while probe < 12
    let start_v = ($low + $high)/2
    if probe eq 0
      let start_v = low_v
    end
    if probe eq 1
      let start_v = high_v
    end
    if probe lt 11
      alter @vdatap[pulse] = [ $&before $&after $&start_v 100p 100p 5n 10n ]
      alter @vdatan[pulse] = [ $&before_n $&after_n $&start_v 100p 100p 5n 10n ]
      tran 10p 2.7n
      let decision = v(q)[length(v(q))-1] gt 0.5*v(vdd)[0]
      let early = decision eq (direction gt 0)
      echo sample{$series}_probe_$&probe = $&start_v
      echo sample{$series}_early_$&probe = $&early
      if probe gt 1
        if early
          set low = "$&start_v"
        else
          set high = "$&start_v"
        end
      end
    else
      alter @vdatap[pulse] = [ $&before $&after $&start_v 100p 100p 5n 10n ]
      alter @vdatan[pulse] = [ $&before_n $&after_n $&start_v 100p 100p 5n 10n ]
      tran 5p 2.7n
      let clock = v(clk800p) - v(clk800n)
      let data = direction*(v(inp) - v(inn))
      meas tran t_cross when clock=0 rise=2
      meas tran t_data when data=0 rise=1 td=1n
      let lag = t_data - start_v
      echo sample{$series}_lag = $&lag
      echo sample{$series}_crossing = $&t_cross
    end
    destroy all
    let probe = probe + 1
  end
end
.endc
.end

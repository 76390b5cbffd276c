StrongARM slicer with SR latch, resolution, power, input load and thresholds
.include @HEADER@
.include @CELLS@

.param cm=0.6 vin=0.02 tper=1.25n tedge=80p
.csparam cm={cm}
.csparam vin={vin}
.csparam supply={vdd}
.csparam tedge={tedge}
.csparam tper={tper}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}                                   ; slicer under test only
vhi hi 0 {vdd}
vlo lo 0 0
xbias nbias vdd 0 bias

* CLOCK
* Edges of 80 ps from 0 to 100 % give about 50 ps from 20 to 80 %, like the clock buffer output.
vclock clock_source 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
rclock clock_source clk 50
vclock_load clock_load_source 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
rclock_load clock_load_source clk_load 50

* SUMMER
* The slicers hang on a real summer output, so they see its load resistance, its capacitance and its
* common mode. Its input alternates between +vin/gain and -vin/gain, changing near the falling clock
* edge, so q toggles on every rising edge. All taps are at code 0, and the slicer outputs drive the
* tap-1 and tap-2 switch gates as d_o does in the lane (tap 1 of the other summer, tap 2 of its own).
vdatap datap 0 pulse({cm-vin/3} {cm+vin/3} 0.95n 60p 60p {tper-60p} {2*tper})
vdatan datan 0 pulse({cm+vin/3} {cm-vin/3} 0.95n 60p 60p {tper-60p} {2*tper})
rdatap datap sum_inp 50
rdatan datan sum_inn 50
xsummer sum_inp sum_inn inp inn q qb q qb lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd 0 summer

* LEVEL DAC
vdl0 dl0 0 0
vdl1 dl1 0 0
vdl2 dl2 0 0
vdl3 dl3 0 0
vdl4 dl4 0 {vdd}
vdl5 dl5 0 0
xlevel dl0 dl1 dl2 dl3 dl4 dl5 refp refn refcm nbias vdd 0 dlev

* SLICERS
* The data slicer under test and the error slicer of the same phase, as in the lane.
xdut inp inn refcm refcm clk q qb vdut 0 strongarm
xerror inp inn refp refn clk_load e eb vdd 0 strongarm

* OUTPUT LOADS
* q and qb also carry the summer tap gates above. q drives the tap-3 flip-flop and a demux input,
* e a demux input.
xtap3 q clk_load d3 d3b vdd 0 flipflop
xdemux_d q clk_load dm dmb vdd 0 tspc_flipflop
xdemux_e e clk_load em emb vdd 0 tspc_flipflop

* INPUT LOAD
* One slicer clocked in precharge for the AC load, and one clocked at 800 MHz whose input carries a
* 1 GHz tone of 10 mV. Over 5 ns the tone is orthogonal to every clock harmonic, so its quadrature
* current gives the load averaged over both phases.
vclock_low clock_low 0 0
vcin_low cin_low 0 dc {cm} ac 1
vcin_ref cin_ref 0 {cm}
xcin_low cin_low cin_ref cin_ref cin_ref clock_low q_low qb_low vdd 0 strongarm
vclock_tone clock_tone 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
vcin_tone cin_tone 0 sin({cm} 0.01 1g)
xcin_tone cin_tone cin_ref cin_ref cin_ref clock_tone q_tone qb_tone vdd 0 strongarm

* The TSPC loads have dynamic nodes with no DC path.
.options rshunt=1e12

* OPERATING POINT
* Every SR latch starts low and the bias loop near its level, so direct Newton converges in about 45
* iterations instead of gmin stepping (about 300) at tt. It still steps in 18 of the 27 operating
* points at slow and at ff, 1.14 V, 105 C, and in all of them at fast and ss, 1.14 V, -40 C. The
* start matters to the thresholds, because q and qb hold the summer's tap-1 and tap-2 switches and
* the tap nodes' capacitance then sits on one summer output. At ss, 1.14 V, -40 C the data-slicer
* threshold moved by 0.8 mV between the deck without these starts and with them, and on a trial
* slicer by 4.8 mV when the reference gates also had a start, so q starts low at every corner.
.nodeset v(q)=0 v(qb)={vdd} v(xdut.nq)=0 v(xdut.nqb)=0 v(e)=0 v(eb)={vdd} v(xerror.nq)=0 v(xerror.nqb)=0
.nodeset v(d3)=0 v(d3b)={vdd} v(xtap3.s1)=0
.nodeset v(q_low)=0 v(qb_low)={vdd} v(xcin_low.nq)=0 v(xcin_low.nqb)=0
.nodeset v(q_tone)=0 v(qb_tone)={vdd} v(xcin_tone.nq)=0 v(xcin_tone.nqb)=0
.nodeset v(xbias.g)={0.42*vdd} v(xbias.x)={0.3*vdd} v(xbias.ad)={0.39*vdd} v(nbias)=0.43

.control
set num_threads=1
tran 5p 6.6n

* RESOLUTION
* Each delay runs from a clock edge to the next output change after it, wherever that falls.
let half = 0.5*v(vdut)[0]
meas tran t_edge_rise when v(clk)=$&half rise=4
meas tran t_edge_fall when v(clk)=$&half rise=5
meas tran t_q_rise when v(q)=$&half rise=1 td=$&t_edge_rise
meas tran t_q_fall when v(q)=$&half fall=1 td=$&t_edge_fall
let slicer_resolve_rise_ps = (t_q_rise - t_edge_rise)*1e12
let slicer_resolve_fall_ps = (t_q_fall - t_edge_fall)*1e12
let slicer_resolve_ps = max(vecmax(slicer_resolve_rise_ps), vecmax(slicer_resolve_fall_ps))
print slicer_resolve_rise_ps slicer_resolve_fall_ps slicer_resolve_ps

* The tap pairs switch where q and qb cross, one NAND delay ahead of the slower output.
let qdiff = v(q) - v(qb)
meas tran t_cross_rise when qdiff=0 rise=1 td=$&t_edge_rise
meas tran t_cross_fall when qdiff=0 fall=1 td=$&t_edge_fall
let slicer_resolve_cross_rise_ps = (t_cross_rise - t_edge_rise)*1e12
let slicer_resolve_cross_fall_ps = (t_cross_fall - t_edge_fall)*1e12
print slicer_resolve_cross_rise_ps slicer_resolve_cross_fall_ps

* Input at the slicer just before each of the two edges.
let sample_rise = t_edge_rise - 20p
let sample_fall = t_edge_fall - 20p
meas tran input_rise find v(inp) at=$&sample_rise
meas tran input_rise_n find v(inn) at=$&sample_rise
meas tran input_fall find v(inp) at=$&sample_fall
meas tran input_fall_n find v(inn) at=$&sample_fall
let slicer_input_rise_mv = (input_rise - input_rise_n)*1e3
let slicer_input_fall_mv = (input_fall - input_fall_n)*1e3
print slicer_input_rise_mv slicer_input_fall_mv

* POWER
meas tran i_dut avg i(vdut) from=1.55n to=6.55n
let slicer_supply_ua = -i_dut*1e6
let slicer_power_mw = -i_dut*v(vdut)[0]*1e3
print slicer_supply_ua slicer_power_mw

* CLOCK LOAD
* Charge drawn by one rising clock edge, divided by the swing. The error slicer and the flip-flops
* run on their own copy of the clock.
meas tran q_clock integ i(vclock) from=4.0n to=4.2n
let slicer_clk_cin_ff = -q_clock/v(vdut)[0]*1e15
print slicer_clk_cin_ff

* KICKBACK
* Largest swing of the slicer input within the window of one rising edge, less the summer's own
* settling, which is over by then.
let indiff = v(inp) - v(inn)
meas tran in_max max indiff from=3.95n to=4.5n
meas tran in_min min indiff from=3.95n to=4.5n
let slicer_kick_mv = (in_max - in_min)*1e3
print slicer_kick_mv

* INPUT LOAD, CLOCKED
let tone = -i(vcin_tone)*cos(2*pi*1e9*time)
meas tran q_tone integ tone from=1.55n to=6.55n
let slicer_cin_ff = 2*q_tone/(0.01*2*pi*1e9*5e-9)*1e15
print slicer_cin_ff
destroy all

* INPUT LOAD, PRECHARGE
ac lin 1 1g 1g
let slicer_cin_precharge_ff = real(-imag(i(vcin_low))/(2*pi*1e9)*1e15)
print slicer_cin_precharge_ff
destroy all

* THRESHOLDS
* Bisection over one decision from a fresh start with a static summer input. Series 0 is the data
* slicer, series 1 and 2 the error slicer with the level DAC at codes 16 and 48. Every probe prints
* the slicer input differential (mV) and a flag that is 1 when the slicer's output stayed low, and
* the threshold is taken from that table, which must hold a change of decision. The brackets are in
* summer input, which the summer amplifies 1.3 to 1.75 times. Series 0 halves +-8 mV six times.
* Series 1 halves 0.25 to 1.2 of its level eight times. Series 2 starts from the series 1 input
* scaled by the threshold that the level step predicts, plus 10 % for the summer's compression, and
* halves +-15 % around that eight times. That leaves 0.35 to 0.6 mV of bracket at the slicer at
* typical. When series 0 or 2 never changes its decision, it halves its wide bracket (+-30 mV, or
* 0.25 to 1.2 of the level) again, eight or ten times. An error series that still sees no change
* halves 0.02 to 1.5 of the level eleven times, because at ss, 1.14 V, -40 C the error threshold lies
* below a quarter of the level in summer input. A 10 ps step in the probes moved the code-48
* threshold by 1.7 mV, so they keep 5 ps. The probes clock their decision at 0.1 ns and stop 0.7 ns
* later, since the operating point already holds the static input.
let width = tper/2 - tedge
alter @vclock[pulse] = [ 0 $&supply 0.1n $&tedge $&tedge $&width $&tper ]
alter @vclock_load[pulse] = [ 0 $&supply 0.1n $&tedge $&tedge $&width $&tper ]
set first_input = "0"
set first_slicer = "1"
set first_level = "0"
foreach series 0 1 2
  let code = 16 + 32*($series eq 2)
  if $series eq 2
    alter vdl5 dc = $&supply
  end
  op
  let level_mv = (v(refp) - v(refn))*1e3
  echo dlev{$series}_code = $&code
  echo dlev{$series}_mv = $&level_mv
  let low_v = -0.008
  let high_v = 0.008
  let wide_low = -0.03
  let wide_high = 0.03
  let wide_halvings = 8
  if $series gt 0
    let wide_low = 0.25*level_mv*1e-3
    let wide_high = 1.2*level_mv*1e-3
    let wide_halvings = 10
    let low_v = wide_low
    let high_v = wide_high
  end
  if $series eq 2
    let guess_v = 1.1*$first_input*(1 + (level_mv - $first_level)/$first_slicer)
    let low_v = 0.85*guess_v
    let high_v = 1.15*guess_v
  end
  set low = "$&low_v"
  set high = "$&high_v"
  set wide_low = "$&wide_low"
  set wide_high = "$&wide_high"
  set wide_halvings = "$&wide_halvings"
  let outer_low = 0.02*level_mv*1e-3
  let outer_high = 1.5*level_mv*1e-3
  set outer_low = "$&outer_low"
  set outer_high = "$&outer_high"
  set level_s = "$&level_mv"
  destroy all
  let halvings = 8 - 2*($series eq 0)
  let seen_below = 0
  let seen_above = 0
  let probe = 0
  let count = 0
  let widened = ($series eq 1)
  while probe < halvings
    let input_v = ($low + $high)/2
    let inp_v = cm + input_v/2
    let inn_v = cm - input_v/2
    alter @vdatap[pulse] = [ $&inp_v $&inp_v 0 60p 60p 1n 2.5n ]
    alter @vdatan[pulse] = [ $&inn_v $&inn_v 0 60p 60p 1n 2.5n ]
    tran 5p 0.8n
    let settled_mv = (v(inp)[0] - v(inn)[0])*1e3
    if $series eq 0
      let below = v(q)[length(v(q))-1] lt 0.5*v(vdut)[0]
    else
      let below = v(e)[length(v(e))-1] lt 0.5*v(vdut)[0]
    end
    echo threshold{$series}_probe_$&count = $&settled_mv
    echo threshold{$series}_below_$&count = $&below
    set below_flag = "$&below"
    set probed = "$&input_v"
    set settled_s = "$&settled_mv"
    destroy all
    if $below_flag
      set low = "$probed"
      let seen_below = 1
    else
      set high = "$probed"
      let seen_above = 1
    end
    let probe = probe + 1
    let count = count + 1
    if probe eq halvings
      if seen_below*seen_above eq 0
        if widened eq 1
          if $series gt 0
            set low = "$outer_low"
            set high = "$outer_high"
            let halvings = 11
            let probe = 0
            let widened = 2
          end
        end
        if widened eq 0
          set low = "$wide_low"
          set high = "$wide_high"
          let halvings = $wide_halvings
          let probe = 0
          let widened = 1
        end
      end
    end
  end
  if $series eq 1
    set first_input = "$probed"
    set first_slicer = "$settled_s"
    set first_level = "$level_s"
  end
end
.endc
.end

StrongARM slicer with SR latch, resolution, power, input load and threshold
.include @HEADER@
.include @CELLS@

.param cm=0.6 vin=0.02 vref=0.1 rsource=720
.param tper=1.25n tedge=80p
.csparam cm={cm}
.csparam vin={vin}
.csparam vref={vref}

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}                                   ; slicer under test only

* CLOCK
* Edges of 80 ps from 0 to 100 % give about 50 ps from 20 to 80 %, like the clock buffer output.
vclock clock_source 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
rclock clock_source clk 50

* DATA
* The input alternates between +vin and -vin, changing near the falling clock edge, so q toggles
* on every rising edge. The source resistance and wire load stand for the summer output node.
vdatap datap 0 pulse({cm-vin/2} {cm+vin/2} 0.95n 60p 60p {tper-60p} {2*tper})
vdatan datan 0 pulse({cm+vin/2} {cm-vin/2} 0.95n 60p 60p {tper-60p} {2*tper})
rdatap datap inp {rsource}
rdatan datan inn {rsource}
xwirep inp 0 cparasitic c=40f
xwiren inn 0 cparasitic c=40f

* REFERENCE
* Like the level DAC output, a few kilohms with a large decoupling capacitor. The data side sees the
* summer instead, so its kickback alone shifts the threshold and makes it about 14 % larger than
* refp - refn at tt.
vrefp reference_p 0 {cm}
vrefn reference_n 0 {cm}
rrefp reference_p refp 4k
rrefn reference_n refn 4k
xdecapp refp 0 cparasitic c=340f
xdecapn refn 0 cparasitic c=340f

xdut inp inn refp refn clk q qb vdut 0 strongarm

* LOAD
* Two tap-pair gates, one flip-flop and one demux input. The 20 fF route is inside the slicer.
xloadq q 0 cparasitic c=14f
xloadqb qb 0 cparasitic c=14f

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

.control
set num_threads=1
tran 5p 8.8n

* RESOLUTION
let half = 0.5*v(vdut)[0]
let clock_rise = 0.34e-9 + 5*1.25e-9
let clock_fall = 0.34e-9 + 6*1.25e-9
meas tran t_edge_rise when v(clk)=$&half rise=6
meas tran t_edge_fall when v(clk)=$&half rise=7
meas tran t_q_rise when v(q)=$&half rise=1 td=$&clock_rise
meas tran t_q_fall when v(q)=$&half fall=1 td=$&clock_fall
let slicer_resolve_rise_ps = (t_q_rise - t_edge_rise)*1e12
let slicer_resolve_fall_ps = (t_q_fall - t_edge_fall)*1e12
let slicer_resolve_ps = max(vecmax(slicer_resolve_rise_ps), vecmax(slicer_resolve_fall_ps))
print slicer_resolve_rise_ps slicer_resolve_fall_ps slicer_resolve_ps

* The tap pairs switch where q and qb cross, one NAND delay ahead of the slower output.
let qdiff = v(q) - v(qb)
meas tran t_cross_rise when qdiff=0 rise=1 td=$&clock_rise
meas tran t_cross_fall when qdiff=0 fall=1 td=$&clock_fall
let slicer_resolve_cross_rise_ps = (t_cross_rise - t_edge_rise)*1e12
let slicer_resolve_cross_fall_ps = (t_cross_fall - t_edge_fall)*1e12
print slicer_resolve_cross_rise_ps slicer_resolve_cross_fall_ps

* POWER
meas tran i_dut avg i(vdut) from=2.8n to=7.8n
let slicer_supply_ua = -i_dut*1e6
let slicer_power_mw = -i_dut*v(vdut)[0]*1e3
print slicer_supply_ua slicer_power_mw

* CLOCK LOAD
* Charge drawn by one rising clock edge, divided by the swing.
meas tran q_clock integ i(vclock) from=4.0n to=4.2n
let slicer_clk_cin_ff = -q_clock/v(vdut)[0]*1e15
print slicer_clk_cin_ff

* KICKBACK
* Window around one rising edge with the data settled, so only the kick remains.
let kick = abs((v(inp)-v(inn)) - (v(datap)-v(datan)))
meas tran kick_max max kick from=6.45n to=7.0n
let slicer_kick_mv = kick_max*1e3
print slicer_kick_mv

* INPUT LOAD, CLOCKED
let tone = -i(vcin_tone)*cos(2*pi*1e9*time)
meas tran q_tone integ tone from=2.8n to=7.8n
let slicer_cin_ff = 2*q_tone/(0.01*2*pi*1e9*5e-9)*1e15
print slicer_cin_ff
destroy all

* INPUT LOAD, PRECHARGE
ac lin 1 1g 1g
let slicer_cin_precharge_ff = real(-imag(i(vcin_low))/(2*pi*1e9)*1e15)
print slicer_cin_precharge_ff
destroy all

* THRESHOLD
* Bisection on a static input over one decision from a fresh start, for reference differences of
* 0, +vref and -vref (series 0, 1 and 2). Probes 0 and 1 are the ends of the bracket and nine
* halvings follow (0.25 mV). Every probe is printed with a flag that is 1 when q stayed low, and
* the threshold is taken from that table.
foreach series 0 1 2
  let reference_v = vref*(($series eq 1) - ($series eq 2))
  let refp_v = cm + reference_v/2
  let refn_v = cm - reference_v/2
  alter vrefp dc = $&refp_v
  alter vrefn dc = $&refn_v
  let low_v = 1.3*reference_v - 0.065
  let high_v = 1.3*reference_v + 0.065
  set low = "$&low_v"
  set high = "$&high_v"
  let probe = 0
  while probe < 11
    let input_v = ($low + $high)/2
    if probe eq 0
      let input_v = low_v
    end
    if probe eq 1
      let input_v = high_v
    end
    let inp_v = cm + input_v/2
    let inn_v = cm - input_v/2
    alter @vdatap[pulse] = [ $&inp_v $&inp_v 0 60p 60p 1n 2.5n ]
    alter @vdatan[pulse] = [ $&inn_v $&inn_v 0 60p 60p 1n 2.5n ]
    tran 5p 1n
    let below = v(q)[length(v(q))-1] lt 0.5*v(vdut)[0]
    let input_mv = input_v*1e3
    echo threshold{$series}_probe_$&probe = $&input_mv
    echo threshold{$series}_below_$&probe = $&below
    if probe gt 1
      if below
        set low = "$&input_v"
      else
        set high = "$&input_v"
      end
    end
    destroy all
    let probe = probe + 1
  end
end
.endc
.end

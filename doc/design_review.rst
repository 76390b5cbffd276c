Design review of the lane plan
==============================

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each
fault below comes with the case that shows it. The plan carries every fix. Later cases from a second reading of the
plan are numbered 13 onwards.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The model sampled at the bench phase, while the slicers sample after the clock receiver, its inverters and
       the StrongARM aperture (about 0.37 ns at tt). 100 ps of error takes the pad eye from 124 to 51 mV and fits the
       allpass code to the wrong instant.
     - eye, PRBS and model rows
     - The clock delay (clk800 crossing to effective sampling instant, data step swept across the edge) and the
       data-path delay are measured at each corner, and the sampling instant is the bench phase plus that delay.
     - ``blocks`` prints ``clock_delay_ps`` and ``data_delay_ps``; ``lane`` samples each data-slicer input at its own
       instant. The phase sweep against the model waits for the model.
   * - 2
     - The model-agreement row compared a statistical eye over all patterns with the eye of about 80 PRBS7 bits per
       phase, which differ by 25 to 35 % even with an exact model.
     - model row
     - The model eye that is compared is the bit-by-bit model over the same bits, phase and codes, per slicer,
       without noise.
     - Not built yet: the model. Listed in signoff/pending.
   * - 3
     - A summer output common mode of 0.85 V left 0.29 V for the loads at 1.14 V, so with 508 mV of full-scale tap
       and offset current the input pair clipped at 72 mV.
     - eye and PRBS rows
     - The loads are sized from the sum of full-scale currents for about 0.6 V at 1.14 V, tap 1 spans 0 to 180 mV,
       and the slicers work at that common mode.
     - Summer bench at slow prints ``out_cm_v`` and ``summer_in_5pct_mv`` with every tap at full scale.
   * - 4
     - With gm·ro of 20 the allpass lost 1.9 to 3 dB in band and its flatness reached about 1 dB at low codes.
     - flatness and eye margin
     - Effective gm·ro of 40 or more at every corner, and 1.5 dB of allpass loss in the eye budget.
     - Allpass AC at all 32 codes in ``blocks`` (``ap_flatness_db``, ``ap_gain_db``).
   * - 5
     - Nulling with the summer inputs shorted leaves the allpass output offset (about 20 mV σ at the slicer).
     - margin at 3σ
     - A second nulling pass with the allpass inputs shorted.
     - Not built yet: the ``offset`` mismatch bench and the nulling logic. The short switch is in the allpass.
   * - 6
     - A 5-bit allpass code on a 6-bit counter wrapped from 31 to 0, and the band step never fired.
     - PRBS and code headroom
     - Each counter saturates at its own coefficient's range, and the rail flag comes from the saturated counter.
     - Not built yet: the logic bench.
   * - 7
     - Replica legs returned to ground through rext while the termination returns to vtt, so the switches saw
       different gate drive and the side ended about 10 % high.
     - termination margin
     - The replica returns to a copy of vtt and the comparator compares drops of equal currents.
     - Not built yet: the replica and calibration. The termination bench prints the switch share of the legs.
   * - 8
     - 200 sent bits compared from bit 40 with 32 to 40 UI of latency left fewer than 127 compared bits.
     - PRBS bit count
     - The run is sized by compared bits: 260 bits sent, 40 warm-up bits and the latency.
     - ``lane`` prints ``bits`` (compared) and ``latency_ui``.
   * - 9
     - Freezing the loops mid-dither cost about 20 mV at the slicer.
     - margin
     - The allpass code freezes first at its most visited value, then taps and dLev run 5 µs alone.
     - Not built yet: the logic bench training trace.
   * - 10
     - The tap-1 loop took the SR latch at 60 ps, but two NAND2 delays are about 185 ps at slow, which left 20 ps.
     - every slow-corner row
     - SR latch budgeted at 185 ps, summer τ at 50 ps, loop at 560 ps.
     - ``blocks`` prints ``tap1_loop_ps``.
   * - 11
     - A gm band retry after a full adaptation took training to 97 µs.
     - training time
     - The allpass counter is checked after 10 µs and the band stepped then.
     - Not built yet: the logic bench railed-code case.
   * - 12
     - The kit's bond pad at its defaults and the ESD diodes gave 202 to 214 fF at the lane end, over the 200 fF
       of the channel.
     - minor
     - The pad is estimated in TopMetal2 and TopMetal1 only, about 50 fF, and the input capacitance is kept as a
       line-by-line table.
     - ``blocks`` prints ``c_in_ff`` per side.
   * - 13
     - A step of the allpass code moves the data by 30 to 43 ps against a fixed bench clock, and the full range by
       about 1 UI, so LMS can adapt timing instead of precursor shape.
     - PRBS and eye at corners
     - A phase request from the logic to the bench clock re-centres the sampling instant after each allpass or gm
       change, and the model and lane benches use it.
     - Not built yet: the logic. The first codes are found with phase and allpass code chosen together.
   * - 14
     - The error bits had no defined position in the word, so the logic and the demux could pair e(n) with
       unrelated data, and no bench compared the error bits on transistors.
     - adaptation on transistors
     - err[0] is the even error decision of word[0] and err[1] the odd one of word[1], 1 when the slicer input is
       above +dLev.
     - Demux bench checks the mapping. The lane comparison of error bits against the slicer input is still open.
   * - 15
     - A short across the allpass inputs on the terminated pads leaves tens of mV of incoming data during offset
       nulling.
     - offset trim
     - Series switches between the pads and the allpass gates open during nulling, with the short to vtt behind
       them.
     - Built in the allpass. The offset bench with the far end transmitting is not built yet.
   * - 16
     - One gm band check at 10 µs misses an allpass code that reaches its end later and stays there unflagged.
     - code headroom
     - The allpass counter is watched throughout adaptation, the band is stepped whenever it rests at an end, and a
       code still at an end before freezing raises a flag.
     - Not built yet: the logic bench.

Review of the first lane
------------------------

The first transistor lane was read block by block, its benches were rerun on a clean clone, and each block's bench
was run at four crossings of the specification's ranges beyond the three locked corners (ss at 1.14 V and -40 °C,
ff at 1.14 V and 105 °C, tt with res wcs and cap bcs, ss at 1.26 V and -40 °C). The whole lane was not run at a
crossing. A last reading of the changed plan added cases 30 to 34.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 17
     - At ss, 1.14 V, -40 °C the inverter gm cells starve. The regulated rail pins 36 mV under the supply, the
       allpass draws 0.89 mA against 3.52 mA at tt and turns low-pass (-7.5 dB at 800 MHz). The gm band spans
       1.375:1 at most and can't recover a rail limited by the supply.
     - blocks the lane at a legal operating point
     - A transconductor that reaches its gm with headroom there, still pseudo-differential, for example NMOS-input
       cells with PMOS loads under a common-mode loop and a constant-gm replica that also sets vtt.
     - Built: NMOS-input cells with PMOS sources, a constant-gm bias and a PMOS input buffer (cases 42 to 55).
       ``crossings`` runs the allpass AC at every code of every band at that crossing (ratio 2.27, step 4.3 %).
   * - 18
     - The allpass AC bench loaded each output with 40 fF while the two summers present about 2 x 84 fF. With the
       real load the flatness is 1.65 dB at tt and 2.85 dB at slow.
     - binding row misjudged
     - The allpass AC bench is loaded by both real summer inputs. The output stage is resized for it with the
       allpass redesign.
     - ``blocks`` runs the allpass AC with both summers as its load at every code of every gm band. With the new
       output stage flatness is met at tt and fast and missed at slow (``allpass_flatness`` in signoff/pending).
   * - 19
     - The series input switches lose 0.67 dB at 800 MHz at slow, and with the input buffer the front end droops
       1.6 dB from 50 to 800 MHz. Code 31 adds a 0.6 dB bump near 200 MHz.
     - binding row at slow
     - The isolation switch leaves the signal path during data, or is bootstrapped.
     - The pads sit at 0.24 to 0.49 V, where a plain NMOS switch has its drive (case 46). Flatness at slow and at
       the crossings covers it.
   * - 20
     - At ss, 1.14 V, -40 °C the clock buffer takes 562 ps, the slicer 574 ps, the clock-delay window fails and the
       demux finds no operating point. The divider has no reset.
     - blocks the lane at a legal operating point
     - A divider reset, bench windows that follow the measured delays, and a clock path and slicer fast enough for
       the tap-1 loop there.
     - Built: divider reset, an inverter clock receiver (223 ps at that crossing), wider StrongARM pairs and
       bench windows from the measured delays. The tap-1 loop closes in 372 ps there with the clock delay
       measured at that crossing (design run build/sweeps_sc, schematic). The 667 ps first reported came from a
       clock delay of 20 ps.
   * - 21
     - At ss, 1.14 V, -40 °C the termination reaches only 57.3 ohm at code 31, so calibration can't reach
       53.5 ohm.
     - binding row at a legal operating point
     - A lower fixed leg and wider or boosted trim switches, counted against the input capacitance.
     - Built: lower fixed leg, NMOS trim switches at the lower pad common mode, and the transistor replica. The
       ``termination`` row holds at every corner and at both crossings in ``blocks`` and ``crossings``.
   * - 22
     - At ff, 1.14 V, 105 °C the summer output common mode falls to 0.51 V and it compresses at 65 mV, because the
       bias current goes as 1/(mu R^2) while the loads go as R.
     - loses the eye at a legal operating point
     - Tail and DAC currents that track the load resistor, or an output common-mode loop.
     - Built: a V/R bias from the load's rppd and an output common-mode loop (0.685 V and 134 mV there). The summer
       bench runs in ``crossings``.
   * - 23
     - The summer input short is about 2 kohm against about 1.3 kohm of allpass output, so the first nulling pass
       sees half of the allpass offset.
     - loses offset margin
     - A wider short, or a short at a lower-impedance node.
     - Not fixed: the short is still about 2 kohm, against 300 ohm of allpass output now. ``make offset-driven``
       shows 6 to 12 mV of trimmed offset moved by far-end data (signoff/pending, summer_short_isolation).
   * - 24
     - The lane ran on codes fitted by least squares to the same 260 typical bits that the PRBS rows judged, and
       slow and fast reused them.
     - PRBS rows not honest
     - The logic trains on the model of each corner, and the judged run starts the PRBS at a state that training
       never saw.
     - ``lane`` at every corner trains the logic on that corner's model and runs the transistors on its codes.
   * - 25
     - latency_ui was counted from the first word clock edge, not from the channel input.
     - wrong figure
     - Latency from the start of the driver's bit to the word clock edge that presents it.
     - Known-answer test of the lane figures.
   * - 26
     - Flatness was measured at gm band 4 only, and the gain beside it was not judged.
     - row covers less than it says
     - AC at every capacitor code of every gm band that training can select, with flatness and in-band gain both
       printed.
     - ``blocks``.
   * - 27
     - The lane cost 5.7 to 6.0 CPU s per bit and CI took 34 minutes. The demux held 628 of the lane's 1477
       transistors, the solver was Sparse and a 10 ps cap set the step count.
     - CI over its aim
     - KLU, a step cap chosen by measurement, a leaner demux, and a target of 2.5 CPU s per bit.
     - ``lane`` prints ``cpu_s_per_bit``.
   * - 28
     - A phase loop that nulls h(-1) would fight the allpass loop, which nulls h(-1) too.
     - training does not converge
     - The phase request centres the sampling instant on the peak of the equalised cursor (largest dLev), and the
       allpass nulls h(-1) there.
     - ``logic`` training trace with both loops running.
   * - 29
     - Labels rounded half to even at exactly half a UI, stale output files could be read in design runs, and the
       Makefile passed with no configuration.
     - minor
     - Slots are floored with an explicit half-UI offset, every deck's output files are deleted before it runs and
       a run that leaves one missing fails, and the Makefile fails when it finds no configuration.
     - Measurement tests.
   * - 30
     - The CI table booked 15 CPU minutes for the lane at three corners, while 2.5 s per bit alone is 31 and the
       lane bench repeats its block runs and training at each corner.
     - CI over its limit, worse on 2 cores
     - The CI table is redone from measured costs, the blocks bench keeps only what the rows and the model need,
       and full sweeps are make targets.
     - ``.ci/run`` prints its CPU time.
   * - 31
     - The model was to take the allpass AC from the bench loaded by 40 fF while the lane has both summers. At slow
       that is 1.8 dB of in-band gain, more than the model-agreement limit.
     - model row unmeetable
     - The summer-loaded allpass AC at every code of every band comes with the model.
     - ``blocks`` and ``lane``, ``model_error_pct``.
   * - 32
     - The offset bench was to run the logic's nulling with the far end transmitting, 16 µs of lane time per
       sample.
     - offset row unmeetable in CI
     - Continuous-time parts settle by operating point and only the slicer runs in transient, with the logic's
       search order and rule. The far-end coupling is shown on one sample per corner.
     - Not built yet: the ``offset`` bench.
   * - 33
     - A fault aimed at the stretch row margin_1e12 fails nothing, and train_us is capped by the sequencer's own
       time-outs.
     - fault check cannot pass
     - The circuit fault on the model targets allpass_code_headroom. The other faults target cheap checks.
     - The faults check of ``signoff run``.
   * - 34
     - A configuration must include a locked limits file of its own name, so crossing rows had no legal home.
     - crossing rows impossible
     - crossings.limits.toml is locked with two crossings and the block rows only.
     - Not built yet: signoff/crossings.toml, which comes with the corner repairs.

Review of the training loops
----------------------------

The plan's allpass and phase loops were run around the typical model in the logic bench and did not settle. Two
changed loop designs were then reviewed in turn by reviewers who had no part in them, with worked cases on the
typical model. The built design is the second one. Cases 35 to 41 come from that run and the two reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 35
     - With the phase centred on the largest dLev, h(-1) at the cursor peak stays 21 to 32 mV at every code of
       band 4, so the allpass loop on e(n)·d(n+1) never rests. The code rails at 31 and the band steps down, where
       the eye closes. h0 is flat within one dLev step over ±60 ps, so the phase probe wanders.
     - training does not converge
     - The phase nulls h(-1) by sign-sign LMS on e(n)·d(n+1), and the allpass nulls h(-2) on e(n)·d(n+2).
     - ``logic``, normal case (phase within 2 codes of the model's h(-1) null).
   * - 36
     - A weighted precursor h(-1) + 2 h(-2) for the allpass has a null inside the range, but the sign-sign vote
       on d(n+2) carries nothing while \|h(-2)\| < \|h(-1)\|, the null moves with the wandering phase, and it
       costs 14 to 29 mV of eye against the best code.
     - training does not converge
     - Not built.
     - None needed.
   * - 37
     - h(-2) is negative at every code of every band at the h(-1) null, also with the poles scaled by 0.8 and 1.2,
       so the allpass rails at code 0 of band 7 by construction and the headroom row fails.
     - binding row
     - The allpass range must include the h(-2) null, which is a circuit change for the allpass redesign. Until
       then the end flag is raised and the row is listed with its three attempts.
     - ``blocks`` prints ``ap_code_headroom`` and ``ap_end_flag`` at every corner.
   * - 38
     - With PRBS7 training traffic the pull on the allpass near code 0 is close to zero, so the band watch is
       left to chance.
     - training outcome depends on the pattern
     - Training runs on PRBS15 from the far end. A PRBS7 case is kept.
     - ``logic``, prbs7 case.
   * - 39
     - A phase frozen mid-dither rests one or two codes off the null about 16 % of the time and loses 23 to 41 mV.
     - loses margin
     - The phase freezes at its most visited code over its last 256 updates, after the allpass and before the
       taps and dLev run alone.
     - ``logic``, normal case.
   * - 40
     - A phase counter that saturates sticks at 0 when it starts past the null, where the eye is closed.
     - training diverges
     - The phase wraps modulo 64, because a null one UI away is the same point with the slicers swapped.
     - ``logic``, every signal case.
   * - 41
     - Under a strong pull the allpass moved the h(-1) null faster than the phase loop followed, and a band step
       down at code 31 moved the null by 11 phase codes onto a false rest point.
     - training diverges
     - The allpass takes at most one step per 64 words, and a band step down restarts the code at 16, which has
       about the delay of code 31 one band up.
     - ``logic``, precursor_high case.

Review of the changed allpass
-----------------------------

The inverter allpass starved at ss, 1.14 V, -40 °C (case 17), so its plan was changed to NMOS-input cells with PMOS
sources, a constant-gm bias, poles placed for an h(-2) null inside the range, a resized output stage and a
bootstrapped input switch. That plan was reviewed before any design work by a reviewer who had no part in it, with
small ngspice runs of single parts at the five corners (cases 42 to 51). A second change to the input stage and the
output path, made after the first design round, was reviewed the same way by another reviewer (cases 52 to 55). The
reviews, the plans and their decks are kept in ``doc/review/``. Every figure in the review cases comes from a test
circuit of one part, not from the designed allpass.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 42
     - A diode and cross pair on each node cannot hold gm·ro of 40 or more and stay positive at every corner with
       one width ratio (windows 1.128 to 1.151 at slow_cold, 1.156 to 1.179 at tt, 1.208 to 1.232 at
       fast_hot_low, which do not overlap).
     - blocks the lane
     - A replica Q servo was built and latched the wrong way, so it was removed. The ladder runs at twice the
       density with cross ratios of 1.11 (x1) and 1.235 (x2), which leave node gains of 12 to 58 and no latch at
       any corner. The x1 and x2 nodes still lose gain at high temperature (x2 about 7 at fast_hot_low).
     - ``blocks`` and ``crossings``: allpass AC at every code of every band, flatness printed.
   * - 43
     - The diode and cross load is linear only near rest: gm·ro falls from 62 to 3 at 0.4 V differential and the
       common mode drops 107 mV.
     - fails the ±400 mV linearity
     - States scaled under about 0.7 of the input, a PMOS input buffer at high overdrive and a common-mode loop on
       x3. The fitted limit rose from 119 to 462 mV at tt.
     - ``blocks`` prints ``ap_limit_mv`` (allpass_tran.sp).
   * - 44
     - A 5 mS output node reaches only 2.05 to 2.70 GHz, and the buffer node feeding the feedthrough adds a pole
       near 1.5 GHz: 1.3 to 1.9 dB of fixed droop.
     - binding flatness row
     - rppd loads of 300 Ω with a loop on their midpoint, output devices on their own bias, rhigh gate bias
       resistors on the buffer node. Flatness is 1.02 dB at tt, 0.63 at fast and 0.90 at slow_cold, and still
       misses at slow and fast_hot_low.
     - ``blocks`` and ``crossings`` print ``ap_flatness_db``; pending row allpass_flatness.
   * - 45
     - The planned lower-density output diode sits lower, not higher (0.397 V at fast_hot_low), and even at
       40 µA/µm the output common mode is under the summers' window.
     - summer headroom
     - rppd loads whose midpoint a loop holds at a reference of 0.61 to 0.64 V at every corner, inside the
       summers' measured input window of 0.60 to 0.65 V.
     - allpass_bands_ac.sp prints the output common mode per band.
   * - 46
     - A charge-pumped switch gate has no operating point at its pumped level, so every .op and .ac bench would see
       it unpumped (68 kΩ at slow_cold).
     - blocks verification of the flatness row and the model
     - No pump. The pads sit low (vtt 0.24 to 0.49 V, a PMOS replica at the buffer's density), which gives a plain
       NMOS switch with its gate at vdd its drive.
     - allpass_bands_ac.sp through the real switch.
   * - 47
     - A gate at vtt + vdd puts up to 1.46 V across the oxide at fast.
     - reliability
     - No boosted gate (case 46).
     - None needed.
   * - 48
     - Switch, buffer and short devices already take the 30 fF pad line.
     - pad table
     - The PMOS buffer and a 4 µm switch present 27 fF per side at 800 MHz.
     - pad_cin.sp prints ``c_in_ff``.
   * - 49
     - With the new placement the allpass vote has the wrong sign: the null near 0.5 GHz repels the code and the
       unstable crossing near 0.27 GHz attracts it.
     - training converges to the wrong null
     - The allpass code now falls on a positive h(-2). The band watch keeps its direction, which now steps toward
       the stable null.
     - ``logic``: normal, precursor, precursor_high and precursor_plus cases on the new nominal model.
   * - 50
     - The band cannot keep the cell density fixed and give 1.7:1 in gm.
     - range and common-mode plan inconsistent
     - Fixed widths with the current scaled by the band. The ladder common mode moves with the band, vtt does not.
     - allpass_bands_ac.sp prints the common modes per band.
   * - 51
     - The output stage and the NMOS ladder need about 11.5 mW against 9 mW.
     - budget line
     - Rebudgeted: the allpass takes 16.2 mW at tt in band 4, and the lane stays inside the energy row.
     - ``blocks`` prints ``ap_power_mw`` and ``energy_pj_per_bit``.
   * - 52
     - An NMOS switch at the proposed pad common mode turns off at the top of the pad swing (3 to 19 dB lost at
       800 MHz).
     - blocks flatness and eye
     - vtt lowered to 0.24 to 0.49 V (PMOS replica at about 60 µA/µm).
     - The switch at the top of a full swing was not run on the designed cell; the lane eye covers it.
   * - 53
     - At that lower vtt the buffer drains at the ladder common mode leave saturation.
     - linearity at the slow corners
     - The buffer drives rppd loads to ground (drains at 0.13 to 0.26 V), and the ladder input and feedthrough take
       the buffer node through 2 pF couplings.
     - ``blocks`` prints ``ap_limit_mv``.
   * - 54
     - Degenerated output devices with their gates at the x3 common mode do not give a resistor-ratio gain and
       load x3 with 0.45 to 1 pF.
     - tuning row, bandwidth, power
     - The output devices take x3 through a coupling and run on a band-independent bias.
     - ``blocks`` prints ``ap_tuning_ratio`` and the in-band gain per band.
   * - 55
     - The output gain still follows the band (1 to 6 dB).
     - in-band gain moves with the band
     - As case 54: the gain moves by 0.6 to 2.7 dB from band 0 to band 7 in the designed cell.
     - allpass_bands_ac.sp prints the in-band gain per band.
   * - 73
     - The allpass sweep stopped at 746 MHz, which hid 1.035 dB at ff, 1.14 V, 105 °C.
     - flatness row
     - Points at both band edges, and the ladder's loss compensation centred on its spread.
     - ``blocks`` flatness at every corner, allpass tests

# Design notes

Each failure met while building the lane, with its cause and the fix. Newest work is at the end of each section.

## Behavioural closure

We first closed PRBS7 through the channel at typical with bench-only behavioural blocks (benches/behavioural/), to fix the bench phase, the latency and the first codes. The allpass was an s_xfer transfer function with its poles scaled by one number, the summer a gain of 1.5 with a 50 ps pole and ideal taps, and the slicers XSPICE flip-flops behind a comparator.

- The first run reported an eye of -671 mV while the waveform was clearly open. The sent bits were `uint8`, so `2 * bits - 1` wrapped to 255 for every zero and the delay search correlated against garbage. The labels are now built from integer symbols, and a test feeds `uint8` bits.
- The slicer-side bit reader then counted 52 errors on an open eye. It told even from odd instants with `numpy.isclose` at its default absolute tolerance of 1e-8, which is larger than every instant in seconds, so every sample was read from the even slicer. Each instant now carries its slicer from the start.
- The first pulse response for the codes read a cursor of 225 mV and a first precursor of 204 mV at every allpass code. The driver idles at mid level and steps to the first zero bit, so the peak search found that step ahead of the lone one. The search now starts at the lone one's own bit.
- The first pulse runs stopped at once because the clock generator refuses an edge at time zero. The pulse runs now place the first clock edge at 300 ps, and the derived phase is kept above 100 ps.
- With the poles at 1.2 times the plan's nominal values (first precursor nulled in a numpy estimate from the channel's S-parameters), taps of 137, 62 and 34 mV, the bench phase at 340 ps and 120 ps of clock delay, the behavioural lane ran 220 compared bits with no error, 6 UI of latency at the slicers, and an eye of 359 mV at the summer outputs (behavioural run `beh1`, typical).

## Swapping in transistor blocks at typical

Each block was swapped from its behavioural stand-in to transistors in turn, with the lane run again after each swap (260 bits sent, bits read at the slicers until the demux was swapped in).

| Run | Transistor blocks | Errors | Compared bits | Eye at the data-slicer inputs | CPU per simulated bit |
|---|---|---|---|---|---|
| `beh1` | none | 0 | 220 | 359 mV | 0.6 s |
| `swap_ap` | allpass | 0 | 220 | 166 mV | 2.1 s |
| `swap_sl` | allpass, slicers, clock buffer, flip-flops | 0 | 220 | 166 mV | 3.0 s |

- The transistor allpass moves the pulse peak by about 20 ps per code and barely changes the first precursor between codes 7 and 15 (-35 to -37 mV at the summer output when sampled at the peak). The channel's own precursor is small at the peak, so the provisional code search picks the lowest code tried.
- The transistor slicers sample 284 ps after the clk800 crossing at typical against 120 ps for the stand-in, so the bench phase was moved by the difference.
| `swap_dm` | allpass, slicers, clock buffer, flip-flops, demux | 0 | 220 | 166 mV | 8.8 s |

- With the demux in transistors the bits are read from the words. The latency rose from 6 UI at the slicers to 16 UI at the word outputs, and the run cost 44 CPU minutes, three times the run before it, because the 26 flip-flops of the demux toggle at 800 MHz. The lane deck now lets ngspice take steps of up to 10 ps instead of 5 ps.
- The first transistor pulse responses for the codes rode on a ripple of about 30 mV at the summer outputs, which is StrongARM kickback at each clock edge, so the postcursors changed by 15 mV from one allpass code to the next. The pulse runs now hold the bench clock, so no slicer fires while the pulse is recorded. Kickback at the real sampling instants is left to the PRBS run.

## Running through the sign-off netlist

- The first blocks run under `signoff sim` crashed ngspice (exit -11) in the allpass AC deck. `gm_cell` placed its diode and crossed loads inside `.if` blocks on instance parameters, and the sign-off netlist keeps the `.if` lines but not the devices inside them in place, so every instance got zero-width devices. The loads are now plain `gm_cell` instances in `allpass_core` with their inputs on their own outputs (diode) or crossed, and no circuit file uses `.if`. The allpass AC figures at typical are unchanged (ratio 2.253, step 4.13 %, flatness 0.75 dB).

## Lane run time

- The first whole transistor lane at typical was stopped by the bench's own one-hour limit on ngspice, after about 55 CPU minutes on a loaded machine, before it reached the end of its 300 UI. A 15 ns slice of the same deck took 370 CPU seconds as it was, 340 s with KLU, 182 s with `reltol=3e-3`, 181 s with Gear integration and 160 s with both. The lane deck now runs with Gear integration and `reltol=3e-3`, and the bench allows ngspice 90 minutes.

## First whole transistor lane at typical

- The first whole-lane run (CI run on a clean clone, codes from the held-clock pulse responses) gave 7 errors in 220 compared bits at typical, with eyes of 58 mV (even) and 3 mV (odd) at the slicer inputs. A least-squares fit of the sampled summer outputs against the sent bits showed why. The lane's own symbol weights were a cursor of 187 to 205 mV and a first postcursor of about 104 mV, while the held-clock pulse had read 125 mV and 42 mV, so tap 1 cancelled less than half of the first postcursor. The held clock leaves the slicers and tap pairs at rest and the pulse rides on a slow baseline, and that pulse is not what the running lane sees. The codes are now fitted from the running lane (benches/fit_codes.py): the phase with the first precursor nulled (25 ps earlier), and each tap raised by what the fit says it left.
- The same run sampled the fast corner at the typical clock delay (284 ps) instead of its own (195 ps), so its eye reads negative while the slicers made no error. The lane bench must take the clock delay of its own corner.
- With the fitted codes the whole transistor lane ran 220 compared bits with no error at typical, slow and fast (`signoff sim ... lane` at each corner, 260 bits sent, about 6 CPU seconds per simulated bit). The typical eye is 252 mV at the data-slicer inputs and 0.71 UI wide.

## Block design at typical

Failures met while each block was sized on its own bench, before it went into the lane.

- Allpass: an output pole near 1 GHz and about 2.1 kohm of input switch gave -1 dB at 800 MHz. The switch NMOS was widened and its PMOS shrunk.
- Allpass: a current-starved gm rail sagged 48 mV under large signals, because the inverters draw more average current at large swing. The rail now comes from a regulator that copies a current-defined replica rail, with its inputs divided down to about 0.68 V so that its pair stays saturated.
- Allpass: the static transfer folded back at 400 mV because x1 swung 2.1 times the input. The x1 and x3 swings were rescaled. Cancelling all of the x1 node's conductance raised the flatness to 1.3 dB, so a small loss is kept there (gm·ro of 37 at typical).
- Summer: the gain was stuck near 1.26 because one split pair for unused tap current shorted the outputs through triode devices. Each DAC now dumps through separate half-current switches.
- Summer: the tails ran in triode at 0.12 V, so their current followed the input common mode. They now run in weak inversion from a local diode fed through a PMOS fold.
- Summer: the offset DAC was not monotonic at 31 to 32 because small MSB switches starved its source of headroom. The switches were widened (-0.16 LSB left).
- StrongARM: the first cut took 530 to 700 ps at slow. Skewed buffers, NAND gates three times the kit size and no precharge on the internal nodes brought it to 435 ps. The 0.4 µm output precharge did not finish within the clock-low phase and is now 0.8 µm.
- Clock buffer: a skewed first inverter gave 52.4 % duty and 30 ps of skew. Equal widths give 50.3 % and 4 ps.
- Demux: the first testbench took 16 CPU minutes at typical. It was cut to 56 ns, and the error bits are held once per word instead of in full chains.
- Termination: an NMOS trim switch at vtt of 0.6 V has little gate drive and 0.6 V of body bias, and needed about twice the capacitance. A PMOS switch alone lost the top of the range at slow when vtt fell. The legs now use transmission gates, whose conductance holds as vtt moves, at the cost of 59 fF per side (the input capacitance is over its budget, listed in signoff/pending).

## Training logic

- The first compile failed in Icarus because `bins` (a histogram array) and `checker` (an instance name) are SystemVerilog keywords. They are now `visits` and `pattern_check`.
- The planted fault with the allpass counter saturating at 63 instead of 31 passed every end-state check. A counter pushed past 31 wraps the 5-bit code to 0 but then climbs on to 63, which reads as 31 again, so the final codes, flags and gm band were those of the clean design. The logic bench now watches every code change and fails a case in which any code jumps from one end of its range to the other.
- The band watch first required the allpass code to stay exactly at 0 or 31 for 2 µs. A loop that dithers between 30 and 31 restarted that timer on every step, so the band stepped once in 20 µs and the adapt step ran into its time-out. Resting within one code of an end now counts. The band also never reverses within a run, so a code that wanders between the ends can't step it back and forth.
- An adapt time-out first halted training with every loop frozen. It now freezes the allpass at its most visited code so far, names the step in STATUS and goes on, so the lane is left with usable codes.
- On the nominal typical model the allpass loop does not settle. At the cursor peak h(-1) stays between 21 and 32 mV at every code of band 4, and a code step mostly delays the pulse by about one phase code, so e(n)·d(n+1) keeps one sign, the code drifts to the top and the band steps until the adapt time-out. The cases with the optimum beyond an end fail for the same reason. The loop change below fixes it.
- We changed the loops after the plan's loops were run on the nominal model, and the change was reviewed. The phase now nulls h(-1) by sign-sign LMS on e(n)·d(n+1) and wraps modulo 64, because h(-1) rises monotonically across a UI between cursor switches and the best eye of that model lies near its null, 60 to 100 ps before the cursor peak. The statistical eye with the taps at the pulse is largest within two phase codes of the null, 130.6 mV against 115.0 mV with the phase on the peak at band 4 code 16, and 166.1 mV against 151.5 mV at band 7 code 0. The allpass now nulls h(-2) with e(n)·d(n+2), since a code step mostly delays the pulse and the phase loop takes that up. It freezes first, then the phase, then the taps and dLev run alone. The coarse phase search and the probes are gone, and the phase loop starts at code 0 in the acquire step.
- On the nominal model h(-2) is negative at every code of every band at the h(-1) null, so the normal case ends at band 7 code 0 with ap_end. That is the best eye of this model and a property of the present allpass. A channel with more precursor (precursor_mv = +10 in the lane model) puts the null inside band 4, and the loop rests there (code 20, h(-2) at -1.2 mV).
- With a second precursor of +40 mV the first run lost the phase after the band step from 1 to 0 at code 31. That step moves the h(-1) null by 11 phase codes (215 ps), which left the sampling instant just ahead of the cursor switch, where the eye is closed and e(n)·d(n+1) has a false rest point. A step down now restarts the allpass at code 16, whose delay in the lower band is about that of code 31 one band higher (137 ps before the peak at band 0 code 16 and band 1 code 31).
- In the same case the allpass then climbed at about one code in 100 ns under its strong pull, and in band 0 each code moves the null by 1.2 phase codes, so the phase fell behind past the cursor switch and the code ran back down to 20. The allpass counter now steps at most once in 64 words (320 ns). In the normal case its descent averages about 100 words a step, so it hardly slows that.
- The planted fault with the allpass counter saturating at 63 is still caught after the loop change. In the precursor_high case the code wraps from 31 to 0 and the band stays at 4 (two failed checks, `failures = 2`).

## Model

The model (model/) builds the pulse response of one corner from that corner's block runs. The driver symbol (0.9 V for one UI with 100 ps linear edges, half the 1.8 Vppd open-circuit swing) passes through the front end, the allpass at the chosen band and code, and the summer, and an inverse FFT on a 2.5 ps grid gives p(t) at the slicer input. A slicer sample is y_n = sum_k a_(n-k) p(t_n - t0 - k UI), limited by the summer, less the DFE taps on the model's own decisions, plus offset and noise. The instants are those of the lane bench, the bench phase plus the measured clock delay.

| Parameter | Source at each corner |
|---|---|
| Front end, driver open circuit to allpass input | frontend_ac.sp: channel, pads, termination at the code that calibration found on the transistor replica, allpass at band 4 code 16, both summers with every tap at code 16, 5 MHz steps to 10 GHz |
| Allpass at every code of every band | allpass_bands_ac.sp, loaded per side by the series R and C that match both summer inputs at 800 MHz (48 ohm and 170 fF at tt) |
| Summer gain and time constant | single pole fitted to the summer transfer of frontend_ac.sp up to 3 GHz (1.587 and 44 ps at tt) |
| Summer limit | tanh fitted to the DC transfer of summer_sweep.sp, every tap at code 16 (603 mV at the output at tt with every tap at full scale, before the tap DACs dumped to vdd) |
| Tap, dLev and offset steps | summer_tb.sp operating point with slicer loads |
| Clock delay | clock_delay.sp, data step swept across the clock edge |
| Slicer offset | strongarm_tb.sp threshold bisection |
| Noise | .noise of frontend_ac.sp at the summer output, 1 MHz to 20 GHz (2.69 mV rms at tt), and 1 mV rms assumed for the StrongARM |
| Termination per code | termination_tb.sp, the mean of both sides |

The statistical eye takes the decisions as correct, so the DFE subtracts its taps for the sent bits. It adds Gaussian noise of the rms above and a random sampling jitter of 2 ps rms (assumed, seven Gauss-Hermite points), and reports twice the smaller distance of the ones' and zeros' levels at 1e-12 from the slicer threshold, on the worse slicer. The allpass input-referred offset is zero until the offset bench measures it. The termination code changes only the calibration comparator, not the pulse.

We tried to take the slicer noise from .noise with the clock held high at the balanced point, but the latch sets the gain there and the input-referred density (366 nV/rtHz) says nothing about a clocked decision, so the slicer noise stays an assumption.

- With both summers as the load (170 fF and 48 ohm per side instead of 40 fF), the allpass at tt loses more in band and is less flat: 1.43 dB flatness and -1.14 dB gain at band 4 against 0.75 dB and -0.19 dB before, and the worst band (0) reaches 2.52 dB and -2.54 dB. The flatness row now fails at tt. The output node needs more drive (xgo, xgff) or less summer input capacitance, which is a block redesign.
- The first chain deck ran every band and code with the real summers and took about 8 s per AC sweep, because every operating point after an alter fell back to gmin stepping in the summers' tail bias. The allpass sweep now carries the summers' measured input network instead, and the summers stay in the single front-end run. The allpass with that network and with the real summers agree at band 4 code 16 (see the chain deck's hap).
- Model eye against the transistor eye at tt, over the 260 PRBS7 bits, codes and instants of the lane run: even 262.4 mV against 263.7 mV, odd 237.7 mV against 252.2 mV, an error of 5.8 %. The summer limit moves the model eye by less than 0.5 mV, because the inner edge of the eye is set by patterns near zero.

## Blocks bench cost

The block runs that the corner model needs (model.build.measure) took about 400 CPU seconds at typical. We timed each deck at typical before and after the changes below, with two runs sharing the machine each time, so the figures carry about 15 % of load noise.

| Deck | Before (CPU s) | After (CPU s) | Change |
|---|---|---|---|
| pad_cin | 2 | 1 | none |
| termination_tb | 18 | 15 | none |
| frontend_ac | 43 | 21 | nodeset on the allpass bias rail |
| allpass_bands_ac | 105 | 22 | nodeset on the allpass bias rail |
| summer_tb | 66 | 66 | none (KLU gave 32, see below) |
| summer_step | 29 | 6 | 5 ps step instead of 1 ps |
| summer_sweep | 3 | 2 | none |
| strongarm_tb | 35 | 21 | 5 ps step instead of 2 ps in the main transient |
| clock_tb | 22 | 6 | 5 ps step instead of 2 ps |
| clock_delay | 79 | 43 | 5 ps step instead of 2 ps in the clock-to-q run |
| Total | 401 | about 203 | |

- Every allpass operating point fell back to gmin stepping (193 of 257 at typical), because direct Newton does not find the regulated gm rail from zero. A nodeset of 1.1 V on vgm and 1.09 V on vrep lets it converge directly in about 30 iterations at every band and code, at slow as well.
- The summer operating point with its 17 summers spends 27 s in the Sparse reordering alone, and KLU takes summer_tb from 66 to 32 s at typical with the same figures. At fast, KLU reports a singular matrix at the bias start-up device (xbias.xs1), so summer_tb keeps Sparse. KLU can't run .noise either, and it made the small decks slower.
- In the transient decks the step limit, not the edges, set the number of time points. A 20 ps step in the clock_delay probes moved the clock delay by 2.4 ps, so the probes keep their 10 ps.
- The AC grids are unchanged. The 2000 points of frontend_ac cost about 9 s and the noise sweep about 16 s, and the operating point of each allpass AC run costs more than its 83 frequencies.

Tolerance: every figure within 1 % or within 2 ps and 0.5 mV of the run before. At typical the largest changes were clock_skew_ps (4.05 to 3.98 ps), tap1_tau_ps (+0.11 ps), tap1_settle90_ps (+0.24 ps), ap_gain_band1_db (0.2 %) and slicer_cin_ff (0.13 %). The clock delay (284.16 ps), slicer offset, thresholds, tap, dLev and offset steps, termination table and front-end arrays are the same to 0.02 % or better. The allpass responses moved by at most 0.57 % (band 1), so the model's pulse responses moved by at most 0.65 mV on a 223 mV peak (band 1) and by a median of 0.05 mV over every band and code. These figures are from the run with KLU in summer_tb, whose operating point agreed with Sparse to 10 µV at every node.

At slow the same decks (with KLU) took 272 CPU s. At fast the allpass sweep took 48 s because 32 of its 257 operating points still fell back to gmin stepping, and the run stopped at summer_tb with KLU. The fast corner has not been run since, and no slow or fast run was made before the changes.

A second round took the summer, slicer, clock and demux decks of the blocks bench from about 730 to about 520 CPU s at typical (one run of each deck with the corner header and the cells from circuits/, on a loaded machine).

| Deck | Before (CPU s) | After (CPU s) | Change |
|---|---|---|---|
| summer_tb | 158 | 16 | one summer with its two real slicers takes all 17 configurations in turn, one operating point each |
| summer_step | 9 | 9 | none |
| summer_sweep | 4 | 4 | none |
| strongarm_tb | 253 | 208 | 32 threshold probes instead of 36 |
| clock_tb | 37 | 37 | none |
| clock_delay | 221 | 197 | 22 sampling-instant probes instead of 24 |
| demux_tb | 49 | 49 | none |
| Total | 731 | 520 | |

- summer_tb held 17 summers and 34 StrongARMs in one operating point. The summer, its dLev and their loads are now one copy each, and the control block sets the decision, code and input-short sources before each of 17 operating points. Every figure agrees with the old deck to 0.07 % or 4 µV at typical. At ss, 1.14 V, -40 C the deck took 26 CPU s against 191 s, with every figure within 2 µV of the old deck.
- Every operating point of the StrongARM deck falls back to gmin stepping (41 of 41 at typical) and costs about 1.3 s, so about a fifth of the deck is spent there. A nodeset that lets direct Newton converge was not found in this round.
- A 10 ps step in the threshold probes flipped a probe 3 mV from the code-48 threshold and moved that threshold by 1.7 mV, so the probes keep 5 ps.
- Tolerance at typical: the largest changes were clock_delay_ps (137.60 to 138.00 ps), error_zero_mv (+0.12 mV), slicer_offset_mv (-0.04 mV) and error_threshold_low_mv (+0.08 mV). The decks are still far over the 3 CPU min a corner that CI can afford. strongarm_tb and clock_delay are bisections that cost about 5 to 8 CPU s a probe, operating point included.

### Allpass, front-end and termination decks after the allpass redesign

The new allpass has no vgm rail, so its nodeset went with the old core, and every operating point of the band sweep fell back to gmin stepping again (about 300 iterations each, 257 times). We timed each deck at typical before and after, one run at a time beside other jobs on the machine, so a deck that did not change still moves by up to 20 % (term_cal, term_trim).

| Deck | Before (CPU s) | After (CPU s) | Change |
|---|---|---|---|
| pad_cin | 2.2 | 2.7 | none |
| termination_tb | 13.5 | 11.6 | nodesets on the switch gates of every code |
| frontend_ac | 20.6 | 11.5 | nodesets on the termination gates at the deck's code and on the allpass loops |
| allpass_bands_ac | 101.1 | 11.9 | nodesets on the allpass bias and common-mode loops |
| allpass_tran | 30.2 | 5.4 | 50 ps step cap instead of 10 ps, allpass nodesets |
| term_vtt | 3.0 | 3.0 | none |
| term_cal | 33.5 | 27.1 | none |
| term_trim | 2.2 | 1.5 | none |
| Total | 206 | 75 | |

- The allpass operating point needs a start on nine nodes (vpb, vbn, vj, vtt, vk3, vo, vc and both outputs). With the band 4 values at tt, every band converges directly in 10 to 30 iterations at tt, slow_cold and fast_hot_low. Fewer nodes were slower (vpb, vj, vk3 and vo alone gave 20 to 25 iterations, and without vbn, vk3 and vc about 60).
- Direct Newton does not find the termination's switch gates from zero even with 500 iterations (itl1), and source stepping costs as much as gmin stepping. Each termination's gates now start at its code's levels. In frontend_ac the allpass and the termination both need their start, and either alone still falls back to gmin stepping.
- The large-signal transient took its 10 ps step from the output grid. A 50 ps cap (200 points a period at 100 MHz) moves the harmonic figures by less than 0.1 %, and linearize still samples every 10 ps.
- term_cal spends its time in five 72 ns transients at a 50 ps step (about 7400 time points). A 200 ps step flipped the decision at code 8 from three high strobes to three low ones at tt and ended the search at code 6 instead of 9, so the step stays. A variant that skips the third strobe when the first two agree saved only 7 s, because a split vote runs the whole 72 ns again, and it was not kept.

At tt every figure of these decks is within 0.07 % of the run before (ap_thd_pct 12.846 to 12.838 %, the largest), the 256 allpass responses within 0.012 % in magnitude and 0.053 degree, and the front-end, summer and load arrays within 0.003 %. The termination table is unchanged.

We ran the same decks before and after at slow_cold and fast_hot_low (term_vtt, term_cal and term_trim did not change and were run after only). All eight decks took 75 CPU s at tt, 116 s at slow_cold and 100 s at fast_hot_low after the changes.

| Corner | Largest figure change | Allpass responses | Sweep before / after (CPU s) | Front end before / after (CPU s) |
|---|---|---|---|---|
| slow_cold | ap_thd_pct 16.964 to 16.933 % (0.18 %) | unchanged | 213 / 18 | 24 / 30 |
| fast_hot_low | ap_thd_pct 7.744 to 7.739 % (0.06 %) | 0.048 %, 0.013 degree | 16 / 21 | 13 / 13 |

- At fast_hot_low the allpass converged directly without a start (about 15 iterations per operating point), and the typical values cost it about 9 more, so the sweep there is a few seconds slower.
- At slow_cold frontend_ac still falls back to gmin stepping at both operating points. It converges in 6 iterations only when the bias block and both summers also start at their own slow_cold levels, and the start inside the summer (ntail, cmd, ctail, tail and its outputs) does not reach it. We left this deck at that cost rather than carry a start for the bias and summer nodes in it.

## Allpass loop and code headroom

The row on allpass code headroom (at least one code from either end after adaptation) is not met. Three loop designs were tried on the typical model, each reviewed or run, and none leaves the code inside the range, because the allpass of this lane adds precursor at every code.

1. The plan's loops (allpass on e(n)·d(n+1), phase centred on the largest dLev). At the cursor peak h(-1) stays between 21 and 32 mV at every code of band 4, and a code step mostly delays the pulse by about 20 ps, which the phase request takes back. The sign-sign vote keeps one sign, the code rails at 31 and the band steps down, toward the worst eye (logic bench on the nominal model, 6 failures). h0 is flat within one dLev step over ±60 ps, so the phase probe also wanders.
2. A weighted precursor h(-1) + 2 h(-2) for the allpass, which has a null near code 9 to 15 in every band. A review of it showed that the null is not the best eye (226 against 240 mV at band 4), that the phase still wanders so the null moves with it, and that the sign-sign vote on d(n+2) carries no information while |h(-2)| < |h(-1)|, so the loop rails as before. It was not built.
3. The phase on e(n)·d(n+1), which nulls h(-1) and gains 42 mV of eye over peak centring, and the allpass on e(n)·d(n+2), which nulls h(-2) where it can. A second review confirmed a single stable phase null per UI. h(-2) is negative at every code of every band at that phase (about -2 mV at code 0 to -20 mV at code 28 in band 4), so the code falls to 0, the band steps up to 7 and the end flag is raised. This is the built design, and it lands on the best eye of the model (287 mV peak-distortion eye at band 7, code 0).

The best figure is 0 LSB at every corner. The headroom can only come from the allpass itself: its range must include the code where h(-2) changes sign at the h(-1) null, which needs less dispersion at the low end of the range (higher pole frequencies) or a pole placement that delays the upper band more than the lower one. This goes with the allpass redesign for the crossed corners.

The allpass was then redesigned on NMOS-input cells with the poles placed for an h(-2) null inside the range (fc/fr about 2, Q about 0.9, design notes, allpass across the range), and the allpass vote was flipped, because with that placement the null near 0.5 GHz is stable only when the code falls on a positive h(-2). The blocks bench then rests the code inside the range at every corner: headroom 4 to 11 LSB at tt, slow and fast (build/pre_blocks) and 2 and 14 LSB at ff, 1.14 V, 105 °C and ss, 1.14 V, -40 °C (build/pre_cross), with no end flag. The x2 rescaling that followed (allpass across the range, attempt 22) moved the null to lower pole frequencies by about three bands: training then rests at band 1 at tt, band 3 at fast and band 0 at ff, 1.14 V, 105 °C, and rails at code 31 of band 0 at slow and at ss, 1.14 V, -40 °C, so the row was missed there again. The pole placement and shape after the input buffer change (allpass across the range) rest training in band 4 at every corner with 5 to 13 LSB of headroom (build/ap5_blocks, build/ap5_cross). The logic bench's cases now put a second precursor on either side of the null: -10 mV moves the null below band 4 and training steps down to band 1, -40 mV rails at code 31 of band 0, and +10 mV rails at code 0 of band 7.

## Lane cost

The whole transistor lane cost 6.65 CPU s per simulated bit at typical (reference run of the lane bench, 300 UI), and it must cost at most 2.5 s at every corner. Device evaluation is most of it, so we cut both the number of transistors and the number of solver iterations.

- The demux and its dividers now use `tspc_flipflop`, an 11-transistor true-single-phase-clock flip-flop (three stages and a q inverter), in place of the 24-transistor static flip-flop. The demux and dividers fell from 628 to 290 transistors and the lane from 1477 to 1139. The tap-3 retiming flip-flops keep the static cell. The TSPC input and clock devices are sized so that the slicer latches and the clock buffer see the loads of the old cell (ck_e 27.7 fF against 28.2 fF at typical).
- The lane deck runs with KLU and a 25 ps step cap. On a 48 UI slice KLU alone gave the same samples as Sparse, and the 20 and 25 ps caps moved the slicer-input samples by the same amount, so the larger cap was taken.
- A PWL source sets a breakpoint at every corner, and ngspice restarts after each one at a tenth of the previous step. With three corners per UI from the driver and the clock, a quarter of the time points were these restarts. The deck now writes the same waveforms as B-sources of time, which set no breakpoints (time points on the slice fell from 1962 to 1510 at a 20 ps cap).
- abstol=1e-9, vntol=1e-4 and trtol=15 saved another 12 % of the iterations and moved the samples by 1.8 mV at most (1.2 mV rms).

The step cap was chosen on a 48 UI slice of the lane deck at typical, with the slicer-input samples from 16 UI on compared against the reference deck (Sparse, 10 ps cap, static demux). A 15 ps cap was not run with the final deck.

| Slice (48 UI) | Time points | Newton iterations | Largest sample change even / odd |
|---|---|---|---|
| KLU, 10 ps, static demux | 3493 | 12785 | 0.0 / 0.0 mV |
| KLU, 20 ps, static demux | 2030 | not counted | 5.5 / 5.7 mV |
| KLU, 10 ps, TSPC demux | 3493 | 12410 | 7.2 / 6.2 mV |
| KLU, 20 ps, TSPC demux | 2035 | 8330 | 10.4 / 10.0 mV |
| Same, abstol=1e-9 and vntol=1e-4 | 2036 | 7809 | 10.4 / 10.0 mV |
| Same, trtol=15 | 1962 | 7367 | 10.9 / 10.0 mV |
| abstol and vntol as above, 25 ps | 1861 | 7551 | 11.2 / 10.8 mV |
| B-sources, abstol, vntol and trtol as above, 20 ps | 1510 | 6299 | 13.1 / 10.6 mV |
| Same, 25 ps (the lane deck) | 1210 | 5615 | 11.4 / 10.5 mV |

| Run (typical, 300 UI) | Transistors | CPU s per bit | Eye even / odd | Eye width |
|---|---|---|---|---|
| Reference deck (Sparse, 10 ps, static demux) | 1477 | 6.65 | 263.8 / 252.2 mV | 0.707 UI |
| KLU, 25 ps, B-sources, TSPC demux (first sizing) | 1139 | 2.12 | 268.7 / 259.5 mV | 0.720 UI |
| Same, TSPC loads matched | 1139 | 1.92 | 268.7 / 259.6 mV | 0.721 UI |

The final deck at the other corners, with the typical codes (benches/codes_tt.toml):

| Corner | Errors / compared bits | CPU s per bit | Eye even / odd | Eye width |
|---|---|---|---|---|
| slow (ss, 1.14 V, 105 C) | 0 / 220 | 1.80 | -50.3 / -61.7 mV | 0 UI |
| fast (ff, 1.26 V, -40 C) | 0 / 220 | 1.99 | 268.4 / 254.6 mV | 0.745 UI |

The slow eye is still read at the typical clock delay (listed in signoff/pending), as it was with the reference deck.

Both typical runs made no error in 220 compared bits, with the same 16 UI latency as the reference. The slicer-input samples moved by 5.5 mV rms and 9.4 mV at most, and the eye opened by 5 mV (even) and 7 mV (odd), because the ones rose by about 4 mV and the zeros fell by about 6.5 mV. On the 48 UI slice the 20 ps cap alone moved the samples by about 3 mV in that direction and the TSPC demux at a 10 ps cap by 1 to 3 mV, so both contribute. Matching the TSPC input and clock loads to the old cell left the eye where it was. The CPU figures were taken while other simulations shared the machine, so they can vary by about 10 %.

The demux bench passes (80 bits, no error, divider running from the first edge) at typical, slow and fast, and also at ss, 1.14 V, -40 C and at ff, 1.14 V, 105 C. At ff, 1.26 V, 105 C, where the dynamic nodes leak fastest, the word outputs stay within 12 mV of the rails over the whole 2.5 ns low phase of clk200. The word clock rises 430 ps after ck_e at typical (580 ps at slow, 290 ps at fast), between the even chain's change at about 100 ps and the odd chain's at about 730 ps.

Failures met on the way:

- The first KLU slice with the TSPC demux stopped on `singular matrix` warnings at node `y` of an even flip-flop during the operating point. TSPC nodes have no DC path in some clock states, and with only leakage to hold them KLU reports the matrix as singular. The lane deck now sets `rshunt=1e12`, and its operating point converges by source stepping (about 50 s, 0.17 s per bit over 300 UI).
- The demux bench at ss, 1.14 V, -40 C ended its operating point in NaN with Sparse for the same reason, as the leakage there is far smaller. The bench now sets `rshunt=1e12` too, and every deck that includes `tspc_flipflop` must do the same.
- Raising the cap to 25 ps without the B-sources gave 3 % fewer iterations and twice the rejected time points, because the restarts after each breakpoint still set the step count.

With the new clock path and the NMOS-cell allpass, the lane deck at fast stopped at 71.5 ns with a time step too small at clk800p (25 ps cap). The same deck with a 20 ps cap, or with trtol 7, ran through, and the 20 ps cap was taken because it was the faster of the two on that deck.

## Clock path, slicer and demux across the range

At ss, 1.14 V, -40 C the first lane's clock buffer took 562 ps and its StrongARM resolved in 574 ps. The clock-delay bench then walked out of its fixed 1.3 to 1.9 ns bracket, the tap-1 loop could not close in a UI, and the demux bench had no reset to give its dividers a defined state. Figures below are schematic, from the slicer, demux and tap-1 loop decks run directly with the corner headers (not through `signoff`), and are tagged with the run folder.

- Clock buffer: the self-biased complementary receiver stacks an NMOS and a PMOS pair with their tails on 1.14 V, and at ss and -40 C it starves. Each clock pin now drives a plain inverter, wide because the pin only swings 0.4 to 0.8 V, with a weak cross-coupled pair behind it. With two more inverters the buffer is one stage shorter. It takes 130 ps at tt and 222 ps at ss, 1.14 V, -40 C, with the real loads below. Both rising edges still come from a falling pin through the same pull-up, so ck_e and ck_o stay one UI apart (0.2 ps apart at slow_cold), while the duty cycle moves with the receiver threshold (47.6 % at slow_cold).
- StrongARM: at ss, -40 C its input pair has under 0.2 V of overdrive at 0.6 V, and the integration took 372 ps of the 574 ps. The pairs and the tail are twice as wide. Wider latch devices made it slower (more load on sn and sp), so they stay. The input load rose from 5.7 to 7.3 fF and the clock pin from 20 to 37 fF at tt.
- With the wider pairs and the old 0.8 um precharge, the clock-delay bench at ss, 1.14 V, -40 C found no boundary: a step 600 ps after the ck_e edge still set the decision of that edge. The data slicer decided +50 mV for an input held at -50 mV, with the input kicked by only 5 mV. The 0.8 um precharge devices did not finish resetting the doubled xn, xp and tail within the low phase (47.6 % duty there), so each decision started unbalanced. With the error slicer taken off the node the decision was right, because its clock load was gone and ck_e rose faster. The precharge devices are now twice as wide (1.6 um).
- Error slicer threshold: the StrongARM's threshold is the reference difference exactly when both pairs sit at the same common mode and see the same drive, and the level DAC's common mode already follows the summer output within 15 mV at tt. The error came from kickback. The data inputs sit on the summer's 550 ohm load, shared with the data slicer, while the references sit on 4 kohm with 0.34 pF of decoupling, so each clock edge pulls the data gates and not the reference gates. With a slow input ramp through a real summer at tt the error slicer fired at 275 mV for a 207 mV level (first-lane pair), and at 297 mV with the wider pairs. A series rppd of one summer load segment now feeds each reference gate, so it is kicked like a data gate. A longer resistor (1.3 segments) nulled the error at tt (211 mV) but gave 189 mV for 226 mV at slow, and a resistor with 30 fF at the gate gave +51 mV at tt and -5 mV at slow, so no resistor fits every corner. The slicer bench now measures the error slicer's threshold against the DAC level at codes 16 and 48 (`error_threshold_low_mv`, `error_threshold_high_mv`, `dlev_error_mv`) and gives the line through both (`error_lsb_mv`, `error_zero_mv`), so the model can take the error threshold from the transistors.
- The same bench, now with a real summer as the source, shows that the error slicer's kick also moves the data slicer: the data-slicer offset is -6.2 mV at tt with the error slicer at code 16. The offset trim covers it.
- Divider reset: each divider stage is a TSPC flip-flop with one more NMOS that pulls its precharged node low, which turns its output stage's pull-up on, so q is 0 whatever the clock does. The demux passes `rst` to the dividers only, because every other stage is refilled by the slicers within two words. The lane deck holds `rst` high for 2 ns and releases it with a 100 ps edge through 50 ohm.
- Bench windows: clock_delay.sp first measures the ck_e delay and then places its data edges half a period from the sampling instants and its bisection bracket at the crossing plus that delay. clock_tb.sp takes each buffer edge as the first one after its own crossing, and the tap-1 loop deck moves its odd input by the clock delay it is given.
- Bench loads: ck_e and ck_o carry both slicers of their phase, the tap-3 flip-flop and the demux (whole in clock_tb.sp and tap1_loop.sp, its 13 clock-pin flip-flops in clock_delay.sp, because the whole demux made that bench six times slower). The StrongARM bench drives the slicers from a real summer whose tap-1 and tap-2 gates hang on the slicer output, with the tap-3 flip-flop and a demux flip-flop beside them. clock_delay.sp uses the summer load resistor and its own 49 fF as the source.

| Corner | Run | Clock buffer (ps) | clock_delay_ps | Slicer resolution (ps) | tap1_loop_ps | Error threshold at codes 16 / 48 against dLev (mV) | Demux |
|---|---|---|---|---|---|---|---|
| tt | `build/corners/tt` | 131 | 132 | 278 | 330 | +18.3 / +28.2 | 0 errors in 80 bits, divider from the first edge |
| slow | `build/corners/slow` | 190 | 214 | 405 | 436 | +10.4 / +25.3 | 0 errors in 80 bits, divider from the first edge |
| fast | `build/corners/fast` | 92 | 22 | 198 | 320 | +11.6 / +15.1 | 0 errors in 80 bits, divider from the first edge |
| slow_cold | `build/corners/slow_cold` | 223 | 20 | 430 | 667 | -3.3 / -8.9 | 0 errors in 80 bits, divider from the first edge |
| fast_hot_low | `build/corners/fast_hot_low` | 117 | 127 | 271 | 353 | +40.4 / +39.6 | 0 errors in 80 bits, divider from the first edge |

Each tap-1 loop run took the clock delay of the same corner's run. The buffer delay is the slower of ck_e and ck_o, and the error threshold is the slicer bench's threshold less the DAC level.

- The tap-1 loop does not close at ss, 1.14 V, -40 C (667 ps against the 625 ps UI). The clock buffer and the slicer are now fast enough (223 ps and 430 ps), but the effective sampling instant there lies only 20 ps after the clk800 crossing, about 200 ps ahead of the ck_e edge (131 ps after the crossing and on the ck_e edge at tt). xn and xp are not precharged, and at this corner the input pair still pulls on them through the floating tail during the low phase, so the input of the last 200 ps of precharge already sets the decision (a likely cause that fits the bisection, not separately simulated). The loop counts from that instant, so it carries those 200 ps as well. Precharging xn and xp is the next step, and it was not tried. The fast corner (ff, -40 C) shows the same early instant to a smaller degree (22 ps after the crossing, 70 ps ahead of ck_e).
- The blocks bench at tt (`signoff sim signoff/filpass.toml blocks --corner tt`, run `build/clock_tt`) gave the same slicer figures, 0 demux errors, 6.43 pJ/bit (slicers 0.165 mW each, clock buffer 0.753 mW, demux 0.129 mW) and training to allpass code 2 of band 4. The lane bench at tt (run `build/clock_lane`) carried 220 compared bits with no error, an eye of 244 mV and 0.71 UI, 16.0 UI of latency and 1.74 CPU s per bit. One error bit of 51 disagreed with the slicer input (4 of 42 before). The model eye was 199.5 mV, 21.5 % under the transistors, so the model row was missed at tt in that run.
- The real loads cost CPU. The three slicer decks took 407 to 522 s of wall time a corner on a shared machine, against about 136 s before, and the tap-1 loop deck about 230 s. clock_delay.sp alone took 464 s at tt with the whole demux and a real summer, so it keeps only the demux clock pins and a Thevenin source.

## Faults

The planted fault `ap_msb_plate_grounded` wires the bottom plates of the 16-LSB bit of `cap_array` to vss instead of to their switch nodes. The plate is then always in, so allpass codes 0 to 15 give the capacitance of codes 16 to 31 and the poles sit lower at every code. We ran the blocks bench at fast (ff, 1.26 V, -40 C) on a patched copy. The training ended at allpass code 0 of gm band 7 with the end flag raised, against code 7 of band 4 in the clean design, so the code headroom fell from 7 to 0 LSB and the row is missed. That run came before the model took the allpass limit, which moved the clean design's code at fast to 4, and the fault was not run again since then. The faults check of `signoff run` does not count it yet, because the row also fails at tt and slow without the fault. The same run also missed the tuning ratio (1.34 against 2.15) and the pole step (35.1 % at the code 15 to 16 step, against 5.14 %).

Another candidate drew the always-on unit of the gm band DAC as one reference unit instead of four. It is not used, because the blocks bench at fast stopped in the allpass band sweep (phase residual 0.536 rad against the fit's 0.05 rad limit) before any training, and a bench crash is no catch.

## Model against the transistor lane

- With the trained codes (allpass at code 0 of band 7 at tt and slow, code 7 of band 4 at fast, phase at the h(-1) null) the model eye was 23 to 54 % above the transistor eye (lane runs at tt, slow and fast before the allpass limit: 293 against 236 mV, 211 against 137 mV, 303 against 246 mV). A least-squares fit of the sampled slicer inputs on the sent symbols showed every symbol weight of the transistors about 11 % under the model's (cursor 197 against 220 mV at tt), while the taps in mV were the same in both, so on the transistors the taps cancelled 8 to 12 mV more than the postcursors held. The same fit on the first lane's run, whose taps had been fitted to the transistors, gave a cursor of 188 against 219 mV, so the 5.8 % agreement found there came from the model's excess gain and its uncancelled postcursors offsetting each other.
- The allpass compresses a 400 mV sine at 100 MHz by 2.2 dB at tt (1.8 dB at slow, 2.7 dB at fast, band 4 code 12, summer load), and the lane's pad signal reaches about 300 mV. The model now takes the allpass as a tanh whose limit is fitted to that run (356 mV at tt, 398 mV at slow and 312 mV at fast, referred to the allpass input) and applies it at the summer input before the summer's own limit. Recomputed on the same transistor runs, the model eye came to 241 mV at tt (2.4 %), 166 mV at slow (21 %) and 253 mV at fast (2.9 %). The large-sine deck is now loaded by the summers' series R and C instead of 40 fF.

- With the NMOS-cell allpass the lane made 6 / 3 / 6 errors in 220 bits at tt / slow / fast (CI run of cc5d366) while the model called the eye open. Sweeping the sampling instant over the tt run showed that the slicers decided where the modelled instant put them (the summer output's sign agreed with every decision 25 to 50 ps ahead of it), so the clock delay was not the fault. A least-squares fit of the slicer inputs on the sent symbols left a residual of 40 mV rms, so the lane was not linear.
- The chain alone (channel, pads, termination, allpass at band 1 code 24 and both summers, the lane's PRBS7 driver, /tmp runs not kept) matched the model to 0.1 mV rms at a tenth of the pad swing. At the full swing the allpass output departed from its AC response by 19 % rms and the summer output from its own by 7 %, and at half the swing by 4 % and 2 %. The allpass output common mode swung from 0.50 to 0.74 V and that of x3 fell to 0.43 V, from the square-law common-mode current of the output devices and ladder cells whose gates swung 130 to 150 mV per side, and the buffer node bp fell to 76 mV on one side.
- The buffer's loads were halved (gain about 0.45 against 0.8), which puts every node inside the allpass at a little over half its former swing. On the same chain at the full pad swing the allpass then departs from its AC response by 6 % and the summer by 4 %, 8 % rms from the pads to the slicer input, and the allpass gain at band 1 code 24 falls from 0.66 to 0.38 at 50 MHz with its shape unchanged.

- With the buffer at half gain the lane at tt made no error in 220 bits, with an eye of 118 mV against a model eye of 145 mV (23 %, lane bench design run build/lane5a). The symbol weights fitted on the transistor run now agree with the model's pulse (cursor 96 against 102 mV, h(-1) 0 against 1 mV) and the remaining residual is 7 mV rms, 26 mV at most. A causal FIR fit of each stage of the chain run puts it in the ladder: the buffer departs from a linear filter by 0.5 %, bp to x3 by 7.3 % and the summer by 3.3 %. The x3 common mode swings 48 mV peak to peak at signal frequencies, because every cell into x3 and the damping diode draw a common-mode current that grows with the square of their gate swing while the x3 common-mode loop is slow, and the damping diode's differential conductance follows that common mode. The product of the x3 common mode and x3 explains half of the residual power. A common-mode load on x3 that draws no current from the differential swing is the next step and was not tried.

- A common-mode load on x3 went in: two NMOS on x3p and x3n with their gates on the midpoint x3c, whose sense resistors went from 14 to 7 kohm so that x3c follows the common mode to about 1 GHz. The devices draw no current from the differential swing. On the chain at tt, with devices of the damping diode's width on the ladder before the pole placement below, the x3 common-mode ripple fell from 48 to 23 mV peak to peak, bp to x3 from 7.3 to 4.4 % (14.5 to 6.3 mV at most) and the summer from 3.3 to 1.0 %, because the allpass output common mode moves less. The lane at tt on that ladder made no error with an eye of 139 mV against a model eye of 161 mV (16 %), and at fast no error with 147 against 221 mV (50 %, residual 8.9 mV rms and 28 mV at most, build/lane_x3 of that branch).
- On the ladder of that run the devices are 20 um (about 0.7 of the diode), the diode 28.5 um and the x3 PMOS sources 350 um. Devices of the diode's full width left a tuning ratio of 2.01 and 0.94 dB of flatness at ff, 1.14 V, 105 C. The band sweeps with 20 um devices gave ratio 2.19, step 4.02 % and 0.46 dB at tt, and 2.02, 3.68 % and 0.91 dB at ff, 1.14 V, 105 C (/tmp runs of allpass_bands_ac.sp through filpass.allpass, 80.8 ohm and 171.4 fF), at 1.0 mW more than without the load.

## Error bits on the transistors

- The lane bench compares each error bit of the words with the slicer input that it judged, less dLev from the DAC steps of the same run. At slow every one of 44 judged error bits matched. At tt and fast the error bits never rose, although the slicer input reached 268 mV against a dLev of about 205 mV (4 mismatches of 42 at tt, 16 of 49 at fast). The first lane's run at tt, with the static demux, shows the same, so it is the error slicer and not the leaner demux. The StrongARM bench already shows a reference-pair gain of about 1.14 at a 0.6 V common mode (113.6 mV of threshold for 100 mV of reference), and the summer output sits at 0.73 V at tt and 0.81 V at fast. This is left for the corner repairs, where the error slicer's threshold will be measured at the summer's common mode and taken into the model.
- The RTL checker first counted 8 to 14 errors on error-free runs, because it was fed the words after the last sent bit, where the driver holds its level. It now gets only the whole words of sent bits, and agrees with the bench's own count.
- With the summer whose tap DACs dump to vdd, the error slicer's threshold at DAC code 48 lies 119 mV under the level at tt, 127 mV at slow and 101 mV at fast, and its step is 4.8, 4.0 and 5.8 mV against about 6.4 mV before (blocks design runs, build/pre_blocks). Training follows the measured line and settles dLev at codes 31, 23 and 34. In the lane the error bits disagree with the slicer input less that level in 9 of 42, 6 of 36 and 8 of 47 judged bits at tt, slow and fast (build/pre_lane). Why the tap DAC change moved the threshold so far was not traced, and the row stays in signoff/pending.

## Training at every corner

- The first lane runs on trained codes stopped at tt and slow on `singular matrix` warnings. The lane's operating point tried gmin stepping first, which hit singular matrices on internal nodes of the TSPC flip-flops and failed before source stepping converged. The run itself had completed, but the bench fails any deck that prints such a line. The lane deck now sets `gminsteps=0`, and its operating point goes straight to source stepping (15 s at tt instead of about 50 s).
- Those runs also gave the transistors the logic's termination and offset codes (t = 30 at slow, 7 at fast). Those codes came from the model's ideal replica and mismatch-free offsets, not from any transistor calibration, so the lane now keeps 16, 32 and 32 and prints the logic's codes beside them (`code_logic_t`, `code_logic_ofse`, `code_logic_ofso`).
- Once the nominal model took the allpass limit, the logic bench failed 16 checks, and then 2 after its reference took the limit too. The reference gave each tap the least-squares fit of the compressed slicer inputs, while sign-sign loops settle where the conditional medians of the residual agree, and through the limits those differ by 6 to 8 mV on tap 2. The reference now moves dLev and the taps to that sign-sign rest point, and the bench passes without a wider tolerance.

## Offset bench

`benches/offset.py` runs the logic's two offset passes on one mismatch sample at one corner, so bench `offset` gives one run a sample. The front end (pads, termination at code 16, allpass at band 4 code 16, both summers with taps at zero, bias) is built from the blocks' ports as the lane connects them and sits behind the quiet driver and the channel. Both summers take the same offset code. The front end is solved in one DC sweep, whose index sets the code, the two switch inputs and a test current into the even summer outputs:

| Sweep points | Use |
|---|---|
| Normal configuration at codes 32, 33, 35, 39, 47, 63 and 31 | Level at code 32 and the weight of each code bit, one bit toggled a step |
| Code 32 with 20 µA into the even outputs, in the normal and in the summer's nulling configuration | Summer output resistance in each |
| Code 21 | Check of the bit-weight model (`dac_model_error_mv`) |
| Code 21 with the allpass input switch open, code 32 with short high | Levels of the two nulling configurations |

The sweep solves the points in the order code 21, allpass input switch open, the bit path downwards from code 31, then code 32 with short high, and every code bit passes through nine levels between its ends (see the last subsection of this section).

The slicer stage (the four StrongARMs, the clock buffer on the bench clock, the level DAC at code 0, bias and the tap-3 flip-flops) runs in one clocked transient, which is paused once a clock cycle to set the next summer output levels. Each summer output is a bench source behind the summer's output resistance from the sweep (503 Ω at tt). Every latch starts resolved (`.ic`, held for the operating point only). Both data-slicer thresholds are bisected at once at the summer's output common mode, over ±64 mV in 8 cycles, so each is known to ±0.25 mV. The logic's two passes then run against the swept levels and the two thresholds, with a noise-free slicer that decides one while the level is above its threshold.

| Figure | Meaning |
|---|---|
| `offset_mv` | Worst magnitude of `trimmed_even_mv` and `trimmed_odd_mv` |
| `trimmed_*_mv` | Summer output difference at the final code in the normal configuration, less the data slicer's threshold |
| `summer_pass_*_mv`, `allpass_pass_*_mv` | The same after each pass, in its own configuration |
| `code_first_*`, `code_*` | Offset codes after the first and the second pass |
| `slicer_threshold_*_mv` | Data-slicer threshold at the summer's common mode |
| `ap_out_offset_mv` | Allpass output difference at the operating point |
| `untrimmed_*_mv` | Slicer-input offset at code 32, in each configuration |
| `dac_lsb_*_mv`, `dac_model_error_mv` | Mean step of the offset DAC, and the model's error at code 21 |
| `summer_rout_ohm`, `summer_rout_nulling_ohm` | Summer output resistance in the normal and the nulling configuration, whose ratio scales the DAC steps in the latter |
| `cpu_s`, `cpu_front_s`, `cpu_slicers_s` | CPU time of the sample and of its two parts |

- The allpass input buffer now reaches the ladder and the output devices through capacitors, so its gain at DC is zero. The first run on the new allpass failed all three samples on the old gain check ("allpass gain of 2.96e-06"). The bench no longer reads a gain from the operating point, and the allpass-switch configuration gives the normal level to within a few µV, because the allpass output sees its input only through those capacitors.
- The summer's input short (about 2 kΩ) sits across the two 300 Ω allpass loads, so it leaves about three quarters of the allpass output difference at the summer input. In sample 1 at tt the allpass output offset of -1.46 mV gives -5.23 mV at the slicer input in the normal configuration and -4.64 mV with the short closed.
- Offset-DAC steps are nearly ideal. The bit weights give the level at code 21 to within 6 µV, and the mean step is 1.43 to 1.48 mV at tt, 1.30 to 1.45 mV at slow and 1.60 to 1.86 mV at fast.
- We dropped the closed-loop search in the slicer transient. It took 12 cycles and then 6 to 10 cycles of bisection, at 0.8 to 1.4 s of CPU each. A noise-free slicer is fully described by its threshold, which takes 8 cycles.

Cost of the front end:

- Every full operating point of the front end hits a singular matrix on the first Newton step (at an internal node of the allpass's 1 MΩ rppd) and falls back to source stepping, about 2 to 3 s. A `.nodeset` of every node from a first solution solves it in 0.5 to 0.9 s. That needs the deck to be read again (3.3 s), so the bench doesn't do it. Nodesets on the allpass and vtt nodes alone did not avoid the stepping. The sweep therefore has a single operating point.
- Jumps of the switch inputs converge in 10 to 20 iterations. Ramps through the inverters' thresholds took 100 to 150 iterations a point. Toggling bit 4 or 5 takes about 100 iterations, or source stepping, because the node of a large DAC branch that is switched off must fall to ground. A 0.1 nS shunt on every node (`rshunt=1e10`) cut the bit path from about 950 to 460 iterations and moved the levels by less than 3 µV.
- The slicer deck's operating point takes gmin stepping (1.3 s). A nodeset of all 209 nodes solves it in 0.05 s, but it must include the latches' internal nodes. The transient uses the lane deck's relaxed tolerances with a 50 ps step cap, which is 0.65 s a cycle at tt instead of 1.6 s.
- The allpass gain needs an AC analysis with its own operating point (about 3 s). Only the run with the far end transmitting makes it (0.746 at tt, 0.535 at slow, see below).

Runs `signoff sim signoff/filpass.toml offset --corner tt --out build/offset_tt` and the same at slow (build/offset_slow), 30 samples each, schematic, quiet far end:

| Figure, 30 samples | tt worst | tt mean | tt sigma | slow worst | slow mean | slow sigma |
|---|---|---|---|---|---|---|
| `offset_mv` (12 or less) | 3.19 | 1.10 | 0.62 | 7.56 | 1.43 | 1.68 |
| `ap_out_offset_mv` | 17.40 | 4.75 | 6.75 | 16.43 | 3.39 | 5.95 |
| `ap_offset_mv`, referred to the allpass input with the gain of sample 1 | 23.3 | 6.4 | 9.0 | 30.7 | 6.3 | 11.1 |
| `slicer_threshold_even_mv` | 25.75 | -2.08 | 12.90 | -26.75 | -2.35 | 13.78 |
| `slicer_threshold_odd_mv` | 57.75 | 1.53 | 19.58 | -48.25 | -0.61 | 17.85 |
| `untrimmed_even_mv`, normal configuration | 34.86 | 7.07 | 13.58 | 21.48 | 4.18 | 10.54 |
| `untrimmed_odd_mv`, normal configuration | 34.32 | 9.28 | 11.98 | 29.10 | 6.20 | 9.24 |
| `cpu_s` | 31.8 | 24.2 | 3.6 | 23.2 | 16.6 | 2.6 |

The slow column holds 29 samples from the run and sample 15 run again on its own header after a fix (below), which gave 1.21 mV.

- Every sample of both runs meets the row, and the trimmed offsets within the DAC range stay within 1.6 mV. Four runs (tt samples 11 and 28, slow samples 10 and 28) end the odd phase at code 0 with 0.8 to 7.6 mV left. The trim spans about ±46 mV at tt and ±42 mV at slow, while the summer and allpass (about 12 mV rms) and the data slicer (13 to 20 mV rms) together put about 20 mV rms at the slicer input. Three sigma of that is beyond the range, so 30 samples pass with little margin until the StrongARM's threshold spread comes down.
- The allpass output offset now comes from its output stage alone, 6.8 mV rms at tt against about 47 mV rms before. Its mean of +4.8 mV over 30 samples is about four standard errors from zero, so part of it is likely systematic. No run without mismatch was made to check.
- Slow sample 15 first failed with "threshold outside twice the bisection span". Its odd threshold is 64.25 mV, just past the first span, and on the second search the even phase, already within 0.5 mV, saw only ones and was taken for out of range too. Only the phase that moves out is now searched again.
- fast was run on two samples only (above). A 30-sample run there costs about 12 minutes on one core.

Runs `make offset-driven` (build/offset_driven, samples 1 and 2 of each corner, schematic):

| Corner | `offset_mv` | `slicer_threshold_even_mv` | `slicer_threshold_odd_mv` | `cpu_front_s` | `cpu_slicers_s` | `cpu_s` |
|---|---|---|---|---|---|---|
| tt | 0.85, 1.00 | 5.75, 15.25 | -4.25, -4.75 | 10.8, 18.1 | 10.7, 8.6 | 21.5, 26.7 |
| slow | 1.24, 1.33 | 5.25, 16.25 | -1.75, -3.75 | 8.2, 8.5 | 7.8, 7.7 | 16.0, 16.2 |
| fast | 1.59, 2.07 | -0.25, 14.25 | -6.25, -7.25 | 13.3, 15.0 | 9.5, 9.4 | 22.8, 24.3 |

Each cell gives sample 1, then sample 2.

- A sample costs 16 to 27 CPU s here, more than the 20 s that were set for it. The spread at one corner comes mostly from load on the shared machine. The front end is the larger part: 3.3 s reading the deck, 2 to 3 s of source stepping and 4 to 8 s for the ten points.

### Far end transmitting

`benches/offset.py --driven` runs the quiet sample, and then a 41 ns transient of the same front end at code 32 with the bench driver sending PRBS7 (seed 0110101) through the channel. The summers are shorted for the first half and the allpass input switch is open for the second, as in the two passes. Each pass is read 6 ns after its switch moves, and the slicer-input samples every second UI are taken at 8 instants across the UI. The logic's passes are then run again with those samples added to the swept levels, so a step decides by the majority of its window, and the worst result over the 8 instants is kept.

| Figure | Meaning |
|---|---|
| `driven_leak_*_pass_mv` | Peak far-end data amplitude at a data-slicer input during the pass, about its own mean |
| `driven_shift_*_pass_mv` | Mean of the pass's window less the quiet level |
| `offset_driven_mv` | Worst trimmed offset with the driven samples, over both phases and the 8 instants |
| `offset_driven_delta_mv` | Largest change of a trimmed offset against the quiet run |

| Corner | Summer pass leak (mV) | Allpass pass leak (mV) | Allpass pass shift (mV) | `offset_mv` quiet | `offset_driven_mv` | `offset_driven_delta_mv` | `ap_gain` | `ap_offset_mv` | `cpu_driven_s` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 223.0 | 0.06 | 3.64 | 0.85 | 10.98 | -11.83 | 0.746 | -1.95 | 61.4 |
| slow | 167.1 | 0.08 | 3.32 | 1.24 | 10.18 | -10.72 | 0.535 | -2.75 | 55.3 |
| fast | 261.4 | 0.19 | 3.81 | 1.59 | 5.18 | -6.17 | 0.961 | -1.50 | 56.3 |

These are schematic figures of mismatch sample 1, with the allpass gain at 200 MHz.

- The summer short leaves most of the data at the slicer (223 mV peak at tt), so the first pass follows the majority of the data bits in its window rather than the offset. The change of 6 to 12 mV matches 4 to 8 codes, which is what is left when the first pass ends more than 31 codes (the reach of the second pass) from the right code. The run doesn't print the driven codes, so this reading is not confirmed. The trimmed offset stays within the 12 mV row, but only just at tt and slow. With a long, balanced window the first pass would wander near the middle instead, and it would still not measure the summer.
- With the allpass input switch open, the data at the slicer is below 0.1 mV. The mean of that pass sits 3.3 to 3.6 mV from the quiet level. We take this for the tail of the disturbance from the first pass in the allpass's 2 µs coupling networks, which the 41 ns run doesn't wait out. The logic's windows are longer, so this figure is an upper bound.
- The driven part costs 55 to 61 CPU s a corner, and a whole driven run 75 to 82 s. That is above the 60 s at which it would be its own bench entry, so it stays a make target. It uses mismatch sample 1 of each corner. Signoff takes two samples at least, so the target also runs sample 2 in the quiet bench.
- The switch sources of this run were B-source pwl() tables. A later design run showed that ngspice extrapolates them past their last point, so short fell to about -230 V and short_ap rose to about +230 V by the end of the 41 ns run. The allpass-pass shift, `offset_driven_mv` and `offset_driven_delta_mv` above are therefore not valid. The sources are now PWL voltage sources, which hold their last level, and the valid figures are in the last subsection of this section.

### Slicer start, sweep order and cost

**Time step at slow sample 7.** In the CI run of a309618, sample 7 at slow stopped in its slicer transient on "timestep too small" at clk800n, so the offset row was not judged. A design run on the circuits of a309618 stops the same way, at 0.555 ns with a step of 6e-23 s. The bench clock starts with ck_o high, so at the operating point the odd data and error slicers evaluate equal inputs (the first bisection probe is zero), and the SR latches of the even slicers hold with nothing to set them. The operating point left these latches on their metastable points (d_o and d_ob both at vdd, e_e and e_eb at 0.49 V). About 0.45 ns after the first clock edge they regenerated together with a tap-3 flip-flop, and the step control collapsed. Whether a sample fails depends on small details. With the summer of this round the slicers sit at a different common mode (0.677 V instead of 0.688 V on the even side of that sample), and the same sample ran.

- The slicer deck now starts every latch resolved with `.ic` on the odd slicers' sn and sp, on the four slicer outputs and on the holding stage of each tap-3 flip-flop. `.ic` holds the nodes for the operating point only, and the first decision of each slicer comes after its own clock edge, so the bisection is unchanged.
- Sample 7 at slow then runs on the circuits of a309618 too (1.06 mV), and every sample of the runs below ran. A sample that can't run still fails the bench, because every ngspice error and time-step failure is raised.

**Slicer input timing.** The bench changes the summer output sources once a clock cycle and reads both data slicers at the same pause. The change came 0.1 ns after the clk800p crossing, which left room when the clock buffer was slower. With the repaired clock buffer ck_e crosses mid-supply 0.09 ns after clk800p at fast, 0.13 ns at tt and 0.19 ns at slow (design runs on sample 1). At fast the even slicers therefore sampled the old probe, and at tt they sampled the source while it was still settling. In a design run at tt sample 1 with probes of ±30 mV alternating every cycle, the even slicer decided one every cycle. The even thresholds clustered on bisection steps (at fast 10 samples at -32.25 mV and 13 at +32.25 mV), and the offsets trimmed against them were not measurements.

- A fixed change 1.2 ns after clk800p cured the even phase, but at slow 31 of the 480 reads of 30 samples came before the decision had resolved (`unresolved_decisions`), because the odd slicer resolves about 1.13 ns after clk800p there and later near its threshold.
- The bench now reads the clock buffer's delay (`clock_delay_ps`, the ck_e mid-supply crossing after clk800p) in the first cycle and changes the inputs 0.12 ns, about eight time constants of the bench source, before ck_e next crosses. The change comes 1.22 ns after clk800p at fast, 1.26 ns at tt and 1.32 ns at slow. With probes of ±60 mV per side alternating every cycle, both phases followed every probe at tt, slow and fast with a fixed 1.2 ns.
- The 30-sample figures of earlier rounds in this section were read with the old timing, so their even thresholds are not measurements.

**Front-end sweep.** Each point of the DC sweep starts from the solution of the point before and gets 50 Newton iterations (itl2). Past that, ngspice solves the point again from zero with source stepping, 200 to 600 iterations or 2 to 5 s. At tt sample 1 this happened at three points of the old sweep, which took 1551 iterations and 14.7 s of the 18.6 s front end. Single steps measured at that sample:

| Step from the point before | Iterations |
|---|---|
| Bit 0, 1, 2 or 3 off, bit 1 or 2 on, short high, short_ap either way | 2 to 19 |
| Bit 3 on, bit 4 on or off, bit 5 on or off | 116 to 205 |
| Bit 0 on, short low | about 300 to 370, with source stepping |

- The offset DAC's code inverters switch within about 50 mV of their input. At slow sample 5, bits 1 and 3 and then bit 5 also failed to turn on in steps of a quarter vdd, and bit 5 turned on in 24 steps of 0.05 V at about 3 iterations each.
- The sweep now starts at code 21, opens the allpass input switch, walks the bit path downwards from code 31 and ends with short high, so short never falls. Every code bit passes through nine levels between 0.25 and 0.75 vdd, 0.03 vdd apart around the middle.
- `noopiter` skips the plain Newton attempt before the stepping that both operating points need. The front end's operating point at tt sample 1 went from 207 to 106 iterations, and the slicers' from 286 to 185.
- Some samples still fall back once or twice, at different steps (10 of the 90 runs below), mostly while bit 0 or bit 1 turns off. Ramping only the bits that turn on and letting bits turn off in one step gave more of them (10 of 30 at tt, 5 of 30 at slow). Two sweeps that only turn bits off, each from its own operating point, cost 16 to 28 s on six of the worst samples.

**Nulling configuration.** With short high the input pair carries no current, so its output conductance leaves the summer output. The output resistance rises from 503 to 532 Ω at tt sample 1, and every DAC step grows with it. The bench used to read the nulling level at code 21 and carry it to code 32 with the normal bit weights, which put it 1.1 mV off at that sample. It now reads the nulling level at code 32 and the output resistance in both configurations with the same 20 µA, and it scales the bit weights in the nulling configuration by their ratio (1.058). At tt sample 1 the nulling level moves by 54.56 mV from code 32 to code 0 in a design run, against 54.57 mV from the scaled weights and 51.56 mV from the normal ones. The first pass thereby sees the nulling configuration's own steps. Both passes keep the logic's search order and majority rule.

Runs `signoff sim signoff/filpass.toml offset --corner CORNER -j 2 --out build/off_CORNER`, 30 samples each, schematic, quiet far end:

| Figure, 30 samples | tt | slow | fast |
|---|---|---|---|
| `offset_mv` (12 or less), worst (sample) | 2.62 (3) | 1.63 (3) | 2.05 (20) |
| `offset_mv`, mean | 1.21 | 0.99 | 1.35 |
| Samples ending at code 0 or 63 | none | 25 | none |
| `slicer_threshold_even_mv`, sigma | 15.6 | 15.5 | 12.7 |
| `slicer_threshold_odd_mv`, sigma | 13.2 | 15.1 | 12.6 |
| `untrimmed_even_mv`, `untrimmed_odd_mv`, sigma | 9.4, 10.6 | 7.6, 8.6 | 11.3, 12.5 |
| `ap_out_offset_mv`, sigma | 6.2 | 5.4 | 7.0 |
| `summer_rout_ohm`, `summer_rout_nulling_ohm`, mean | 503, 532 | 555, 580 | 454, 480 |
| `clock_delay_ps` | 129 to 133 | 186 to 193 | 89 to 95 |
| `cpu_s`, mean and range | 16.4, 13.3 to 24.3 | 14.3, 10.3 to 21.1 | 16.6, 11.5 to 31.4 |
| `cpu_front_s`, `cpu_slicers_s`, mean | 9.6, 6.8 | 8.3, 6.0 | 10.0, 6.6 |
| Samples over 20 CPU s | 5 | 1 | 2 |
| Samples whose sweep falls back to source stepping | 1, 21, 24, 26, 30 | 1 | 1, 17, 26, 29 |

- The row is met at every corner over all 90 samples, and every sample ran. At slow sample 25 the even threshold (-39.75 mV) lies beyond the DAC's reach and the code ends at 0 with 1.11 mV left.
- A sample whose sweep doesn't fall back costs at most 18.5 CPU s, and the ten that fall back cost 17.5 to 31.4 s. The cost row stays open.
- The even thresholds still cluster on bisection steps (at tt 7 samples at +15.75 mV, at fast 5 at -7.75 mV). At tt sample 1 the even slicer decided one at -16.2 mV after a zero at -17 mV, while the bisection had read a zero at -16 mV after a zero at -32 mV, so its decision seems to depend on the previous probe or decision. Such a slicer can stop the bisection on a probe rather than at its threshold. We did not measure how far.
- At slow 14 of the 480 reads came before the decision had reached half the supply. The change 0.12 ns before ck_e leaves the odd slicer about 0.5 ns after its own clock edge, and close to its threshold it takes about that long at slow.
- The machine carried other jobs during these runs (load average 6 to 9 on 8 cores), and that inflates CPU time. The slicer part of a sample took 4.1 to 4.8 s in a quieter spell and 5.8 to 7.8 s under load.

**Far end transmitting.** The switch sources of the driven run are PWL voltage sources now, which hold their last level. The first pass has short high from the start of the run, so the tail current flows in the nulling pair, and the second pass has short low and the allpass input switch open. The allpass gain is read at code 32. Runs `make offset-driven` (build/offset_driven, sample 1 of each corner, schematic):

| Corner | Summer pass leak (mV) | Summer pass shift (mV) | Allpass pass leak (mV) | Allpass pass shift (mV) | `offset_mv` quiet | `offset_driven_mv` | `offset_driven_delta_mv` | `ap_gain` | `cpu_driven_s` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.33 | -0.03 | 0.99 | -0.79 | 1.87 | 1.87 | 0 | 0.456 | 50.7 |
| slow | 1.64 | -0.02 | 0.41 | -0.78 | 1.27 | 0.79 | 2.06 | 0.318 | 47.5 |
| fast | 2.79 | -0.03 | 1.97 | -0.58 | 1.87 | 2.48 | 3.95 | 0.594 | 47.1 |

- With the sources held, the first pass sees 1.6 to 2.8 mV peak of far-end data and almost no shift. The design runs with a hold wrapper in the summer section (2.8 to 4.4 mV, 0.6 to 1.0 mV) still read the nulling level at code 21 with the normal bit weights, which accounts for their shift. The allpass pass shifts by -0.6 to -0.8 mV, where the runaway short_ap source had given -4.0 to -6.6 mV.
- The trimmed offset with the far end transmitting stays within 2.5 mV at every corner. It moves by up to 4 mV against the quiet run, which is the worst over the 8 sampling instants, so the row keeps a wide margin.
- `ap_offset_mv` (19 to 24 mV) is the allpass output offset of sample 1 referred to its input with the gain at 200 MHz, which is now 0.32 to 0.59 against 0.54 to 0.96 in the earlier runs.

## Termination calibration

Each side of the termination is a fixed rppd leg of 56.6 Ω at tt (4 segments of w = 2 µm, l = 1.48 µm) and five binary trim legs to vtt. A trim unit is a 3.95 kΩ rppd segment (w = 0.5 µm, l = 7.5 µm) in series with a 2 µm NMOS switch, drawn as five fingers of 0.4 µm. The allpass sets vtt, the pads' common mode, at 0.37 V at tt, 0.26 V at slow, 0.47 V at fast, 0.34 V at slow_cold and 0.31 V at fast_hot_low, so a switch gate at vdd has 0.65 to 0.96 V of drive. A PMOS with its gate at ground and its source at vtt conducts 1 % of the NMOS at tt, 12 % at fast and nothing at ss, so the trim switches are NMOS only. Each gate is driven by two weak long-channel inverters of its own, so at the signal frequency the gates follow the pad. A step is about 1.1 % of a side, and the switch carries 18 to 25 % of its leg.

The logic's search runs on a transistor replica (circuits/term_replica.spice):

- The replica is one side at ten times the resistance, built from the same segments and fingers (ten unit segments in series and a tenth of the switch per leg, leg 0 with a half finger). It returns to vtt itself, so its switches see exactly the termination's gate drive and body bias. An NMOS sink takes its current back out of vtt, which then carries only the difference of the two mirrors. The sink is 60 µm wide to stay saturated at vtt = 0.26 V.
- Two PMOS sources, fifteen times a 20 µA reference, drive the replica and the rext pad, so the drops are about 130 mV at tt. A 1.25 kΩ rppd in the rext branch sets that source's drain near the replica source's drain at the new vtt.
- The replica's drop sits at vtt and the rext drop at ground. On every strobe, two 2 pF capacitors sample the replica and vtt, their common bottom plate moves from vtt to ground, and two more capacitors sample the rext pad and ground. A preamplifier with two source-degenerated PMOS pairs compares the two differences, two symmetric gain stages follow, and a StrongARM and NAND latch hold the decision on cal_out. The latch fires about 4 ns after the rising edge of cal_clk at tt.
- Offset storage: while cal_clk is low the preamplifier gates are grounded, so the third stage's outputs carry only the offset of the preamplifier and both gain stages. Two 0.1 pF capacitors between the third stage and the StrongARM store it against the latch inputs, which are held at a bias of about 0.3 V (10 µA into 30 kΩ) until the tops leave the replica. The offset of the chain then drops out of the comparison, and the latch's own offset is divided by the gain from the sampled difference to the latch inputs when the latch fires, 5.0 at tt and 4.2 at slow (schematic, build/wave/v7_tt and v7_slow). The third stage's 45 kΩ loads give it more gain than the second stage, because its output common mode is free behind the capacitors.
- cal_out is 1 while the replica is above rext/10, as term_cal expects. The logic's interface is unchanged.

filpass/termination.py first runs benches/decks/term_vtt.sp, the operating point of the allpass at band 4 and code 16 with the pads, the termination and the replica on vtt, and then holds vtt at that level in the other decks. benches/decks/term_cal.sp runs term_cal's search in the deck's control script: trial code 16, three strobes a step with the logic's 10 ns high and 20 ns low, majority of three, and the final check with its flags. Each step starts from the operating point at its code, which stands for the logic's settling time, so the final check reuses the strobes of its code, which was tried before unless it is code 0. filpass/termination.py replays the printed codes and strobes against its own transcription of term_cal and fails the run on any difference. benches/decks/term_trim.sp then measures each side at the calibrated code (±10 mV about vtt) and both ends of the trim range with vtt swept 50 mV either side of the allpass's level. The blocks bench runs the nominal search and prints `term_ohm` once for each side. At tt (`signoff sim ... blocks --corner tt`, build/t2_tt) it found code 9 and 51.33 Ω on both sides, as the search deck alone. With offset storage and the larger sources (build/blocks9_tt) it finds code 10 and 50.81 Ω and 16.77 pJ/bit against 16.57 pJ/bit with offset storage alone (build/blocks6_tt). The whole blocks bench took about 600 CPU s there.

| Corner | vtt (V) | Code | term_ohm per side (Ω) | Code 0, lowest (Ω) | Code 31, highest (Ω) | Flag at 250 Ω | Flag at 650 Ω | Replica power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.368 | 10 | 50.81 | 56.56 | 42.52 | top | bottom | 1.09 |
| slow | 0.261 | 18 | 51.11 | 61.52 | 46.10 | top | bottom | 0.80 |
| fast | 0.465 | 3 | 50.22 | 51.93 | 39.12 | top | bottom | 1.44 |
| slow_cold | 0.339 | 21 | 50.61 | 61.40 | 48.24 | top | bottom | 0.81 |
| fast_hot_low | 0.311 | 2 | 50.63 | 51.81 | 38.45 | top | bottom | 1.13 |

These are schematic figures without mismatch from `python -m filpass.termination --out-of-range` at each corner header, on the comparator with offset storage and the sources at fifteen times the reference (runs build/c9). Before offset storage (runs build/c5) the codes were 9, 17, 3, 20 and 2 with 51.33, 51.56, 50.23, 50.94 and 50.63 Ω, and the replica took 0.72, 0.55, 0.97, 0.54 and 0.73 mW. The larger drops move tt, slow and slow_cold up by one code, and the replica now takes about 0.37 mW more at tt, from the larger sources and their sink. The range ends are the worst over vtt ±50 mV, and slow_cold at the top of that span sets the switch width. The vtt, search and trim decks together cost 37.2 CPU s at tt (build/nom9_tt), against 39.8 s before offset storage (build/nom0_tt).

Input capacitance per side at the calibrated code, from pad_cin.sp with the real allpass input (band 4, code 16) in place of the earlier 30 fF stand-in (schematic, build/cin):

| Corner | Code | c_in_ff per side (fF) | Pad and ESD (fF) | Termination alone (fF) |
|---|---|---|---|---|
| tt | 9 | 190.4 | 117.2 | 46.0 |
| slow | 17 | 190.3 | 126.9 | 35.9 |
| fast | 3 | 187.9 | 107.7 | 53.0 |
| slow_cold | 20 | 181.3 | 121.6 | 32.6 |
| fast_hot_low | 2 | 196.3 | 113.5 | 55.2 |

The termination carried 132 fF at its tt code before this change. The pad and ESD now read 108 to 127 fF, against about 102 fF in the plan's table, because the ESD diode to ground has less reverse bias at the lower vtt.

The errors left after calibration:

- Quantisation: the search ends on the last code whose replica is still above rext/10, so the side lands up to one step (about 1.1 %) above the comparator's threshold.
- Systematic: without mismatch every corner lands 0.4 to 2.2 % high, between 50.2 and 51.1 Ω.
- Mismatch, simulated: twelve samples at tt (seeds 11 to 22, `python -m filpass.termination --seeds 11-22`, run build/mm_v9_tt_11-22) ended at codes 9 to 12, with 49.75 to 51.69 Ω on the p side and 49.93 to 51.70 Ω on the n side. That is 0.65 Ω σ on the p side and 0.55 Ω σ on the n side (1.3 % and 1.1 %) about means of 50.74 and 50.77 Ω, with every sample inside 46.5 to 53.5 Ω and none flagged. Twelve more (seeds 23 to 34, build/mm_v9_tt_23-34) gave 0.57 and 0.61 Ω σ, 49.49 to 51.40 Ω, none outside or flagged, so the 24 samples together spread 0.62 Ω σ on the p side and 0.59 Ω σ on the n side (1.2 %) between 49.49 and 51.70 Ω, with vtt between 0.347 and 0.385 V. At slow the same twelve seeds as at tt gave 0.88 and 0.79 Ω σ, 49.70 to 52.97 Ω (build/diag/v9_mm_slow). At fast they gave 0.86 and 0.78 Ω σ, 48.63 to 51.38 Ω, at codes 1 to 6 (build/mm_v9_fast), against 0.70 and 0.65 Ω before the larger sources. At slow_cold they gave 0.39 and 0.41 Ω σ, 49.95 to 51.35 Ω (build/mm_v9_slow_cold). At fast_hot_low two of the twelve (seeds 13 and 15) ended with the bottom flag at code 0 and returned to code 16, and the other ten lie between 48.41 and 51.55 Ω at codes 1 to 6 (build/mm_v9_fast_hot_low). A sample header is the corner header with the kit's mismatch sections (mos, res, cap and hbt) and the seed, in the form that signoff writes for a row with samples. The decks follow each sample's own vtt.

Failures on the way, with cause and fix:

- vtt moved from 0.40-0.65 V to 0.24-0.49 V with the allpass's PMOS input buffer. The transmission gates of 4.5 µm NMOS and 5.5 µm PMOS a unit, sized for ss at -40 °C and vtt = 0.55 V, now had an NMOS with far more drive and a PMOS nearly off, and put 279 to 291 fF on each pad. The switches are now 2 µm of NMOS a unit and the unit segment went from 1.66 to 3.95 kΩ, which keeps the step near 1 % and lands tt on code 9.
- Cost: the search with the final check run again took 42 CPU s at tt. The final check now reuses the strobes of its code (34 s). termination_tb.sp with an allpass of its own for vtt took 46 s on its 31-point sweep, because the allpass is solved at every point, and 69 s on four points with three operating points. It now holds vtt at the level that pad_cin.sp reads from the real allpass (15 s at tt), passed on by the front-end measurement.
- Range at slow_cold (earlier design): code 31 reached only 57.3 Ω with 1 µm switches, so the fixed leg went from 64 to 56.6 Ω. That fixed leg is kept.
- Replica fingers (earlier design): switches of narrower fingers than the termination's were weaker at slow_cold, so every replica leg but leg 0 uses whole termination fingers.
- The comparator's gate capacitance changed strongly while the sampled pair moved down by vtt. The preamplifier gates are grounded during the move and connected afterwards.
- A StrongARM straight on the sampling capacitors kicked them by 30 to 100 mV when it fired. A preamplifier on a steady tail now isolates them.
- The preamplifier in weak inversion sums two pairs whose common modes differ by 11 mV. Degenerating each device by 20 kΩ brought the resulting error under 1 %.
- The latch kick on the preamplifier outputs split by about 5 mV. A symmetric gain stage in weak inversion on 30 kΩ loads (gain 3.5 at tt) now takes the kick.
- At slow_cold the top switches slewed the full vtt after each strobe. The bottom plate now returns to vtt before the tops reconnect.
- Time step: the latch decisions moved with the step cap. The deck runs at 0.05 ns.
- Lane operating point: at termination code 6 the lane deck's first direct Newton solve hit a singular matrix on a demux node. The deck sets `noopiter`.

Comparator offset under mismatch, cause and fix. The comparator without offset storage spread the calibrated termination by 3.2 Ω σ a side on six samples at tt (seeds 11 to 16, mos and res mismatch, runs no longer kept), two of them outside the row. With mos, res, cap and hbt mismatch the same seeds gave 4.47 Ω σ, three outside and one sample flagged at code 0 (build/mm0). The preamplifier's gain is only about 0.5, because its 20 kΩ degeneration keeps the sum of the two pairs linear, so the offsets of its 15 kΩ loads, of the second stage and of the latch all reach the input nearly whole. The rext drop is 87 mV at tt, so 1 % is 0.87 mV. Every step below was judged on the same six seeds at tt, with mismatch switched off on chosen devices of the replica (mm_ok=0) to find the source:

| Step | σ per side (Ω) | Run |
|---|---|---|
| No storage, all mismatch | 4.47 | build/mm0 |
| No storage, comparator mismatch off | 0.25 to 0.33 | build/diag/nocomp |
| Storage after the second stage | 3.33 to 3.46 | build/az1_mm |
| Same, mismatch only in the preamplifier, gain stage and storage | 0.17 to 0.26, every sample at code 10 | build/diag/az1_amp_only |
| Same, mismatch only in the StrongARM and NAND latch | 3.85 to 3.94 | build/diag/az1_latch_only |
| Storage after the second stage, latch cross pairs four times the area | 3.35 to 3.50 | build/diag/regen4 |
| Third stage of the same size ahead of the storage, cross pairs kept (gain 2.2 when the latch fires) | 1.91 to 2.07 | build/diag/third |
| Same, mismatch only in the StrongARM and NAND latch | 2.03 to 2.15 | build/diag/third_latch |
| Same, mismatch only in the latch input pair | 0.46 to 0.61 | build/diag/third_in |
| Same, mismatch only in the latch cross pairs | 1.10 to 1.32 | build/diag/third_regen |
| Gain stages on 4 µm by 0.25 µm inputs (gain 4.1 when the latch fires) | 1.00 to 1.13 | build/diag/v3 |

- The storage removes the offset of everything ahead of it. What is left is the latch's own offset, so the fix is gain ahead of the latch.
- The first third stage used the second stage's 8 µm by 0.5 µm inputs. The chain was then still far from settled when the latch fired, about 2 ns after the gates connect. Their offset is stored with the rest, so both gain stages now have 4 µm by 0.25 µm inputs, which raised the gain at the strobe from 2.2 to 4.1.
- The latch is still the largest part of the spread. With the first third stage its input pair alone gave about 0.5 Ω σ and its cross pairs about 1.2 Ω, so most of the rest comes from its other devices (the reset switches), which were not run alone. The chain was still rising when the latch fired, so a later strobe would raise the gain further. It was not needed, and it costs timing margin: the latch fires 3.8 ns after the rising edge of cal_clk at tt, 3.9 ns at slow_cold and 5.5 ns at slow, and the search deck reads cal_out 8.4 ns after that edge (schematic, build/wave/t_*).

That design (build/mm12_v3 and mm12b_v3, 24 samples at tt) spread 0.94 Ω σ on each side, between 48.99 and 52.80 Ω, and met the row in every sample. At the other corners, on seeds 11 to 22, fast spread 0.70 and 0.65 Ω (build/mm12_fast), but slow spread 1.45 and 1.33 Ω about a mean of 51.87 Ω, and seed 13 ended at 54.5 Ω, outside the row (build/mm12_slow). At slow the drops are about three quarters of those at tt and the chain's gain at the strobe is 3.2 against 4.1, so the latch's offset counts about 1.7 times as much. Three more steps, judged on seeds 11 to 22 at slow except the first:

| Step | σ per side at slow (Ω) | Worst sample (Ω) | Run |
|---|---|---|---|
| As above | 1.45 and 1.33 | 54.54 | build/mm12_slow |
| Fourth stage between the storage and the latch (tt only) | 0.95 and 0.97 at tt, against 0.86 and 0.77 | 52.57 at tt | build/diag/v5_mm_tt |
| Third-stage loads from 30 to 45 kΩ (gain at the strobe 5.0 at tt, 4.2 at slow) | 1.23 and 1.11 | 53.98 | build/diag/v7_mm_slow |
| Same, and the sources at fifteen times the reference (drops of about 130 mV at tt) | 0.88 and 0.79 | 52.97 | build/diag/v9_mm_slow |

- A fourth stage behind the storage adds its own offset, which is not stored, and it was slow to settle, so it gained nothing and was dropped. Faster gain stages (40 µA tails on 15 kΩ) lost more gain to the stronger inversion than they gained in speed (2.9 at the strobe at tt, build/wave/v6_tt) and were not run on samples.
- The larger drops also moved the systematic error: tt now lands at code 10 and 50.81 Ω without mismatch, and slow at code 18 and 51.11 Ω.

Open: fast_hot_low under mismatch. Two of twelve samples there find the termination still below rext/10 at code 0 and end on the bottom flag. Code 0 reaches only 51.8 Ω at that crossing (51.9 Ω at fast), against 50.6 Ω at the nominal code 2, so a comparator offset of a little over 2 % leaves the range. With offset storage alone, before the larger sources and the 45 kΩ third stage, four of the same twelve seeds ended on that flag (build/diag/v3_mm_fhl). The chain's gain at the strobe is also lowest there, 2.8 against 4.9 at tt with the final sources (build/wave/v9_fhl and v9_tt), because the weak-inversion stages lose gain when hot, so the latch's offset counts most. A trim range that reaches higher at the fast crossings (a larger fixed leg) or more gain at the strobe when hot are the next steps. Neither was tried here.

Not run: the lane bench, the out-of-range searches in CI, out-of-range searches under mismatch, and the termination under mismatch of the allpass's own vtt held by the allpass in the search deck. The input capacitance table above is at the codes before the larger sources (tt, slow and slow_cold now land one code higher). The blocks bench at tt reads 188.3 fF at code 10 (build/blocks9_tt).

## Summer across the range

The summers now hold their output common mode at 3/5 of vdd at every corner and crossing. The bias block forces 0.3 vdd across twenty segments of the summer load rppd with a small error amplifier, so the unit current goes as vdd/R and every drop across an rppd load (summers and dLev) is a fixed fraction of vdd. The tap, offset and dLev DACs take that unit current, and a common-mode loop in each summer sets the shared tail of the input pair so that the output common mode meets its target. The loads, taps and offset DAC follow R, so the tail settles at a fixed multiple of the unit current and the linearity holds with it. The input pair now has one tail below two degeneration halves, so the tail may run into triode at a low input common mode without changing the differential gain.

Figures from the schematic, summer decks with the real slicers as the load at an input common mode of 0.625 V (`python -m filpass.summer --start`, runs in build/final of the design worktree):

| Corner | Output CM | 5 % compression, all taps full | Gain (step) | τ | Tap 1 / 2 / 3 full scale | Offset LSB | dLev LSB | Summer power |
|---|---|---|---|---|---|---|---|---|
| tt | 0.722 V | 147 mV | 1.51 | 55.5 ps | 201 / 134 / 90 mV | 1.51 mV | 6.91 mV | 2.27 mW |
| slow | 0.689 V | 167 mV | 1.36 | 58.3 ps | 179 / 120 / 80 mV | 1.35 mV | 6.34 mV | 1.83 mW |
| fast | 0.756 V | 132 mV | 1.61 | 55.0 ps | 225 / 150 / 100 mV | 1.71 mV | 7.52 mV | 2.79 mW |
| slow_cold | 0.689 V | 130 mV | 1.71 | 52.3 ps | 192 / 125 / 82 mV | 1.32 mV | 6.28 mV | 1.87 mW |
| fast_hot_low | 0.685 V | 134 mV | 1.26 | 56.9 ps | 181 / 123 / 84 mV | 1.47 mV | 6.57 mV | 2.23 mW |

Before the change the same decks gave an output common mode of 0.51 V and 65 mV of compression at fast_hot_low (run with the beta multiplier, 31 fF slicer estimate, input at 0.6 V).

The input common-mode window comes from summer_window.sp (`python -m filpass.summer --window`, design run build/win on the same schematic), a DC sweep with every tap at full scale at input common modes from 0.45 to 0.85 V in 50 mV steps. We count a level as inside when the output common mode is within 10 mV of its target, the gain within 5 % of the corner's best and the 5 % compression input at 115 mV or more.

| Corner | Window |
|---|---|
| tt | 0.55 to 0.75 V |
| slow | 0.60 to 0.75 V |
| fast | 0.55 to 0.75 V |
| slow_cold | 0.60 to 0.80 V |
| fast_hot_low | 0.50 to 0.65 V |
| Every corner | 0.60 to 0.65 V |

At slow_cold the input pair needs about 0.56 V of gate-source voltage, so below 0.60 V the tail has no headroom and the loop loses the common mode. At fast_hot_low the gate-source voltage is about 0.15 V lower, so above 0.65 V the input device on the low output side leaves saturation when the taps and the input pull the same output down. The output range at 1.14 V sets both ends. An allpass output common mode that follows an NMOS gate-source replica would widen the usable range, because both edges move with the threshold.

Failures met on the way:

- The first V/R bias left the reference 15 to 28 mV above 0.3 vdd, because its NMOS mirror load (L = 1 µm) carried 10 % more current on the output side. A 4 µm mirror and narrower output devices, which bring the two drains within 80 mV, leave 0.2 to 6 mV.
- With the bias tracking R, the offset LSB still spread from 1.12 to 1.80 mV and the dLev LSB from 5.2 to 7.1 mV. A finger under 1 µm wide carries from 0.78 to 1.52 times its width share of the unit device over the corners (0.19 µm), while a 0.77 µm finger holds within 5 %. Each DAC now takes its gate from a local diode of eight of its own fingers, fed through a device at least 1.5 µm wide, and the spread fell to 1.35 to 1.71 mV. Longer devices were no cure, since a 5.3 µm long device carries 1.38 to 2.16 times its share.
- The first local bias folded the feed through a 1 µm PMOS, whose drop left the tap-1 feed in triode and cut tap 1 to 114 mV. The fold now scales with the DAC.
- Split tails in weak inversion need 3 to 4 kT/q of drain voltage (130 mV at 105 C), and their current moved with the input common mode, so the output common mode still ranged from 0.62 to 0.71 V at 1.14 V. The common-mode loop fixed that. Its first NMOS-input amplifier could not pull the tail gate below about 0.42 V, so at fast the output sat 45 mV low. The amplifier now compares half the output common mode with 0.3 vdd on a PMOS pair.
- Every deck that held a summer then printed a singular-matrix warning from direct Newton, before gmin stepping converged, and the bench counts that line as a failure. A .nodeset inside the summer starts the loop near its operating point. The warning is gone at every corner, and summer_tb converges without gmin stepping except at slow_cold, where it still steps (and takes several CPU minutes with its 34 slicers).
- Tap ranges now follow vdd (±5 %) and the remaining mirror errors (±4 %). The taps are sized for the slow corner, where tap 1 reaches 179 mV and tap 2 120 mV, so tap 1 is 0.7 % short of 180 mV there. The offset DAC spans ±42 mV at slow_cold and ±43 mV at slow (1.32 and 1.35 mV steps), short of ±48 mV, and ±54 mV at fast. The dLev DAC, sized for the narrow-finger error, now gives 6.9 mV steps at tt instead of 6.3 mV, so its wunit should fall to about 0.52 µm.
- The time constant is 55 to 59 ps against the 50 ps aim. The common-mode sense resistors and the larger tap sources add output capacitance, and the real slicers add less than the old 16 fF estimate (6.8 fF a slicer with the clock held high, 3.5 fF in precharge at tt).

The summer input short was left unchanged in that round. At a 0.6 to 0.65 V common mode a transmission gate driven from 1.14 V has little drive at ss. A 10 µm PMOS at 0.65 V measures 2.9 kΩ at slow_cold and 1.5 kΩ at slow, and a 10 µm NMOS 36 kΩ at slow_cold, so a short of about 150 Ω against the allpass output would need hundreds of micrometres of switch on the allpass output. It needs a boosted gate or a short inside the allpass output stage.

### Bias start point

At tt with res wcs and cap bcs (`make passives`) summer_sweep.sp stopped on a singular matrix at xbias.r3 and xbias.r7, and the blocks bench stopped with it. The bias has one solution there. A vdd sweep from 0 to 1.3 V and back follows a single branch, and the supply ramp of summer_start.sp settles. The trouble was the Newton path from the all-zero start. The PSP model has no step limiting, so the first steps threw the error amplifier's mirror and output nodes (ad, g, atail) beyond 1e10 V, where the tail rppd warned of its 9.9e9 V vmax. At such voltages the rppd segments pinch off, and the rows of the reference chain turn singular.

- The bias alone took 25 to 96 Newton iterations at tt for rppd sheet resistances of 240 to 330 Ω/sq, against the limit of 100, and fell back to gmin stepping at slow_cold. Whether a deck failed depended on the sheet resistance (280 to 290 Ω/sq failed, and wcs is 286) and on the other blocks in it. The slicers alone also need gmin stepping at that corner.
- A nodeset on the mirror node alone brought the count to 13, and on the five amplifier and output nodes to 5 to 7 at all seven corners and over the whole sheet-resistance range. A shorter mirror, leak resistors on ad, g and nbias, and the pair's wells on vdd each left 25 to 150 iterations. The bias cell now starts those five nodes within 0.1 V of their solution, like the summer's own loop.
- summer_sweep.sp at res wcs, cap bcs then converges without gmin stepping (27 to 30 iterations for the whole deck over the same range), and the summer decks gave the same figures as before at the five corners and the mirror corner (schematic, build/sum/base and build/sum/new of the design worktree).
- summer_step.sp holds both slicers with the clock high, and its operating point could leave their latches on the metastable point. The latches then regenerated during the step and kicked the outputs, so summer_tau_ps at fast moved by 0.7 ps between two runs that differed only in the bias start point. The deck now starts the latches resolved.

Bench `blocks` at the passive corners with the final summer of the next section (`make passives`, build/passives, schematic):

| Figure | res wcs, cap bcs | res bcs, cap wcs |
|---|---|---|
| Termination per side after calibration (ohm) | 51.06 | 51.19 |
| Allpass tuning ratio, step (%) | 2.10, 3.73 | 2.26, 4.31 |
| Allpass flatness (dB) | 0.87 | 0.79 |
| Allpass code headroom (LSB), training (µs) | 7, 69.4 | 12, 78.9 |
| Input capacitance per side (fF) | 171.6 | 209.1 |
| Summer output common mode (V), gain, τ (ps) | 0.720, 1.543, 66.6 | 0.722, 1.495, 56.2 |
| Tap-1 settling to 90 % (ps), 5 % compression (mV) | 113.4, 139.9 | 90.4, 158.0 |

### Offset-nulling pair

The 2 kΩ input short left 7 to 17 mV of a 20 mV input difference across the inputs (short_residual_mv of the old summer_tb.sp), and about 200 mV peak of data at the outputs in a design run with a 300 mV PRBS behind 300 Ω. Neither a stronger short nor a series switch fits at the 0.63 V input common mode. A short would need a few ohms against the allpass loads, and a series switch that adds 5 ps to the 85 fF input would need about 60 Ω. The table gives what 10 µm switches reach (design runs, 10 µA through the device, source at 0.63 V).

| Corner | NMOS, gate at vdd | PMOS, gate at ground | PMOS, well on its source |
|---|---|---|---|
| tt | 1.65 kΩ | 1.30 kΩ | 0.74 kΩ |
| slow | 16.1 kΩ | 1.60 kΩ | 0.96 kΩ |
| fast | 0.54 kΩ | 1.01 kΩ | 0.54 kΩ |
| slow_cold | 322 kΩ | 3.13 kΩ | 1.44 kΩ |
| fast_hot_low | 1.03 kΩ | 0.67 kΩ | 0.45 kΩ |

The isolation therefore works on the current. The tail device reaches the input pair through an NMOS switch (xds, 120 µm) that carries only the common-mode current, with 4 to 7 mV of drop and no effect on the gain. With short high the switch opens, and the tail current flows into a second pair (60 µm by 0.6 µm, gates at vdd/2 from the reference chain) whose drains reach the outputs through 4 µm cascode switches. The common-mode loop keeps its operating point, so the loads, the DACs and the slicers see the same levels as in normal operation, while the input pair carries no current. The pins stay on the input pair's gates. The old short devices stay on the pins as a dummy held off, because without them the allpass load fell from 171.7 to 162.0 fF per side at tt (both summers, frontend_ac.sp of the blocks bench), and the bench then trained the allpass to code 25 instead of 24. The cascode drains add about 2.5 fF to each output, and moving the common-mode sense resistors from rppd to rhigh, which has about a fifth of the plate area, takes most of that back. The tail device grew from 12 to 14 units with xds at 120 µm to keep the window's low edge at slow_cold, where an 80 µm switch left the output common mode 11.4 mV off at a 0.60 V input (9.3 mV before).

- The nodes between the second pair and its cascodes (cp, cn) have no path of their own while the cascodes are off. Without one, summer_large.sp at slow_cold stopped on a singular matrix in the summer's rppd reference chain, and with a nodeset on them summer_start.sp did the same at tt, where the supply starts at zero. A 90 kΩ rhigh from each to the tail node now gives them that path. Every summer deck then converges without a singular matrix at the seven corners, and fewer of them fall back to gmin stepping than before (slow_cold summer_tb.sp still steps at each of its operating points, as it did).

Normal operation before and after (schematic, summer decks with the real slicers, old circuit with the present step deck in build/sum/base2, new circuit in build/sum/new6). The input capacitance is one summer's per side at 800 MHz with a differential drive (design runs).

| Corner | Gain | τ (ps) | Tap-1 settling to 90 % (ps) | 5 % compression (mV) | Output CM (V) | Input C per side (fF) |
|---|---|---|---|---|---|---|
| tt | 1.513, 1.523 | 61.2, 61.5 | 101.2, 101.9 | 147.1, 148.5 | 0.722, 0.721 | 85.5, 85.7 |
| slow | 1.360, 1.367 | 64.3, 64.5 | 112.8, 113.4 | 166.9, 168.4 | 0.690, 0.688 | 81.2, 81.3 |
| fast | 1.613, 1.622 | 60.3, 60.5 | 93.6, 94.1 | 132.2, 133.4 | 0.757, 0.755 | 90.5, 90.7 |
| slow_cold | 1.714, 1.731 | 58.3, 58.6 | 107.5, 108.6 | 129.6, 131.3 | 0.690, 0.689 | 85.9, 86.1 |
| fast_hot_low | 1.262, 1.260 | 63.9, 63.8 | 97.0, 97.0 | 133.5, 133.0 | 0.685, 0.683 | 86.5, 86.5 |
| res bcs, cap wcs | 1.491, 1.495 | 56.1, 56.2 | 90.1, 90.4 | 157.1, 158.0 | 0.724, 0.722 | |

Tap and offset steps moved by at most 0.5 %, summer power by 0.4 %, and the input common-mode window (summer_window.sp at slow_cold and fast_hot_low) is unchanged.

In the nulling configuration summer_tb.sp now prints the input difference that still reaches the output, referred to the input, for 20 mV across the inputs (`short_residual_mv`, at most 3e-4 mV at every corner against 7.0 to 17.4 mV before), the output shift against normal operation with no input (`short_shift_mv`, under 6 µV without mismatch), the output common-mode shift (`short_cm_shift_mv`, -0.2 to -2.2 mV) and the 800 MHz transfer against normal operation (`short_leak_pct`, 1.9 to 2.5 %, through the input pair's gate-drain overlap).

- In a transient with a 300 mV PRBS behind 300 Ω and 100 ps edges, the outputs carry 13.5 mV peak right after each transition at tt and stay within 0.8 mV at mid-UI. A pair of MOS capacitors from each input to the opposite output cancelled this to 0.08 mV at every corner, but their junctions raised the tap-1 time constant from 37 to 47 ps at tt, so they were dropped.
- The first pass no longer sees the input pair's mismatch. Over 12 mismatch samples at tt (summer alone, DC, kit mismatch models) the output offset is 4.8 mV rms in normal operation, and the nulling configuration differs from it by 2.3 mV rms, which the second pass has to take up. On an earlier cut a second pair of 120 µm by 1.2 µm gave 2.2 mV rms against 2.4 mV with the present one, so the input pair sets this figure.
- When short falls, the output common mode rises to 0.93 V for about 1.5 ns while the tail node discharges, dips by 54 mV near 50 ns and settles within about 400 ns at tt. With mismatch sample 1 of the offset bench the output difference stays within 0.5 mV of its final value from 6 ns on.

Runs `make offset-driven` (build/offset_driven, sample 1 of each corner, schematic):

| Corner | Summer pass leak (mV) | Summer pass shift (mV) | Allpass pass shift (mV) | `offset_mv` quiet | `offset_driven_delta_mv` |
|---|---|---|---|---|---|
| tt | 3.72 | 0.85 | -5.37 | 1.59 | 5.89 |
| slow | 2.76 | 0.60 | -3.99 | 1.46 | 2.56 |
| fast | 4.43 | 0.95 | -6.64 | 0.85 | 6.74 |

The driven deck of the offset bench sets short and short_ap with B-source pwl() tables, which ngspice extrapolates past their last point, so after the switch edge short runs to about -230 V and short_ap to +230 V by the end of the 41 ns run. In a run of the new summer before its last change the outputs then fell toward ground during the second pass (0.04 V at the end of the run), and the older runs carried the same error on the allpass input switch. A design-run wrapper that only appends a hold point to both sources (not kept in the repository) gives the figures below, with the old summer beside them.

| Corner | Summer pass leak (mV) | Summer pass shift (mV) | Allpass pass shift (mV) | `offset_driven_delta_mv` | Old summer: leak, shift, allpass shift, delta (mV) |
|---|---|---|---|---|---|
| tt | 3.72 | 0.85 | -3.08 | 3.24 | 248, 48.4, -3.19, 2.44 |
| slow | 2.76 | 0.60 | -1.77 | 2.56 | 201, 36.4, -1.82, 2.96 |
| fast | 4.43 | 0.95 | -4.99 | 3.75 | 259, 50.7, -4.99, 4.21 |

With the sources held, the old summer's trimmed offset also moved by only 2.4 to 4.2 mV, because the second pass recovered a first pass that had followed the data, as long as it ended within 31 codes. In both designs the remaining change follows the allpass-pass shift, read 6 ns after the allpass input switch opens, which is about the same with either summer.

### Large inputs

summer_large.sp drives one summer with its taps at code 0 and one with every tap at full scale (decision 1) through 300 Ω a side, with a DC sweep to ±0.4 V and a 0.3 V sine at 200 MHz (`python -m filpass.spice benches/decks/summer_large.sp`, design runs in build/large6, schematic). The gain is the large-signal gain at ±0.3 V against the small-signal gain.

| Corner | Gain at +0.3 / -0.3 V, taps at 0 (%) | Same, taps at full scale (%) | Sine gain, taps at 0 / full scale (%) | Output CM shift, DC at ±0.3 V (mV) | Mean output CM shift in the sine, taps at 0 / full scale (mV) |
|---|---|---|---|---|---|
| tt | 82 / 82 | 79 / 83 | 82 / 79 | -1.0 to 0.2 | 8.5 / 7.1 |
| slow | 85 / 85 | 83 / 84 | 88 / 85 | -2.2 to 0.0 | -2.2 / -2.0 |
| fast | 77 / 77 | 73 / 82 | 75 / 73 | -0.6 to 0.4 | 16.5 / 14.8 |
| slow_cold | 76 / 76 | 72 / 80 | 83 / 80 | -2.9 to -1.5 | -3.3 / -3.9 |
| fast_hot_low | 85 / 85 | 85 / 80 | 84 / 81 | -0.7 to 0.7 | 6.7 / 4.8 |

The summer is not linear at ±0.3 V. It compresses by 15 to 28 %, symmetrically with the taps at code 0, and with every tap at full scale the two sides differ by up to 9 points because the taps shift its operating point. Its output common mode moves by at most 3 mV in DC and 17 mV on average in the sine (13 to 64 mV peak to peak at twice the frequency), so the 0.685 to 0.786 V common-mode move of the lane transient does not come from the summer alone at a 0.625 V input common mode. The input common mode that the allpass delivers under large signals was not checked. This is recorded and not worked on here.

## Allpass across the range

The allpass input is a pseudo-differential PMOS common-source buffer (8 µm, L 0.13 µm, sources at vdd) at about 60 µA/µm, loaded by rppd to ground for a gain of about 0.8. vtt is a PMOS diode at the same density on a sink of six reference units from the constant-gm reference, so it does not move with the band and the pads sit 0.24 to 0.49 V above ground. That gives the NMOS series switch (4 µm, gate at vdd) its drive, and it opens for the second nulling pass while a 1 µm NMOS shorts the buffer gates to vtt. The buffer drains sit near 0.2 V, far below the ladder's common mode, and the ladder input (xgin) and the feedthrough (xgff) take bp through 2 pF cap_cmim. The x3 output devices (xgo) take x3 the same way. Each coupled gate returns to its bias through about 1 MΩ, which puts the high-pass corner near 80 kHz. The ladder input and feedthrough gates use rhigh there, which has a fifth of the plate capacitance of the 1700 µm rppd, and the x3 output gates keep rppd (attempt 19). The x3 path passes two of these and the feedthrough one, so the response leads by about 1° at 5 MHz. The model holds the magnitude below its 5 MHz point, so it does not see the corner.

The ladder keeps the NMOS cells with PMOS sources from the band DAC, but runs at about 30 µA/µm (vj, the ladder common mode, is 0.51 to 0.62 V) and is scaled to a 10 fF LSB. x1 is scaled to the x3 swing, so every state stays under about 0.7 of the input at low frequency. x3 has a common-mode loop of its own: a resistive midpoint (14 kΩ per side), a five-device amplifier against vj and a sink pair (xg3k) that takes the square-law excess of the damping diode. The output devices are biased from a diode fed with five reference units, independent of the band, and drive 300 Ω rppd loads whose midpoint a loop holds at vref through the output PMOS sources (160 µm, L 0.3 µm). vref mixes 0.35 of vdd with 0.5 of the gate voltage of an NMOS diode (4 µm, L 1 µm) on one reference unit. The diode sits high at ss and low at ff, which offsets the supply's own spread, so vref stays at 0.61 to 0.64 V, inside the 0.60 to 0.65 V input window of the summers.

Figures from allpass_bands_ac.sp (schematic, both summer inputs as 48 Ω and 170 fF per side, every code of every band, build/g_<corner>, after attempt 21), run through filpass.allpass. The linearity row is allpass_tran.sp at band 4 code 12 with the same load (build/dev/lin_<corner>).

| Corner | Ratio | Step (%) | Flatness (dB) | Gain band 0 / 4 / 7 (dB) | Power band 0 / 4 / 7 (mW) | vtt (V) | Ladder CM (V) | Output CM (V) | PMOS headroom (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.18 | 4.08 | 1.02 | -3.2 / -3.5 / -3.9 | 16.2 (band 4) | 0.366 | 0.508 to 0.621 | 0.635 | 0.248 |
| slow | 2.19 | 4.29 | 1.98 | -6.2 / -6.9 / -8.6 | 15.6 (band 4) | 0.241 | 0.532 to 0.657 | 0.631 | 0.100 |
| fast | 2.09 | 3.94 | 0.63 | -0.7 / -1.0 / -1.3 | 17.6 (band 4) | 0.485 | 0.484 to 0.595 | 0.641 | 0.352 |
| slow_cold | 2.27 | 4.30 | 0.90 | -3.7 / -4.0 / -4.3 | 9.4 (band 4) | 0.319 | 0.566 to 0.649 | 0.625 | 0.253 |
| fast_hot_low | 2.02 | 4.21 | 1.76 | -5.7 / -6.6 / -8.4 | 22.5 (band 4) | 0.309 | 0.450 to 0.594 | 0.608 | 0.115 |

vtt is the same in every band. The buffer drains sit at 0.13 V (slow_cold) to 0.26 V (fast_hot_low). A 400 mV sine at 100 MHz is compressed by about 1.3 dB at tt (THD 12 %, fitted limit 476 mV) and less at slow (limit 612 mV), against 119 mV before. The input presents 27 fF per side at 800 MHz, and the switch loses 0.03 to 0.04 dB at 800 MHz at the pad common mode at tt, fast and slow_cold. The loss at the top of a full swing was not run on this cell.

The hot corners miss flatness and gain. The output gm against its load falls by about 1 dB at slow (the reference mirror does not follow the L 0.18 µm devices), the drains' conductance takes another part of the load, and the x1 and x2 nodes lose gain (x2 about 7 at fast_hot_low against 20 at tt and 58 at slow_cold), which leaves a dip near the pair frequency. After attempts 19 to 21 the slow and fast_hot_low corners still miss flatness (2.0 and 1.8 dB, worst at code 31 of band 7) and sit near -6.7 dB in band 4, so the loss of the x1 and x2 nodes at high temperature remains the open item. The PMOS headroom at slow band 7 (0.10 V, the x1 sources) is unchanged. The fitted limit is 462 mV at tt and 605 mV at slow (build/l_<corner>). An operating point with the kit mismatch at tt (band 4, code 16, inputs terminated to vtt, seeds 10 to 45 in steps of 7, build/mm) gave output offsets of 14.1, 0.3, -6.6, 0.9, -3.9 and -10.1 mV, about 7.7 mV rms, so the output pairs (62 and 24 µm at L 0.18 µm) are not yet sized for the 5 mV aim. The h(-2) crossings and the offset bench were not rerun on this sizing. The power at tt band 4 is 16.2 mW, over the 12 mW line, mostly in the output stage (5.2 mA) and the denser ladder.

The h(-2) check puts each corner's band responses into the nominal typical model (front end, summer and slicer of that model) and reads h(-2) at the h(-1) null for every code. A stable crossing (h(-2) falling through zero with rising fr) lies between the listed code and the next.

| Corner | Band 4 | Other bands with a stable crossing |
|---|---|---|
| tt | 24 | 0 to 6 (codes 11 to 30) |
| slow | 21 | 0 to 7 (codes 8 to 29) |
| fast | none, h(-2) negative above code 6 | 1 (20), 2 (24), 3 (28) |
| slow_cold | 19 | 0 to 7 (codes 6 to 25) |
| fast_hot_low | none, unstable at code 3 | 0 (19), 1 (23), 2 (28) |

At fast and fast_hot_low the flipped vote drives the code to 31 in band 4, and training must step down to band 3 or band 2 to find the stable rest.

The core now holds 60 MOS devices (55 before) and 26 rppd and cap_cmim (7 before). The lane's CPU time per bit, noise, mismatch and start-up of the new loops were not run on it.

The blocks bench at tt (signoff sim, schematic, build/ap2_tt, still with the old vote sign) gave ratio 2.19, step 4.17 %, flatness 1.27 dB, energy 13.81 pJ/bit, a model margin at 1e-12 of 107.3 mV (against -19 mV before) and a code headroom of 9 LSB. Its large-sine run gave the same 1.34 dB of compression (THD 12.4 %). The headroom that the flipped vote would leave, read from the crossings above, is 6 codes at tt, 9 at slow and 11 at slow_cold in band 4, and 2 at fast (band 3) and fast_hot_low (band 2). The bench's termination row printed no value (its figure is not printed by any bench), which is not an allpass figure.

Design failures and attempts:

1. The first cell named its width parameter `w`. Inside the cell, ngspice read `w` in the finger expression as the device width in metres, so every cell was drawn as one finger, which carries about 65 % more current per µm than 2 µm fingers. The node and buffer common modes sat 80 to 120 mV under vtt. The parameter is now `width`.
2. A replica Q servo was built first: a quarter-size replica of x1 with a 60 nA test current on one side, a comparator pair with a 2:1 width offset, and a shared source node for a trimmed part of the cross pairs. Its operating point latched the replica toward the side without the test current, which the comparator reads as too little cancellation, so the servo drove the trim fully on and held the false state. That state is also reachable at power-up. It was removed. A servo needs a detector of the magnitude of the replica's opening, which was not built. The cross pairs are fixed at 1.18 times the diode, which leaves x1 with a gain of about 31 at tt (ratio of the DC swings of x1 and x2). The gain at the other corners was not measured on the final cell.
3. Flatness attempt 1 (g0 about 1.2 mS, feedthrough 4 mS, x3 device 10 mS, 200 Ω loads): 1.27 dB at band 4 code 16, tt, with -8.8 dB of gain. The x3 node's own output conductance and the loss of x1 cut the x3 gain from 0.78 to 0.63 of bp, so the two output paths did not balance (1.56 instead of 2).
4. Attempt 2 (x3 gain 0.8, x3 device 50 µm, feedthrough 20 µm, 265 Ω loads, bp diode 16 µm for a buffer gain of 1.09): 0.75 dB at code 16, but the pole shape moved to fc/fr 3.2 because the fixed plates had been trimmed without knowing the node capacitances.
5. Attempt 3, sizing from the fitted node capacitances: fr 471 MHz, fc/fr 2.15, Q 0.97 at band 4 code 16, tuning ratio 2.30 and 1.40 dB worst flatness over every code and band at tt. The common path droops by about 0.6 dB at 800 MHz (switch and bp node) plus the output node, and the response falls by 2 to 3 dB from 50 to 800 MHz. This is the committed sizing.
6. Attempt 4, the x3 output device at 44 µm (path ratio about 1.76) to tilt the response up: 0.32 and 0.63 dB at codes 0 and 16 but 1.45 dB at code 31, and the phase fit no longer found the pole shape. Reverted.
7. At slow_cold the response was low-pass (-12 dB at 800 MHz). The series switch (NMOS 4 µm, PMOS 8 µm with its well on vdd) has almost no gate drive there, since vtt sits at 0.53 to 0.59 V on a 1.14 V supply. The switch is now NMOS 6 µm and PMOS 12 µm with the well on vtt. The band sweep at slow_cold then gives 1.97 dB flatness, ratio 2.43, step 4.75 % and -7.6 / -4.1 / -2.6 dB of gain at bands 0, 4 and 7, but the switch still loses 1.9 dB at 800 MHz in front of the buffer there, and its capacitance exceeds the 30 fF of the pad table. The isolation switch must leave the data path, or the pad common mode must move, for this corner to pass.
8. The compression above comes from the large-signal loss of the near-cancelled x1 and x2 nodes and the x3 swing (0.8 of bp). It was not worked on.
9. The PMOS buffer, the switch and the AC coupling went in first with the old ladder (about 15 µA/µm) and a 0.8 MHz corner. Code 16 of band 4 gave 0.90 dB flatness at tt with -6.8 dB of gain, and x1 swung 0.85 of the input at low frequency, because g23/g21 set it to 1.9 times x3. x1 is now scaled to the x3 swing (g12 down, g21 up by the same factor).
10. The phase fit then failed at every code (residual 0.37 to 0.86 rad). Three coupled paths add their phase leads, so the group delay at 5 MHz, from which the fit starts, was off by about a nanosecond. The corner went down to 80 kHz (2 pF, 1 MΩ), and filpass.allpass now reads the delay at the bottom of the band (50 MHz). The fit then holds to 0.02 rad.
11. Linearity attempt 1: the 400 mV sine came out 0.94 dB larger than the small one (THD 5.6 %), with x3 at 0.86 of the input against 0.45 and its common mode 80 mV low. A common-mode loop on x3 held the common mode within 10 mV but left +0.51 dB. The same loops on x1 and x2 changed nothing and were removed.
12. The cause is the cells themselves. At 15 µA/µm a cell's gm rises by 8 % at ±100 mV per side (1.3 % at 30 µA/µm), and the ladder's differences (x2 from g21·x1 less g23·x3) magnify it. The ladder moved to about 30 µA/µm (NMOS widths 0.66, PMOS sources 1.31 times), which gave -0.27 dB and 3.2 % THD at 18 mW. Scaling the ladder to a 10 fF LSB brought it to 15 mW.
13. At 30 µA/µm the 1.18 cross ratio left the x1 node negative at tt and slow_cold and x2 at a gain of 10 (5.4 at fast_hot_low). The cross pairs are now 1.11 (x1) and 1.235 (x2) of their diodes. The node gains are 12 / 25 / 6 (x1) and 20 / 58 / 7.4 (x2) at tt / slow_cold / fast_hot_low.
14. Gain: buffer 8 µm (0.8) and 300 Ω loads gave -3.5 dB in band at code 16 of band 4 at tt, with a fitted limit of 526 mV.
15. Feedthrough degeneration (rppd with cap_cmim across, gm·Rs 0.5) to lift the top of the band gave 2.5 to 4.2 dB at codes 0, 16 and 31, because its boost falls inside the allpass transition. Reverted.
16. A beta multiplier of L 0.18 µm devices for the output bias gave gm·R of 1.56 (slow) to 1.92 (fast) against 1.68 to 1.79 from the reference mirror. Reverted.
17. Pole shape from the fitted coefficients (damping, x3 input and both x2-x3 cells up about 5 to 10 %, g12 up 9 %): Q 0.93 and fc/fr 2.09 at code 16, flatness 1.17 dB at tt, and a stable h(-2) crossing at codes 23 and 24 of band 4. A smaller fixed plate on x1 then raised the ratio at fast_hot_low from 1.94 to 2.03 and moved the crossing to codes 24 and 25. This is the committed sizing, with the figures above.
18. Without the x3 common-mode loop (0.5 mA and nine devices less) the fitted limit fell to 309 mV at tt with 25 % THD, so the loop stays.
19. The buffer node (bp) lost 1.1 dB at 800 MHz at tt. It carries about 265 fF, most of it the plate capacitance of the 1700 µm rppd bias resistors seen through the 2 pF couplings, which also divided the signal by 0.93. With rhigh on all six coupled gates the bp loss fell to 0.45 dB and the in-band gain rose by 0.9 dB at tt (1.08 dB flatness at tt over codes 0, 16 and 31 of bands 0, 4 and 7), but fast_hot_low went from 1.96 to 2.16 dB, worst at code 31 of band 7. The op plate capacitance, seen by x3 through its coupling, had been part of the x3 path's shape. The x3 output gates are back on rppd, which gives 1.76 dB there.
20. With the 0.53·vdd reference the output common mode sat at 0.556 V at fast_hot_low, 52 mV under the reference. The loop amplifier's output had reached its tail node (0.27 V against 0.18 V), and the 100 µm output PMOS still needed 0.87 V of gate drive for 2.5 mA. At 160 µm the loop holds the output within 5 mV of vref.
21. An NMOS diode on one reference unit alone as the reference gave 0.40 to 0.47 V over the corners at 4 µm (high at ss, low at ff), and its spread would scale with any divider up to 0.625 V. A resistive mix of 0.35 vdd and 0.5 of the diode (rhigh, 97, 68 and 225 µm) cancels most of the supply's spread and gives 0.613 to 0.644 V.
22. A 400 mV sine at 600 MHz (band 4, code 16, summer load, allpass_tran.sp retimed, schematic) came out 4.6 dB under the 40 mV one at tt (THD 21 %) and 6.1 dB under at fast (THD 31 %). Probing every node showed that the feedthrough gates stayed on (fp no lower than 0.44 V at fast). The fault was x2, which peaks near the pole and swung ±240 mV per side, down to 0.20 V at fast. That cut off one half of xg32, so x2 no longer cancelled the input current into x3, and x3 rose to 3.5 (tt) and 2 (fast) times its scaled small-signal value. The x3 path then took back most of the feedthrough at the output. x2 now runs at half scale, with xg21 and xg23 halved, xg12 and xg32 doubled, and the x1, x2 and x3 PMOS sources resized to hold the node densities. The lower drain loss on x2 raised the pole Q (1.9 dB flatness at tt), so the x2 cross pair went from 1.235 to 1.207 of its diode. A third scale (x2 at 0.35) gave 1.8 dB flatness at tt, and 0.7 left 1.6 dB of compression at tt, so both were dropped. The table gives large-signal gain against small-signal gain (both referred to the pins) and the THD of the 400 mV output after the change (/tmp runs, not kept).

| Corner | 600 MHz small / large | 600 MHz compression (dB), THD (%) | 100 MHz small / large | 100 MHz compression (dB), THD (%) |
|---|---|---|---|---|
| tt | 0.730 / 0.708 | 0.27, 3.3 | 0.643 / 0.558 | 1.24, 12.6 |
| slow | 0.503 / 0.475 | 0.50, 3.5 | 0.458 / 0.416 | 0.83, 7.2 |
| fast | 0.914 / 0.874 | 0.39, 1.2 | 0.825 / 0.583 | 3.00, 26.8 |
| slow_cold | 0.680 / 0.596 | 1.15, 17.5 | 0.612 / 0.471 | 2.27, 17.9 |
| fast_hot_low | 0.548 / 0.499 | 0.82, 2.2 | 0.447 / 0.370 | 1.64, 8.4 |

The band sweep (allpass_bands_ac.sp through filpass.allpass, 48 Ω and 170 fF) gave ratio 2.18, step 4.03 %, flatness 0.81 dB and -3.2 / -3.5 / -4.0 dB in bands 0, 4 and 7 at tt (1.02 dB flatness before), and ratio 2.08, step 3.81 %, flatness 0.62 dB and -1.0 / -1.5 / -1.9 dB at fast (0.63 dB before). The output common mode stays at 0.635 V (tt) and 0.641 V (fast), and the power at band 4 is 16.5 and 17.9 mW. The sweep was not run at slow, slow_cold or fast_hot_low on this sizing.

At 100 MHz the compression is still too large at fast (3.0 dB, 3.5 dB before the change) and slow_cold. There x3 and x1 carry most of the signal and x3 swings down to 0.23 V at fast, so the damping diode on x3 and xgo run out of overdrive. A lower x3 scale with a wider xgo is the likely fix and was not tried. At slow_cold the 600 MHz THD also stays at 17 %, and its cause was not probed.

### Pole placement and shape after the input buffer change

The input buffer's rppd loads were then halved (gain about 0.45 instead of 0.8), because a lane transient at tt at the full pad swing showed the allpass 19 % rms away from its small-signal response (6 % at the lower gain). The band sweep on that buffer (build/base, allpass_bands_ac.sp through filpass.allpass with the summer loads of the earlier blocks runs) gave flatness 0.81, 1.41, 0.66, 1.14 and 1.33 dB and tuning ratios 2.17, 2.20, 2.07, 2.27 and 2.03 at tt, slow, fast, slow_cold and fast_hot_low, and an in-band gain of -8.3 dB at band 4 at tt. The large sine of allpass_tran.sp came out 0.03 dB (fast) and 0.26 dB (slow_cold) above the small one, so the tanh fit of filpass.allpass had nothing to fit and the blocks bench would have stopped there.

To see where training lands at each design step, the band sweep ran at all five corners (about 1 CPU min in all), its responses replaced the allpass table of each corner's model from the earlier blocks runs (build/pre_lane, build/pre_cross2), and the RTL trained on that model in Icarus (benches/logic/train.py, seed 1, about 10 s a corner). The blocks bench then confirmed the final sizing. A quicker deck of bands 0, 4 and 7 at five codes (3 s a corner) was used for the flatness sweeps. These scripts and decks, and the diagnostic deck of note 23, are not kept.

On the halved buffer before any other change, training on those models rested at code 28 of band 1 at tt, code 27 of band 3 at fast and code 25 of band 0 at fast_hot_low, and railed at code 31 of band 0 with ap_end at slow and slow_cold (where the tanh fit failed, the model kept its earlier limit).

23. The null moved with the magnitude, not with the pole frequencies. At band 4 code 16 at tt the response rose by 1.4 dB near 500 MHz and fell above 1 GHz, because the x3 path gave about 1.7 instead of 2 times the feedthrough at low frequency. A feedthrough-only copy of the core in a diagnostic deck gave 1.85 with xgo at 68 µm, and a feedthrough path that falls by 0.7 dB at 800 MHz and 1.7 dB at 1.2 GHz (bp node and output node). Put into the tt model with the magnitude taken out, the same phase gave h(-2) of -2.4 mV instead of -4.4 mV at code 16 and +1.3 mV instead of -4.0 mV at code 31. Before the x2 rescaling the response drooped instead, which is why the null sat three bands higher then.
24. xgo from 62 to 68 µm removed the rise. Every corner then met flatness (0.81 dB worst) and training rested in band 3 or 4 at every corner, but the ratio at fast_hot_low fell to 1.999.
25. Cap switches from 1.05 to 0.75 µm per LSB raised that ratio to 2.055. Training at fast then lost the phase: the phase code walked through all 64 values and stopped with h(-1) at 49 mV. The h(-1) curve against the sampling instant had no zero between the peak and 0.8 UI before it at codes 10 to 29 of band 4. The fitted pole shape at fast was fc/fr 1.48 at code 16. With an ideal allpass in the same model, fc/fr 2.0 and Q 0.9 give an h(-1) minimum of -10 to -15 mV, fc/fr 1.4 only about -2 mV, and a 0.8 dB droop at 800 MHz (the in-band part of the real response) lifts the minimum by about 3 mV.
26. The shape moved over the code (fc/fr 1.9 at code 0 to 1.3 at code 31, Q 1.3 to 0.84 at tt). Fitting the lossless ladder polynomial to the poles of every code gives each node's capacitance at code 0 in LSB: about 19 (x1, with its fixed plate), 21 (x2) and 45 (x3) at tt. The LSB of each node is now in proportion to that capacitance (0.8, 0.8 and 1.85 of the old 10 fF), with gd and gin 25 % up, g12 22 % down and g32 25 % up to keep fc/fr 2 and Q 0.9. fc/fr then stayed within 1.90 to 2.06 from code 0 to 31 at tt, and the training rest moved to code 27 of band 4 at tt.
27. With fc/fr 2.15 at tt (2.4 at slow and slow_cold) training railed at code 31 of band 0 at slow_cold with ap_end. The real response needs fc/fr at most about 2.0 at every corner, and the shape spreads by about ±0.15 in fc/fr over the corners, highest at slow and slow_cold. An ideal allpass puts the stable null at a pole scale of about 780 MHz (Q 0.9) or 710 MHz (Q 1.0) in every corner's model, nearly independent of fc/fr between 1.6 and 2.1, with a positive lobe below it of +4 to +9 mV that shrinks as fc/fr rises.
28. fc/fr 1.8 at tt rested training in band 3 or 4 everywhere, but slow reached 1.02 dB, a dip near the pair frequency at the hot corners. Sweeping xgo from 64 to 70 µm left slow at 1.0 dB or more. The x1 cross pair from 3.84 to 3.7 µm and the x2 cross pair from 12.2 to 12.35 µm brought every corner to 0.72 dB or less.
29. The x2 and x3 LSB at 0.88 and 1.95 of the old 10 fF raised the ratio at fast_hot_low to 2.04. All three arrays, LSB and fixed plates, then went 5.5 % up, which kept the step and ratio and moved the rest point by about three codes, so that slow_cold (low end of band 4) and fast_hot_low (high end) have about the same headroom.
30. With the start values of the earlier core (vk3 0.590 V, vo 0.475 V) 33 of the 264 operating points of the band sweep fell back to gmin stepping at fast_hot_low. The decks now start at band 4 of this core at tt (vk3 0.604 V, vo 0.462 V), and no operating point of the quick deck (all bands, seven codes) falls back at any corner.

The tanh fit cannot describe a large sine that comes out larger than the small one. filpass.allpass now gives the model a limit of zero (a linear allpass) when the rise is 0.5 dB or less, and fails above that. The rise is printed as a positive ap_compression_db.

Band sweep and linearity of that sizing (schematic; allpass_bands_ac.sp and allpass_tran.sp at band 4 code 12, both summer inputs as the load). The tt, slow and fast rows are from the blocks bench (build/ap5_blocks), the crossings from build/ap5_cross. Compression and THD are those of the 400 mV sine at 100 MHz, before the sizing change on the left of the slash (build/base) and after it on the right.

| Corner | Ratio | Step (%) | Flatness (dB) | Gain band 4 (dB) | Power band 4 (mW) | Output CM (V) | Compression (dB) | THD (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.22 | 4.09 | 0.51 | -8.0 | 18.2 | 0.635 | -0.07 / -0.02 | 3.2 / 2.3 |
| slow | 2.25 | 4.38 | 0.65 | -11.1 | 17.4 | 0.629 | -0.20 / -0.16 | 2.4 / 1.8 |
| fast | 2.13 | 3.75 | 0.61 | -5.8 | 19.7 | 0.641 | +0.03 / +0.14 | 4.0 / 2.8 |
| slow_cold | 2.32 | 4.38 | 0.60 | -8.3 | 10.6 | 0.625 | +0.26 / +0.32 | 6.6 / 4.6 |
| fast_hot_low | 2.04 | 3.74 | 0.76 | -11.0 | 25.2 | 0.605 | -0.47 / -0.40 | 2.6 / 2.0 |

Training on each corner's model in the same runs (model and RTL, energy from the schematic):

| Corner | Band, code | Headroom (LSB) | Phase code | Training (µs) | Margin at 1e-12 (mV) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|
| tt | 4, 13 | 13 | 58 | 51.35 | 85.5 | 15.91 |
| slow | 4, 10 | 10 | 29 | 51.35 | 52.7 | 14.61 |
| fast | 4, 23 | 8 | 61 | 51.35 | 126.1 | 17.94 |
| slow_cold | 4, 7 | 7 | 27 | 51.35 | 108.6 | 10.34 |
| fast_hot_low | 4, 26 | 5 | 1 | 51.35 | 53.5 | 20.29 |

The three-seed check on the design-run models (seeds 1 to 3) rested at codes 15, 10 to 12, 22 and 23, 5 to 7, and 24 to 26 of band 4 at tt, slow, fast, slow_cold and fast_hot_low. The core holds the same devices as before. The ladder draws about 1.4 mA more at band 4 for the wider x3 cells, which raises the energy at tt by about 1.1 pJ/bit. The input capacitance per side is 189.8, 189.7, 187.2, 180.9 and 195.6 fF at tt, slow, fast, slow_cold and fast_hot_low. The output common mode at fast_hot_low is 5 mV inside the summers' window. The allpass gain stays about 4.5 dB under its value with the 0.8 buffer, since no gain was moved into the output stage. The 600 MHz sine of design note 22, mismatch, noise and the lane transient were not run on this sizing.

### Flatness to the band edge

- The band sweep ran `ac dec 25` from 5 MHz, whose last point under 800 MHz is 746 MHz, and the measurement took any sweep that bracketed the band. Both allpass decks now sweep eight points an octave from 3.125 MHz, so 50 and 800 MHz are sweep points, and a sweep without either edge fails. At ff, 1.14 V, 105 °C code 31 of band 7 then gave 1.035 dB (0.91 dB up to 746 MHz), with -12.22 dB near 400 MHz and -14.29 dB at 800 MHz (schematic, blocks design run build/cross0).
- The cause is the drain loss of the ladder nodes, which the fixed cross pairs and the damping diode cancel only near tt. At band 7 of that corner the PMOS sources sit 0.11 V from triode and the L 0.18 µm cells lose more at 105 °C, so the net conductance of x1 is 0.24 of its diode's gm and that of x2 0.12, against 0.13 and 0.00 at tt in band 4. The x3 null near the pair frequency fills in to 0.19 of bp, and the response falls by 2 dB above it. Ideal conductances that return the three nodes to their tt loss bring that code to 0.41 dB. At ss, 1.14 V, -40 °C the nodes lose less than at tt, and band 0 errs the other way (0.665 dB).
- PMOS sources and their mirror 1.3 times wider, for more headroom, gave 0.92 dB at ff, 1.14 V, 105 °C, but their drain capacitance took the tuning ratio there to 1.97. They were not kept.
- The compensation is now centred on the spread of the losses instead of on tt: x1 cross pair 3.65 µm (was 3.7), x2 cross pair 12.45 µm (12.35), damping diode 28.1 µm (28.5), xg32 35.8 µm (35.2) and xgo 68.5 µm (68). xg32 holds fc/fr and the pole scale at code 16 of band 4 within 1.2 % of their former values at every corner, and Q within 2 %. A quick deck of bands 0, 3, 5 and 7 at eight codes and all five corners chose the widths.
- Two neighbouring widths of xgo each stopped one transient on a timestep failure, which the former core passed in the same decks. At 68.3 µm the lane at fast stopped at 17 ns in a pad ESD diode. At 68.4 µm the offset bench stopped on fast sample 28 of 90 at 9.08 ns, while a StrongARM regenerated on a bisection probe near its threshold (CI run of the 68.4 µm core). 68.5 µm runs every offset sample and the lane at every corner. Both decks keep their relaxed tolerances, so a later change can meet the same failure.

Band sweep of the final core (schematic, filpass.allpass on allpass_bands_ac.sp with each corner's summer load, design run build/ap_final2) and training on each corner's model (blocks part of the lane design run build/laneA and the crossings design run build/crossA):

| Corner | Flatness (dB) | Ratio | Step (%) | Gain (dB) | Band, code | Headroom (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.665 | 2.19 | 4.02 | -8.58 | 4, 15 | 15 |
| slow | 0.782 | 2.23 | 4.30 | -12.89 | 4, 10 | 10 |
| fast | 0.738 | 2.10 | 3.68 | -6.32 | 4, 21 | 10 |
| slow_cold | 0.824 | 2.29 | 4.30 | -8.77 | 4, 6 | 6 |
| fast_hot_low | 0.814 | 2.02 | 3.67 | -13.06 | 4, 27 | 4 |

The worst code is code 31 of band 0 at every corner, and band 7 at ff, 1.14 V, 105 °C now reaches 0.795 dB. On the same codes the lane made no error in 220 bits at tt, slow and fast, with eyes of 199, 124 and 256 mV and a model error of 6.3, 3.9 and 18.7 % (build/laneA). The fast figure moves by more than a point with the last digit of xgo (20.1 % at 68.4 µm, build/lane2), so the model row holds there without margin. The logic bench on the nominal model rebuilt from that tt run fails two checks of precursor_high, as before, though not the same two: the phase ends 2.54 codes from the h(-1) null and PRBS7 makes errors, where the former model left tap 2 off h(2) (build/logic3).

## Crossed corners and passives

Bench `blocks` runs at the two crossings of crossings.limits.toml (ss, 1.14 V, -40 °C and ff, 1.14 V, 105 °C, `make crossings`) and, outside CI, at tt with the resistors and capacitors at opposite corners (`make passives`). Before the repairs of this round the first lane's blocks failed at ss, 1.14 V, -40 °C as the design review records in cases 17 to 23: the allpass starved and turned low-pass, the termination could not reach 53.5 ohm, the clock buffer and slicer took 562 and 574 ps, the demux found no operating point, and at ff, 1.14 V, 105 °C the summer's output common mode fell to 0.51 V.

After the repairs (schematic, bench `blocks` in the CI run of `signoff run signoff/crossings.toml` on the commit with the final allpass):

| Row | ss, 1.14 V, -40 °C | ff, 1.14 V, 105 °C | Limit |
|---|---|---|---|
| Termination per side after calibration (ohm) | 50.94 (code 20) | 50.63 (code 2) | 46.5 to 53.5 |
| Allpass tuning ratio | 2.28 | 2.04 | 2.0 or more |
| Largest allpass step (%) | 4.33 | 3.78 | 5 or less |
| Allpass flatness, worst code of every band (dB) | 1.24 | 1.29 | 1.0 or less |
| Allpass code and band after training | 31, 0 (ap_end) | 25, 0 | |
| Allpass code headroom (LSB) | 0 | 6 | 1 or more |
| Training time (µs) | 73.83 | 72.43 | 100 or less |
| Input capacitance per side (fF) | 181.7 | 196.6 | 200 (channel model) |
| Energy (pJ/bit) | 9.71 | 18.80 | |
| Model margin at 1e-12 (mV) | -441 | 89 | |

The allpass of the earlier design run (before its x2 rescaling, build/pre_cross) rested at code 17 of band 4 at ss, 1.14 V, -40 °C with 0.93 dB of flatness, and at code 29 of band 2 at ff, 1.14 V, 105 °C with 1.77 dB. The rescaling cured the compression at 600 MHz but moved the h(-2) null below the range at the cold corner.

- The tap-1 loop closes in 667 ps at ss, 1.14 V, -40 °C against the 625 ps UI (tap1_loop.sp, run by `make sweeps`), because the slicer there samples about 200 ps ahead of its clock edge. That figure came from a clock delay of 20 ps, and with the delay measured at that crossing the loop closes in 372 ps (slicer decks and the tap-1 loop, below).
- The allpass compresses a 400 mV sine at 100 MHz by 2.3 dB with 18 % THD at ss, 1.14 V, -40 °C (allpass_tran.sp at band 4, code 16), against 1.2 dB at tt.

With the passives apart (build/passives, the allpass before its last x2 rescaling), res bcs with cap wcs ran through: termination 51.19 ohm per side at code 1, tuning ratio 2.26, step 4.42 %, flatness 1.05 dB, code headroom 6 LSB at code 25 of band 4, training 51.35 µs and 209 fF of input capacitance per side. res wcs with cap bcs stopped in the summer's DC sweep, where the V/R bias amplifier's operating point hit a singular matrix (nodes xbias.r3 and xbias.r7), so no figure of that corner exists. Both results stand in signoff/pending. A start point in the bias cell later removed that stop, and the bench now runs through at both passive corners (summer section, bias start point).

The allpass rows of the crossings table above predate the pole placement and shape after the input buffer change. With that sizing (build/ap5_cross) the ratio is 2.32 and 2.04, the step 4.38 and 3.74 %, the flatness 0.60 and 0.76 dB, and training rests at code 7 and code 26 of band 4 at ss, 1.14 V, -40 °C and ff, 1.14 V, 105 °C.

- On the final allpass (half-gain buffer, pole placement, x3 common-mode load) every block row holds at both crossings in the CI run of a309618 (`signoff run signoff/crossings.toml`, SIGNOFF PASS): termination 50.94 and 50.63 ohm, tuning ratio 2.29 and 2.02, step 4.31 and 3.67 %, flatness 0.62 and 0.90 dB, training at codes 8 and 28 of band 4 (headroom 8 and 3 LSB), input capacitance 181 and 196 fF at ss, 1.14 V, -40 C and ff, 1.14 V, 105 C. `make passives` was not rerun on it, so res wcs with cap bcs still has no figure with the committed summer bias.

- `make passives` on the merged summer (bias start point, nulling pair, tap DACs to vdd), the slicer decks and the replica with offset storage (build/passives) runs through at both passive corners, and every block row holds. With res wcs and cap bcs: termination 50.57 ohm at code 19, tuning ratio 2.11, step 3.75 %, flatness 0.44 dB, training at code 18 of band 4 (headroom 13 LSB), input capacitance 169 fF, energy 15.24 pJ/bit, model margin 137 mV. With res bcs and cap wcs: 51.19 ohm at code 1, 2.27, 4.28 %, 0.45 dB, code 17 of band 4 (headroom 14 LSB), 208 fF, 18.66 pJ/bit, 120 mV. The input capacitance of the second stays above the channel model's 200 fF (signoff/pending, c_in).


## Slicer decks and the tap-1 loop

The slicer figures of the blocks bench come from three decks (strongarm_tb.sp, clock_tb.sp and clock_delay.sp, run by filpass/slicer.py). The two bisection decks cost about 250 and 185 CPU s a corner, so at the five CI corners they took about 36 CPU minutes. We cut their probes and windows and checked every figure against the old decks on the same StrongARM. All figures below are schematic, from `signoff sim ... blocks` at tt and at ss, 1.14 V, -40 C (`build/blk2_tt` and `build/blk2_sc` after, and before the same bench on an export of the previous commit), one run of each deck on a shared machine, so the CPU times carry about 10 % of load noise.

| Deck | tt before (CPU s) | tt after | ss, 1.14 V, -40 C before | after | Change |
|---|---|---|---|---|---|
| strongarm_tb | 249 | 99 | 257 | 137 | 22 threshold probes instead of 32, 0.8 ns probe windows instead of 1 ns, 6.6 ns main transient instead of 8.8 ns, direct Newton at tt |
| clock_tb | 41 | 38 | 46 | 41 | none |
| clock_delay | 186 | 90 | 185 | 92 | 13 sampling-instant probes instead of 24, each read 150 ps after ck_e falls, one set-up run instead of two |

- At the other CI corners the new strongarm_tb took 139 CPU s at slow, 160 s at fast and 132 s at ff, 1.14 V, 105 C (design runs on headers written by hand, same probe counts), and clock_delay.sp 76 to 95 s. The old decks were not run there.
- strongarm_tb: series 0 now halves ±8 mV of summer input six times and widens to the old ±30 mV only when it sees no change of decision. Series 1 keeps the old bracket without its two end probes. Series 2 starts from the series 1 result, scaled by the threshold that the level step predicts and 10 % for the summer's compression, and halves ±15 % eight times. The main transient reads the resolution at the 4th and 5th edges instead of the 6th and 7th, and power and the tone one period earlier.
- strongarm_tb: every operating point of the old deck fell back to gmin stepping (37 of 37 at tt and at ss, 1.14 V, -40 C). Starts on the SR latches and the bias loop let direct Newton converge in about 45 iterations at tt. It still steps in 18 of 27 operating points at slow and ff, 1.14 V, 105 C and in all of them at fast and ss, 1.14 V, -40 C, which takes about 60 of the deck's 137 s at the last. clock_delay.sp steps in every run at every corner. A start from the whole solution converges in 4 to 16 iterations in both decks, but no smaller set of starts that holds across corners was found. Starts on the slicer's tail or reference gates converged for some values (0.57 V) and not for others (0.6 V), and one that converged moved the data-slicer threshold at that corner by 4.8 mV on a trial slicer, because a fresh-start threshold follows the latch states of the operating point. The same effect moved it by 0.8 mV between the old and the new deck (table below). None of those starts was kept.
- clock_delay: the bracket is now centred on where the decided step starts (65 ps before the ck_e edge for the rising step) and is only widened to the old 900 ps when it holds no change of decision. A first version probed the edge right after the operating point, which halves each probe's length, but the instant came 17 ps later at tt than at an edge with a cycle before it, so the probes keep that cycle. The clock-to-q run now also gives the buffer delay.

| Figure at tt | Old decks | New decks | Resolution |
|---|---|---|---|
| clock_delay_ps | 138.00 | 137.96 | 1.0 ps (new), 1.8 ps (old) |
| slicer_clk_to_q_ps | 440.88 | 440.88 | |
| slicer_offset_mv | 0.94 | 1.00 | 0.37 mV (old), 0.39 mV (new) bracket |
| error_threshold_low_mv, high | 115.47, 322.72 | 115.47, 322.69 | 0.63 mV, 0.32 / 0.29 mV bracket |
| error_lsb_mv, error_zero_mv, dlev_error_mv | 6.477, 11.84, -11.04 | 6.476, 11.86, -11.07 | |
| slicer_resolve_ps | 276.8 | 276.2 | |
| slicer_cin_ff, clock cin, power | 11.55 fF, 39.84 fF, 0.1642 mW | 11.52 fF, 39.84 fF, 0.1641 mW | |

At ss, 1.14 V, -40 C the clock delay moved from 242.47 to 242.00 ps, the error thresholds by at most 0.48 mV and the data-slicer offset from -5.03 to -5.81 mV. The probes near that threshold gave opposite decisions in the two decks (below at -5.23 mV in the old one, above at -5.59 mV in the new one), and the new deck gave the same decisions with the old 0.3 ns clock start and 1 ns window, so the change comes from the latch starts above and not from the search. Every row of the bench is met in both runs, with energy 16.54 pJ/bit, margin 96.9 mV and training 51.35 µs at tt, and allpass code headroom 15 LSB at tt and 9 LSB (10 before) at ss, 1.14 V, -40 C.

The tap-1 loop (tap1_loop.sp, 625 ps UI) closes at every corner on the present StrongARM. benches/sweeps.py now measures the clock delay on its own header when none is given, so `make sweeps` no longer takes a fixed 284.2 ps. The tt and ss, 1.14 V, -40 C rows are from benches/sweeps.py on the blocks runs' headers (build/sweeps2_tt, build/sweeps2_sc). The other three ran clock_delay.sp and tap1_loop.sp through filpass/slicer.py and filpass/loop.py on headers written by hand in the form that signoff writes.

| Corner | clock_delay_ps | tap1_loop_ps |
|---|---|---|
| tt | 137.96 | 328.3 |
| slow | 203.35 | 436.9 |
| fast | 93.42 | 261.3 |
| ss, 1.14 V, -40 C | 242.00 | 423.5 |
| ff, 1.14 V, 105 C | 117.33 | 318.1 |

- The 667 ps at ss, 1.14 V, -40 C in the earlier table came from a clock delay of 20 ps, an instant about 200 ps ahead of the ck_e edge. The clock-delay deck before this change and the new one both put the instant at that corner 242 ps after the crossing, 19 ps after the ck_e edge, and the loop counted from there takes 423.0 ps with the old deck's 242.47 ps and 423.5 ps with the new deck's 242.00 ps. The StrongARM was not changed for it.
- Precharging xn and xp, the step that had been planned, was tried with 1.6 µm PMOS devices and 2 to 3 fF of estimated wiring on xn, xp, sn and sp. It removes most of the slicer's memory of the last cycle (the fresh-start instant came 4 ps instead of 17 ps after the warm one at tt, 12 ps at ss, 1.14 V, -40 C) but made the slicer slower and its threshold spread wider, with no gain in the loop. It was not kept. A larger redesign with 0.2 µm input pairs, reference pairs at 0.7 of the gm and a larger latch was sized for about 17 fF of mean input load at tt against 11.5 fF, more than the allpass and summer are sized for, so it was not simulated.

| Figure, xn and xp precharge against the present StrongARM (design runs of the blocks bench and sweeps) | tt | ss, 1.14 V, -40 C |
|---|---|---|
| clock_delay_ps | 172.3 against 138.0 | 292.0 against 242.5 |
| slicer_clk_to_q_ps | 479.5 against 440.9 | 801.8 against 747.1 |
| slicer_resolve_ps | 312.1 against 276.8 | 452.7 against 413.4 |
| slicer_power_mw, clock cin | 0.189 mW, 46.0 fF against 0.164 mW, 39.8 fF | 0.164 mW, 41.7 fF against 0.139 mW, 36.6 fF |
| slicer_cin_ff clocked, in precharge | 10.5, 7.2 fF against 11.6, 6.3 fF | 12.7, 7.1 fF against 13.6, 6.2 fF |
| dlev_error_mv, error_lsb_mv | +14.1, 6.89 against -11.0, 6.48 | +56.7, 7.24 against +38.6, 6.87 |
| tap1_loop_ps | 326.4 against 328.3 | 426.7 against 423.5 |
| Threshold sigma, lone slicer at tt, 39 paired mismatch samples | 11.71 mV against 10.58 mV | |

The mismatch samples ran one StrongARM between two summer-load Thevenin sources at a 0.7 V common mode with the kit's mismatch models (mos_tt_mismatch, seeds 2 to 40, the new devices last in the netlist so that every other device drew the same values, correlation 0.988).

- With the summer whose tap DACs dump to vdd the blocks bench stopped at ss, 1.14 V, -40 °C, because the error threshold at code 16 then lies under a quarter of the level in summer input, below the bracket of series 1, and at code 48 below the wide bracket of series 2 (build/pre_cross, "the probes never change their decision"). An error series that sees no change in its wide bracket now halves 0.02 to 1.5 of the level eleven times. The other corners find the threshold inside the earlier brackets, so their figures do not move, and slow_cold runs again (build/pre_cross_sc). Series 2's first guess misses at every corner with this summer, so it always takes the wide bracket, ten probes more than it needs.
- On the summer whose tap DACs dump to vdd, `benches/sweeps.py` on the headers of the design runs (build/sweeps_tt, _slow, _fast, _sc and _fhl, schematic) closes the tap-1 loop in 294, 393, 235, 372 and 290 ps at tt, slow, fast, ss, 1.14 V, -40 °C and ff, 1.14 V, 105 °C against the 625 ps UI, with the clock delay measured at each (138, 203, 93, 242 and 117 ps).

## Front-end gain against linearity

With the input buffer at about 0.45, two rows failed: the model eye at fast lay 21.2 % above the transistor eye, and the logic bench missed the precursor and precursor_high cases, because the allpass moves h(-2) by only about 12 mV at the slicer at tt. We looked for the cause at fast on a front-end transient before changing the design.

### Where the fast lane departs from the model

The design deck (not kept) is the lane deck of the lane bench with the demux replaced by resistors on its outputs and the termination replica by a stub, so pads, termination, allpass, both summers, bias, dLev, the four StrongARMs, the clock buffer and the tap-3 flip-flops are transistors and the slicers close the DFE loop as in the lane. It ran 200 PRBS7 bits of the lane's seed at the codes that the blocks bench trained at fast (build/base_fast), about 6 CPU minutes, and probed every node from the pads to the slicer inputs (build/diag/fe_fast). It reproduces the lane's gap: a transistor eye of 164 mV against a model eye of 206 mV (25 % on these bits), and a symbol fit of the slicer samples leaves 4.9 mV rms, as the lane run did.

- Causal FIR fits from the pad signal leave 0.4 % of the buffer output unexplained, 3.8 % of x3 and 2.8 % of the allpass output. At the slicer instants the allpass output's symbol fit leaves 3.0 mV rms on a 92.5 mV cursor.
- We then replaced stages by their fitted linear filters and read the eye again. The best linear filter from the pads to the slicer inputs gives 187 mV. The real allpass output through the fitted linear summer gives 197 to 202 mV, and the fitted linear allpass through the same summer 193 to 198 mV. The allpass's nonlinearity therefore costs the eye nothing at fast, the summer about 35 mV, and about 10 % is a linear difference between the chain and the model's pulse.
- Of the summer's share, the square and cube of the allpass output explain about 22 mV and the products of the allpass output with the tap decisions about 12 mV. The input pair compresses, and the tap currents move its operating point. At fast the allpass output reaches 216 mV, so the summer's input pair sees up to 360 mV of output-referred signal before the taps take the postcursors off, against a 5 % compression point of 133 mV at its input (216 mV at its output).
- The pair ran on about 1 mA, because the tap DACs dumped their unused current into the loads. The loads carry a fixed current (the common-mode loop holds 3/5 of vdd), so every tap's full scale was taken from the pair.

### Authority needed at the slicer

The logic bench on the nominal model with the front-end response scaled (design runs) shows how much signal the precursor cases need. At 1.5 times the present gain the precursor case passes and precursor_high fails five checks (taps outside 3 LSB, PRBS7 checker not locked). At 1.6, 1.75 and 2 times every precursor case passes. The slicer signal at tt must therefore grow by about 1.6 times.

### Attempts

1. x3 at half swing (xgin 28.3 to 14.15 um, xgo 68 to 136 um, x3 sources 350 to 308 um, output sources 160 to 280 um). The band sweep at tt lost 2.7 dB of gain (-8.1 to -10.8 dB at band 4) for 3.8 mW more. The output node's drain conductance (xgo 0.83, xgff 0.29 and the PMOS sources 0.48 mS a side at tt) already halves the 300 ohm load, and the wider devices add to it and to the capacitance. Dropped.
2. Tap DACs dumping to vdd and the buffer loads from 1.3 to 1.9 um. The pair then takes the load current that the taps do not steer. At fast the summer gain rose from 1.66 to 2.04 at tap code 32 (2.18 at code 16 and 1.86 at code 48), its 5 % compression point at code 32 from 140 to 191 mV, and its time constant fell from 50.9 to 43.6 ps, because the dump switches left the outputs. The allpass gained 2.6 dB at tt and fast. The blocks bench met every row at tt and fast (build/fe1_tt, build/fe1_fast: tuning ratio 2.197 and 2.110, step 4.03 and 3.69 %, flatness 0.43 and 0.51 dB, headroom 15 and 8 LSB, 16.53 pJ/bit at tt), and the logic bench on the nominal model from that tt run had no failure (build/logic_s1b1). The front-end transient at fast on the codes of build/fe1_fast (build/diag/fe_fast_fe1), however, gave a transistor eye of 185 mV against a model eye of 338 mV. The allpass output's symbol fit now leaves 6.2 % of its cursor (x1 7.8 %), and the best linear filter of the chain gives 268 mV, so the chain compresses far beyond the model's limits. The allpass limit comes from a 100 MHz sine, which does not excite the ladder nodes where they peak near the poles. This sizing was not taken to a lane.
3. Tap DACs dumping to vdd alone, buffer unchanged (lane bench design runs build/lane_fast_s1 and build/lane_tt_s1, 220 bits, no error). The model still took the summer at tap code 32. The eyes grew to 220.5 mV at fast and 181.9 mV at tt, but the model missed by 23.6 % at fast (272.5 mV) and by 8.1 % at tt (195.5 mV). A symbol fit of the slicer samples of both runs, after the DFE, gave a transistor cursor 7 % above the model's at fast (188 against 176 mV) and 5 % above at tt, and 15 mV of h(1) left on the transistors at fast against 4.5 mV in the model. Training had rested the taps near code 16 to 23, where the pair carries more current and has more gain than at code 32, so the taps trained on the model under-cancelled the transistors' postcursors.
4. The chain deck and the summer sweep now take every tap at code 16, where training rests at tt and fast. The summer gain of the nominal model rose from 1.55 to 1.98 (build/model_tt, tt header of build/base_tt), and the logic bench on it failed 2 checks instead of 9 (build/logic_s2): the precursor case passes, and precursor_high ends 2.2 phase codes from the h(-1) null (2 allowed) with PRBS7 errors, at h(-2) of -50 mV.
   On the lane (build/lane_fast_s2 and build/lane_tt_s2, 220 bits, no error) the eye is 249.3 mV at fast against a model eye of 297.4 mV (20.5 %) and 194.9 mV at tt against 208.0 mV (7.7 %). The slow lane and the blocks bench at slow were not run on this summer. The symbol fit at fast now gives the model's cursor (186.5 against 189.8 mV), but the transistors keep 6.6 mV more h(1) after the DFE, 3.5 mV more h(-2) and 6.3 mV rms (17.5 mV at most) that no linear response explains, as before the change. The band sweeps of these runs give ratio 2.104 and 2.193, step 3.69 and 4.03 % and flatness 0.53 and 0.45 dB at fast and tt, with 8 and 15 LSB of code headroom. The energy was not rerun on this state; the blocks run with the same summer and the larger buffer loads (build/fe1_tt) gave 16.53 pJ/bit at tt.
5. Buffer loads at 1.55 um on top of this summer (model and logic only, not run on the lane): the allpass gains 1.2 dB at tt, and the logic bench fails one check, PRBS7 errors in precursor_high (build/diag/logic_b155).
6. Buffer loads at 1.7 um on top of this summer (model and logic only): the allpass gains 1.85 dB at tt (-6.72 dB at band 4, flatness 0.43 dB), and the logic bench passes every case (build/diag/logic_b17). Neither the lane nor the front-end transient at fast was run on it, and the buffer stays at 1.3 um until the fast corner is shown to agree with the model at that gain.

The two rows pull against each other. The precursor cases need about 1.6 times the slicer signal that the half-gain buffer gave at tt, while the fast corner, whose front end has about 1.4 times the gain of tt (2.3 dB in the allpass, 7 % in the summer), already runs the summer's input pair and the ladder near the end of the range that the model describes. Both can be met only by a front end whose gain does not rise from tt to fast, or by a ladder and summer with a wider linear range at fast. The remaining h(1) and h(-2) gaps after the DFE were not traced.

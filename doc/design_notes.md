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

# Filpass

Filpass is one NRZ receive lane at 1.6 Gb/s for the host-side electrical interface of an optical module, in SG13G2 CMOS at 1.2 V. It takes a differential signal at its pads and delivers 8-bit words at 200 MHz, which the training logic packs into 16-bit words at 100 MHz. The forward equaliser is a third-order gm-C allpass built from pseudo-differential NMOS transconductors behind a PMOS input buffer. It reshapes the phase of the channel's pulse to remove precursor ISI without boosting noise. A half-rate decision-feedback equaliser with three taps, the first one direct, cancels the postcursors.

```
                 bench driver (50 ohm/side, 1.8 Vppd open circuit, 60 ps)       clk800p/n (50 ohm/side, 60 ps)
                          |                                                           |
                 channel (coupled RLGC, 14 dB at 800 MHz)                       clock_buffer ---> ck_e, ck_o
                          |                                                           |
 rxp/rxn -- pad_esd -- termination -- allpass_core --+-- summer (even) -- strongarm d_e, e_e --+
                       (5-bit trim)   (5-bit cap,    |   taps, offset DAC, short               |-- demux 1:8 --> w[7:0], err[1:0], clk200
                          vtt <------ 3-bit gm band) +-- summer (odd)  -- strongarm d_o, e_o --+
                                                          tap 1 crosses directly between the phases
```

Every block of the data path is a hand-written SPICE subcircuit of kit devices in `circuits/`, one block a file, with the reason for each size beside the device. `circuits/lane.spice` connects them and holds no device of its own. Behavioural stand-ins used while closing the lane live in `benches/behavioural/` and are never reached from `circuits/`. The training logic is synthesisable SystemVerilog in `rtl/`, and the statistical and bit-by-bit model is Python in `model/`.

The lane trains itself. At every corner the bench first runs the block simulations that the model needs, builds that corner's model from them, and lets the RTL train on it in Icarus. The transistor lane then runs on the codes and the clock phase that the logic found.

## Results

Figures marked schematic are from kit transistors with the kit's pre-layout junction areas and estimated wire loads, simulated in ngspice 45. Nothing is extracted yet. Figures marked model come from the corner model that the same run built from its own block simulations, and the training figures from the RTL trained on that model in Icarus.

Runs: every figure below comes from the CI run (`.ci/run` on a clean clone) of commit c3031ae, whose circuits, benches and model this README's commit keeps, through `signoff run signoff/filpass.toml` (benches `blocks`, `lane` and `offset`, the last over 30 mismatch samples a corner) and `signoff run signoff/crossings.toml`. Design runs of the same circuits (`signoff sim` in build/laneA and build/crossA, the offset bench on the CI's 90 mismatch headers in build/offA) gave the same figures wherever the two were compared (eyes, model eyes, model error, trained codes, margin, the crossings' allpass rows and the worst offset of each corner), and other CPU times.

| Figure | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 | 0 | 0 | 0 | lane | schematic |
| PRBS7 bits compared (260 sent, 40 warm-up) | 127 or more | 220 | 220 | 220 | lane | schematic |
| Eye height at the data-slicer inputs (mV) | 70 or more at slow | 199 | 124 | 256 | lane | schematic |
| Eye width at the data-slicer inputs (UI) | 0.45 at slow (stretch) | 0.77 | 0.87 | 0.65 | lane | schematic |
| Model eye, same bits, codes and instants (mV) |  | 210 | 129 | 300 | lane | model |
| Model eye against the transistor eye (%) | 20 or less | 6.3 | 3.9 | 18.7 | lane | model, schematic |
| Latency, driver bit to the word clock edge that presents it (UI) |  | 16.2 | 16.7 | 15.9 | lane | schematic |
| CPU per simulated bit of the transistor lane (s) | 2.5 or less | 2.16 | 2.10 | 2.10 | lane |  |
| Training time (µs) | 100 or less | 51.4 | 51.4 | 51.4 | blocks | model, RTL |
| Allpass code and gm band after training | | 15, 4 | 10, 4 | 21, 4 | blocks | model, RTL |
| Allpass code headroom (LSB) | 1 or more | 15 | 10 | 10 | blocks | model, RTL |
| Vertical margin at 1e-12 with the noise of `model_noise_mv` (3.3, 2.8 and 3.6 mV rms) and 2 ps rms of jitter assumed (mV) | 25 or more (stretch) | 133 | 73 | 207 | blocks | model |
| Energy, summed block by block (pJ/bit) | 20 or less at tt | 16.80 | 15.40 | 18.93 | blocks | schematic |
| Allpass power at band 4 (mW) |  | 19.2 | 18.4 | 20.9 | blocks | schematic |
| Allpass pole tuning ratio, worst band | 2.0 or more | 2.19 | 2.23 | 2.10 | blocks | schematic |
| Largest allpass pole step, worst band (%) | 5 or less | 4.02 | 4.30 | 3.68 | blocks | schematic |
| Allpass flatness 50 to 800 MHz, worst code of every band (dB) | 1.0 or less | 0.66 | 0.78 | 0.74 | blocks | schematic |
| Allpass in-band gain, worst code of every band (dB) |  | -8.58 | -12.88 | -6.32 | blocks | schematic |
| Allpass limit, tanh fit to a 400 mV sine at 100 MHz (mV) |  | 3722 | 1558 | linear | blocks | schematic |
| Clock delay, clk800 crossing to sampling instant (ps) |  | 138 | 203 | 93 | blocks | schematic |
| Termination per side after calibration on the replica (ohm) | 46.5 to 53.5 | 50.81 | 51.11 | 50.22 | blocks | schematic |
| Termination code found by the logic's search on the replica |  | 10 | 18 | 3 | blocks | schematic, RTL search |
| Input capacitance per side at 800 MHz (fF) | 200 (channel model) | 188 | 188 | 187 | blocks | schematic |
| Worst trimmed data-slicer offset over the mismatch samples (mV) | 12 or less | 1.84 (30) | 3.53 (30) | 1.92 (30) | offset | schematic, RTL search |

The lane carries PRBS7 at every corner on the codes that the logic found on the model of the same corner. The allpass input buffer runs at about half its former gain, and a common-mode load on x3 holds that node's common mode at signal frequencies. The summer's tap DACs dump their unused current to vdd, so the input pair keeps the load current that the taps do not steer and the summer's gain rises to about 2 at tt. The model's eye is within 20 % of the transistors' at every corner. At fast it is 18.7 % above it, where the summer's input pair runs near the end of its linear range (design notes, front-end gain against linearity), and that figure moves by more than a point with the last digit of an allpass width (design notes, flatness to the band edge). Every offset sample runs at every corner, and the worst trimmed offset is 3.53 mV. The rows that are not met stand in `signoff/pending`.

### Crossed corners

Bench `blocks` at the two crossings of `signoff/crossings.toml` in the same CI run:

| Figure | Limit | ss, 1.14 V, -40 °C | ff, 1.14 V, 105 °C | Source |
|---|---|---|---|---|
| Termination per side after calibration (ohm) | 46.5 to 53.5 | 50.61 | 50.63 | schematic |
| Allpass pole tuning ratio, worst band | 2.0 or more | 2.29 | 2.02 | schematic |
| Largest allpass pole step, worst band (%) | 5 or less | 4.30 | 3.67 | schematic |
| Allpass flatness, worst code of every band (dB) | 1.0 or less | 0.82 | 0.81 | schematic |
| Allpass code and gm band after training | | 6, 4 | 27, 4 | model, RTL |
| Allpass code headroom (LSB) | 1 or more | 6 | 4 | model, RTL |
| Training time (µs) | 100 or less | 51.4 | 51.4 | model, RTL |
| Input capacitance per side (fF) | 200 (channel model) | 179 | 196 | schematic |
| Energy (pJ/bit) | | 10.90 | 21.43 | schematic |

`make passives` runs the same bench at tt with the resistors and capacitors at opposite corners (design run build/passives, schematic). Every block row holds at both, and the input capacitance is 169 fF with res wcs and cap bcs and 208 fF with res bcs and cap wcs (design notes, crossed corners and passives).

The whole of CI (`.ci/run` on a clean clone of c3031ae, 8 cores) took 1810 s of wall time and 132.7 CPU minutes. In that run the lane cost 2.10 to 2.16 CPU s per simulated bit, an offset sample 12.6 to 39.0 CPU s and the logic bench 72 CPU s. The offset bench exceeds its 20 s a sample at tt and fast, which stands in `signoff/pending`.

A short transient proves no low error rate, and ngspice's devices are silent in transient. The PRBS rows count the bits that were simulated and compared, and the margin at 1e-12 is a model estimate under the noise and jitter that it states.

![Eye at typical](doc/plots/eye_tt.png)

The eye is the even data-slicer input of the `lane` run at tt in the CI run of a309618 (schematic), folded on its modelled sampling instant, made by `benches/plot_eye.py`.

![Model margin at typical](doc/plots/margin_tt.png)

The margin scan is the model of the same run at its trained codes against the bench phase, made by `benches/plot_margin.py`.

## Training at each corner

Bench `blocks` and bench `lane` are one script, `benches/lane.py`. At its corner it runs the block decks that the model needs (front end with the channel, allpass AC at every capacitor code of every gm band loaded by both summer inputs, summer, DAC steps, slicer and clock path), builds the corner model (`corner_model.json` in the run folder) and runs `benches/logic/train.py`, which closes the loops of the RTL around the bit-by-bit model of that corner with PRBS15 from the far end. The trained codes and the requested phase are printed (`code_*`), with `train_us`, `ap_code_headroom` and the model's vertical margin at 1e-12 at those codes (`margin_mv`, with the front end's noise from its .noise run and 1 mV rms of slicer noise, printed together as `model_noise_mv`, and 2 ps rms of jitter assumed, printed as `model_jitter_ps`). Bench `blocks` adds the demux bench and the energy sum.

Bench `lane` then runs the whole transistor lane on the trained codes with the bench clock at 1.25 ns plus the phase code times 19.53 ps. It sends 260 PRBS7 bits from the seed 0110101, so the judged bits are none that training saw, and compares them after 40 warm-up bits. The eye is read at each slicer's own instant, the clock crossing plus the clock delay measured at that corner in the same run. The bench also prints:

- the model eye over exactly the same bits, codes and instants, without noise, and `model_error_pct`, the larger of the two slicers' errors against the transistor eye;
- `error_bit_mismatches` and `error_bits_compared`, the error bits of the words against the slicer input less dLev at the instant that they judged (levels within 10 mV of dLev are not judged);
- `checker_errors` and `checker_bits`, the words sent through the RTL packer and PRBS7 checker in Icarus;
- `latency_ui`, from the start of a bit at the driver to the word clock edge that presents it in bit 0 of a word, and `cpu_s_per_bit`.

The termination code of the lane is the one that the logic's search finds on the transistor replica at the same corner (printed as `code_t`). Both offsets stay at code 32 in the lane, which has no mismatch. The offset nulling on mismatched transistors is bench `offset`.

## Lane ports

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | input | Data from the channel, common mode at vtt (the link is AC coupled) |
| clk800p, clk800n | input | Half-rate clock, DC-coupled CMOS inputs with their threshold near 0.6 V, driven from 0.4 to 0.8 V per side in the bench. The even slicers sample on the rising edge of clk800p, the odd ones on its falling edge |
| t0..t4 | input | Termination trim, higher code lower resistance, set by calibration against rext |
| ap0..ap4, gm0..gm2 | input | Allpass capacitor code (higher code, lower pole frequency) and gm band |
| tap1_0..5, tap2_0..5, tap3_0..5 | input | DFE taps, shared by both phases (0 to 180, 120 and 80 mV at the slicer input) |
| dlev0..5 | input | Error-slicer level, about 6.4 mV per step |
| ofse0..5, ofso0..5 | input | Offset trim of each summer, offset binary, code 32 is zero, about 1.5 mV per step |
| short, short_ap | input | Summer tail current moved from the input pair to the nulling pair; allpass inputs cut from the pads and shorted to vtt |
| w0..w7 | output | Word of 8 bits in time order, w0 the oldest and always an even-phase bit |
| err0, err1 | output | err0 is the even error decision taken at the same clock edge as w0, err1 the odd one of w1. An error bit is 1 when the slicer input was above +dLev |
| clk200 | output | Word clock. Outputs change after its rising edge and are stable from 1 ns after it to the next one |
| rst | input | Reset of the word-clock dividers, active high. The lane bench holds it high for 2 ns |
| rext, cal_clk, cal_out | analog, input, output | Termination calibration: reference resistor of 500 ohm to ground, comparator strobe, and the decision (1 while the replica is above rext/10) |
| vdd, vss | supply | 1.2 V +-5 % |

The termination replica (`circuits/term_replica.spice`) is one side at ten times the resistance, returned to vtt. Its drop and the drop of a matched current in rext are sampled onto capacitors, moved to ground and compared by a preamplifier, two gain stages and a latch on every cal_clk strobe. Capacitors ahead of the latch store the offset of the amplifier chain while cal_clk is low.

## Training logic

The training logic (`rtl/`, SystemVerilog) runs on clk200 from the lane. Every flop is clocked by clk200 and reset asynchronously by rst_n (active low), and a 100 MHz enable that toggles on every clk200 cycle stands in for a divided clock. The sequencer timers, the termination search, the 16-bit packer and the PRBS7 generator and checker advance on that enable. The LMS votes and the offset counts use every 8-bit word at clk200, because each word brings two error samples.

| Module | File | Function |
|---|---|---|
| filpass_logic | rtl/filpass_logic.sv | Top level, input registers, 100 MHz enable, one LMS engine per coefficient |
| sequencer | rtl/sequencer.sv | Steps and time-outs, status and flags, gm band watch, allpass and phase freezes |
| term_cal | rtl/term_cal.sv | Termination search on cal_clk and cal_out, out-of-range flags |
| offset_null | rtl/offset_null.sv | Offset search of both summers on the data-bit majority |
| lms_votes | rtl/lms_votes.sv | Sign-sign votes of each word for the phase, the allpass, the taps and dLev |
| lms_engine | rtl/lms_engine.sv | 4-bit pre-counter, 6-bit counter (saturating, or circular for the phase), optional step gap, freeze |
| code_histogram | rtl/code_histogram.sv | 64-bin visit histogram and its most visited bin, for the allpass code and then the phase |
| word_packer | rtl/word_packer.sv | Two 8-bit words into one 16-bit word at 100 MHz |
| prbs7_gen, prbs7_check | rtl/prbs7_gen.sv, rtl/prbs7_check.sv | PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker |
| registers | rtl/registers.sv | Register block |

### Sequence

Training starts at reset release (or a restart written to CONTROL) and walks through the steps below. Every step has a time-out or a fixed length, and together they add up to 90 µs, so training ends within the specification's 100 µs whatever happens. The time used at typical is printed by the logic bench.

| Code | Step | What happens | Time-out (µs) |
|---|---|---|---|
| 1 | settle | Codes at their reset values. Bias and common mode settle, except the AC-coupled ladder gate bias and the x3 common-mode loop, which take several microseconds more after a supply ramp | 2 (fixed) |
| 2 | termination | 5-bit search of t on the replica comparator | 2 |
| 3 | offset_summer | Offset search of ofs_e and ofs_o with the summer's tail current on its nulling pair (short_sum) | 12 |
| 4 | offset_allpass | Second search from the first result with the allpass cut from the pads and shorted to vtt (short_ap) | 4 |
| 5 | acquire | Phase, taps and dLev adapt, allpass held; signal detection at the end | 4 (fixed) |
| 6 | adapt | All loops, gm band steps, allpass freeze at its most visited code | 48 |
| 7 | phase | Phase, taps and dLev adapt, phase freeze at its most visited code | 12 |
| 8 | taps | Taps and dLev alone | 5 (fixed) |
| 9 | freeze | Every loop frozen, PRBS7 checker free to lock | 1 (fixed) |
| 10 | done | Training complete | |
| 11 | halt | Training stopped at the step named in STATUS | |

- **Termination.** The search starts at code 16 and keeps each trial bit (16, 8, 4, 2, 1) while the comparator says that the replica is still above rext/10. A decision is the majority of three cal_clk strobes, taken 80 ns after a code change. A last decision at the result finds a reference outside the trim range. If the replica is still high at code 31 (term_top) or still low at code 0 (term_bottom), the flag is set, STATUS names the termination step, t returns to the nominal code 16 and training goes on. The logic can't tell a stuck comparator from such a reference, and both end the same way.
- **Offsets.** Both summers are searched at once, ofs_e on the even bits w0, w2, w4, w6 and ofs_o on the odd bits. At each trial the data bits of a window are counted after 8 words of settling, and a majority of ones (offset above zero) moves the code down, otherwise up, by 16, 8, 4, 2, 1 and 1. The first pass starts at 32 and counts 1024 bits a slicer per trial. The second pass starts at the first result and counts 384 bits, so the code then also nulls the allpass offset.
- **Votes.** An error sample is used only when its data bit is 1, and e is +1 when the slicer input was above +dLev. The phase moves with e(n)·d(n+1), the allpass with e(n)·d(n+2), tap k with e(n)·d(n-k) and dLev with e(n). err0 pairs with w0 and err1 with w1, so d(n+1) and d(n+2) are w1 and w2 for err0 and w2 and w3 for err1, all in the same word, while d(n-1), d(n-2) and d(n-3) may come from the previous word. Each engine sums the net vote of a word into a 4-bit pre-counter that starts at 8. Eight net votes one way step the 6-bit counter and restart the pre-counter. The counter saturates at 31 for the allpass and at 63 for the taps and dLev. A freeze bit holds counter and pre-counter.
- **Phase.** A positive e(n)·d(n+1) is a positive h(-1), a sampling instant too late, so the phase code falls, and the loop rests where h(-1) is zero. Between two cursor switches h(-1) rises with the phase across a whole UI (-36 to +194 mV at band 4 code 16 on the nominal model, about 6 mV a code near the null), and the only other sign change, at the cursor switch, pushes the loop away. The phase counter is circular and wraps modulo 64, because a null one UI away is the same instant with the two slicers swapped. The loop starts at phase 0 in the acquire step, so no coarse search is needed.
- **Allpass.** A positive e(n)·d(n+2) is a positive h(-2), poles too low, so the code falls (higher pole frequency), and the loop rests where h(-2) falls through zero with rising pole frequency. The counter steps at most once in 64 words (320 ns), so the phase loop can follow the delay that each code step brings.
- **Signal detection.** At the end of the acquire step a dLev under 6 codes (about 38 mV) means no signal at the far end. The no_signal flag is set and training halts in the acquire step.
- **Band watch.** The allpass code is watched through the adapt step. When it has rested for 2 µs within one code of an end, the gm band steps (code near 31: band down, code near 0: band up, since a higher gm raises the pole frequency and a higher code lowers it). A step down restarts the code at 16, which gives about the delay that code 31 gave one band higher, while a step up keeps the code, because the bands differ little at code 0. The histogram restarts, and dLev, the taps and the phase keep their values. The band never reverses its direction within one training run and stops at 0 and 7.
- **Allpass freeze.** From 6 µs into the adapt step the allpass code is sampled every 8 words into the histogram. When it holds 256 samples (10.24 µs), the code freezes at the most visited bin (the lower code on a tie). A code frozen at 0 or 31 sets the ap_end flag. If the histogram is not full at the adapt time-out, the code freezes at its most visited bin so far, STATUS names the adapt step and training goes on.
- **Phase freeze.** The histogram then restarts on the phase, sampled every 8 words, and the phase freezes at its most visited code after 256 samples. A time-out freezes it at the partial histogram, names the phase step in STATUS and goes on.
- **Allpass at an end.** When h(-2) has no null inside the range of any band, training still completes with the code at the end that comes nearest and the ap_end flag, and STATUS stays none. The allpass places its poles so that the stable null lies inside the range of band 4 at tt, slow and ss, 1.14 V, -40 °C, and inside band 3 or 2 at the fast corners, which training reaches by stepping down.
- **Words and PRBS7.** word16 carries two 8-bit words, with w0 of the older word in bit 0 and bits in time order, and word16_valid marks each new word at 100 MHz. The checker locks after two clean self-consistent words (b[i] = b[i-6] xor b[i-7], all-zero words excluded), then runs its own register and counts each wrong bit once. Four words in a row with 4 or more errors drop the lock. CONTROL.loopback checks the generator's own output.

Training uses PRBS15 from the far end. With PRBS7 the pull on the allpass near code 0 is weak and of the wrong sign on the nominal model as it stood before it took the allpass limit (linear model), because the short pattern ties a(n+2) to products of other symbols that the sign of the error sees. Over about 40000 error samples on ones at the h(-1) null with the taps at the pulse, E[sign(e)·d(n+2)] at code 0 is +0.013 (band 4) and +0.020 (band 7) with PRBS7, against -0.032 and -0.016 with PRBS15.

### Failure outcomes

Each case runs in the logic bench (`benches/logic/run.py`) on the nominal typical model and must end as listed. In every case no saturating code may wrap (a jump from one end of its range to the other), and training must end within 100 µs. Every case that completes with a signal is also held against the model at its trained codes. The phase must lie within 2 codes of an h(-1) null of the trained band and code, each tap within 3 LSB and dLev within 2 LSB of the rest point that sign-sign loops reach on the model (noise-free slicer inputs through the allpass and summer limits over the samples whose cursor is a one, where the conditional medians of the residual agree), and a PRBS7 lane on the trained codes must run error-free with at least 4000 bits compared.

| Case | Lane model | Outcome |
|---|---|---|
| normal | PRBS15, rext 500 ohm | done, status none, no flag, allpass inside 1..30, h(-2) within 3 mV of zero |
| precursor | precursor_mv = -10 | done, status none, no flag, gm band stepped down, allpass inside 1..30, h(-2) within 3 mV of zero |
| precursor_high | precursor_mv = -40 | done, status none, flag ap_end, gm band stepped down to 0, allpass at 31 |
| precursor_plus | precursor_mv = +10 | done, status none, flag ap_end, gm band stepped up to 7, allpass at code 1 or below |
| prbs7 | PRBS7 training traffic | done, status none, no flag but ap_end |
| rext_high | rext 800 ohm | done, status termination, flag term_bottom, t = 16 |
| rext_low | rext 300 ohm | done, status termination, flag term_top, t = 16 |
| comparator_stuck_0 | comparator_stuck=0 | as rext_high |
| comparator_stuck_1 | comparator_stuck=1 | as rext_low |
| no_signal | pattern=None | halt, status acquire, flag no_signal |

The option precursor_mv of the lane model adds a fixed second precursor (precursor_mv times a(n+2), in mV at the slicer input) to every sample. A negative one moves the h(-2) null to lower pole frequencies and a positive one to higher ones, so the cases put the optimum inside a lower band and beyond either end of the range.

On the nominal typical model of the present allpass (`logic` bench in the CI run of c3031ae, RTL and model) nine cases end as listed and the precursor_high case does not: failures = 2, unknown_outputs = 0, train_us = 51.35, 72 CPU s for the whole bench. The normal case stays in band 4 and freezes the allpass at code 15, where h(-2) is -0.1 mV, with phase 61, 0.12 codes from the h(-1) null, taps 19, 13 and 12 (60.4, 27.6 and 17.0 mV against the model's sign-sign rest point of 65.4, 27.9 and 15.7 mV) and dLev 30 (128.4 against 131.8 mV), and PRBS7 runs on those codes without error (4736 bits compared). In the precursor_high case -40 mV moves the null below the range of band 0, so the code rails at 31 of band 0 with ap_end as it must, but the phase ends 2.54 codes from the h(-1) null and PRBS7 makes 24 errors in 4736 bits. That miss stands in `signoff/pending`.

| Step | Used in the normal case (µs) | Time-out (µs) |
|---|---|---|
| settle | 1.95 | 2 |
| termination | 1.10 | 2 |
| offset_summer | 7.95 | 12 |
| offset_allpass | 3.20 | 4 |
| acquire | 3.95 | 4 |
| adapt | 16.60 | 48 |
| phase | 10.55 | 12 |
| taps | 5.00 | 5 |
| freeze | 1.00 | 1 |
| total | 51.35 | 90 |

![Training at typical](doc/plots/training_tt.png)

The plot shows the codes of the normal case against time, made by `benches/logic/plot_training.py`.

### Benches and harness

| Command | What it does |
|---|---|
| `.venv/bin/python benches/logic/run.py` | Logic bench: reset test and the cases above in Icarus through cocotb, around `model.bitwise.LaneModel` on `model.corner.nominal()`. Prints each case, the model's figures at the trained codes, the time of every step against its budget, `train_us`, `cpu_s`, `unknown_outputs` and `failures` |
| `.venv/bin/python benches/logic/train.py --corner CORNER_JSON --out RESULT_JSON [--seed N] [--dir D]` | The normal case on one corner's model. Writes the final codes (t, ap, gm, tap1..3, dlev, ofse, ofso, phase, short, short_ap), train_us, step, status, flags, the step entry times, the PRBS7 check, the model's figures at the trained codes and a trace of the codes every 0.25 µs. Exits with 1 unless training ends done with status none. Flags alone (for instance ap_end) do not fail it |
| `.venv/bin/python benches/logic/check_words.py WORDS_FILE` | Feeds 8-bit words (one integer a line, oldest first) through the RTL packer and checker in Icarus and prints `checker_errors`, `checker_bits` (compared after lock) and `checker_locked` |
| `.venv/bin/python benches/logic/plot_training.py [RESULT_JSON]` | Plots the codes against time from the bench's normal case (build/logic/bench/normal.json) into doc/plots/training_tt.png |

The reset test drives every input to a known value, holds rst_n low for three cycles and then runs 300 cycles while it walks the register address. It counts every output bit of filpass_logic that was ever x or z (`unknown_outputs`).

## Registers

The register port is reg_addr[4:0], reg_write, reg_wdata[15:0] and reg_rdata[15:0]. A write takes effect at the rising edge of clk200 with reg_write high, and reg_rdata follows reg_addr without a clock. Unused addresses and bits read 0.

| Address | Name | Fields | Reset value | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] restart training (reads 0), [1] clear the PRBS7 checker (reads 0), [2] loopback (checker on the generator), [9:4] force freeze {phase, dlev, tap3, tap2, tap1, ap} | 0x0000 | read/write |
| 0x01 | STATUS | [3:0] step (codes in the sequence table), [7:4] failed step (0 none), [8] done (complete or halted) | 0x0001 | read |
| 0x02 | FLAGS | [0] term_top, [1] term_bottom, [2] ap_end, [3] no_signal, [15:12] gm band steps | 0x0000 | read |
| 0x03 | TERM_AP | [4:0] t, [9:5] ap, [12:10] gm | 0x1210 | read |
| 0x04 | TAPS12 | [5:0] tap1, [13:8] tap2 | 0x0000 | read |
| 0x05 | TAP3_DLEV | [5:0] tap3, [13:8] dlev | 0x0000 | read |
| 0x06 | OFFSETS | [5:0] ofs_e, [13:8] ofs_o | 0x2020 | read |
| 0x07 | PHASE | [5:0] phase | 0x0000 | read |
| 0x08 | TRAIN_TIME | 100 MHz ticks (10 ns) from reset release to done or halt, saturating | 0x0000 | read |
| 0x09 | CHECK_STATUS | [0] checker locked | 0x0000 | read |
| 0x0A | CHECK_ERRORS | bit errors since lock, saturating | 0x0000 | read |
| 0x0B | CHECK_BITS_LOW | bits compared since lock, [15:0] | 0x0000 | read |
| 0x0C | CHECK_BITS_HIGH | bits compared since lock, [31:16] | 0x0000 | read |

## Channel and bench

The channel is the project's own model and no compliance with a standard is claimed. `channel/gen_channel.py` writes a coupled RLGC ladder with skin and dielectric branches, two via stubs and an edge connector, with 14.0 dB of differential loss at 800 MHz between 100 ohm ports and 200 fF per side at the driver end, and a Touchstone file of the same network for board teams. The bench driver is 50 ohm per side with a 1.8 Vppd open-circuit swing and 60 ps (20 to 80 %) edges, AC coupled so that the line sits at the lane's vtt. The clock is 800 MHz differential through 50 ohm per side with 60 ps edges, from 0.4 to 0.8 V on each side (0.6 V common mode), and its phase is a bench parameter. The clock pins are DC-coupled CMOS inputs with their threshold near 0.6 V (0.57 to 0.64 V for the receiver inverter alone over the five corners, DC sweeps of the schematic, design run build/clkth), so a clock centred well above that threshold, as a CML driver gives, leaves the clock buffer without edges.

![Channel loss](doc/plots/channel_loss.png)


## Sign-off

The project is judged by `signoff`, a tool that it needs and does not contain. `signoff run signoff/filpass.toml` runs the project's benches at the typical, slow and fast corners and holds each figure to the specification's limits, which stand in `signoff/filpass.limits.toml` (a copy of the locked file, never edited). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet. `signoff run signoff/crossings.toml` runs bench `blocks` at ss, 1.14 V, -40 °C and ff, 1.14 V, 105 °C against the block rows of `signoff/crossings.limits.toml`.

## Setting up and running

On a fresh machine with the tools of the kit installed (ngspice 45, the SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, `signoff`):

```
make lane    # the whole transistor lane at typical, with its results
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

The Makefile builds a Python virtual environment in `.venv` from `requirements.txt` (numpy, scipy, scikit-rf, cocotb, pytest, matplotlib, all served as named). `.ci/run` installs make, git, patch and Icarus when they are missing, calls `make test` and prints the CPU and wall time of the whole run at its end.

| Command | What it does |
|---|---|
| `make lane` | `signoff sim signoff/filpass.toml lane --corner tt` |
| `make blocks` | the blocks bench at typical: block figures, model, training, energy |
| `make model` | rewrites `model/nominal_tt.json` from a typical blocks run |
| `make sweeps` | the tap-1 loop, summer start-up and allpass linearity runs that the blocks bench leaves out |
| `make channel` | regenerates `channel/channel.spice` and `channel/channel.s4p` |
| `make plots` | the channel loss, the eye and the margin scan in `doc/plots/` from the last `make lane` run (`LANE_RUN=` names another run folder) |
| `make logic` | the logic bench around the nominal model, which also redraws `doc/plots/training_tt.png` |
| `make offset` | the offset bench on its 30 mismatch samples at typical (`benches/offset.py`, design notes, offset bench) |
| `make offset-driven` | the offset bench on one sample per corner with the far end transmitting during nulling |
| `make crossings` | bench `blocks` at the two crossings of `signoff/crossings.toml` |
| `make passives` | bench `blocks` at tt with the resistors and capacitors at opposite corners (`benches/corners/passives.toml`), outside CI |
| `.venv/bin/python benches/checks.py termination\|allpass` | short own checks at typical that two fault entries run: the termination calibrated on the replica, and the allpass range at band 4 |

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/review/`: the two reviewed plans of the allpass change, their reviews and the decks that the reviews ran.
- `doc/design_notes.md`: each design failure met, with its cause and fix, and the model's sources and assumptions.

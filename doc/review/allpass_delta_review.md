# Review of the second allpass change (PMOS input buffer, NMOS switch, degenerated output)

Schematic-level test circuits of single parts of the proposed stage, not a designed allpass. Bench sources stand in
for the vtt sink (fixed current), the bp common-mode loop (high-gain VCVS, DC only) and the x3 common mode (gate
sources). Kit devices otherwise (sg13_lv_pmos/nmos, rppd, cparasitic), corner headers as signoff writes them.
The decks are in allpass_delta_runs/ and their output in out/ is not committed. Two ngspice processes at a time, num_threads=1.

## Faults

| # | Failing case | Severity | Fix, or why none | Run |
|---|---|---|---|---|
| B1 | NMOS series switch (4 um, gate at vdd) goes off at the top of the pad swing. At vtt + 225 mV its overdrive is -0.007 (slow) to -0.068 V (fast) at every corner, Ron 9.9 to 93 kohm, and an 800 MHz signal riding on that level loses 3.0 (slow), 8.0 to 8.7 (tt, slow_cold, fast_hot_low) and 18.9 dB (fast) into the buffer gate. A full-swing rising step at the pad leaves the gate short by 21 to 62 mV at half a UI and 6 to 41 mV at one UI (falling edge 1.2 to 1.9 mV). At the common mode the switch is fine (Ron 0.7 to 1.06 kohm, under 0.06 dB), but its overdrive there is 0.18 to 0.24 V, not 0.25 to 0.3. Cause: top overdrive = PMOS buffer Vsg - 0.225 V - Vtn with body effect, i.e. about the buffer overdrive minus the swing minus body effect. | blocks flatness and the eye at every corner | A transmission gate (PMOS 4 um, well on vdd) fixes tt, fast, fast_hot_low (under 0.16 dB) and slow (0.61 dB) but not slow_cold (5.9 dB, 35 mV step error), pad C 25 to 29 fF. Lowering vtt works: a replica at 60 uA/um gives vtt 0.24 to 0.50 V, top overdrive +0.05 to +0.14 V, 0.11 to 0.93 dB at the top, step error 1.9 to 6.1 mV, pad C 25 to 28 fF, pad bottom 15 mV above ground at slow_cold. That costs the buffer its headroom (B2). | nswitch, nstep, tgswitch, tgstep, nswitch60, nstep60 |
| B2 | The buffer's drains sit at the ladder CM (Vgs at J: 0.62 V at slow_cold, 0.56 V at slow). At 30 uA/um the margin Vsd - Vdsat at +-450 mV is only 28 mV (slow_cold) and 47 mV (slow). With the vtt needed by B1 (60 uA/um) it is -37 and -34 mV (triode), and the gain falls to 0.35 to 0.50 (2.6 dB over corners). | couples B1 to the ladder CM, linearity at slow corners | Put the buffer load CM below the ladder input CM (level shift or capacitive coupling into the ladder input and feedthrough), or lower the ladder J CM. Not run. | pbuf, pbuf60 |
| B3 | Degenerated output devices at the x3 CM do not give a resistor-ratio gain. At slow_cold with the gate at 0.46 V the device is in weak inversion (0.95 uA/um undegenerated), and even 3.6 kohm per 20 um sets only 44% of its gm (0.36 uA/um). At 0.526 V (lowest slow_cold node CM of the present cell) a 32% or 51% resistor share needs 289 or 713 um, 0.72 or 0.92 mA and 0.40 or 1.0 pF of gate (about 0.27 or 0.64 pF after bootstrapping, 0.18 or 0.44 pF of drain) per 10 mS of effective gm. Restoring the 0.5 buffer gain roughly doubles the x3 device's gm (about 16 mS), so x3 gets 0.45 to 1 pF of fixed capacitance against an array span of 434 fF (LSB about 14 fF). That alone caps the tuning ratio at 1.96 (0.45 pF) or 1.43 (1 pF), before the node's present device capacitance, against the 2:1 row. | binding tuning row, output bandwidth, power | A tail-current pair with the resistor between the sources carries no DC drop in Rs, but its gate CM at Vgs(J) leaves no room for the tail at slow_cold either. The output devices need their own gate bias (AC coupling or a level shift from x3 and bp) and a band-independent V/R current. Not run. | degen, degen_long, ncap |
| B4 | The output-path gain still follows the band, because the gate CM follows J. Over the x3 CM of one corner the effective gm moves: slow_cold 0.526 to 0.59 V 5.8 dB undegenerated, 2.4 dB at a 32% share, 1.2 dB at 51%; tt 0.464 to 0.547 V 5.4, 2.0 and 1.0 dB; slow, fast, fast_hot_low 2.7 to 5.5 dB with the shares that fit (under 0.35). | in-band gain moves with band, as now | Same as B3: bias the output devices independently of the x3 CM. | degen, degen_long |

## Parts of the change that hold (same runs)

- PMOS buffer at 30 uA/um, 8 um, L 0.13 um: vtt 0.497 (tt), 0.393 (slow), 0.605 (fast, above the quoted 0.55), 0.355 (slow_cold), 0.540 V (fast_hot_low). Overdrive 0.26 to 0.32 V, gm 1.29 to 1.76 mS, gm/Id 5.7 to 7.1, 0.21 to 0.25 mA per side.
- Gate capacitance at 800 MHz with its rppd load (gain 0.42 to 0.49): 10.9 to 11.9 fF, 0.12 to 0.15 mS/fF. With the 4 um switch, the short devices and 5 fF of wire the pad side sees 21.6 to 23.9 fF at the CM, inside the 30 fF line.
- Linear range at +-450 mV differential: large-signal over small-signal gain 0.93 (slow_cold) to 0.98 (fast), incremental gain at the ends 0.79 to 0.94 of centre, the weaker side keeps 15 to 38 uA. Supply current rises from 0.47 to 0.68 mA (both sides), so the bp CM loop must follow about 35 mV of signal-dependent CM (not run further).
- Input-referred noise of the buffer with its rppd load: 10 to 14 nV/rtHz per side at 100 MHz (8 to 12 at 800 MHz). The ladder's own noise is referred through the 0.5 gain (not run).
- Off isolation in the nulling pass (switch gate low, buffer gate shorted to vtt): -46 to -49 dB at 100 MHz, -35 to -37 dB at 800 MHz, at every corner and pad level.
- Termination at the lower vtt: code 0 / 16 / 31 is 69.8 / 51.5 / 41.3 ohm at slow_cold and vtt 0.355 V, so 50 ohm is inside the range. At vtt 0.56 V the present termination gives 69.8 / 63.9 / 59.1 ohm at slow_cold and cannot reach 50 ohm (case 21 still open in that copy). fast 58.8 to 34.5 ohm at 0.605 V. Pad and ESD capacitance moves by under 0.3 fF between the two vtt values (116.9 fF tt, 126.1 fF slow).

## Not run

Start-up of the vtt sink and bp loop, mismatch, a whole allpass or lane transient (the eye cost of B1 on the real channel
waveform is not measured, the step test is harsher than the channel's edge), the ladder's noise and CM response.

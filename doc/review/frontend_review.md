# Review of the front-end change plan

The plan "Front-end change, plan for review before design work" was read against the specification, the section "Review of the corners lane" of "Design review of the lane plan", the section "Changes after the corners review" of "Filpass lane architecture", the present netlists and the blocks-bench logs of the landed lane at the three corners and both crossings. Every figure below comes from small schematic ngspice decks of single devices or of one part of the planned front end, with the kit's corner libraries. The crossings are written as the cold crossing (ss, 1.14 V, -40 °C) and the hot crossing (ff, 1.14 V, 105 °C). Where a planned block does not exist yet, the decks use the plan's own widths and densities. Levels that the plan leaves to loops (vtt from its gm·R rule, the ladder level vj of each band from today's band DAC, the output common-mode loop) come from bench sources or ideal loops, and the summer tail is an ideal source, so each case is a best case for the plan. The same decks reproduce the blocks bench where today's blocks are in them (c_in 179.3 to 195.5 fF, termination codes 21, 2 and 10 at the cold crossing, the hot crossing and tt). The decks and scripts are in frontend_runs/ (run_all.sh runs them in order in about 6 CPU minutes), and their output is not committed. No allpass, summer or lane was designed, and neither signoff nor any bench of the project was run.

| # | Failing case | Severity | Proposed fix |
|---|---|---|---|
| 73 | The pad-side series switch (NMOS 3 µm, gate at vdd) loses its conduction at the positive pad peak. With vtt from the plan's gm·R rule (0.357 V at slow to 0.587 V at fast, outside the stated 0.30 to 0.50 V), +183 mV per side (the PRBS15 peak) gives 6.4 kΩ at tt, 12.0 kΩ at the cold crossing and 15.4 kΩ at fast, and the pad-to-gate response at 800 MHz drops by 1.8, 4.5 and 6.0 dB there (0.01 to 0.08 dB at rest). At the plan's own vtt ends (0.30 V at the cold crossing, 0.50 V at fast) it still drops 0.51 and 0.48 dB. The switch adds 7.5 fF, not 3 fF. A parallel 4 µm PMOS fixes fast (1.0 kΩ) but not the cold crossing (10.6 kΩ) and brings the input network to 35 fF against its 31 fF budget. | Flatness row and linearity at the largest signal, at fast and the cold crossing (a signal-dependent low-pass ahead of the whole allpass) | Cut the nulling path away from the pad, for example with switches in the sources of gin and gff, which cost no pad capacitance. Otherwise the pads must sit low enough that the switch conducts at vtt + 0.2 V at every corner. |
| 74 | gff·R_L is not the gain of the output stage. The output node also carries the drain conductance of gff, gout and the output sources, and gout and the sources carry the band's current. With gff set by the plan's rule (replica diode, gm·R = 0.70) and 80 fF per side, the feedthrough gain at 100 MHz in band 4 is 0.567 at tt, 0.529 at slow, 0.599 at fast, 0.562 at the cold crossing and 0.524 at the hot crossing, against 0.70. Over bands 0 to 7 it moves by 0.78 dB at tt, 1.16 dB at slow and 1.87 dB at the hot crossing, and over every corner and band it spans 0.465 to 0.623 (2.55 dB). The replica diode sits at another Vsd than gff, so the rule lands at gm·R of 0.64 to 0.69. Pad to slicer at tt, band 4, becomes 0.567 × 1.8 = 1.02, under the window's 1.05. | The plan's pad-to-slicer window (±1.5 dB) and allpass window (±0.8 dB), model agreement | Count the output node's conductance in the gain and keep it independent of the band (band current kept out of the output node, or longer gout and sources), and put the replica's drain at the output common mode. |
| 75 | (gout/gd)·(gin/gff) is not a width ratio. gout's drain sits at the output common mode (0.62 V) and the damping diode's at vj (0.47 to 0.67 V), gin's drain sits at vj and gff's at 0.62 V, and every drain on x3 adds to the damping (16 to 24 % of it). With an ideal x3 source the balance moves from 0.930 (slow, band 7) to 1.052 (fast, band 0) of its tt band-4 value, and gin/gff from 1.007 to 1.097 against the width ratio 1.036. At the plan's pole set a balance of 0.930 alone gives 0.64 dB of flatness (half the peak-to-peak from 50 to 800 MHz), and 1.052 gives 0.42 dB. | Allpass flatness row (1 dB), before any other error | Give every device of the balance the same drain voltage (output common mode held at vj, or cascodes on gout and gff), or trim the balance against a replica at each corner. |
| 76 | The ladder sources at 40 µA/µm and L 0.3 µm need Vsg of 0.945 V (tt) to 1.021 V (slow) and Vsd of 0.41 to 0.45 V to stay within 5 % of their current, while x1 and x3 leave them 0.51 V at rest at slow and cold in band 4 (0.47 V in band 7) and 0.39 V at their ±128 mV peak. With the band DAC's diode at the same length and density, vpb falls to 0.13 to 0.20 V in bands 4 to 7 at slow and at the hot crossing, the DAC's sinks leave saturation, and band 7 gives 166 µA instead of 212 µA at slow (-22 %) and 231 µA instead of 302 µA at the hot crossing (-24 %). On x1 the source conductance runs from 32 to 750 µS over corners and bands. A cross pair set for an effective gm·ro of 60 at tt band 4 then leaves -160 (tt, band 0), 17 (tt, band 7), 10.5 and 5.2 (slow, bands 4 and 7), -71 (fast, band 4), -51 (cold crossing, band 4) and 4.4 (hot crossing, band 7), under 40 or negative in 11 of 15 cases. On x3 the same sources take the balance of case 75 to 0.767 at slow and at the hot crossing in band 7, which is 2.6 dB of flatness. | Allpass flatness and stability (effective gm·ro of 40 or more at every corner), code headroom through the band range | Keep the sources' conductance a small and corner-stable share of each node (lower density, longer channel or cascodes), or servo the loss per corner as case A1 of "Review of the changed allpass plan" asks. Size the band DAC for its headroom at vpb. |
| 77 | The output common mode follows the signal. The loads go to a sensed midpoint, so at signal frequencies the common mode sees only the drain conductances (about 3.4 kΩ per side at tt) and the square-law current of gout. With the loop frozen, ±180 mV per side on gff and -0.7 of it on gout move the output common mode by -166 mV at tt, -195 mV at fast and -259 mV at the cold crossing (band 4). A 100 MHz sine at the PRBS15 peak with a 1 µs loop gives 91 mV (tt), 190 mV (fast) and 232 mV (cold crossing) of common-mode ripple peak to peak, and a mean shift of -48 to -126 mV within 60 ns, against the plan's 10 to 20 mV. | Summer input range (its source node has no room at 1.14 V, case 79) and the linearity rows | A common-mode path that is low in impedance at the data rate, for example a common-mode loop wider than 1 GHz or a replica that cancels the square-law current, and the summer's input window checked with that ripple. |
| 78 | In band 0 x3 swings 1.4 times its band-4 level while gout runs at under half the density. A 400 mV differential sine through the output stage alone (loop settled) comes out +1.04 dB at tt, +1.28 dB at fast and +1.60 dB at the cold crossing above its small-signal gain, because gout's lower side leaves square law, and the ladder cells add their own. Band 0 can be selected, since the logic bench trains today's nominal model into band 1 and its precursor_high case rails in band 0. At the cold crossing in band 0 gout carries only gff's 127 µA, the output sources turn off and the output sits 48 mV above its target. | The architecture's linearity bound (400 mV within 1 dB at every corner) | Make only those bands selectable in which gin/gd keeps x3 at its band-4 swing, or scale gin with the band. |
| 79 | A 1.4 mA tail on 550 Ω loads with the tap and offset DACs split into the loads (0.78 mA at the specified ranges) drops 0.60 V, so the summer output sits at 0.55 V at 1.14 V (0.60 V at tt). With an ideal tail, a pair of W 20 µm and L 0.18 µm (41 to 46 fF per side, over the 35 fF bound) compresses by 8.3 to 19.4 % at 550 mV output over the five corners (5.0 to 8.3 % with its outputs held, as with trained taps), and its source node would sit at -0.11 to +0.01 V. At W 60 µm (103 to 118 fF) it still compresses by 6.3 to 26.5 %. The slicers then see 0.55 V. At the cold crossing the StrongARM's clock-to-q (bench clock, 10 mV) rises from 416 ps at today's 0.69 V to 710 ps, which takes the tap-1 loop from 372 ps to about 666 ps against the 625 ps UI. With the planned precharge on xn and xp it sets no output within the evaluation phase at all. | Eye, PRBS and model rows at every corner (summer compression), tap-1 loop at the cold crossing (blocks the lane at a legal operating point) | None within the plan's numbers. The 550 mV range, the 35 fF input, 550 Ω loads that carry the DAC currents and a slicer common mode near 0.65 V at 1.14 V can't all hold, so the plan must give one up (for example less signal ahead of the taps, or the DAC currents returned outside the loads with a tail that keeps its headroom). |
| 80 | Common-mode tracking does not put the error threshold at the level. With the data and reference pairs at the same common mode (0.62 V) and the lane's source impedances (550 Ω and 150 fF on the data gates, dLev's 4 kΩ and 340 fF behind the 550 Ω gate resistors on the reference), the threshold lies 20 to 25, 45 to 50 and 75 to 85 mV under dLev at 100, 200 and 300 mV at tt, and 30 to 55 mV under at 200 mV at the cold crossing, with or without the precharge. With both gate sets behind 550 Ω and no node capacitance the threshold is at dLev within 5 mV, and about 100 fF on each reference gate brings it back within 5 mV, so the missing match is the data node's capacitance, not the resistors. | The plan's error-threshold check (within one dLev step, 6.4 mV), error bits in the lane | Give the reference gates the data node's time constant (550 Ω with the summer node's capacitance), or match the pairs' gain as the architecture asks, and measure the threshold at three codes as planned. |
| 81 | The energy table keeps 5.2 mW for the two summers. Each summer with the planned 1.4 mA tail also carries 0.78 to 0.94 mA of tap and offset DAC current (the specified ranges and today's DACs) and about 0.1 mA of DAC bias, 2.3 to 2.4 mA or 2.7 to 2.9 mW. The line is 5.5 to 5.9 mW and the total about 15.0 mW (9.4 pJ/bit). | Budget line only (the energy row keeps its margin) | Book the summer line from its tail and DAC currents. |
| 82 | The CI line starts from 146.6 CPU minutes and 2.2 CPU s a bit, the figures of the older run (6ef3108) that case 65 flagged. The latest CI run (06d6612) took 97.5 CPU minutes with the lane at 1.59 to 1.76 s a bit, without the OpenROAD flow, the drawn ladder and its fault, which the architecture books at 27 more. Halving the allpass decks (about 29 CPU s a blocks run at tt) saves about 2 CPU minutes over eight block runs, and 100 fewer of 1139 transistors about 0.8 minutes a lane corner, so CI comes to about 120 before the new summer, slicer and error-threshold benches, and to 127 to 129 if the lane does cost 2.2 s a bit, against the 110 target. | CI aim (30 minutes of wall time, 125 CPU minutes in the architecture) | Book CI from the latest run's measured costs with every added bench, and time the lane on the new front end. |

## What held

The device table agrees with the kit within 0.012 V and 0.008 mS/µm at every corner (NMOS at 30 µA/µm has Vgs of 0.596, 0.627, 0.565, 0.677 and 0.508 V at tt, slow, fast and the cold and hot crossings). The ladder's state equations with the table values give a real pole at 830 MHz and a pair at 1436 MHz with Q 1.04, the largest swings against the pad are 0.70, 0.55 and 0.70 on x1, x2 and x3 up to 1.6 GHz at codes 0 and 31, and LSBs of 4.2 % of each node give a ratio of 2.30 and a largest step of 4.2 % before wiring. The allpass current sum (73 µm at 30 µA/µm, 2.2 mA per side, 5.3 mW) holds at tt in band 4. The planned input network presents 27.7 to 28.2 fF against the plan's 26 fF, and with it and the lengthened fixed leg at its new code c_in is 174.6 to 190.0 fF at the five corners. At tt with res bcs and cap wcs it is still 201.9 fF (206.7 fF today), over the 200 fF of the channel. The lengthened fixed leg gives 53.88 Ω at code 0 at the hot crossing, and the calibrated codes move to 27 of 31 at the cold crossing and 25 at slow, 4 and 6 codes from the end against a mismatch spread of about 0.8 and 1.8 codes (σ), so the range covers the mismatch. At today's slicer common mode the planned precharge costs -7 to +1 ps at slow and at the cold crossing, within the plan's 35 ps. The stability and start-up of the x3, output and replica loops were not checked because the plan gives no loop detail, and neither were the slicer-noise estimate, the offset bench's timing or the logic changes.

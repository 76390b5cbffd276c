# Second review of the front-end change plan

We read the revised "Front-end change, plan for review before design work" against the specification, the first "Review of the front-end change plan" (cases 73 to 82), the section "Review of the corners lane" of "Design review of the lane plan", the section "Changes after the corners review" of "Filpass lane architecture", the kit notes, the README section "Training at each corner" with the logic bench, the present netlists and the blocks-bench logs of the landed lane at the three corners and both crossings. The cold crossing is ss, 1.14 V, -40 °C and the hot crossing ff, 1.14 V, 105 °C. Slow is ss, 1.14 V, 105 °C and fast ff, 1.26 V, -40 °C.

Every figure comes from small schematic ngspice decks of single devices or one part of the planned front end, with the kit's corner libraries and the plan's own widths, densities and levels. Bands 0, 4 and 7 are taken at 20, 30 and 45 µA/µm, the output at 0.70 V (0.65 V at 1.14 V), and the PRBS15 peak at ±183 mV a side at the pad and ±137 mV a side at the allpass output. Where the plan leaves a level to a loop, the deck holds it with an ideal source at the level that favours the plan, so each case is a best case. The decks and scripts are in frontend_runs2/ (run_all.sh reruns them in about 4 CPU minutes), and their output is not committed. No block was designed, and neither signoff nor any bench of the project was run.

| # | Failing case | Severity | Proposed fix |
|---|---|---|---|
| 83 | The cascodes can't hold the drains of gout_x and gout_f at vj. In band 4, vj is 0.583, 0.610, 0.555, 0.660 and 0.501 V at tt, slow, fast and the cold and hot crossings. The output at the negative PRBS15 peak sits at 0.563 V (0.513 V at 1.14 V), which is 20 mV below vj at tt, 97 mV below at slow and 147 mV below at the cold crossing, so no cascode there has any drain-source voltage. Even with the cascode's drain at vdd, a 32 µm cascode needs its gate at 1.20 V at tt, 1.25 V at slow and 1.37 V at the cold crossing (1.22 V at 512 µm), and 1.29 V at tt in band 7. With the gate at vdd, gout_x's drain sits at 0.41 to 0.63 V, and the output current runs at 0.918 (cold crossing, band 7) to 1.093 (hot crossing, band 0) of the width ratio. The cascoded gout_x and gout_f together present 6.6 % of 1/R_L at fast and 9.4 % at the hot crossing in band 7 at rest, and 7 to 23 % at the negative peak. | The plan's width-ratio and "under 5 % of 1/R_L" claims, and through them the allpass gain window (case 85) | Give gd and gdf the same cascode so that all four drains sit at one reachable level below vj, sized at the cold crossing in band 7. Otherwise the output common mode must sit about 0.3 V above vj, which 1.14 V and 700 Ω loads do not allow. |
| 84 | The gm·R loop for vtt has no operating point at slow. With the replica's drain at vj, as the plan asks, the 3.2 µm input PMOS peaks at 0.771 mS (gate at +0.02 V) in band 4 and 0.717 mS (+0.06 V) in band 7, against a target of 0.796 mS. Band 0 reaches it at vtt 0.095 V, just on the high side of the 0.813 mS peak. Beyond the peak the loop's sign reverses, so vtt runs to its lower rail, and it stays there after a later band step. The plan's 0.09 V came from a run with the drain at 0.55 V. At slow the input devices sit at the edge of triode, with gds/gm of 0.20 to 0.31 at rest and 0.66 to 0.98 at the PRBS15 peak (gate 183 mV down, drain 92 to 119 mV up). | Allpass gain at slow (case 85) and a loop that latches at a legal operating point | Lower the gm per µm that the rule asks for (wider gin and gff at a lower density, which case 87 leaves no room for) or give their drains more room. Clamp the loop on the near side of the gm peak. |
| 85 | The allpass gain misses its ±0.8 dB window. Taking case 84's loop level, gff's own drain conductance on f, the output current against its width ratio (case 83) and the output conductance, the best-case gain at 100 MHz in band 4 is -1.54 dB at slow, -0.55 dB at the cold crossing, +0.20 dB at fast and -0.20 dB at the hot crossing against tt. Over all bands it spans -2.33 dB (slow, band 7) to +0.48 dB (fast, band 0), and at tt alone it spans +0.29 to -0.31 dB from band 0 to band 7. The plan's gain, R_L·(gout_f/gdf)·gff, leaves out gff's drain conductance on f, which is about 5 % of gdf at tt and 13 to 16 % at slow. f's common-mode load and source, the output sources and the common-mode load would lower the gain further. | The plan's allpass window (±0.8 dB). The architecture's pad-to-slicer bound of ±1.5 dB leaves nothing for the summer at slow | Count the drain conductances on f, x3 and the output in the gain, and fix cases 83 and 84. The blocks bench should print the allpass gain at every band. |
| 86 | The output node has no current to spare. At tt in band 4 the output devices carry 744 µA a side and the 700 Ω loads take 714 µA at 0.70 V, which leaves 30 µA for the common-mode sources and the common-mode load. The PMOS sources can only add current, but band 0 would need -205 µA at tt, so the output rises to 0.84 V. At fast, band 4 needs -133 µA (0.78 V) and band 0 needs -372 µA (0.94 V), and training steps into bands 3 and 2 there. The square-law common-mode current at the PRBS15 peak is 134 µA a side at tt in band 4 (94 mV on R_L alone), 151 µA (115 mV) at the cold crossing and 245 µA (187 mV) there in band 0, against the plan's 15 mV. A PMOS load whose gates see the midpoint runs at Vsg = vdd − Vcm = 0.49 to 0.56 V, where it gives 7.5 µS and 0.23 µA per µm at the cold crossing and 130 µS and 12.7 µA per µm at fast. Holding 15 mV takes 7.5 mS more at tt (134 µm and 0.53 mA a side, not booked) and 8.8 mS at the cold crossing (1170 µm). A load sized at tt would draw 1.7 mA a side at fast, more than the output devices carry. With the landed summer's pair (0.544 V from input to tail at the cold crossing), the tail current collapses below about 0.54 V of input common mode, which the 115 mV dip at the cold crossing reaches. | Summer input range and compression at every corner, the plan's 0.70 V and 15 mV claims, energy (case 90) | Give the output node a path that can sink, with its current booked, and a common-mode load biased at its own density (a level-shifted or separately biased gate) whose current is in the output's balance. The summer's input common-mode range must then be checked with the dip that remains. |
| 87 | The transmission gate (NMOS 6 µm, PMOS 3 µm) adds 18.7 to 19.4 fF, not 8 fF. The input network measures 33.9 to 35.0 fF at 800 MHz (the gates and route alone 15.0 to 15.8 fF, as planned), against 23 fF booked and a 31 fF budget. With the lengthened fixed leg, c_in is 177.8 to 197.1 fF at the five corners (197.1 fF at the hot crossing, 2.9 fF from the channel's 200 fF) and 208.1 fF at tt with res bcs and cap wcs. | Input capacitance budget, margin at the hot crossing | Drop the PMOS of the gate. By the plan's own run the 6 µm NMOS alone gives at most 1.74 kΩ at vtt + 0.2 V, which costs 0.07 dB at 800 MHz with 15 fF behind it. Rebook the table from a measurement. |
| 88 | The error-slicer fix ignores the data slicer on the same node. In the lane the summer output of each phase carries the input pairs of the data slicer and the error slicer, both clocked on the same edge, while the reference gates see only the error slicer's own reference pair. With precharge, data behind 550 Ω and 150 fF, and reference gates behind a 550 Ω segment and a 150 fF cap_cmim, the threshold lies +8 mV (tt, dLev 200 mV), +12 mV (tt, 300 mV) and +12 mV (cold crossing, 200 mV, 0.65 V common mode) above dLev with the error slicer alone. With the data slicer added on the node it lies +36, +52 and +40 mV above, about 18 % of dLev. | The plan's error-threshold check (within one dLev step, 6.4 mV), and error bits in the lane | Size the reference-gate load in a deck that holds both slicers of the phase on the summer node. The error scales with dLev (about 4 % alone and 17 to 20 % shared), so it is a gain ratio that one load can null at every code. Check at three codes and at both crossings. |
| 89 | The tap-1 range is short at slow. Scaling the landed trained taps by the pad-to-slicer gain, as the plan does, tap 1 needs 121 mV at slow at the nominal 1.25 and 144 mV at the window's top of 1.49 (the landed 45.3 mV at a gain of 0.469). The hot crossing needs 117 and 139 mV, tt 102 and 122 mV, fast 98 and 116 mV and the cold crossing 106 and 127 mV. The planned 150 mV holds at tt, but the landed DACs lose 11 % of full scale at slow and at the hot crossing (178 and 179 mV against 200 mV), which leaves about 134 mV. The plan's "at least 1.5 times" is 1.25 times by its own figure for fast, and fast is not the worst corner. | Eye and PRBS rows at slow, because tap 1 saturates at code 63 when the gain lands in the upper half of its window | Size tap 1 from slow at the top of the gain window, with the full scale that the DAC keeps at that corner. |
| 90 | The allpass exceeds 7 mW. The plan books 6.0 mW of signal-path current and 0.4 mW for all bias. The two gm·R replicas at the plan's 3.8 µm and gin's density alone draw about 0.25 mA each (0.6 mW). f's common-mode load, "the same as x3" (8 µm at 30 µA/µm), draws 0.24 mA a side (0.58 mW) and is not listed. That makes about 7.2 mW before the band DAC, the vj bias, the output reference and f's sink are counted. A common-mode load that meets the plan's 15 mV adds 1.27 mW more at tt (case 86). The energy row keeps its margin (about 10 to 11 pJ/bit). | The architecture's allpass bound (7 mW at tt) | Book the replicas, f's load and sink and the output common-mode path from their currents, and scale the replicas down against a longer rppd. |
| 91 | The CI target does not leave the room it claims. The plan books this change at 110 CPU minutes (97.5 measured plus about 12 for the new figures), and says that this leaves room for the flow, the drawn ladder and the layout fault. The architecture books those at 27 CPU minutes within a total of 125, so the plan lands at about 137. The latest run's 1959 s of wall time already exceeds the 30-minute aim. | CI aim (125 CPU minutes in the architecture, 30 minutes of wall time) | Take the new figures' 12 CPU minutes out of the slicer decks (490 of 700 CPU s of a blocks run) before booking, and time the lane on the new front end. |
| 92 | By the plan's own figures the summer compresses PRBS15 peaks by up to 15 % (a 5 % point of 380 mV against 490 to 550 mV). The architecture requires under 5 % at the PRBS15 level at every corner. We found no binding row that this breaks, because the error samples near dLev (about 210 to 270 mV) stay under the 5 % point and sign-sign updates survive a monotonic curve. | The architecture's summer compression bound | Meet the bound, or change it through review with the static curve in the model as the plan proposes. |

## What held

At the plan's design-run drain level (0.55 V), the vtt values reproduce the gm·R target within 1.5 % at every corner, and the rppd segment is 552, 610, 498, 600 and 505 Ω, as planned. The transmission gate passes the PRBS15 peak at every corner, with 123 to 927 Ω over vtt ± 183 mV and at most 0.02 dB at 800 MHz with 15 fF behind it. The ESD diode to vss at slow, with the pad at -0.093 V and 105 °C, conducts 0.07 nA (0.01 µA at -0.3 V). The pseudo-differential input pair with its drains at vj compresses a 400 mV differential sine by only 0.06 to 0.21 dB, and the PRBS15 peak by 0.21 to 0.70 dB.

The ladder gm grows by 1.56 to 1.60 from band 0 to band 7, not 1.7. Each band step moves gm by 5 to 10 %, which is smaller than today's first steps, so the logic's rule of keeping the code on an upward step still holds. To hold f at vj, f's loop must source up to 173 µA (cold crossing, band 7) and sink up to 159 µA (slow, band 0), because gff's current follows vtt and gdf's follows the band. This is a sizing requirement, not a fault.

Scaled by gain, the landed trained dLev looked short at the cold crossing (81 codes), but the landed error threshold there is only 0.40 of dLev. With the threshold at dLev, the level comes to about 210 mV at tt and fits the range.

Several items were not checked:

- the headroom of the ladder sources in band 7 in their cascoded form
- the stability and start-up of the vtt, x3, f and output loops
- the summer's own sizing, for which the plan gives no devices
- the slicer-noise estimate and the offset bench's timing
- the termination codes at the new vtt
- the logic changes and the precursor cases on the narrower band span
- any lane run

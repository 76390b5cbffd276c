# Review of the changed allpass plan

We worked the changed allpass plan (NMOS-input cells, PMOS sources, diode and cross-pair common-mode load,
constant-gm bias with a 1:3 band, fc/fr 2.0 and Q 0.9, 5 mS output node, bootstrapped isolation switch)
through concrete cases at the five corners. Device facts come from small ngspice runs on the kit
(sg13_lv_nmos L 0.18 um, sg13_lv_pmos L 0.5 um, rppd, cap_cmim) with the corner headers as signoff writes
them. The loop behaviour comes from the model's front end at tt with an ideal allpass in place of the
allpass data. Every figure below is from a schematic-level test circuit of one part of the planned allpass, not
from a designed allpass, and bench bias sources stand in for the constant-gm reference. The decks and scripts
are in allpass_runs/ (run.sh keeps two ngspice processes at a time), and their output is not committed.

The plan's density is about 17.5 uA/um at L 0.18 um, which gives exactly its node voltages (0.539 V at tt,
0.622 V at slow_cold, 0.449 V at fast_hot_low) with gm/Id of 8.7 to 10.8 and a device gm/gds of only 14.5
(fast_hot_low) to 23.6 (slow_cold).

| # | Failing case | Severity | Fix, or the reason for none | Test or run that covers it |
|---|---|---|---|---|
| A1 | No cross-pair width meets gm·ro >= 40 and stays positive at every corner. With the diode equal to the input device the cross/input width ratio must lie in 1.128 to 1.151 at slow_cold, 1.156 to 1.179 at tt and 1.208 to 1.232 at fast_hot_low, and these windows do not overlap. A width safe at slow_cold leaves gm·ro 11.8 at fast_hot_low, and any width in the tt window makes the slow_cold node negative (gm·ro about -30 to -60). | blocks the lane (latch or oscillation at one end, flatness and gain at the other) | The cross pair's current must be servoed per corner, for example from a replica node pair whose DC gain is held by a loop (Q tuning), or the node loss must come from a device that needs no cancellation. A fixed width ratio can't work. | replica node gm·ro printed at every corner and both crossings, allpass AC at every code of every band at those corners |
| A2 | The diode and cross-pair load is linear only near rest. With its gm·ro set near 60 at tt, the node's incremental gm·ro falls to 11 at 0.2 V differential and to 3 at 0.4 V, and the pair's common mode drops by 107 mV. fast_hot_low falls to 1.3 at 0.4 V. | fails the ±400 mV differential linearity of the allpass, loses eye | Keep state swings well under ±100 mV per side (larger gm for the same poles, more power), or a common-mode control that does not load the differential mode. | allpass transient with ±400 mV input at each corner, compression printed |
| A3 | The 5 mS output node does not reach 4 GHz. With the feedthrough (5 mS), the x3 device (10 mS, the least an allpass balance allows) and the PMOS sources on the node, its -3 dB point is 2.05 GHz at slow and 2.70 GHz at fast, and 50 to 800 MHz droop is 0.37 to 0.62 dB. The bp node that feeds the 5 mS feedthrough adds a pole at 1.42 to 1.76 GHz and 0.94 to 1.32 dB more. That is 1.3 to 1.9 dB of fixed droop before the core. Device capacitance is about 36 fF per mS, so no gm takes this output past 4.4 GHz. | binding flatness row at slow | No fix within the plan's form. The output and bp nodes need less device capacitance per mS (the PMOS sources have 0.46 V at slow_cold, so they can run at a higher density), and the buffer needs more gm, which costs pad capacitance (A6). | allpass AC with both summer inputs as load at slow and both crossings, every code of every band |
| A4 | The output common mode leaves the summer window. The plan's "lower density than J, higher Vgs" is inverted, because a lower density gives a lower Vgs (0.397 V at 10 uA/um at fast_hot_low). Even a diode at 40 uA/um (2.3 times J) sits at 0.530 V at fast_hot_low, under 0.55 V, and 0.462 V at 0.4 V differential. Its gain also rises 23% to 45% from rest to 0.4 V differential. | summer headroom at a crossing, linearity | Use the plan's second option. Make the output load rppd (about 200 ohm per side) to a common-mode node that a loop holds at 0.6 V, which keeps the load linear and the common mode corner-free. | summer-loaded allpass output common mode and large-signal gain at every corner and crossing |
| A5 | The clocked pump has no operating point at its pumped level. Every .op and .ac bench (allpass AC at every code, band and corner, the model's allpass data, the offset bench that settles by operating point) would see the switch gate unpumped. A 4 um NMOS with its gate at vdd is 68 kohm at slow_cold, against 197 ohm pumped. The rules allow no ideal source in its place. | blocks verification of the binding flatness row and the model | None that keeps the pump. The isolation switch needs a gate level that exists in DC, or every AC figure must come from transient runs. An unboosted gate with an NMOS of 4 um and a PMOS of 8 um (well at vtt) is still 2.08 kohm at slow_cold, so we show no simpler alternative. | allpass AC at slow_cold through the real switch gate circuit |
| A6 | The gate is held static at vtt + vdd, 1.59 to 1.77 V. At the negative peak of a ±200 mV per-side signal the gate-source and gate-drain voltages reach vdd + 0.2 V, which is 1.46 V at fast, 0.2 V above the highest supply that any other thin-oxide gate sees. | oxide reliability | Boost to about vtt + vdd - 0.25 V. The switch then stays at a few hundred ohm, and up to 1 kohm into the 25 fF of buffer gate costs under 0.1 dB at 800 MHz. | switch gate voltages printed from a lane transient at fast |
| A7 | The input has no capacitance margin. A 4 um switch, a 1.2 mS NMOS buffer and the short switches already present 29.8 to 30.9 fF at the pad at 800 MHz, against 30 fF in the pad table. The buffer gm that A3 needs raises this in proportion. | pad table, return loss, channel match | Trade it explicitly with A3. The pad table has no other slack. | pad bench c_in_ff per side at every corner |
| A8 | The allpass vote has the wrong sign for this placement. The logic raises the code (lower fr) on a positive h(-2). With fc/fr 2.0 and Q 0.9, h(-2) is +4.02 mV at 0.45 GHz, -0.54 mV at 0.50 GHz and -5.45 mV at 0.60 GHz, so the 0.5 GHz null repels the code. The crossing at 0.27 GHz (-13.4 mV at 0.25 GHz, +1.6 mV at 0.27 GHz) attracts it. Training then settles near 0.27 GHz or rails, and the band watch, which never reverses, follows it. | training converges to the wrong null (the plan's eye 158 mV against 345 mV) | Flip the allpass vote with the new placement, and add a logic bench case on a model with this h(-2) curve. After the flip 0.27 GHz repels. At slow, where R·C is 1.22 times tt, the bottom of band 4 already lies at 0.27 GHz and lower bands put the crossing inside the range. The band watch must then step toward the stable null, or no selectable band may reach below 0.27 GHz at any corner. | logic bench with the fc/fr 2.0 curve, starts on both sides of each crossing |
| A9 | The band can't keep J fixed and give 1.7:1 in gm. If the NMOS widths switch with the current, gm spans 3:1 and every input, diode and cross device in the allpass needs switched segments, with their capacitance at every node. If the widths stay fixed, 1:3 in current gives 2.04:1 in gm, and the node and vtt common modes move with the band (0.487 to 0.586 V at tt, down to 0.391 V at fast_hot_low in band 0). | range and common-mode plan inconsistent | Choose one form and redo the range and common-mode tables. With fixed widths, vtt moves between 0.39 and 0.67 V, outside the 0.53 to 0.62 V that the termination's trim gates are drawn for (not run). | termination range and blocks bench at every band end, corner and crossing |
| A10 | The 9.0 mW allpass budget is exceeded. The output stage alone draws 4.26 mA (5.1 mW). The ladder with the present cell sizes, on NMOS-only cells at gm/Id 10.3 instead of the inverters' 19.7 mS/mA (from 3.52 mA at tt for 115.7 units of 0.3 mS), needs about 5.3 mA (6.4 mW). That is about 11.5 mW at band 4, and bands scale it by up to 1.6 times. | budget line (the energy row keeps margin on the measured lane) | Rebudget from the designed cell, and print the allpass supply current per band. | blocks bench energy per block |

## A1 and A2, node load

allpass_runs/node_loop.sp builds one node pair of the planned cell. An NMOS input device (2 um, L 0.18 um) has its
gate at a replica's Vgs(J), and the node also holds a diode of the same width, a cross pair of kc times that
width and PMOS sources at L 0.5 um and 10 uA/um. A differential AC current gives the node's conductance, so
gm·ro = gm_in/g_node. parse_node.py sweeps kc from 0.80 to 1.30 at each corner and reports the window in the
table. The windows move with the device gm/gds (14.5 to 23.6 over the corners) times the total NMOS width on
the node. A larger diode (for a stiffer common mode) scales the spread up and the window down. We did not run
mismatch. The window is 2% of the cross width, so random mismatch between the cross pair and the diode adds
to the corner spread.

node_swing.sp holds the window's kc at tt (1.165), slow_cold (1.14) and fast_hot_low (1.215) and sweeps a DC
differential current. The incremental resistance falls with swing at every corner (tt 345 kohm at rest,
62 kohm at 0.2 V differential, 16.6 kohm at 0.4 V). The node does not latch under large signal. It loses its
Q instead, and its common mode drops (tt 0.537 V to 0.429 V at 0.4 V differential), so the next cell's input
common mode moves with the signal. The PMOS source headroom itself holds. The diode clamps the upper side,
so at slow_cold the sources keep at least 0.44 V.

## A3, A4, output stage

allpass_runs/output_stage.sp sizes the devices at tt: feedthrough 27.8 um (5.1 mS), x3 device 55.6 um (10 mS),
diode 16.7 um at 40 uA/um (4.7 mS), and PMOS sources at 10 uA/um. The load is 48 ohm and 170 fF per side,
with 10 fF of wire. For an allpass with D = 1 and the x3 state at unity DC swing, the x3 output coefficient is
twice the feedthrough (c·b = -2·a33 in the ladder), so 10 mS is a lower bound. The present design uses 3.4
times.

| Corner | Out CM (V) | DC gain (dB) | 50 to 800 MHz (dB) | -3 dB (GHz) | bp pole (GHz) | bp droop to 800 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 0.611 | -1.23 | -0.46 | 2.40 | 1.62 | -1.08 |
| slow | 0.635 | -1.30 | -0.62 | 2.05 | 1.42 | -1.32 |
| fast | 0.585 | -1.24 | -0.37 | 2.70 | 1.76 | -0.94 |
| slow_cold | 0.681 | -0.77 | -0.44 | 2.44 | 1.66 | -1.02 |
| fast_hot_low | 0.530 | -1.57 | -0.53 | 2.22 | 1.49 | -1.23 |

The bp columns come from allpass_runs/frontend.sp. A 1.2 mS buffer drives a diode node that carries the gates
of the 5 mS feedthrough and a 3.3 mS input device. At tt the output node holds about 395 fF for 5.95 mS, of
which 215 fF belongs to the devices. A DC differential-current sweep of the same deck (parse_output.py) gives
the gain growth and common-mode drop of A4.

## A5 to A7, isolation switch

allpass_runs/frontend.sp and switch_ron.sp give the switch figures. The switch gate at vtt + vdd reads 1.738 V
at tt, 1.775 V at fast and 1.589 V at fast_hot_low. Its on-resistance is 147 to 235 ohm. The pad-side
capacitance at 800 MHz is 30.3, 30.0, 30.8, 30.9 and 29.8 fF (tt, slow, fast, slow_cold, fast_hot_low). The
buffer's offset is inside the second nulling pass, because the short lands on the buffer gates, so that part of
the plan holds. We did not simulate the pump, its ripple or its leakage. The start-up order is sound for
training, because the switch is needed closed only from adaptation on, after the dividers run. The lane deck
does not train, though, so the pump must settle within its 40 warm-up bits (25 ns, five clk200 cycles) after the
divider reset. That needs a pump capacitor over twice the gate and hold capacitance, and a lane transient with
the gate voltage printed must show it.

## A8, loop sign

allpass_runs/h2_sweep.py puts an ideal third-order allpass (fc/fr 2.0, Q 0.9) into the nominal tt model. It
places the sampling instant at the h(-1) zero nearest the peak, as the phase vote does, and reads h(-2).

| fr (GHz) | 0.25 | 0.27 | 0.30 | 0.33 | 0.45 | 0.50 | 0.55 | 0.60 | 0.80 |
|---|---|---|---|---|---|---|---|---|---|
| h(-2) (mV) | -13.43 | +1.59 | +9.74 | +7.43 | +4.02 | -0.54 | -4.82 | -5.45 | -1.00 |

The plan's figures are reproduced. The allpass vote in the logic is agree(e(n), d(n+2)), and a positive vote
raises the code, which lowers fr. The null at 0.5 GHz, where h(-2) falls with fr, is therefore unstable, and
the one at 0.27 GHz is stable.

## A9, A10, bias and power

allpass_runs/nmos_sweep.sp and band_cm.py give the band figures. passives.sp gives R·C relative to tt of 1.222
(slow), 0.807 (fast), 1.196 (slow_cold) and 0.824 (fast_hot_low). A gm that follows 1/R exactly would leave a
pole spread of 1.51:1, which the 2.35:1 code range covers at band 4 without a band step. We did not simulate
the beta multiplier. How closely the L 0.18 um cells' gm follows 1/R from a long-channel reference is open.

## Not shown

We did not run transistor counts, lane CPU time, noise or a mismatch sample. The planned cell adds switched
width segments if A9 is resolved that way, so the lane's cost per bit must be measured again after the design.

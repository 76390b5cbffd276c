# Front-end change, plan for review before design work

The corners lane carries PRBS7 at every corner, but its front end draws 19.2 mW in the allpass, loses 8.6 dB in
band and moves its pad-to-slicer gain by 7.4 dB from slow to fast (0.47, 0.77 and 1.10 at 100 MHz). The summer's
common-mode loop rails since its tap DACs dump to vdd, so the error slicer sits 100 to 137 mV under its level, and
the StrongARM keeps what it saw during reset. This plan changes the front end and repairs those blocks. Figures
marked "bench" are from the blocks bench of the landed design (build/base_blocks, schematic); the rest are
estimates from the kit's device tables below, which a design run replaces.

This is the plan as fixed after two reviews (cases 73 to 82 and 83 to 92 of the design review, reviews and decks
in frontend_review.md, frontend_review2.md, frontend_runs/ and frontend_runs2/). The first version summed a PMOS
feedthrough and an NMOS x3 path on one output node, put a single NMOS switch at the pad, kept the summer's 550 mV
linear range with the DAC currents in its loads, and booked CI from an older run. The second added a feedthrough
node and cascodes, which could not hold their drains at vj under a 0.70 V output, and a transmission gate at the
pad. The fixes of the second review (this version) were not reviewed again before design, and the design runs
check each of them.

## Device tables used for the estimates

Operating points of one device, per µm of width, |Vds| 0.5 to 0.55 V (ngspice 45, kit corners, schematic):

| Device | Density | Corner | abs Vgs (V) | gm (mS/µm) | gm/Id (1/V) | gds (µS/µm) | Gate (fF/µm) |
|---|---|---|---|---|---|---|---|
| lv NMOS, L 0.18 µm | 30 µA/µm | tt / slow / fast / ss 1.14 V -40 °C / ff 1.14 V 105 °C | 0.60 / 0.63 / 0.57 / 0.68 / 0.51 | 0.25 / 0.22 / 0.28 / 0.27 / 0.23 | 8.4 / 7.2 / 9.5 / 9.1 / 7.5 | 14 | 1.7 |
| lv PMOS, L 0.13 µm | 30 µA/µm | same | 0.72 / 0.77 / 0.67 / 0.81 / 0.61 | 0.18 / 0.16 / 0.21 / 0.20 / 0.18 | 6.1 / 5.4 / 7.0 / 6.6 / 5.9 | 16 | 1.3 |
| lv PMOS, L 0.13 µm | 80 µA/µm | same | 0.93 / 1.00 / 0.85 / 1.00 / 0.82 | 0.27 / 0.23 / 0.33 / 0.29 / 0.28 | 3.4 / 2.8 / 4.1 / 3.6 / 3.5 | 49 | 1.4 |

At a fixed density the NMOS gm per µm moves by ±13 % over the five corners, which is most of today's gain spread
once the resistor corners add to it.

## Signal levels and gain

The driver's PRBS15 through the channel peaks at 366 mV differential at the pad (rms 190 mV), and the allpass at
its trained code raises the peak by about 7 % (tt model of the landed design, 20000 bits). The pad pulse has a
180 mV cursor. In the logic bench the precursor cases need about 1.6 times today's slicer signal at tt, so the
pad-to-slicer gain at 100 MHz is set to 1.25 at tt. The PRBS15 peak ahead of the taps then reaches about 490 mV at
tt and 550 mV where the gain is 1 dB higher.

| Gain at 100 MHz, taps at zero | Today tt / slow / fast | Target at tt | Design window over the five corners |
|---|---|---|---|
| Allpass, pad to summer input | 0.37 / 0.22 / 0.49 | 0.70 | ±0.8 dB |
| Summer, input to slicer input | 1.98 / 1.71 / 2.18 | 1.8 | ±0.5 dB |
| Pad to slicer input | 0.77 / 0.47 / 1.10 | 1.25 | ±1.5 dB (1.05 to 1.49), the requirement |

## Allpass topology

The allpass becomes four blocks of their own files, all DC-coupled, with no coupling capacitor and no megohm
resistor left in the signal path, and a wrapper (circuits/allpass.spice) that connects them and holds no device.

| Block | File | Content |
|---|---|---|
| Input network | circuits/ap_input.spice | Pad-side NMOS switch per side whose gate a weak driver holds at vdd, so that at signal frequencies the gate follows the pad and the switch's Vgs stays at vdd − vtt (opened with short_ap while the PMOS gates are shorted to vtt), and two pseudo-differential PMOS transconductors with their gates on the switched pad: gin into x3 and gff into the feedthrough node f |
| Ladder | circuits/allpass_core.spice | NMOS gm cells (L 0.18 µm), three cap_arrays, PMOS sources from the band DAC, loss cancellation on x1 and x2, the x3 common-mode loop. The block that the layout draws |
| Output summation | circuits/ap_sum.spice | Node f (NMOS diode gdf at the ladder's density, with a source and a loop that can both source and sink, to hold f at vj), NMOS gout_x and gout_f with their gates on x3 and f, PMOS sources of L 0.5 µm or more that mirror the band DAC so that they carry the output devices' current, an rppd load between the outputs whose midpoint a loop holds at vj, and a coupling into both summers: 2 pF cap_cmim per side with rhigh of about 1 MΩ to the summers' own input reference |
| Bias | circuits/ap_bias.spice | PMOS gm·R replica that sets vtt, the band DAC (gm_bias_dac, resized for headroom) and the output common-mode reference |

The ladder keeps today's state equations: sC3·x3 = gin·u − gd·x3 + g32·x2, sC2·x2 = g21·x1 − g23·x3 and
sC1·x1 = −g12·x2. x3 is then (gin/gd)·L(s)·u with L(s) = (a2·s² + a0)/D(s), the even part of the allpass
denominator over D, and 2L − 1 is the allpass. Node f is (gff/gdf)·u. The output current gout_x·x3 − gout_f·f is
therefore gout_f·(gff/gdf)·u times the allpass when (gout_x/gd)·(gin/gff) = 2·(gout_f/gdf).

Why the balance and the gain hold over bands and corners:

- gin and gff are the same PMOS at the same gate voltage (vtt) with their drains at the same level (vj on x3 and
  on f), so gin/gff is a width ratio.
- gd, gdf, gout_x and gout_f are NMOS at the ladder's density: the gates of all four sit at vj (x3 and f are held
  there by their loops), the diodes' drains at vj, and the output's midpoint loop holds the drains of gout_x and
  gout_f at vj at rest. Each ratio of them is a width ratio at every band, with no cascode.
- The allpass gain is R_L·(gout_f/gdf)·gff·(coupling ratio), less what the drain conductances on f, x3 and the
  output take. gff is set by a loop that holds the gm of a PMOS replica (the same length, density, gate and drain
  levels) at a multiple of 1/R of an rppd of the load's width and segment. The loop is clamped on the near side of
  the gm peak, so that it can't latch where the replica enters triode. The drain conductances are counted in the
  gain, and the bench prints the gain of every band.
- Only the ladder, f and the output devices move with the band. The output sources mirror the band DAC at the
  width ratio of the output devices, so the load carries only their mismatch, and the midpoint loop sinks or
  sources it.
- The coupling into the summers blocks the allpass's output offset and its common-mode level, so the summers set
  their own input common mode for their headroom at every corner. The coupling's ratio (about 0.97) is a capacitor
  ratio, and its corner near 80 kHz is that of today's couplings.

vtt is the gate voltage of the replica. gin and gff run at about 45 µA/µm at tt (about 4.5 µm each), so that the
replica stays saturated with its drain at vj at slow, where the first sizing at 67 µA/µm (3.8 µm) put vtt at
0.09 V and the replica in triode (second review). vtt then lies near 0.25 V at slow and 0.55 V at fast. The NMOS
switch (6 µm) keeps Vgs = vdd − vtt at signal frequencies because its gate follows the pad, so it conducts at the
top of the PRBS15 swing at fast (0.6 to 0.9 kΩ expected from the first sizing's run at Vgs 0.7 V), and 15 fF of
PMOS gates behind it lose under 0.05 dB at 800 MHz. The termination replica's sink must work from 0.2 to 0.6 V.

## Ladder, f and output at band 4, tt, code 0

Pole set at band 4 code 0 at tt from today's fit: real pole 828 MHz, pair 1441 MHz, Q 1.04. gin/gd = gff/gdf = 0.5
keeps x3 and f at half the pad in band 4 and about 0.65 of it in band 0.

| Node | C at code 0 (fF) | LSB (fF) | Devices on the node | Largest swing against the pad |
|---|---|---|---|---|
| x1 | 396 | 16.6 | g12 drain, g21 gate, loss pair, PMOS source | 0.50 |
| x2 | 252 | 10.6 | g21 and g23 drains, g12 and g32 gates, loss pair, PMOS source | 0.40 |
| x3 | 126 | 5.3 | gin, g32 drains, gd diode, g23 and gout_x gates, common-mode load and sink, PMOS source | 0.50 |
| f | about 40 | none | gff drain, gdf diode, gout_f gates, source and sink of its loop | 0.50 |

Couplings g12 2.50, g21 1.22, g23 1.22, g32 2.50 mS and gd 1.75 mS, 9.2 mS of NMOS signal gm per side; gin and gff
0.88 mS each in the PMOS of the input network. On x3 the cells, gout_x and wiring make about 75 fF and the MIM about
50 fF; on x1 and x2 the MIM makes over 80 %. Each LSB is 4.2 % of its node's code-0 capacitance, which gives a ratio
of about 2.3 and a largest step of about 4.2 % before wiring (the review reproduced 2.30 and 4.2 %).

- Sources: L 0.5 µm or longer at 15 µA/µm or less, or cascoded, so that each node's source conductance is under a
  twentieth of its smallest coupling gm at every corner and band, and the loss pairs then trim a small and stable
  remainder to an effective gm·ro of 40 or more at every corner and band. The band DAC is sized for its headroom at
  the sources' gate level at slow and at ff, 1.14 V, 105 °C.
- Band DAC: 1:2.25 in current (band 0 at about 20 µA/µm, band 4 at 30, band 7 at 45), about the same 1.7:1 in pole
  frequency as today, so that x3 and f stay at 0.65 of the pad or less in band 0.
- Output: R_L = 700 Ω rppd from output to output (midpoint at vj), gout_f = 2.0 mS and gout_x = 4.0 mS, so
  R_L·gout_f·(gff/gdf) = 0.70 before the drain conductances and the coupling, which the sizing makes up. Both
  summers' inputs through the coupling (under 25 fF per side each), the coupling's plate, the drains and wiring
  make about 80 fF, so the output pole is near 3 GHz (0.3 dB at 800 MHz, judged in the flatness at the summer
  inputs). The square-law common-mode current of the output devices (134 µA a side at the PRBS15 peak at tt) flows
  through half the load into the decoupled midpoint, about ±50 mV at the peak, which reaches the summers as a
  common-mode ripple that their tail rejects; the summers' input window is checked with it.

Currents per side at tt, band 4: ladder cells 36 µm and the x3 common-mode load 8 µm at 30 µA/µm, 1.3 mA; loss
pairs at most 0.2 mA; gdf 0.25 mA; gout_x and gout_f 0.7 mA; 2.45 mA per side, 5.9 mW. Bias: two gm·R replicas
scaled to 0.05 mA each against a longer rppd, the band DAC, vj and the three loops, about 0.5 mW. The allpass then
draws about 6.4 mW at tt, which leaves 0.6 mW under the 7 mW limit. Every NMOS returns its current to vss, so the
supply current is the NMOS current plus the bias.

## Input capacitance per side (tt)

| Item | fF | Source |
|---|---|---|
| Pad metal and route | 65 | pad_esd estimate |
| ESD diodes at vtt | 52 to 62 | bench |
| Termination at the calibrated code | 33 to 55 | bench |
| NMOS switch, 6 µm, gate following the pad | 4 | estimate (9 fF of gate in series with about 2 fF to ground) |
| gin and gff gates, 9 µm PMOS at L 0.13 µm with Miller | 15 | table above |
| Route from the switch to both transconductors | 5 | estimate |
| Input network total | 24 | budget 31 at ff, 1.14 V, 105 °C |
| c_in | 176 to 194 | against 200 |

## Bias

- vtt and gff: a PMOS replica at the density of gin and gff, with its drain at a copy of vj. A loop sets its current
  so that its small-signal gm times an rppd of the output load's width equals a fixed number, comparing two
  replicas offset by a small gate step (50 mV) against the drop of their current difference on the rppd, and a
  clamp keeps it on the near side of the gm peak. The replica's gate drives vtt through its decoupling.
- Ladder: the band DAC (gm_bias_dac, 1:2.25, sized for its headroom at vpb) and the vj diode at the cells' length
  and density.
- Output: the midpoint loop holds the load's midpoint at vj. The summers' input common mode comes from the summer's
  own bias through the coupling's rhigh.

## Summer and error slicer

- Tap DACs dump half of their unused current into each load, so every load carries the same current at every
  code. The pair's tail current is then constant, the common-mode loop only corrects process and supply, and the gain
  moves by less than 5 % from tap code 0 to 63.
- The summer's inputs come through the allpass's coupling, and the summer sets their common mode from its own bias,
  at the level that gives its tail headroom at every corner (an NMOS gate-source replica, whose level follows the
  pair's own threshold).
- The loads, degeneration and tail are sized for an output common mode of 0.65 V or more at 1.14 V and an input
  under 25 fF per side at 800 MHz. Tap ranges at the slicer input are sized at slow at the top of the gain window,
  with the full scale that the DAC keeps there: tap 1 about 180 mV (145 mV needed), tap 2 about 100 mV and tap 3
  about 60 mV. The offset DAC keeps ±48 mV in 1.5 mV steps. The DAC currents in the loads then leave room for a 5 %
  compression point of about 330 mV differential at the output (438 mV at tt today, with the DAC currents outside
  the loads), against the PRBS15 peak ahead of the taps of 490 to 550 mV.
- The architecture's bound of 5 % compression at the PRBS15 level can't be met together with the 0.65 V common mode
  at 1.14 V, the DAC currents in the loads and the tap ranges (first review, case 79; second review, case 92). The
  bound is changed: the summer's 5 % point must lie above the error-sample level (dLev, about 210 to 270 mV at the
  new gain), so the sign-sign loops see an undistorted error, and the peaks beyond it may compress by up to about
  20 %. The pair's operating point no longer moves with the taps, so the compression is a static curve of the summer
  input, which the model takes from the summer's DC sweep at that corner, and model agreement judges the result.
- The tail's reference is an NMOS replica of the pair at its own length and density against a segment of the load
  rppd, so the gain follows R_L/R_S within the ±0.5 dB design window.
- dLev's common mode follows a sense of the summer's own output common mode, and each reference gate of the error
  slicer sits behind one summer load segment and a cap_cmim, sized in a deck that holds both slicers of the phase on
  the summer node (the data slicer's kick on the shared node moves the threshold by about 18 % of dLev, second
  review). The error is a gain ratio, so one load nulls it at every code; it is checked at three codes and at both
  crossings.
- The summer bench prints the output common mode and the gain at tap codes 0 and 63. The blocks bench prints the
  error threshold less dLev at three codes at the lane's input common mode and at the corner's trained tap codes.

## StrongARM and offset bench

- Precharge PMOS devices on xn and xp (about 1 µm each). The slicer bench prints the threshold after a 1 and after
  a 0, with a real summer in front and the input settled as in the lane. The tap-1 loop must close at slow and at
  ss, 1.14 V, -40 °C (393 and 372 ps today; the first review measured -7 to +1 ps for the precharge at today's
  common mode, and the summer's output common mode stays at 0.65 V or more there).
- The offset bench changes its input at least one summer settling time (130 ps to 90 %) ahead of the strobe, nulls
  with dLev at the nominal model's trained code, and runs the search as the RTL (offset_null.sv in Icarus) or as a
  copy that a test holds against it. Its second pass opens the pad-side gates, which cuts every path.

## Termination and logic

- The fixed leg grows by about 4 %, so code 0 reaches about 53.9 Ω at ff, 1.14 V, 105 °C, and the mismatch spread
  stays inside the trim range at every corner and crossing (review: calibrated codes 27 and 25 of 31 at the cold
  crossing and at slow, against a spread of 0.8 and 1.8 codes σ).
- The replica sink and switches follow vtt from 0.2 to 0.6 V.
- A search pinned at either end keeps that end code and raises its flag. The logic bench's rext cases expect
  codes 0 and 31.

## Model

- Front-end noise from the corner's .noise run (as today), and the StrongARM's input-referred noise from a
  simulated estimate: the current noise density of the input pair at the integration operating point over the
  integration time that the transient measures. Both are printed per corner and stated in the margin row.
- The model takes the allpass as measured at the summer inputs (through the coupling), and the summer's static
  transfer at the corner.

## Energy at tt

| Block | mW, today (bench) | mW, plan |
|---|---|---|
| Allpass: ladder, input network, f, output summation, bias | 19.2 | 6.4 |
| Two summers with taps, offset DACs and DAC bias | 4.5 | 5.2 |
| dLev, bias, termination replica | 1.5 | 1.6 |
| Four slicers and the clock buffer | 1.4 | 1.5 |
| Demux, dividers and tap-3 flip-flops | 0.2 | 0.2 |
| Total | 26.8 (16.8 pJ/bit) | 14.9 (9.3 pJ/bit) |

Each summer: tail about 1.0 mA, DACs 0.79 mA at the new ranges, DAC bias 0.1 mA, 2.2 mA or 2.6 mW.

## CI cost

The latest CI run on a clean clone (06d6612) took 97.5 CPU minutes and 1959 s of wall time, with the lane at 1.59
to 1.76 CPU s a bit. The architecture books 125 CPU minutes with the flow, the drawn ladder and the layout fault
(27), so this change must land at about 98 CPU minutes. The new figures (summer at two tap codes, error threshold at
three codes, the slicer's threshold split, the slicer-noise estimate) add about 1.5 CPU minutes a blocks run, about
12 over the eight blocks runs of CI, and the slicer decks, which take about 490 of the 700 CPU s of a blocks run at
tt, must give them back. The lane on the new front end is timed before the budget is booked again. The wall time
is over the 30-minute aim already and is watched beside the CPU time.

## Risks

- The input network (24 fF) leaves 7 fF of margin at ff, 1.14 V, 105 °C; tt with res bcs and cap wcs stays over
  200 fF.
- The summer compresses the PRBS15 peaks by up to about 20 %, which the model must take from the corner.
- The allpass power (6.4 mW) leaves 0.6 mW under the 7 mW limit.
- The switch's gate follows the pad only as far as its gate capacitance outweighs the driver's and the wiring's.

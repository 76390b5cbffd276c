# Allpass, changed plan (for review before any design work)

This replaces the allpass part of the lane plan (architecture, "Signal path" table rows gm_cell, cap_array,
allpass_core, gm_bias_dac, and "Changes after the first lane", first two bullets). Everything else of the lane
stays. The present allpass (circuits/allpass_core.spice, gm_cell.spice, gm_bias_dac.spice, cap_array.spice)
uses pseudo-differential CMOS inverter cells on a regulated rail vgm of about 1.10 V; that rail pins at the
supply at ss, 1.14 V, -40 C (design review case 17).

## 1. Transconductor
- Pseudo-differential NMOS-input cell: per half one NMOS common-source device (source at vss, L about 0.18 um),
  drain into the driven node. No tail.
- Every state node pair (x1, x2, x3, buffer output, allpass output) is fed by PMOS current sources (long L,
  0.5 um or more, for output resistance), whose gate comes from the band DAC. The PMOS sources run from the
  full supply; no regulated rail.
- Common mode of each node pair is held by a local loop: a diode-connected NMOS per side (conductance gm_d for
  common and differential mode) plus a cross-coupled NMOS pair (-gm_c differential, +gm_c common mode).
  Common-mode conductance is about 2 gm_d, so the node's common mode settles where the NMOS at the cell's
  current density carries the PMOS current: all NMOS run at one density J, so every node sits at Vgs(J),
  which is also the input common mode of the next cell. gm_c is set a little under gm_d plus the node's output
  conductance so that the effective differential gm*ro is 40 or more at every corner and crossing and never
  negative (no latch).
- vtt (the termination's centre node, the input common mode) is a diode NMOS replica at density J with its
  own PMOS source, decoupled by cap_cmim, so the pads sit at the cells' own common mode.
- Headroom estimate: Vgs(J) from about 0.45 V (ff, 105 C) to 0.62 V (ss, -40 C); a PMOS source needs about
  0.25 V, so the worst case is 1.14 - 0.62 = 0.52 V at ss, 1.14 V, -40 C. No node needs the supply to track.

## 2. Bias and gm band
- A constant-gm reference (beta multiplier on rppd, with start-up) sets I_ref so that an NMOS at density J has
  gm proportional to 1/R. Every gm in the allpass is then a width ratio times 1/R, so the poles go as 1/(R C)
  and are independent of the supply.
- The 3-bit band DAC scales the PMOS source currents of every node together, about 1:3 in current over
  8 bands (about 1.7:1 in gm), to absorb the corner spread of R*C and of gm against current. All NMOS widths
  scale with the node currents, so J (and the node common modes) stays the same in every band.
- The bias reports saturation: a flag (or printed figure in the bench) when a PMOS source leaves saturation.

## 3. Pole placement (from the model at tt, ideal third-order allpass, numpy)
- With the phase loop at the h(-1) null, h(-2) of an ideal allpass with a real pole fr, a complex pair fc, Q
  0.9, and fc/fr = 2.9 (the present placement) is negative at every fr from 0.25 to 0.8 GHz, so the allpass
  loop (which nulls h(-2)) rails at the top of the range (the present failure).
- With fc/fr = 2.0 and Q 0.9, h(-2) falls through zero near fr = 0.5 GHz (+4.0 mV at 0.45 GHz, -0.4 mV at
  0.5, -5.4 mV at 0.6), and the peak-distortion eye there is 345 mV (361 mV at fr 0.8 GHz, 158 mV at 0.25).
  A second, unstable, crossing is near fr = 0.27 GHz, below the range.
- The new placement is fc/fr about 2.0, Q about 0.9, with the nominal code (16 of band 4) at fr about
  0.5 GHz at tt; the capacitor code spans about 2.35:1 (fr 0.33 to 0.78 GHz at tt). The designer then checks
  on the corner model that h(-2) changes sign inside the range in the band that training selects, at every
  corner.

## 4. Output stage and load
- The allpass output drives both summer inputs, about 170 fF and 48 ohm in series per side at 800 MHz. The
  output node pole must sit near 4 GHz or above for the flatness (plus/minus 1 dB, 50 to 800 MHz, every code of
  every band) to hold, so the output node conductance is about 5 mS per side, with the feedthrough gm equal to
  it for unity DC gain.
- The output common mode must suit the summer input pair at every corner and crossing (today 0.55 to 0.75 V).
  Its load is an NMOS diode of a lower density than J (higher Vgs), or a common-mode loop to a reference.

## 5. Input and isolation switch
- Input buffer: NMOS cells with gates at the pads, input capacitance within the pad table (allpass input
  and its short switch 30 fF per side).
- The second offset-nulling pass needs the allpass inputs shorted with the far end transmitting, so a series
  isolation switch per side opens during nulling and the buffer gates are shorted to vtt. During data that
  switch is bootstrapped: an NMOS series switch whose gate is held at about vtt + vdd by a small charge pump
  clocked from the lane's clock, so its gate-source voltage is about vdd at every corner, its resistance stays
  low and linear, and the oxide sees about vdd. Its capacitance is counted at the pad.

## 6. Cost and checks
- The lane adds no transistor count of note (similar cell count; the pump is a few devices and runs at the
  clock rate, which costs time points in the lane deck).
- The blocks bench prints, at every corner and at both crossings: flatness and in-band gain (worst over every
  code of every band), tuning ratio, largest step, the code headroom after training, the node common modes and
  the PMOS source headroom.

* nbias is the gate voltage of the unit current device (sg13_lv_nmos w=1u l=1u), which carries
* about 3.6 uA at 1.2 V with its drain at or above 0.3 V. The unit current is 0.3 vdd across 20 summer
* load segments, so every summer and dLev drop across rppd is a fixed fraction of vdd at every corner.
.subckt bias nbias vdd vss

* REFERENCE VOLTAGE
xdt1 vdd dv1 vss rppd w=0.5u l=16u b=0 ; 7 equal segments over 3, vref = 0.3 vdd
xdt2 dv1 dv2 vss rppd w=0.5u l=16u b=0
xdt3 dv2 dv3 vss rppd w=0.5u l=16u b=0
xdt4 dv3 dv4 vss rppd w=0.5u l=16u b=0
xdt5 dv4 dv5 vss rppd w=0.5u l=16u b=0
xdt6 dv5 dv6 vss rppd w=0.5u l=16u b=0
xdt7 dv6 vref vss rppd w=0.5u l=16u b=0
xdb1 vref dv8 vss rppd w=0.5u l=16u b=0
xdb2 dv8 dv9 vss rppd w=0.5u l=16u b=0
xdb3 dv9 vss vss rppd w=0.5u l=16u b=0
xcv vref vss cap_cmim w=20u l=20u ; filters supply steps into the reference

* REFERENCE RESISTOR
* Twenty segments of the summer load in series, so heads and sheet track the loads exactly.
xr1 x r2 vss rppd w=2u l=4u b=0
xr2 r2 r3 vss rppd w=2u l=4u b=0
xr3 r3 r4 vss rppd w=2u l=4u b=0
xr4 r4 r5 vss rppd w=2u l=4u b=0
xr5 r5 r6 vss rppd w=2u l=4u b=0
xr6 r6 r7 vss rppd w=2u l=4u b=0
xr7 r7 r8 vss rppd w=2u l=4u b=0
xr8 r8 r9 vss rppd w=2u l=4u b=0
xr9 r9 r10 vss rppd w=2u l=4u b=0
xr10 r10 r11 vss rppd w=2u l=4u b=0
xr11 r11 r12 vss rppd w=2u l=4u b=0
xr12 r12 r13 vss rppd w=2u l=4u b=0
xr13 r13 r14 vss rppd w=2u l=4u b=0
xr14 r14 r15 vss rppd w=2u l=4u b=0
xr15 r15 r16 vss rppd w=2u l=4u b=0
xr16 r16 r17 vss rppd w=2u l=4u b=0
xr17 r17 r18 vss rppd w=2u l=4u b=0
xr18 r18 r19 vss rppd w=2u l=4u b=0
xr19 r19 r20 vss rppd w=2u l=4u b=0
xr20 r20 vss vss rppd w=2u l=4u b=0

* ERROR AMPLIFIER
* A resistor tail keeps the amplifier biased from the first millivolts of supply, so the loop needs no
* start-up circuit.
xat vdd atail vss rppd w=0.5u l=60u b=0 ; about 8 uA
xa1 ad x atail atail sg13_lv_pmos w=4u l=1u ; feedback input
xa2 g vref atail atail sg13_lv_pmos w=4u l=1u ; reference input
xa3 ad ad vss vss sg13_lv_nmos w=2u l=4u ; mirror load
xa4 g ad vss vss sg13_lv_nmos w=2u l=4u ; mirror load
xcg vdd g cap_cmim w=30u l=30u ; dominant pole, about 1.4 pF

* CURRENT OUTPUT
xm1 x g vdd vdd sg13_lv_pmos w=4u l=1u m=2 ; drives the reference resistor
xm2 nbias g vdd vdd sg13_lv_pmos w=4u l=1u m=2 ; copy into the unit diode
xm3 nbias nbias vss vss sg13_lv_nmos w=1u l=1u m=9 ; 9 units, the reference diode

* DECOUPLING
xc1 nbias vss cap_cmim w=20u l=20u ; about 0.6 pF against coupling from the tails

* START POINT
* The PSP model has no step limiting. From an all-zero start the first Newton steps throw the
* amplifier nodes to 1e10 V, where the rppd segments pinch off and the reference chain turns singular
* (res wcs). Every node below lies within 0.1 V of its solution at each corner.
.nodeset v(x)=0.35 v(atail)=0.87 v(ad)=0.46 v(g)=0.53 v(nbias)=0.4
.ends bias

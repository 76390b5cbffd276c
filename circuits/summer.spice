.subckt summer inp inn outp outn d1p d1n d2p d2n d3p d3n
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 short nbias vdd vss

* LOADS
xrp vdd outp vss rppd w=2u l=4u b=0 ; about 550 ohm, tau near 45 ps with the slicer load
xrn vdd outn vss rppd w=2u l=4u b=0 ; about 550 ohm, tau near 45 ps with the slicer load
xwp outp vss cparasitic c=3f ; routing across the tap pairs
xwn outn vss cparasitic c=3f ; routing across the tap pairs

* INPUT PAIR
xmip outn inp sp vss sg13_lv_nmos w=30u l=0.3u ng=10 ; 0.3 um gives the most current per width at 0.5 V
xmin outp inn sn vss sg13_lv_nmos w=30u l=0.3u ng=10 ; 0.3 um gives the most current per width at 0.5 V
xrsp sp tail vss rppd w=5u l=0.95u b=0 ; about 56 ohm a side, gain of 1.5 at typical
xrsn sn tail vss rppd w=5u l=0.95u b=0 ; about 56 ohm a side, gain of 1.5 at typical
xtl sink ntail vss vss sg13_lv_nmos w=10u l=0.5u m=14 ; reaches its current in triode down to 40 mV
xds tail shortb sink vss sg13_lv_nmos w=120u l=0.13u ng=24 ; opens the tail in offset nulling, 4 to 7 mV drop

* COMMON-MODE LOOP
* The loop sets the tail so that the outputs sit at 3/5 of vdd. The loads and every DAC follow the
* same rppd, so the tail then carries a fixed multiple of the unit current, less the steered tap current,
* at every corner, and the tail can run into triode at a low input common mode without losing its current. The loop compares
* half the output common mode with 3/10 of vdd, low enough for a PMOS pair that lets the tail gate
* swing from near ground at ff, -40 C to 0.8 V.
xcs1 outp cs1 vss rhigh w=0.5u l=7u b=0 ; two 20 kohm segments a side, rhigh for a fifth of the rppd plate load
xcs2 cs1 cms vss rhigh w=0.5u l=7u b=0
xcs3 outn cs3 vss rhigh w=0.5u l=7u b=0
xcs4 cs3 cms vss rhigh w=0.5u l=7u b=0
xcs5 cms vss vss rhigh w=0.5u l=7u b=0 ; cms is half the output common mode
xvt1 vdd cv1 vss rppd w=0.5u l=38u b=0 ; 7 segments over 3, cmref = 3/10 vdd
xvt2 cv1 cv2 vss rppd w=0.5u l=38u b=0
xvt3 cv2 cv3 vss rppd w=0.5u l=38u b=0
xvt4 cv3 cv4 vss rppd w=0.5u l=38u b=0
xvt5 cv4 cv5 vss rppd w=0.5u l=38u b=0
xvt6 cv5 cv6 vss rppd w=0.5u l=38u b=0
xvt7 cv6 cmref vss rppd w=0.5u l=38u b=0
xvb1 cmref cv8 vss rppd w=0.5u l=38u b=0
xvb2 cv8 cv9 vss rppd w=0.5u l=38u b=0
xvb3 cv9 vss vss rppd w=0.5u l=38u b=0
xca cmd cms ctail ctail sg13_lv_pmos w=4u l=0.5u ; sensed common mode
xcb ntail cmref ctail ctail sg13_lv_pmos w=4u l=0.5u ; reference
xcc cmd cmd vss vss sg13_lv_nmos w=2u l=1u ; mirror load
xcd ntail cmd vss vss sg13_lv_nmos w=2u l=1u ; mirror load
xce cpb nbias vss vss sg13_lv_nmos w=1u l=1u m=4 ; 4 units
xcf cpb cpb vdd vdd sg13_lv_pmos w=2u l=1u ; folds them up
xcg ctail cpb vdd vdd sg13_lv_pmos w=2u l=1u ; amplifier tail
xcl ntail vss cap_cmim w=25u l=25u ; about 1 pF with the tail gates, dominant pole
* Without a start point the loop's high-impedance nodes make the first Newton matrix singular, and
* every deck that holds a summer would fall back to gmin stepping.
.nodeset v(ntail)=0.45 v(cmd)=0.3 v(ctail)=0.9 v(tail)=0.1 v(sink)=0.1 v(outp)=0.7 v(outn)=0.7

* OFFSET-NULLING PAIR
* A switch across the inputs can't silence the allpass behind its 300 ohm loads, and a series switch
* at the 0.6 V input common mode has kilohms of resistance at ss, -40 C. With short high the tail
* current therefore moves from the input pair to this pair, whose gates sit at vdd/2 and whose drains
* reach the outputs through cascode switches. The common-mode loop keeps its operating point, so the
* nulling pass sees the loads, the DACs and the slicer as in normal operation. It misses the input
* pair's own mismatch, which the second pass takes up.
xsi shortb short vss vss sg13_lv_nmos w=0.15u l=0.13u ; static inverter
xsp shortb short vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static inverter
xnp cp cv5 sink vss sg13_lv_nmos w=60u l=0.6u ng=10 ; four times the input pair's area for matching
xnn cn cv5 sink vss sg13_lv_nmos w=60u l=0.6u ng=10 ; four times the input pair's area for matching
xcp outn short cp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; keeps xnp saturated at ss, -40 C, 2.5 fF on the output
xcn outp short cn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; keeps xnn saturated at ss, -40 C, 2.5 fF on the output
xrcp cp sink vss rhigh w=0.5u l=30u b=0 ; about 90 kohm, a DC path while the cascodes are off
xrcn cn sink vss rhigh w=0.5u l=30u b=0 ; about 90 kohm, a DC path while the cascodes are off
* The former input short stays as a dummy held off, so the allpass keeps the load it was sized for.
xshn inp vss inn vss sg13_lv_nmos w=3u l=0.13u ; 5 fF on each input
xshp inp vdd inn vdd sg13_lv_pmos w=3u l=0.13u ; 5 fF on each input

* TAP PAIRS
* The switches run in triode at CMOS gate levels, so the tap node follows the output it is steered
* to. Their width sets the headroom left for the DAC sources at the slow corner.
* The tap DACs dump to vdd, not to the outputs. The loads then carry only the steered tap current, and
* the common-mode loop gives the rest of the load current to the input pair, which takes larger
* inputs before it compresses. The pair's gain therefore falls as the taps grow, by about 7 % from code
* 16 to code 32 of every tap at fast.

* TAP 1
* The dump switches are smaller than the steering switches because they only carry the unused current.
xt1p outp d1p tap1 vss sg13_lv_nmos w=6u l=0.13u ; keeps the tap node near 0.3 V at full scale
xt1n outn d1n tap1 vss sg13_lv_nmos w=6u l=0.13u ; keeps the tap node near 0.3 V at full scale
xdac1 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1 vdd vdd nbias vdd vss current_dac wunit=1.42u wswitch=2.5u wdump=1.2u ; 2.9 mV LSB

* TAP 2
xt2p outp d2p tap2 vss sg13_lv_nmos w=4u l=0.13u ; 2/3 of tap 1, for 120 mV
xt2n outn d2n tap2 vss sg13_lv_nmos w=4u l=0.13u ; 2/3 of tap 1, for 120 mV
xdac2 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2 vdd vdd nbias vdd vss current_dac wunit=1.01u wswitch=1.8u wdump=0.8u ; 1.9 mV LSB

* TAP 3
xt3p outp d3p tap3 vss sg13_lv_nmos w=3u l=0.13u ; half of tap 1, for 80 mV
xt3n outn d3n tap3 vss sg13_lv_nmos w=3u l=0.13u ; half of tap 1, for 80 mV
xdac3 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3 vdd vdd nbias vdd vss current_dac wunit=0.71u wswitch=1.2u wdump=0.6u ; 1.27 mV LSB

* OFFSET TRIM
* The extra LSB into outp centres the offset binary code, so code 32 gives zero.
xdaco ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 outn outp outp nbias vdd vss current_dac wunit=0.38u wswitch=1.2u wdump=1.2u ; 1.5 mV step
xhalf outp nbias hs vss sg13_lv_nmos w=0.76u l=1u ; one offset LSB, two in series
xhalfs hs nbias vss vss sg13_lv_nmos w=0.76u l=1u ; one offset LSB, two in series
.ends summer

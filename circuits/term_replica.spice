.subckt term_replica vtt t0 t1 t2 t3 t4 rext cal_clk cal_out vdd vss

* The replica is one termination side at ten times the resistance. It returns to vtt itself, so its switches
* see exactly the termination's gate drive and body bias, and an NMOS sink takes its current back out of vtt.
* vtt then carries only the difference of the two mirrors. The comparator can't compare the replica's drop at
* vtt with the rext drop at ground through two input pairs at different common modes, because the pairs'
* gm would differ by tens of percent. Two sampling capacitors therefore move the replica's drop down to
* ground on every strobe, where a preamplifier with two PMOS input pairs compares it with the rext drop,
* sampled the same way. Two gain stages follow, and capacitors between them and a StrongARM store the
* offset of the whole chain while cal_clk is low.

* FIXED LEG, 10X
xfix1 rep fix1 vss rppd w=2u l=1.48u b=0 m=2 ; 5 in series, 2 in parallel: 565 ohm from the termination's segment
xfix2 fix1 fix2 vss rppd w=2u l=1.48u b=0 m=2
xfix3 fix2 fix3 vss rppd w=2u l=1.48u b=0 m=2
xfix4 fix3 fix4 vss rppd w=2u l=1.48u b=0 m=2
xfix5 fix4 vtt vss rppd w=2u l=1.48u b=0 m=2

* TRIM LEGS, 10X
* Each leg is ten of the termination's unit segments in series and a tenth of its switch, built from
* fingers as wide as the termination's own (0.4 um). Only leg 0 has a half finger.
xleg0_1 rep leg0_1 vss rppd w=0.5u l=7.5u b=0 m=1 ; 10 unit segments in series
xleg0_2 leg0_1 leg0_2 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_3 leg0_2 leg0_3 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_4 leg0_3 leg0_4 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_5 leg0_4 leg0_5 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_6 leg0_5 leg0_6 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_7 leg0_6 leg0_7 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_8 leg0_7 leg0_8 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_9 leg0_8 leg0_9 vss rppd w=0.5u l=7.5u b=0 m=1
xleg0_10 leg0_9 leg0 vss rppd w=0.5u l=7.5u b=0 m=1
xswitch0 leg0 t0 vtt vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; a tenth of the unit switch

xleg1_1 rep leg1_1 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_2 leg1_1 leg1_2 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_3 leg1_2 leg1_3 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_4 leg1_3 leg1_4 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_5 leg1_4 leg1_5 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_6 leg1_5 leg1_6 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_7 leg1_6 leg1_7 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_8 leg1_7 leg1_8 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_9 leg1_8 leg1_9 vss rppd w=0.5u l=7.5u b=0 m=2
xleg1_10 leg1_9 leg1 vss rppd w=0.5u l=7.5u b=0 m=2
xswitch1 leg1 t1 vtt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

xleg2_1 rep leg2_1 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_2 leg2_1 leg2_2 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_3 leg2_2 leg2_3 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_4 leg2_3 leg2_4 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_5 leg2_4 leg2_5 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_6 leg2_5 leg2_6 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_7 leg2_6 leg2_7 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_8 leg2_7 leg2_8 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_9 leg2_8 leg2_9 vss rppd w=0.5u l=7.5u b=0 m=4
xleg2_10 leg2_9 leg2 vss rppd w=0.5u l=7.5u b=0 m=4
xswitch2 leg2 t2 vtt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=2

xleg3_1 rep leg3_1 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_2 leg3_1 leg3_2 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_3 leg3_2 leg3_3 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_4 leg3_3 leg3_4 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_5 leg3_4 leg3_5 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_6 leg3_5 leg3_6 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_7 leg3_6 leg3_7 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_8 leg3_7 leg3_8 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_9 leg3_8 leg3_9 vss rppd w=0.5u l=7.5u b=0 m=8
xleg3_10 leg3_9 leg3 vss rppd w=0.5u l=7.5u b=0 m=8
xswitch3 leg3 t3 vtt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=4

xleg4_1 rep leg4_1 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_2 leg4_1 leg4_2 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_3 leg4_2 leg4_3 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_4 leg4_3 leg4_4 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_5 leg4_4 leg4_5 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_6 leg4_5 leg4_6 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_7 leg4_6 leg4_7 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_8 leg4_7 leg4_8 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_9 leg4_8 leg4_9 vss rppd w=0.5u l=7.5u b=0 m=16
xleg4_10 leg4_9 leg4 vss rppd w=0.5u l=7.5u b=0 m=16
xswitch4 leg4 t4 vtt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=8

* CURRENT SOURCES
* The comparison needs the two PMOS sources matched. The absolute current sets the drops, about 130 mV at
* tt, and every offset of the comparator counts against them, so the sources run at fifteen times the
* reference. Rshift puts the rext source at about the replica source's drain voltage, so channel-length
* modulation does not split their currents.
xref_diode pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA reference
xref_res pref vss vss rppd w=0.5u l=58u b=0 m=1 ; 30 kohm
xsource_rep rep pref vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; 15x, into the replica
xsource_ext shift pref vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; 15x, into rext, matched to xsource_rep
xshift shift rext vss rppd w=1u l=4.6u b=0 m=1 ; 1.25 kohm, about vtt at the source current
xsource_sink nsink pref vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; 15x, for the vtt sink
xsink_diode nsink nsink vss vss sg13_lv_nmos w=60u l=1u ng=12 ; diode of the sink mirror
xsink vtt nsink vss vss sg13_lv_nmos w=60u l=1u ng=12 ; stays saturated down to vtt = 0.2 V
xcref pref vdd cap_cmim w=10u l=10u ; 0.15 pF, holds the mirror gate against strobe kicks

* STROBE PHASES
* cal_clk high: release the bottom plate and the tops, ground the replica pair's bottom plate, connect the
* preamplifier gates, then fire the latch. cal_clk low: reset the latch, return the bottom plate to vtt, then
* reconnect the tops.
* Each phase waits for the one before through two long-channel inverters.
xdelay_up1 clk1_b cal_clk vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; about 100 ps a stage at tt
xdelay_down1 clk1_b cal_clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up2 clk1 clk1_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xdelay_down2 clk1 clk1_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up3 clk2_b clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xdelay_down3 clk2_b clk1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up4 clk2 clk2_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xdelay_down4 clk2 clk2_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up5 clk3_b clk2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xdelay_down5 clk3_b clk2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up6 clk3 clk3_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xdelay_down6 clk3 clk3_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdelay_up7 clk4_b clk3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ; slow pair, the preamplifier settles
xdelay_down7 clk4_b clk3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xdelay_up8 clk4 clk4_b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
xdelay_down8 clk4 clk4_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* bottom plate to vtt while cal_clk and clk1 are both low (NOR2)
xnor_up1 nor_mid cal_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnor_up2 track_bottom clk1 nor_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnor_down1 track_bottom cal_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnor_down2 track_bottom clk1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtrack_up track_bottom_b track_bottom vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtrack_down track_bottom_b track_bottom vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tops to the replica and vtt while clk1 and clk2 are both low (NOR2)
* On the way back the bottom plate returns to vtt first and lifts the floating tops to within millivolts of
* their last sample, so the top switches never slew the full vtt. Slewed at ss, -40 C they left the vtt top
* 3 mV short after 20 ns.
xtop_nor_up1 top_nor_mid clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtop_nor_up2 track_top clk2 top_nor_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtop_nor_down1 track_top clk1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtop_nor_down2 track_top clk2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtop_inv_up track_top_b track_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtop_inv_down track_top_b track_top vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bottom plate to ground while cal_clk and clk2 are both high (NAND2 and inverter)
xground_up1 ground_b cal_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xground_up2 ground_b clk2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xground_down1 ground_b cal_clk ground_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xground_down2 ground_mid clk2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xground_inv_up ground ground_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xground_inv_down ground ground_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamplifier gates on the tops while cal_clk and clk3 are both high, grounded otherwise
xconnect_up1 connect_b cal_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xconnect_up2 connect_b clk3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xconnect_down1 connect_b cal_clk connect_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xconnect_down2 connect_mid clk3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xconnect_inv_up connect connect_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xconnect_inv_down connect connect_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch strobe, active low, while cal_clk and clk4 are both high
xstrobe_up1 strobe_b cal_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstrobe_up2 strobe_b clk4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstrobe_down1 strobe_b cal_clk strobe_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xstrobe_down2 strobe_mid clk4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* SAMPLING CAPACITORS
* The replica pair's tops track the replica and vtt. Its bottom plate is common, so its switch charge lands
* on both tops alike and drops out of the difference. The rext pair samples the rext pad and ground the same
* way but stays at ground, so all four inputs are alike floating 2 pF nodes and share charge alike with the
* preamplifier gates.
xtop_rep_n rep track_top top_rep vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 3.5 ns with the capacitor at slow_cold
xtop_rep_p rep track_top_b top_rep vdd sg13_lv_pmos w=18u l=0.13u ng=6
xtop_vtt_n vtt track_top top_vtt vss sg13_lv_nmos w=12u l=0.13u ng=4 ; equal to the replica side
xtop_vtt_p vtt track_top_b top_vtt vdd sg13_lv_pmos w=18u l=0.13u ng=6
xcap_rep top_rep bottom cap_cmim w=36.8u l=36.8u ; 2 pF, top parasitics below 1 %
xcap_vtt top_vtt bottom cap_cmim w=36.8u l=36.8u ; 2 pF
xbottom_vtt_n bottom track_bottom vtt vss sg13_lv_nmos w=6u l=0.13u ng=2
xbottom_vtt_p bottom track_bottom_b vtt vdd sg13_lv_pmos w=9u l=0.13u ng=3
xbottom_ground bottom ground vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xtop_rext rext track_top top_rext vss sg13_lv_nmos w=4u l=0.13u ng=2 ; rext pad at most 0.2 V
xtop_ground vss track_top top_ground vss sg13_lv_nmos w=4u l=0.13u ng=2
xcap_rext top_rext vss cap_cmim w=36.8u l=36.8u ; 2 pF
xcap_ground top_ground vss cap_cmim w=36.8u l=36.8u ; 2 pF
xwire_rep top_rep vss cparasitic c=5f ; top plate route
xwire_vtt top_vtt vss cparasitic c=5f ; top plate route
xwire_bottom bottom vss cparasitic c=15f ; bottom plates over the substrate and their route
xwire_rext rext vss cparasitic c=10f ; route from the rext pad

* GATE SWITCHES
* The preamplifier gates stay grounded while the replica pair moves down by vtt. Their gate capacitance is
* strongly nonlinear over that move and would take 5 mV out of a 73 mV drop at tt. Connected afterwards, all
* four gates share charge with their tops by the same ratio, which scales the input but does not offset it.
xgate_rep_on gate_rep connect top_rep vss sg13_lv_nmos w=4u l=0.13u ng=2 ; ties the gate to 2 pF against the latch kick
xgate_rep_off gate_rep connect_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate_vtt_on gate_vtt connect top_vtt vss sg13_lv_nmos w=4u l=0.13u ng=2
xgate_vtt_off gate_vtt connect_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate_rext_on gate_rext connect top_rext vss sg13_lv_nmos w=4u l=0.13u ng=2
xgate_rext_off gate_rext connect_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate_ground_on gate_ground connect top_ground vss sg13_lv_nmos w=4u l=0.13u ng=2
xgate_ground_off gate_ground connect_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PREAMPLIFIER
* Two PMOS pairs on a steady tail, so the latch's kick does not reach the sampled nodes through a switching
* source. The replica pair's inputs sit about 11 mV above the rext pair's (top parasitics against 2 pF). With
* plain devices in weak inversion the sum over two pairs at unequal common modes moved the threshold by 8 %,
* so each device is degenerated by 20 kohm, which brings it under 1 % at tt and both crossings.
* pre_n falls below pre_p when the replica's sampled drop (gate_rep - gate_vtt) exceeds the rext drop
* (gate_rext - gate_ground).
xpre_tail pre_tail pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 40 uA from the reference mirror
xpre_rep_source pre_tail source_rep vss rppd w=0.5u l=38u b=0 m=1 ; 20 kohm, about 5 times 1/gm
xpre_ground_source pre_tail source_ground vss rppd w=0.5u l=38u b=0 m=1
xpre_vtt_source pre_tail source_vtt vss rppd w=0.5u l=38u b=0 m=1
xpre_rext_source pre_tail source_rext vss rppd w=0.5u l=38u b=0 m=1
xpre_rep pre_n gate_rep source_rep source_rep sg13_lv_pmos w=10u l=0.5u ng=2 ; own well, 45 fF against 2 pF
xpre_ground pre_n gate_ground source_ground source_ground sg13_lv_pmos w=10u l=0.5u ng=2
xpre_vtt pre_p gate_vtt source_vtt source_vtt sg13_lv_pmos w=10u l=0.5u ng=2
xpre_rext pre_p gate_rext source_rext source_rext sg13_lv_pmos w=10u l=0.5u ng=2
xpre_load_n pre_n vss vss rppd w=0.5u l=28.7u b=0 m=1 ; 15 kohm, output common mode 0.25 V, gain 0.5
xpre_load_p pre_p vss vss rppd w=0.5u l=28.7u b=0 m=1

* SECOND STAGE
* The offset of both gain stages is stored with the rest, so their devices are sized for speed, not for
* matching. Larger ones left the chain far from settled when the latch fired.
xgain_tail gain_tail pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA from the reference mirror
xgain_n gain_n pre_n gain_tail gain_tail sg13_lv_pmos w=4u l=0.25u ng=2 ; own well at the tail
xgain_p gain_p pre_p gain_tail gain_tail sg13_lv_pmos w=4u l=0.25u ng=2
xgain_load_n gain_n vss vss rppd w=0.5u l=58u b=0 m=1 ; 30 kohm, output common mode 0.3 V
xgain_load_p gain_p vss vss rppd w=0.5u l=58u b=0 m=1

* THIRD STAGE
* Crossed inputs keep the polarity of the second stage.
xthird_tail third_tail pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA from the reference mirror
xthird_n third_n gain_p third_tail third_tail sg13_lv_pmos w=4u l=0.25u ng=2 ; own well at the tail
xthird_p third_p gain_n third_tail third_tail sg13_lv_pmos w=4u l=0.25u ng=2
xthird_load_n third_n vss vss rppd w=0.5u l=87u b=0 m=1 ; 45 kohm, its common mode is free behind the storage
xthird_load_p third_p vss vss rppd w=0.5u l=87u b=0 m=1

* OFFSET STORAGE
* While cal_clk is low the preamplifier gates are grounded, so the third stage's outputs carry only the
* offset of the preamplifier and both gain stages. The latch inputs are then held at latch_bias and the
* capacitors store that offset, which drops out of the next comparison. The latch's own offset is divided by
* the gain of the chain, about 5 from the sampled difference to the latch inputs at tt and 4 at slow.
xstore_n third_n sense_n cap_cmim w=8.2u l=8.2u ; 0.1 pF, 4.5 ns on the third-stage load
xstore_p third_p sense_p cap_cmim w=8.2u l=8.2u
xzero_n sense_n track_top latch_bias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; little charge on release
xzero_p sense_p track_top latch_bias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xzero_short sense_n track_top sense_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; equal charge on release
xbias_source latch_bias pref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA from the reference mirror
xbias_load latch_bias vss vss rppd w=0.5u l=58u b=0 m=1 ; 30 kohm, the second stage's common mode
xbias_hold latch_bias vss cap_cmim w=11.6u l=11.6u ; 0.2 pF

* LATCH
* PMOS inputs at latch_bias. sp wins when sense_n is above sense_p.
xtail tail strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; evaluates while strobe_b is low
xin_n dn sense_n tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; gate small against the 0.1 pF store
xin_p dp sense_p tail vdd sg13_lv_pmos w=4u l=0.5u ng=2
xlatch_pn sn sp dn vdd sg13_lv_pmos w=4u l=0.26u ng=2 ; four times the area, for matching
xlatch_pp sp sn dp vdd sg13_lv_pmos w=4u l=0.26u ng=2
xlatch_nn sn sp vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xlatch_np sp sn vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xreset_sn sn strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_sp sp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_dn dn strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_dp dp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DECISION LATCH
* sn and sp rest low, so the inverted outputs drive a NAND latch that holds the decision between strobes.
xsn_up sn_b sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsn_down sn_b sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp_up sp_b sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsp_down sp_b sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xabove_up1 above sp_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xabove_up2 above below vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xabove_down1 above sp_b above_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xabove_down2 above_mid below vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbelow_up1 below sn_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbelow_up2 below above vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xbelow_down1 below sn_b below_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbelow_down2 below_mid above vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout_up1 out_b above vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xout_down1 out_b above vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xout_up2 cal_out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the route to the logic
xout_down2 cal_out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends term_replica

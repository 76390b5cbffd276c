.subckt termination inp inn vtt t0 t1 t2 t3 t4 vdd vss

* The trim switches are NMOS with their gates driven to vdd. vtt sits between 0.24 and 0.49 V over the
* corners, so an NMOS has 0.65 to 0.96 V of gate drive there and a PMOS with its gate at ground adds at
* most an eighth (ff). The weakest point is ss at -40 C, where a 1 um switch conducts 390 uS at vtt = 0.32 V.

* FIXED LEG, P SIDE
xfix_p inp vtt vss rppd w=2u l=1.48u b=0 m=4 ; 4 segments of 226 ohm (35 ohm heads), 56.6 ohm alone

* TRIM LEGS, P SIDE
xleg_p0 inp legp0 vss rppd w=0.5u l=7.5u b=0 m=1 ; unit segment, 3.95 kohm with 140 ohm of heads, 1 % of a side a step
xswitch_p0 legp0 gate_p0 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=1 ; unit switch, 0.92 kohm at tt, a fifth of its leg
xleg_p1 inp legp1 vss rppd w=0.5u l=7.5u b=0 m=2 ; 2 unit segments
xswitch_p1 legp1 gate_p1 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=2 ; 2 unit switches
xleg_p2 inp legp2 vss rppd w=0.5u l=7.5u b=0 m=4 ; 4 unit segments
xswitch_p2 legp2 gate_p2 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=4 ; 4 unit switches
xleg_p3 inp legp3 vss rppd w=0.5u l=7.5u b=0 m=8 ; 8 unit segments
xswitch_p3 legp3 gate_p3 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=8 ; 8 unit switches
xleg_p4 inp legp4 vss rppd w=0.5u l=7.5u b=0 m=16 ; 16 unit segments
xswitch_p4 legp4 gate_p4 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=16 ; 16 unit switches

* GATE DRIVERS, P SIDE
* Each side has its own weak drivers, so at the signal frequency the gates follow the pad and the
* closed switches load it less. The gates settle within about 20 ns of a code change.
xinvert_up_p0 gate_p0_b t0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p0 gate_p0_b t0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_p0 gate_p0 gate_p0_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_p0 gate_p0 gate_p0_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_p1 gate_p1_b t1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p1 gate_p1_b t1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_p1 gate_p1 gate_p1_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_p1 gate_p1 gate_p1_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_p2 gate_p2_b t2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p2 gate_p2_b t2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_p2 gate_p2 gate_p2_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_p2 gate_p2 gate_p2_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_p3 gate_p3_b t3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p3 gate_p3_b t3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_p3 gate_p3 gate_p3_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_p3 gate_p3 gate_p3_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_p4 gate_p4_b t4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p4 gate_p4_b t4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_p4 gate_p4 gate_p4_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_p4 gate_p4 gate_p4_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* FIXED LEG, N SIDE
xfix_n inn vtt vss rppd w=2u l=1.48u b=0 m=4 ; 4 segments of 226 ohm (35 ohm heads), 56.6 ohm alone

* TRIM LEGS, N SIDE
xleg_n0 inn legn0 vss rppd w=0.5u l=7.5u b=0 m=1 ; unit segment, 3.95 kohm with 140 ohm of heads, 1 % of a side a step
xswitch_n0 legn0 gate_n0 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=1 ; unit switch, 0.92 kohm at tt, a fifth of its leg
xleg_n1 inn legn1 vss rppd w=0.5u l=7.5u b=0 m=2 ; 2 unit segments
xswitch_n1 legn1 gate_n1 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=2 ; 2 unit switches
xleg_n2 inn legn2 vss rppd w=0.5u l=7.5u b=0 m=4 ; 4 unit segments
xswitch_n2 legn2 gate_n2 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=4 ; 4 unit switches
xleg_n3 inn legn3 vss rppd w=0.5u l=7.5u b=0 m=8 ; 8 unit segments
xswitch_n3 legn3 gate_n3 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=8 ; 8 unit switches
xleg_n4 inn legn4 vss rppd w=0.5u l=7.5u b=0 m=16 ; 16 unit segments
xswitch_n4 legn4 gate_n4 vtt vss sg13_lv_nmos w=2u l=0.13u ng=5 m=16 ; 16 unit switches

* GATE DRIVERS, N SIDE
xinvert_up_n0 gate_n0_b t0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n0 gate_n0_b t0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_n0 gate_n0 gate_n0_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_n0 gate_n0 gate_n0_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_n1 gate_n1_b t1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n1 gate_n1_b t1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_n1 gate_n1 gate_n1_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_n1 gate_n1 gate_n1_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_n2 gate_n2_b t2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n2 gate_n2_b t2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_n2 gate_n2 gate_n2_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_n2 gate_n2 gate_n2_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_n3 gate_n3_b t3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n3 gate_n3_b t3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_n3 gate_n3 gate_n3_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_n3 gate_n3 gate_n3_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xinvert_up_n4 gate_n4_b t4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n4 gate_n4_b t4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xbuffer_up_n4 gate_n4 gate_n4_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xbuffer_down_n4 gate_n4 gate_n4_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* VTT ROUTE
xcvtt vtt vss cparasitic c=10f ; about 100 um to the allpass

.ends termination

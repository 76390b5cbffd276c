.subckt termination inp inn vtt t0 t1 t2 t3 t4 vdd vss

* The trim switches are transmission gates. Their PMOS is driven by vtt and their NMOS by vdd - vtt, so
* the pair conducts over the whole vtt span of 0.40 to 0.65 V. The weakest point is ss at -40 C with vtt
* near 0.55 V, where both devices sit close to threshold, and the switch widths are set there.

* FIXED LEG, P SIDE
xfix_p inp vtt vss rppd w=2u l=1.48u b=0 m=4 ; 4 segments of 226 ohm (35 ohm heads), 56.6 ohm alone

* TRIM LEGS, P SIDE
xleg_p0 inp legp0 vss rppd w=0.5u l=3u b=0 m=1 ; unit segment, 1.66 kohm with 140 ohm of heads
xpmos_p0 legp0 gate_pmos_p0 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=1 ; unit PMOS, well at vtt to avoid body bias
xnmos_p0 legp0 gate_nmos_p0 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=1 ; unit NMOS, fingers as wide as the replica's
xleg_p1 inp legp1 vss rppd w=0.5u l=3u b=0 m=2 ; 2 unit segments
xpmos_p1 legp1 gate_pmos_p1 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=2 ; 2 unit PMOS
xnmos_p1 legp1 gate_nmos_p1 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=2 ; 2 unit NMOS
xleg_p2 inp legp2 vss rppd w=0.5u l=3u b=0 m=4 ; 4 unit segments
xpmos_p2 legp2 gate_pmos_p2 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=4 ; 4 unit PMOS
xnmos_p2 legp2 gate_nmos_p2 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=4 ; 4 unit NMOS
xleg_p3 inp legp3 vss rppd w=0.5u l=3u b=0 m=8 ; 8 unit segments
xpmos_p3 legp3 gate_pmos_p3 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=8 ; 8 unit PMOS
xnmos_p3 legp3 gate_nmos_p3 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=8 ; 8 unit NMOS
xleg_p4 inp legp4 vss rppd w=0.5u l=3u b=0 m=16 ; 16 unit segments
xpmos_p4 legp4 gate_pmos_p4 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=16 ; 16 unit PMOS
xnmos_p4 legp4 gate_nmos_p4 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=16 ; 16 unit NMOS

* GATE DRIVERS, P SIDE
* Each side has its own weak drivers, so at the signal frequency the gates follow the pad and the
* closed switches load it less. The gates settle within about 20 ns of a code change.
xinvert_up_p0 gate_pmos_p0 t0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p0 gate_pmos_p0 t0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_p0 gate_nmos_p0 gate_pmos_p0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_p0 gate_nmos_p0 gate_pmos_p0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_p1 gate_pmos_p1 t1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p1 gate_pmos_p1 t1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_p1 gate_nmos_p1 gate_pmos_p1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_p1 gate_nmos_p1 gate_pmos_p1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_p2 gate_pmos_p2 t2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p2 gate_pmos_p2 t2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_p2 gate_nmos_p2 gate_pmos_p2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_p2 gate_nmos_p2 gate_pmos_p2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_p3 gate_pmos_p3 t3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p3 gate_pmos_p3 t3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_p3 gate_nmos_p3 gate_pmos_p3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_p3 gate_nmos_p3 gate_pmos_p3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_p4 gate_pmos_p4 t4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_p4 gate_pmos_p4 t4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_p4 gate_nmos_p4 gate_pmos_p4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_p4 gate_nmos_p4 gate_pmos_p4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance

* FIXED LEG, N SIDE
xfix_n inn vtt vss rppd w=2u l=1.48u b=0 m=4 ; 4 segments of 226 ohm (35 ohm heads), 56.6 ohm alone

* TRIM LEGS, N SIDE
xleg_n0 inn legn0 vss rppd w=0.5u l=3u b=0 m=1 ; unit segment, 1.66 kohm with 140 ohm of heads
xpmos_n0 legn0 gate_pmos_n0 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=1 ; unit PMOS, well at vtt to avoid body bias
xnmos_n0 legn0 gate_nmos_n0 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=1 ; unit NMOS, fingers as wide as the replica's
xleg_n1 inn legn1 vss rppd w=0.5u l=3u b=0 m=2 ; 2 unit segments
xpmos_n1 legn1 gate_pmos_n1 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=2 ; 2 unit PMOS
xnmos_n1 legn1 gate_nmos_n1 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=2 ; 2 unit NMOS
xleg_n2 inn legn2 vss rppd w=0.5u l=3u b=0 m=4 ; 4 unit segments
xpmos_n2 legn2 gate_pmos_n2 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=4 ; 4 unit PMOS
xnmos_n2 legn2 gate_nmos_n2 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=4 ; 4 unit NMOS
xleg_n3 inn legn3 vss rppd w=0.5u l=3u b=0 m=8 ; 8 unit segments
xpmos_n3 legn3 gate_pmos_n3 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=8 ; 8 unit PMOS
xnmos_n3 legn3 gate_nmos_n3 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=8 ; 8 unit NMOS
xleg_n4 inn legn4 vss rppd w=0.5u l=3u b=0 m=16 ; 16 unit segments
xpmos_n4 legn4 gate_pmos_n4 vtt vtt sg13_lv_pmos w=5.5u l=0.13u ng=5 m=16 ; 16 unit PMOS
xnmos_n4 legn4 gate_nmos_n4 vtt vss sg13_lv_nmos w=4.5u l=0.13u ng=5 m=16 ; 16 unit NMOS

* GATE DRIVERS, N SIDE
xinvert_up_n0 gate_pmos_n0 t0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n0 gate_pmos_n0 t0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_n0 gate_nmos_n0 gate_pmos_n0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_n0 gate_nmos_n0 gate_pmos_n0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_n1 gate_pmos_n1 t1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n1 gate_pmos_n1 t1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_n1 gate_nmos_n1 gate_pmos_n1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_n1 gate_nmos_n1 gate_pmos_n1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_n2 gate_pmos_n2 t2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n2 gate_pmos_n2 t2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_n2 gate_nmos_n2 gate_pmos_n2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_n2 gate_nmos_n2 gate_pmos_n2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_n3 gate_pmos_n3 t3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n3 gate_pmos_n3 t3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_n3 gate_nmos_n3 gate_pmos_n3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_n3 gate_nmos_n3 gate_pmos_n3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_up_n4 gate_pmos_n4 t4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xinvert_down_n4 gate_pmos_n4 t4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_up_n4 gate_nmos_n4 gate_pmos_n4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; long channel, high output impedance
xbuffer_down_n4 gate_nmos_n4 gate_pmos_n4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long channel, high output impedance

* VTT ROUTE
xcvtt vtt vss cparasitic c=10f ; about 100 um to the allpass

.ends termination

.subckt clock_buffer clkp clkn ck_e ck_o vdd vss

* RECEIVERS
* One inverter on each clock pin, so the receiver needs no stacked tail and keeps its drive at
* ss, 1.14 V, -40 C, where the self-biased pair of the first lane starved (562 ps). ra follows clkp
* and rb follows clkn. The rising edges of ck_e and ck_o both come from a falling pin through a
* pull-up here, so the two phases see the same path.
xm1 ra clkn vss vss sg13_lv_nmos w=8u l=0.13u ng=2         ; wide, the pin swings only 0.4 to 0.8 V
xm2 ra clkn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4        ; 2x n, threshold near the 0.6 V crossing
xm3 rb clkp vss vss sg13_lv_nmos w=8u l=0.13u ng=2         ; copy of xm1
xm4 rb clkp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4        ; copy of xm2
xm5 ra rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; weak cross-coupling, pulls ra and rb into antiphase
xm6 ra rb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1        ; weak cross-coupling
xm7 rb ra vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; copy of xm5
xm8 rb ra vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1        ; copy of xm6

* SECOND INVERTERS
xm9 a1 ra vss vss sg13_lv_nmos w=6u l=0.13u ng=2           ; fan-out near 1.3 from the receiver
xm10 a1 ra vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4         ; 2x n for equal edges
xm11 b1 rb vss vss sg13_lv_nmos w=6u l=0.13u ng=2          ; copy of xm9
xm12 b1 rb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4         ; copy of xm10

* CROSS-COUPLED PAIR
xm13 a1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; a tenth of xm9, keeps a1 and b1 in antiphase
xm14 a1 b1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1        ; a tenth of xm10
xm15 b1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; copy of xm13
xm16 b1 a1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1        ; copy of xm14

* DRIVERS
xm17 ck_e a1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4       ; two slicers, a flip-flop and the demux clock pins
xm18 ck_e a1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8       ; 2x n for equal edges
xm19 ck_o b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4       ; copy of xm17
xm20 ck_o b1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8       ; copy of xm18

* WIRING
xc1 ck_e vss cparasitic c=40f                              ; clock route to four slicers and ten flip-flops
xc2 ck_o vss cparasitic c=40f                              ; same route on the odd side
.ends

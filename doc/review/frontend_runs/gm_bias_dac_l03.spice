.subckt gm_bias_dac_l03 vpb vbn gm0 gm1 gm2 vdd vss

* REFERENCE
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; diode, long for matching
xm2 nd2 vbn ns2 vss sg13_lv_nmos w=16u l=1u ng=8 ; 4x area, gm of xm1 is 1/R
xr1 ns2 vss vss rppd w=1u l=18u b=0 ; about 21 uA at tt
xm3 nd2 nd2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; mirror diode
xm4 vbn nd2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; mirror output

* START-UP
xst1 st vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ; weak pull-up
xst2 st vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; holds st low once the reference runs
xst3 nd2 st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; pulls the mirror on at power-up

* BAND DAC
* Half reference units: 7 always on plus 2, 4 and 8 for the bits, so the band spans 7 to 21 (1:3).
xdb vpb vbn db vss sg13_lv_nmos w=14u l=1u ng=7 ; 7 half units, always on
xswb db vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matches the drop of the bit switches
xd0 vpb vbn d0 vss sg13_lv_nmos w=4u l=1u ng=2 ; bit 0, two half units
xsw0 d0 gm0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; series switch
xd1 vpb vbn d1 vss sg13_lv_nmos w=8u l=1u ng=4 ; bit 1
xsw1 d1 gm1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xd2 vpb vbn d2 vss sg13_lv_nmos w=16u l=1u ng=8 ; bit 2
xsw2 d2 gm2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* SOURCE GATE
* Every PMOS source of the allpass mirrors this diode, about 10 uA/um at band 4 and tt.
xhd vpb vpb vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; plan: sources at 40 uA/um, L 0.3u
xcp vpb vdd cap_cmim w=20u l=20u ; 0.6 pF keeps the gate quiet
.ends gm_bias_dac_l03

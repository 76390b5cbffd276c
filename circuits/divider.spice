.subckt divider_stage d ck rst q qb vdd vss

* TSPC FLIP-FLOP WITH RESET
* The reset device pulls the precharged node y low against its minimum precharge device, which
* turns the output stage's pull-up on, so qb is high and q low whatever the clock does.
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as in tspc_flipflop
xm2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as in tspc_flipflop
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as in tspc_flipflop
xm4 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, loses to xmr
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as in tspc_flipflop
xm6 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as in tspc_flipflop
xmr y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset, y below 0.2 V against xm4 at every corner
xm7 qb y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; as in tspc_flipflop
xm8 qb ck n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as in tspc_flipflop
xm9 n3 y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as in tspc_flipflop
xmqn q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as in tspc_flipflop
xmqp q qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; as in tspc_flipflop
.ends divider_stage

.subckt divider ck rst div2 div4 vdd vss

* DIVIDE BY 2
* Reset holds both stages at 0. The first ck edge after its release takes div2 high, which
* takes div4 high, so the word clock phase is fixed by the reset edge at every corner.
xhalf div2b ck rst div2 div2b vdd vss divider_stage

* DIVIDE BY 4
xquarter div4b div2 rst div4 div4b vdd vss divider_stage
xcdiv2 div2 vss cparasitic c=2f

.ends divider

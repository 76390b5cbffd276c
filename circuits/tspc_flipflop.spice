.subckt tspc_flipflop d ck q qb vdd vss

* INPUT STAGE, FOLLOWS D WHILE CK IS LOW
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; d load as in the static flip-flop, so the slicer latch sees no change
xm2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same as xm1, brings the clock pin to that of the static flip-flop
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; d load as in the static flip-flop

* PRECHARGED STAGE, EVALUATES WHEN CK RISES
* y must fall well before the upstream stage changes d, which is the hold condition of a chain.
xm4 y ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, a whole low phase to precharge
xm5 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast discharge of y
xm6 n2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as xm5

* OUTPUT STAGE, HOLDS QB WHILE CK IS LOW
* qb is a dynamic node for the whole low phase, at most 2.5 ns at the word clock. It dips briefly
* when ck rises with y still precharged, so the q inverter below has its threshold under mid-supply.
* In every static clock state some node here has no DC path, so a deck that includes the cell sets
* .options rshunt=1e12, or the operating point can end in NaN (ss at -40 C).
xm7 qb y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; drives the q inverter and a divider input
xm8 qb ck n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, keeps the dip small
xm9 n3 y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, keeps the dip small

* OUTPUT
xmqn q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives 15 fF of route and logic input
xmqp q qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; 1.5x n, threshold under mid-supply

.ends tspc_flipflop

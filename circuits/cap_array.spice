.subckt cap_array p n b0 b1 b2 b3 b4 vss cw=2u cl=2u wb=4u lb=4u wsw=1u
* cw and cl set the LSB plate, wb and lb the fixed plate, wsw the switch width per LSB.

* FIXED PART
xbp p vss cap_cmim w={wb} l={lb}
xbn n vss cap_cmim w={wb} l={lb}

* BIT 0
xc0p p s0p cap_cmim w={cw} l={cl} ; one LSB, top plate on the signal
xc0n n s0n cap_cmim w={cw} l={cl}
xs0p s0p b0 vss vss sg13_lv_nmos w={wsw} l=0.13u ng=1 ; at 0.075 um per fF about 7 ps of R*C, off-state junction about 11% of the LSB
xs0n s0n b0 vss vss sg13_lv_nmos w={wsw} l=0.13u ng=1

* BIT 1
xc1p p s1p cap_cmim w={cw} l={2*cl} ; 2 LSB
xc1n n s1n cap_cmim w={cw} l={2*cl}
xs1p s1p b1 vss vss sg13_lv_nmos w={2*wsw} l=0.13u ng=1 ; switch scales with the plate
xs1n s1n b1 vss vss sg13_lv_nmos w={2*wsw} l=0.13u ng=1

* BIT 2
xc2p p s2p cap_cmim w={cw} l={4*cl} ; 4 LSB
xc2n n s2n cap_cmim w={cw} l={4*cl}
xs2p s2p b2 vss vss sg13_lv_nmos w={4*wsw} l=0.13u ng=2
xs2n s2n b2 vss vss sg13_lv_nmos w={4*wsw} l=0.13u ng=2

* BIT 3
xc3p p s3p cap_cmim w={2*cw} l={4*cl} ; 8 LSB
xc3n n s3n cap_cmim w={2*cw} l={4*cl}
xs3p s3p b3 vss vss sg13_lv_nmos w={8*wsw} l=0.13u ng=4
xs3n s3n b3 vss vss sg13_lv_nmos w={8*wsw} l=0.13u ng=4

* BIT 4
xc4p p s4p cap_cmim w={4*cw} l={4*cl} ; 16 LSB
xc4n n s4n cap_cmim w={4*cw} l={4*cl}
xs4p s4p b4 vss vss sg13_lv_nmos w={16*wsw} l=0.13u ng=8
xs4n s4n b4 vss vss sg13_lv_nmos w={16*wsw} l=0.13u ng=8

.ends cap_array

.subckt strongarm_pre_refcap inp inn refp refn clk q qb vdd vss

* INPUT PAIRS
* Twice the first lane's width. At ss, 1.14 V, -40 C the pairs have under 0.2 V of overdrive at a
* 0.6 V common mode, and the integration current sets most of the decision time there.
xm1 xn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4      ; 11 fF mean input load at tt
xm2 xn refn_g tail vss sg13_lv_nmos w=8u l=0.13u ng=4   ; equal to xm1 so the threshold moves one for one
xm3 xp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4      ; mirror of xm1
xm4 xp refp_g tail vss sg13_lv_nmos w=8u l=0.13u ng=4   ; mirror of xm2
xm5 tail clk vss vss sg13_lv_nmos w=24u l=0.13u ng=12   ; tail below 50 mV in evaluation

* REFERENCE ISOLATION
* The data inputs hang on the summer's rppd load and are kicked by the tail at every clock edge, while
* the level DAC holds the reference on large decoupling. These resistors give the reference gates a
* kick of their own, like the summer output, so the error threshold follows dLev and not the kick.
xrrn refn refn_g vss rppd w=2u l=4u b=0                 ; one summer load segment, about 550 ohm
xrrp refp refp_g vss rppd w=2u l=4u b=0                 ; mirror of xrrn

* REFERENCE GATE LOAD EQUAL TO THE SUMMER OUTPUT NODE (150 FF)
xcrn refn_g vss cap_cmim w=10u l=10u
xcrp refp_g vss cap_cmim w=10u l=10u

* LATCH
xm6 sn sp xn vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; regeneration against the buffer load
xm7 sp sn xp vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; mirror of xm6
xm8 sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; small, outputs settle near 0.6 V before regeneration
xm9 sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; mirror of xm8

* PRECHARGE
* The internal nodes xn and xp are left without their own precharge. They reset to about vdd - vth
* through xm6 and xm7, which shortens the common-mode phase by about 30 ps at the slow corner.
xm10 sn clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    ; twice the first lane with the pairs, resets xn and xp within the low phase at ss, -40 C
xm11 sp clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    ; mirror of xm10

* PLANNED PRECHARGE OF XN AND XP
xm28 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm29 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT BUFFERS
* The first inverter is skewed high so that it fires early on the falling side, and the second is
* skewed low for the same reason. Its threshold sits just above the common-mode dip of sn and sp
* (0.55 to 0.6 V), so only a near-metastable input moves both sides part way.
xm12 sn_b sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; skewed high, threshold near 0.65 V
xm13 sn_b sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; skewed high, light load on sn
xm14 set_n sn_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; skewed low
xm15 set_n sn_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; drives one NAND input, about 14 fF
xm16 sp_b sp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; mirror of xm12
xm17 sp_b sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; mirror of xm13
xm18 reset_n sp_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror of xm14
xm19 reset_n sp_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; mirror of xm15

* SR LATCH
* Two NAND2 gates. The set side is three kit nand2_2 cells wide for the 34 fF output load, while the
* pull-up driven by the other output only holds the state and is kept small to unload that output.
xm20 q set_n vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6  ; 3x nand2_2 pull-up
xm21 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; hold only
xm22 q qb nq vss sg13_lv_nmos w=4.32u l=0.13u ng=6      ; 3x nand2_2 stack, late input on top
xm23 nq set_n vss vss sg13_lv_nmos w=4.32u l=0.13u ng=6 ; 3x nand2_2 stack
xm24 qb reset_n vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ; mirror of xm20
xm25 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; mirror of xm21
xm26 qb q nqb vss sg13_lv_nmos w=4.32u l=0.13u ng=6     ; mirror of xm22
xm27 nqb reset_n vss vss sg13_lv_nmos w=4.32u l=0.13u ng=6 ; mirror of xm23

* WIRING
xc1 q vss cparasitic c=20f                             ; route to taps, flip-flop and demux
xc2 qb vss cparasitic c=20f                            ; same route for the complement
.ends strongarm_pre_refcap

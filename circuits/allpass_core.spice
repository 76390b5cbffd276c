.subckt allpass_core inp inn outp outn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd vss

* BIAS
* vpb sets every PMOS source, so every node current follows the band. The NMOS all run near 15 uA/um at
* band 4 and tt, which puts every node and vtt at the same common mode.
xbias vpb vbn gm0 gm1 gm2 vdd vss gm_bias_dac

* VTT REPLICA
xrn vtt vtt vss vss sg13_lv_nmos w=8u l=0.18u ng=4 ; cell density, so the pads sit at the node common mode
xrp vtt vpb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xcv vtt vss cap_cmim w=36u l=36u ; 1.9 pF holds vtt against termination currents
xwv vtt vss cparasitic c=20f ; route to the termination

* INPUT SWITCHES
xsn ns short_ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; local inverse of short_ap
xsp ns short_ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtnp inp ns gp vss sg13_lv_nmos w=6u l=0.13u ng=2 ; transmission gate, opened for the second nulling pass
xtpp inp short_ap gp vtt sg13_lv_pmos w=12u l=0.13u ng=3 ; well on vtt, no body effect at ss and -40 C
xtnn inn ns gn vss sg13_lv_nmos w=6u l=0.13u ng=2
xtpn inn short_ap gn vtt sg13_lv_pmos w=12u l=0.13u ng=3
xhnp gp short_ap vtt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; shorts the buffer gates to vtt, no signal current
xhpp gp ns vtt vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhnn gn short_ap vtt vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhpn gn ns vtt vdd sg13_lv_pmos w=1u l=0.13u ng=1

* INPUT BUFFER
xbuf gp gn bp bn vss gm_cell width=20 ; about 3.3 mS, within the pad table with the switch
xbufd bp bn bp bn vss gm_cell width=16 ; diode, unity gain
xbpp bp vpb vdd vdd sg13_lv_pmos w=54u l=0.5u ng=14
xbpn bn vpb vdd vdd sg13_lv_pmos w=54u l=0.5u ng=14

* STATE LADDER
* g0 = 2 pi fr C is about 1.2 mS at code 16 of band 4. x1 and x2 share one ratio of input, diode and cross
* width, so both nodes keep the same gain over the corners.
xg12 x2p x2n x1n x1p vss gm_cell width=12.5 ; x2 to x1, crossed
xg12d x1p x1n x1p x1n vss gm_cell width=7.5 ; diode
xg12c x1p x1n x1n x1p vss gm_cell width=8.85 ; cross pair, 1.18 of the diode, see the notes
xp1p x1p vpb vdd vdd sg13_lv_pmos w=43.3u l=0.5u ng=11
xp1n x1n vpb vdd vdd sg13_lv_pmos w=43.3u l=0.5u ng=11
xg21 x1p x1n x2p x2n vss gm_cell width=12.5 ; x1 to x2
xg23 x3p x3n x2n x2p vss gm_cell width=24.1 ; x3 to x2, crossed
xg23d x2p x2n x2p x2n vss gm_cell width=21.9 ; diode
xg23c x2p x2n x2n x2p vss gm_cell width=25.9 ; cross pair
xp2p x2p vpb vdd vdd sg13_lv_pmos w=127u l=0.5u ng=32
xp2n x2n vpb vdd vdd sg13_lv_pmos w=127u l=0.5u ng=32
xg32 x2p x2n x3p x3n vss gm_cell width=24.1 ; x2 to x3
xgin bp bn x3p x3n vss gm_cell width=27.5 ; input into x3, x3 swings 0.8 of bp at DC
xg32d x3p x3n x3p x3n vss gm_cell width=28.4 ; diode, the damping
xp3p x3p vpb vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30
xp3n x3n vpb vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30

* OUTPUT
* The loads are rppd to vc, the midpoint, so vc is the output common mode. A loop holds it at about 0.53 vdd
* through the PMOS sources.
xgff bp bn outn outp vss gm_cell width=20 ; feedthrough, crossed
xgo x3p x3n outn outp vss gm_cell width=50 ; x3 into the output, 2 gff over the x3 gain
xrlp outp vc vss rppd w=3u l=2.8u b=0 ; about 265 ohm
xrln outn vc vss rppd w=3u l=2.8u b=0
xpop outp vo vdd vdd sg13_lv_pmos w=66u l=0.3u ng=16 ; denser than the node sources, less drain per mS
xpon outn vo vdd vdd sg13_lv_pmos w=66u l=0.3u ng=16
xrt vdd vref vss rppd w=0.5u l=35u b=0 ; vref about 0.53 vdd
xrb vref vss vss rppd w=0.5u l=40u b=0
xcr vref vss cap_cmim w=10u l=10u
xos os vc ot vss sg13_lv_nmos w=4u l=0.5u ng=2 ; output common mode
xor vo vref ot vss sg13_lv_nmos w=4u l=0.5u ng=2 ; reference
xot ot vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; about 40 uA
xom os os vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoo vo os vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xco vo vdd cap_cmim w=20u l=20u ; loop compensation

* INTEGRATING CAPACITORS
xax1 x1p x1n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=3.06u cl=3.06u wb=11.7u lb=11.7u wsw=1.5u ; LSB about 14 fF
xax2 x2p x2n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=3.06u cl=3.06u wb=1u lb=1u wsw=1.5u
xax3 x3p x3n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=3.06u cl=3.06u wb=1u lb=1u wsw=1.5u

* WIRING
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwbp bp vss cparasitic c=10f
xwbn bn vss cparasitic c=10f
xwx1p x1p vss cparasitic c=10f
xwx1n x1n vss cparasitic c=10f
xwx2p x2p vss cparasitic c=10f
xwx2n x2n vss cparasitic c=10f
xwx3p x3p vss cparasitic c=10f
xwx3n x3n vss cparasitic c=10f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwsh short_ap vss cparasitic c=5f
xwa0 ap0 vss cparasitic c=5f
xwa1 ap1 vss cparasitic c=5f
xwa2 ap2 vss cparasitic c=5f
xwa3 ap3 vss cparasitic c=5f
xwa4 ap4 vss cparasitic c=5f
xwg0 gm0 vss cparasitic c=5f
xwg1 gm1 vss cparasitic c=5f
xwg2 gm2 vss cparasitic c=5f

.ends allpass_core

.subckt allpass_core inp inn outp outn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd vss

* BIAS
* vpb sets every ladder PMOS source, so every node current follows the band. The ladder NMOS run near
* 30 uA/um at band 4 and tt, and every ladder node sits at vj.
xbias vpb vbn gm0 gm1 gm2 vdd vss gm_bias_dac

* LADDER BIAS
* vj is the common mode of every ladder node, an NMOS diode at the cells' density, so the AC-coupled
* ladder input sits where the nodes sit in every band.
xjn vj vj vss vss sg13_lv_nmos w=4u l=0.18u ng=2
xjp vj vpb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xcj vj vss cap_cmim w=20u l=20u

* VTT REPLICA
* A PMOS diode at the buffer's density, about 60 uA/um, on a band-independent sink from the constant-gm
* reference. The pads sit 0.24 to 0.49 V above ground, which gives the series NMOS switch its gate drive.
xvp vtt vtt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvn vtt vbn vss vss sg13_lv_nmos w=24u l=1u ng=12 ; about 6 reference units
xcv vtt vss cap_cmim w=36u l=36u ; 1.9 pF holds vtt against termination currents
xwv vtt vss cparasitic c=20f ; route to the termination

* INPUT SWITCHES
xsn ns short_ap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; local inverse of short_ap
xsp ns short_ap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtnp inp ns gp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; series switch, opened for the second nulling pass
xtnn inn ns gn vss sg13_lv_nmos w=4u l=0.13u ng=2
xhnp gp short_ap vtt vss sg13_lv_nmos w=1u l=0.13u ng=1 ; shorts the buffer gates to vtt
xhnn gn short_ap vtt vss sg13_lv_nmos w=1u l=0.13u ng=1

* INPUT BUFFER
* PMOS common source at the replica's density, so each half stays on over +-450 mV differential. The
* loads go to ground, which keeps the drains far from triode, and the ladder takes bp through capacitors.
xbpp bp gp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xbpn bn gn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrbp bp vss vss rppd w=2u l=1.3u b=0 ; gain about 0.45, so the ladder and output stay linear at the full pad swing
xrbn bn vss vss rppd w=2u l=1.3u b=0

* LADDER INPUT COUPLING
* The bias resistors set the high-pass corner near 80 kHz with the coupling and gate capacitance.
xcip bp ip cap_cmim w=36.5u l=36.5u ; 2 pF
xcin bn in cap_cmim w=36.5u l=36.5u
xrip ip vj vss rhigh w=0.5u l=340u b=0 ; about 1 Mohm, rhigh for a fifth of the rppd plate capacitance on the signal
xrin in vj vss rhigh w=0.5u l=340u b=0

* STATE LADDER
* At 30 uA/um a cell's gm moves by about 1 % over +-100 mV per side, against 8 % at half that density.
* The cross pairs cancel most of the drain loss on x1 and x2, see the notes. x2 runs at half
* its natural swing (cells into x2 halved, cells out of x2 doubled), because near the pole it swung
* +-240 mV per side and cut off xg32, which broke the x3 null at 600 MHz.
xg12 x2p x2n x1n x1p vss gm_cell width=3.89 ; x2 to x1, crossed, x1 scaled to the x3 swing
xg12d x1p x1n x1p x1n vss gm_cell width=3.46 ; diode
xg12c x1p x1n x1n x1p vss gm_cell width=3.65 ; cross pair, 1.055 of the diode, see the notes
xp1p x1p vpb vdd vdd sg13_lv_pmos w=33.4u l=0.5u ng=9
xp1n x1n vpb vdd vdd sg13_lv_pmos w=33.4u l=0.5u ng=9
xg21 x1p x1n x2p x2n vss gm_cell width=5.57 ; x1 to x2, half scale
xg23 x3p x3n x2n x2p vss gm_cell width=6.98 ; x3 to x2, crossed, half scale
xg23d x2p x2n x2p x2n vss gm_cell width=10.11 ; diode
xg23c x2p x2n x2n x2p vss gm_cell width=12.45 ; cross pair, 1.23 of the diode, for the lower drain loss on x2
xp2p x2p vpb vdd vdd sg13_lv_pmos w=104.1u l=0.5u ng=27
xp2n x2n vpb vdd vdd sg13_lv_pmos w=104.1u l=0.5u ng=27
xg32 x2p x2n x3p x3n vss gm_cell width=35.8 ; x2 to x3, double scale
xgin ip in x3p x3n vss gm_cell width=28.3 ; input into x3, x3 swings about 0.7 of bp at DC
xg32d x3p x3n x3p x3n vss gm_cell width=28.1 ; diode, the damping, less the drain loss of xcmp and xcmn
xg3k vk3 vk3 x3p x3n vss gm_cell width=9.4 ; common-mode sink, carries the square-law excess of the diode
xp3p x3p vpb vdd vdd sg13_lv_pmos w=350u l=0.5u ng=88
xp3n x3n vpb vdd vdd sg13_lv_pmos w=350u l=0.5u ng=88

* X3 COMMON MODE
* The damping diode alone lets the x3 common mode fall with the square of the swing, which raises the
* node's gain at large signal. A loop holds the midpoint of x3 at vj through the sink xg3k.
* At signal frequencies xcmp and xcmn, whose gates see only the midpoint, hold it instead. They draw no
* current from the differential swing, and they cut the common-mode ripple that the cells' square law
* pumps into x3 and that the damping diode turns into distortion.
xcmp x3p x3c vss vss sg13_lv_nmos w=20u l=0.18u ng=10 ; common-mode load, about 0.7 of the diode
xcmn x3n x3c vss vss sg13_lv_nmos w=20u l=0.18u ng=10
xs3p x3p x3c vss rppd w=0.5u l=12u b=0 ; about 7 kohm, x3c follows the common mode to about 1 GHz
xs3n x3n x3c vss rppd w=0.5u l=12u b=0
xk3a k3a x3c k3t vss sg13_lv_nmos w=4u l=0.5u ng=2
xk3b vk3 vj k3t vss sg13_lv_nmos w=4u l=0.5u ng=2
xk3t k3t vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; one reference unit
xk3m k3a k3a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xk3o vk3 k3a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xck3 vk3 vss cap_cmim w=15u l=15u ; loop compensation

* OUTPUT BIAS
* The output devices carry a band-independent current, a fixed share of the constant-gm reference, so the
* output gain is their gm against the rppd load and does not move with the band.
xoa pbo vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; one reference unit
xob pbo pbo vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xoc vbo pbo vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ; five units into the output diode
xod vbo vbo vss vss sg13_lv_nmos w=4u l=0.18u ng=2 ; density of the output devices
xcb vbo vss cap_cmim w=20u l=20u

* OUTPUT COUPLING
xcfp bp fp cap_cmim w=36.5u l=36.5u ; 2 pF into the feedthrough gates
xcfn bn fn cap_cmim w=36.5u l=36.5u
xrfp fp vbo vss rhigh w=0.5u l=340u b=0
xrfn fn vbo vss rhigh w=0.5u l=340u b=0
xcop x3p op cap_cmim w=36.5u l=36.5u ; 2 pF into the x3 output gates
xcon x3n on cap_cmim w=36.5u l=36.5u
xrop op vbo vss rppd w=0.5u l=1700u b=0
xron on vbo vss rppd w=0.5u l=1700u b=0

* OUTPUT
* The loads are rppd to vc, the midpoint, so vc is the output common mode. A loop holds it at vref through
* the PMOS sources.
xgff fp fn outn outp vss gm_cell width=24 ; feedthrough, crossed
xgo op on outn outp vss gm_cell width=68.5 ; x3 into the output, 2 gff over the x3 gain
xrlp outp vc vss rppd w=3u l=3.2u b=0 ; about 300 ohm
xrln outn vc vss rppd w=3u l=3.2u b=0
xpop outp vo vdd vdd sg13_lv_pmos w=160u l=0.3u ng=40
xpon outn vo vdd vdd sg13_lv_pmos w=160u l=0.3u ng=40

* OUTPUT COMMON-MODE REFERENCE
* The summers take 0.60 to 0.65 V at their inputs. vref mixes 0.35 of vdd with 0.5 of an NMOS diode on one
* reference unit, whose gate voltage rises at ss and falls at ff and so offsets the supply's own spread.
xrm vgr pbo vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; one reference unit
xrd vgr vgr vss vss sg13_lv_nmos w=4u l=1u ng=2
xrt vdd vref vss rhigh w=0.5u l=97u b=0 ; 0.35 of vdd
xrv vgr vref vss rhigh w=0.5u l=68u b=0 ; 0.5 of the diode
xrb vref vss vss rhigh w=0.5u l=225u b=0
xcr vref vss cap_cmim w=10u l=10u
xos os vc ot vss sg13_lv_nmos w=4u l=0.5u ng=2 ; output common mode
xor vo vref ot vss sg13_lv_nmos w=4u l=0.5u ng=2 ; reference
xot ot vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; about 40 uA
xom os os vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xoo vo os vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xco vo vdd cap_cmim w=20u l=20u ; loop compensation

* INTEGRATING CAPACITORS
* Each node's LSB is in proportion to its capacitance at code 0 (devices, wiring and fixed plate), so every
* node scales alike over the code and the pole shape holds from code 0 to 31.
xax1 x1p x1n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=2.35u cl=2.35u wb=7.92u lb=7.92u wsw=0.63u ; LSB about 8.5 fF
xax2 x2p x2n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=2.47u cl=2.47u wb=3.13u lb=3.13u wsw=0.7u ; about 9.3 fF
xax3 x3p x3n ap0 ap1 ap2 ap3 ap4 vss cap_array cw=3.67u cl=3.67u wb=4.58u lb=4.58u wsw=1.54u ; about 20.6 fF

* WIRING
* MIM bottom plates and their route on the gate side
xwip ip vss cparasitic c=25f
xwin in vss cparasitic c=25f
xwfp fp vss cparasitic c=25f
xwfn fn vss cparasitic c=25f
xwop2 op vss cparasitic c=25f
xwon2 on vss cparasitic c=25f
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

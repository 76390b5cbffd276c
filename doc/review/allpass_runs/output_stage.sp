* Planned output stage per side: feedthrough CS 5 mS and x3 CS 10 mS at 17.5 uA/um (L 0.18u), NMOS diode
* load 5 mS at 40 uA/um, PMOS source (L 0.5u, 10 uA/um), load 48 ohm + 170 fF per side (both summer inputs)
.include HEADER
.param jn=17.5 jo=40 wff=27.8 wgo=55.6 wd=16.7
.param itot={1u*(jn*wff+jn*wgo+jo*wd)}
vdd vdd 0 {vdd}

* BIAS (bench sources)
irep vdd cm {jn*10u}
xrep cm cm 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ibp bp 0 {itot}
xbp bp bp vdd vdd sg13_lv_pmos w={itot*1e5*1u} l=0.5u ng=20
ein gp cm inp 0 1
ein2 gn cm inn 0 1
vinp inp 0 dc 0 ac 0.5
einn inn 0 inp 0 -1

* OUTPUT PAIR
xffp outp gp 0 0 sg13_lv_nmos w={wff*1u} l=0.18u ng=14
xffn outn gn 0 0 sg13_lv_nmos w={wff*1u} l=0.18u ng=14
xgop outp cm 0 0 sg13_lv_nmos w={wgo*1u} l=0.18u ng=28
xgon outn cm 0 0 sg13_lv_nmos w={wgo*1u} l=0.18u ng=28
xdp outp outp 0 0 sg13_lv_nmos w={wd*1u} l=0.18u ng=8
xdn outn outn 0 0 sg13_lv_nmos w={wd*1u} l=0.18u ng=8
xpp outp bp vdd vdd sg13_lv_pmos w={itot*1e5*1u} l=0.5u ng=20
xpn outn bp vdd vdd sg13_lv_pmos w={itot*1e5*1u} l=0.5u ng=20
xwp outp 0 cparasitic c=10f
xwn outn 0 cparasitic c=10f
rlp outp lp 48
clp lp 0 170f
rln outn ln 48
cln ln 0 170f
idd outn outp dc 0

.control
set num_threads=1
save all @n.xffp.nsg13_lv_nmos[gm] @n.xdp.nsg13_lv_nmos[gm]
op
let ivdd = -i(vdd)
let gmff = @n.xffp.nsg13_lv_nmos[gm]
let gmd = @n.xdp.nsg13_lv_nmos[gm]
let vout = v(outp)
let vcm = v(cm)
print ivdd gmff gmd vout vcm
ac dec 40 10meg 20g
let h = v(outp)-v(outn)
let db = vdb(outp,outn)
meas ac g50 find db at=50meg
meas ac g800 find db at=800meg
meas ac g400 find db at=400meg
let ref = g50 - 3
meas ac f3db when db=ref fall=1
dc idd -3m 3m 20u
wrdata OUT_dc.txt v(outp) v(outn)
quit
.endc
.end

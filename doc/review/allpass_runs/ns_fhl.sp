* One state node pair of the planned cell: NMOS CS input, diode, cross pair, PMOS sources (L 0.5u)
* NMOS at 17.5 uA/um (Vgs 0.62 V at slow_cold, 0.45 V at fast_hot_low), PMOS at 10 uA/um.
.include HEADER
.param jn=17.5 win=2 kd=1 kc=1.215
.param itot={jn*1u*(win+kd*win+kc*win)}
vdd vdd 0 {vdd}

* BIAS (bench sources)
irep vdd cm {jn*1u*win}
xrep cm cm 0 0 sg13_lv_nmos w={win*1u} l=0.18u
ibp bp 0 {itot}
xbp bp bp vdd vdd sg13_lv_pmos w={itot/10*1e6*1u} l=0.5u
ecm g cm 0 0 1

* NODE PAIR
xinp p g 0 0 sg13_lv_nmos w={win*1u} l=0.18u
xinn n g 0 0 sg13_lv_nmos w={win*1u} l=0.18u
xdp p p 0 0 sg13_lv_nmos w={kd*win*1u} l=0.18u
xdn n n 0 0 sg13_lv_nmos w={kd*win*1u} l=0.18u
xcp p n 0 0 sg13_lv_nmos w={kc*win*1u} l=0.18u
xcn n p 0 0 sg13_lv_nmos w={kc*win*1u} l=0.18u
xpp p bp vdd vdd sg13_lv_pmos w={itot/10*1e6*1u} l=0.5u
xpn n bp vdd vdd sg13_lv_pmos w={itot/10*1e6*1u} l=0.5u
idd n p dc 0 ac 1

.control
set num_threads=1
dc idd -30u 30u 0.1u
wrdata OUT.txt v(p) v(n)
quit
.endc
.end

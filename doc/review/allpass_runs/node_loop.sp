* One state node pair of the planned cell: NMOS CS input, diode, cross pair, PMOS sources (L 0.5u)
* NMOS at 17.5 uA/um (Vgs 0.62 V at slow_cold, 0.45 V at fast_hot_low), PMOS at 10 uA/um.
.include HEADER
.param jn=17.5 win=2 kd=1 kc=1.0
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
save all @n.xinp.nsg13_lv_nmos[gm]
foreach kc 0.80 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.30
  alterparam kc=$kc
  reset
  op
  let gmcs = @n.xinp.nsg13_lv_nmos[gm]
  let vcm = v(p)
  echo "kc = $kc"
  print vcm gmcs
  ac lin 1 1k 1k
  let vd = real(v(p)-v(n))
  print vd
end
quit
.endc
.end

* Pad-side series switch of the planned input network: NMOS 3u, L 0.13u, gate at vdd, pad at vtt + v, into the
* gates of gin (5.8u) and gff (5.6u) PMOS, L 0.13u, with 5 fF of route. vtt is the plan's replica level of the
* corner (VTT). On-resistance and pad-to-gate loss at 800 MHz against v.
.include HEADER
.param vttv=VTT
vdd vdd 0 {vdd}
vpad pad 0 dc {vttv} ac 1
xsw pad vdd g 0 sg13_lv_nmos w=3u l=0.13u ng=1
xgin x3 g vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgff out g vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
vx3 x3 0 0.6
vout out 0 0.62
xroute g 0 cparasitic c=5f
.control
set num_threads=1
save all @n.xsw.nsg13_lv_nmos[gds] v(g) v(pad)
foreach dv -0.183 -0.1 0 0.1 0.183
  alter vpad dc = $&const.vttv + $dv
  op
  let ron = 1/@n.xsw.nsg13_lv_nmos[gds]
  set r = "$&ron"
  ac lin 1 800meg 800meg
  let loss = db(v(g)/v(pad))
  echo "RESULT v $dv ron_ohm $r loss800_db $&loss"
end
quit
.endc
.end

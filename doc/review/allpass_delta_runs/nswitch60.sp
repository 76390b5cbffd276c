* NMOS series switch, gate at vdd, between pad and the PMOS buffer gate: Ron, loss at 800 MHz, pad C, isolation
.include HEADER
.param dens=60u wsw=WSW
vdd vdd 0 {vdd}
xrep vdd vtt vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1
irep vtt 0 {dens*2}
xj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ij vdd vj {17.5u*10}

* pad at vtt + dv, small signal on top
vdv dv 0 0
epad padx vtt dv 0 1
vac pad padx dc 0 ac 1

* mode 0 data (switch on, short off), mode 1 nulling (switch off, short on)
vmode mode 0 0
egs gsw 0 vol='v(vdd)*(1-v(mode))'
esh sh 0 vol='v(vdd)*v(mode)'
ens ns 0 vol='v(vdd)*(1-v(mode))'

* SWITCH
xsw pad gsw gp 0 sg13_lv_nmos w={wsw} l=0.13u ng=2
* SHORT TO VTT, as the present cell
xhn gp sh vtt 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp gp ns vtt vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwg gp 0 cparasitic c=5f

* BUFFER, one side with real load
xbp bp gp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrl bp cmn 0 rppd w=2u l=2.2u b=0
rf bp bpf 1meg
cf bpf 0 1u
rf2 vj vjf 1meg
cf2 vjf 0 1u
ecm cmn 0 vol='1000*(v(vjf)-v(bpf))'

.control
set num_threads=1
save all @n.xsw.nsg13_lv_nmos[gds] @n.xsw.nsg13_lv_nmos[vth] @n.xsw.nsg13_lv_nmos[vgs] @n.xsw.nsg13_lv_nmos[ids]
foreach d -0.225 0 0.225
  alter vdv dc=$d
  op
  let ron = 1/@n.xsw.nsg13_lv_nmos[gds]
  let vov = @n.xsw.nsg13_lv_nmos[vgs] - @n.xsw.nsg13_lv_nmos[vth]
  let vttv = v(vtt)
  echo "DATA dv=$d"
  print vttv ron vov
  ac lin 3 50meg 800meg
  let h = db(v(gp)/v(pad))
  let hbp = db(v(bp)/v(pad))
  let cpad = imag(-i(vac))/(2*pi*frequency)
  let h8 = h[2]
  let hbp8 = hbp[2]
  let hbp0 = hbp[0]
  let cpad8 = cpad[2]
  print h8 hbp0 hbp8 cpad8
end
alter vmode dc=1
foreach d -0.225 0 0.225
  alter vdv dc=$d
  op
  echo "NULL dv=$d"
  ac lin 3 100meg 800meg 1.5g
  let iso = db(v(gp)/v(pad))
  let iso1 = iso[0]
  let iso8 = iso[1]
  let iso16 = iso[2]
  print iso1 iso8 iso16
end
quit
.endc
.end

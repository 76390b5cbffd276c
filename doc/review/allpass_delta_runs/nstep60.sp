* NMOS series switch, gate at vdd, between pad and the PMOS buffer gate: Ron, loss at 800 MHz, pad C, isolation
.include HEADER
.param dens=60u wsw=WSW
vdd vdd 0 {vdd}
xrep vdd vtt vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1
irep vtt 0 {dens*2}
xj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ij vdd vj {17.5u*10}

* pad at vtt + dv, small signal on top
vdv dv 0 pwl(0 -0.225 1n -0.225 1.06n 0.225 6n 0.225 6.06n -0.225 11n -0.225)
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
tran 5p 11n 0 5p
let err = v(gp)-v(pad)
meas tran e_half find err at=1.37n
meas tran e_1ui find err at=1.685n
meas tran e_2ui find err at=2.31n
meas tran e_5ui find err at=4.185n
meas tran e_end find err at=5.99n
meas tran f_half find err at=6.37n
meas tran f_1ui find err at=6.685n
meas tran f_end find err at=10.99n
quit
.endc
.end

* PMOS common-source buffer at about 0.3 V overdrive: vtt, gm per fF, linear range, headroom
.include HEADER
.param dens=60u wb=5u rl=333
vdd vdd 0 {vdd}

* VTT REPLICA, fixed sink (band-independent stand-in)
xrep vdd vtt vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1
irep vtt 0 {dens*2}

* LADDER INPUT CM, NMOS diode at J = 17.5 uA/um, L 0.18 um
xj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ij vdd vj {17.5u*10}

* BUFFER, gates at vtt +- vd/2
vdiff dd 0 0
egp gp vtt dd 0 0.5
egn gn vtt dd 0 -0.5
xbp bp gp vdd vdd sg13_lv_pmos w={wb} l=0.13u ng=4
xbn bn gn vdd vdd sg13_lv_pmos w={wb} l=0.13u ng=4
rlp bp cmn {rl}
rln bn cmn {rl}
* CM loop stand-in: holds (bp+bn)/2 at vj
ecm cmn 0 vol='1000*(v(vj)-(v(bp)+v(bn))/2)'
.options gmin=1e-15

.control
set num_threads=1
save all @n.xbp.nsg13_lv_pmos[gm] @n.xbp.nsg13_lv_pmos[ids] @n.xbp.nsg13_lv_pmos[vth] @n.xbp.nsg13_lv_pmos[vdss] @n.xrep.nsg13_lv_pmos[vth] @n.xbp.nsg13_lv_pmos[gds]
op
let vttv = v(vtt)
let vjv = v(vj)
let vsg = vdd - v(vtt)
let vov = vsg - @n.xbp.nsg13_lv_pmos[vth]
let gmb = @n.xbp.nsg13_lv_pmos[gm]
let ib = @n.xbp.nsg13_lv_pmos[ids]
let gmid = gmb/ib
let vsd = vdd - v(bp)
let vdsat = @n.xbp.nsg13_lv_pmos[vdss]
let gain0 = gmb/(1/333 + @n.xbp.nsg13_lv_pmos[gds])
let cmnv = v(cmn)
echo "OP"
print vttv vjv vsg vov gmb ib gmid vsd vdsat gain0 cmnv

dc vdiff -0.45 0.45 0.01
let vout = v(bp)-v(bn)
let itot = -i(vdd)
let ip = @n.xbp.nsg13_lv_pmos[ids]
let vsdp = vdd - v(bp)
let vdsp = @n.xbp.nsg13_lv_pmos[vdss]
wrdata OUT_dc.txt vout itot ip vsdp vdsp v(cmn)
quit
.endc
.end

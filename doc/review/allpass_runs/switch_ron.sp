* On-resistance at vtt (= Vgs at 17.5 uA/um) of unboosted switch choices, per side
.include HEADER
vdd vdd 0 {vdd}
irep vdd vtt {17.5*10u}
xrep vtt vtt 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
* NMOS 4u gate at vdd
xn1 vtt vdd a1 0 sg13_lv_nmos w=4u l=0.13u
va1 a1 vtt 0
* PMOS 4u gate at 0, well at vtt
xp1 vtt 0 a2 vtt sg13_lv_pmos w=4u l=0.13u
va2 a2 vtt 0
* PMOS 8u gate at 0, well at vtt
xp2 vtt 0 a3 vtt sg13_lv_pmos w=8u l=0.13u
va3 a3 vtt 0
.control
set num_threads=1
save all @n.xn1.nsg13_lv_nmos[gds] @n.xp1.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[gds]
op
let rn4 = 1/@n.xn1.nsg13_lv_nmos[gds]
let rp4 = 1/@n.xp1.nsg13_lv_pmos[gds]
let rp8 = 1/@n.xp2.nsg13_lv_pmos[gds]
let rtg44 = 1/(@n.xn1.nsg13_lv_nmos[gds]+@n.xp1.nsg13_lv_pmos[gds])
let rtg48 = 1/(@n.xn1.nsg13_lv_nmos[gds]+@n.xp2.nsg13_lv_pmos[gds])
let vttv = v(vtt)
print vttv rn4 rp4 rp8 rtg44 rtg48
quit
.endc
.end

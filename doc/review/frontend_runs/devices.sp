* Single devices at the plan's densities: NMOS L 0.18u and PMOS L 0.13u at |Vds| 0.55 V, PMOS L 0.13u as a diode,
* PMOS L 0.3u source over Vsd, rppd of the output load
.include HEADER
vdd vdd 0 {vdd}

* NMOS L 0.18u, Vds 0.55 V
xn1 dn1 gn1 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
vdn1 dn1 0 0.55
vgn1 gn1 0 0.6

* PMOS L 0.13u, Vsd 0.55 V
xp1 dp1 gp1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
vdp1 vdd dp1 0.55
vgp1 vdd gp1 0.7

* PMOS L 0.13u diode
xp2 gp2 gp2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
vgp2 vdd gp2 0.7

* PMOS L 0.3u source
xp3 dp3 gp3 vdd vdd sg13_lv_pmos w=10u l=0.3u ng=5
vdp3 vdd dp3 0.55
vgp3 vdd gp3 0.7

* rppd load, 2u wide
xr1 vdd r1 0 rppd w=2u l=4.4u b=0
vr1 r1 0 {vdd-0.1}

.control
set num_threads=1
save all @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[cgg]
+ @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[cgg]
+ @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[ids]
+ @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[gm]
op
let rload = 0.1/abs(i(vr1))
print rload
dc vgn1 0.3 1.0 0.002
wrdata OUT_n.txt @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
dc vgp1 0.3 1.1 0.002
wrdata OUT_p.txt @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
dc vgp2 0.3 1.1 0.002
wrdata OUT_pd.txt @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds]
dc vgp3 0.4 1.1 0.005 vdp3 0.05 0.8 0.01
wrdata OUT_p3.txt @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[gm]
quit
.endc
.end

* NMOS diode at L 0.18u: Vgs, gm/Id, gds at Vds=Vgs over current density
.include HEADER
.param lgate=0.18u
xn d d 0 0 sg13_lv_nmos w=10u l={lgate} ng=5
iin 0 d 100u
.control
set num_threads=1
save all @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth] @n.xn.nsg13_lv_nmos[ids]
dc iin 10u 3m 10u
wrdata OUT.txt v(d) @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth]
quit
.endc
.end

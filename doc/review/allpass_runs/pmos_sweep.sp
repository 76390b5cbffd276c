* PMOS source at L 0.5u: current, gds, vdsat against Vsg and Vsd
.include HEADER
xp d g s s sg13_lv_pmos w=10u l=0.5u ng=5
vs s 0 {vdd}
vg s g 0.5
vd s d 0.3
.control
set num_threads=1
save all @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[gm]
dc vg 0.3 1.0 0.005 vd 0.1 0.6 0.02
wrdata OUT.txt @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[gm]
quit
.endc
.end

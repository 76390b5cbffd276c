* drain and gate capacitance per um of the NMOS output device (20 um, L 0.18 um), Vg 0.526 V, Vd 0.6 V
.include HEADER
vg g 0 0.526
vd d 0 0.6
x0 d g 0 0 sg13_lv_nmos w=20u l=0.18u ng=10
.control
set num_threads=1
save all @n.x0.nsg13_lv_nmos[cjd] @n.x0.nsg13_lv_nmos[cgdol] @n.x0.nsg13_lv_nmos[cgsol] @n.x0.nsg13_lv_nmos[cgg] @n.x0.nsg13_lv_nmos[cdd]
op
print @n.x0.nsg13_lv_nmos[cjd] @n.x0.nsg13_lv_nmos[cgdol] @n.x0.nsg13_lv_nmos[cgsol] @n.x0.nsg13_lv_nmos[cgg] @n.x0.nsg13_lv_nmos[cdd]
quit
.endc
.end

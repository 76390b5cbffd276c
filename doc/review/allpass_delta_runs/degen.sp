* rppd-degenerated NMOS output device (20 um, L 0.18 um), gate at the x3 common mode, drain at 0.6 V and 0.375 V
.include HEADER
vg g 0 0.5
vda da 0 0.6
vdb db 0 0.375
* no degeneration
x0a da g 0 0 sg13_lv_nmos w=20u l=0.18u ng=10
x0b db g 0 0 sg13_lv_nmos w=20u l=0.18u ng=10
* rppd w 10 um, l 1, 2, 4, 8 um
x1a da g s1a 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr1a s1a 0 0 rppd w=10u l=1u b=0
x2a da g s2a 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr2a s2a 0 0 rppd w=10u l=2u b=0
x3a da g s3a 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr3a s3a 0 0 rppd w=10u l=4u b=0
x4a da g s4a 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr4a s4a 0 0 rppd w=10u l=8u b=0
x1b db g s1b 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr1b s1b 0 0 rppd w=10u l=1u b=0
x2b db g s2b 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr2b s2b 0 0 rppd w=10u l=2u b=0
x3b db g s3b 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr3b s3b 0 0 rppd w=10u l=4u b=0
x4b db g s4b 0 sg13_lv_nmos w=20u l=0.18u ng=10
xr4b s4b 0 0 rppd w=10u l=8u b=0
.control
set num_threads=1
save all @n.x0a.nsg13_lv_nmos[ids] @n.x1a.nsg13_lv_nmos[ids] @n.x2a.nsg13_lv_nmos[ids] @n.x3a.nsg13_lv_nmos[ids] @n.x4a.nsg13_lv_nmos[ids] @n.x0b.nsg13_lv_nmos[ids] @n.x1b.nsg13_lv_nmos[ids] @n.x2b.nsg13_lv_nmos[ids] @n.x3b.nsg13_lv_nmos[ids] @n.x4b.nsg13_lv_nmos[ids] @n.x0a.nsg13_lv_nmos[cgg] @n.x0a.nsg13_lv_nmos[cgsol] @n.x0a.nsg13_lv_nmos[cgdol]
dc vg 0.35 0.70 0.005
wrdata OUT.txt @n.x0a.nsg13_lv_nmos[ids] @n.x1a.nsg13_lv_nmos[ids] @n.x2a.nsg13_lv_nmos[ids] @n.x3a.nsg13_lv_nmos[ids] @n.x4a.nsg13_lv_nmos[ids] v(s1a) v(s2a) v(s3a) v(s4a) @n.x0b.nsg13_lv_nmos[ids] @n.x1b.nsg13_lv_nmos[ids] @n.x2b.nsg13_lv_nmos[ids] @n.x3b.nsg13_lv_nmos[ids] @n.x4b.nsg13_lv_nmos[ids] @n.x0a.nsg13_lv_nmos[cgg] @n.x0a.nsg13_lv_nmos[cgsol] @n.x0a.nsg13_lv_nmos[cgdol]
quit
.endc
.end

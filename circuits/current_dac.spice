* Bit k sends 2^k LSB currents to out when bk is high. When bk is low, half of that current goes
* to dumpa and half to dumpb through separate switches, so the two dump nodes never share a
* source node and stay isolated from each other. The total current does not depend on the code.
* wunit is the width of one LSB at l=1u (a unit of the bias block at w=1u gives one unit current).
* wswitch and wdump are the widths of the MSB steering switches, per half.
.subckt current_dac b0 b1 b2 b3 b4 b5 out dumpa dumpb nbias vdd vss wunit=1u wswitch=1u wdump=1u

* LOCAL BIAS
* Every source is made of fingers of width wunit/2, and a finger under 1 um carries up to 50 % more or
* 20 % less than its share of the unit device across the corners. The fingers therefore take their gate
* from a diode of eight such fingers, fed by a copy of the unit current through a device wide enough to
* scale by width.
xfeed feed nbias vss vss sg13_lv_nmos w={4*wunit} l=1u ; eight half LSBs
xfold feed feed vdd vdd sg13_lv_pmos w={2*wunit} l=1u ; about 7 uA/um, feed sits near 0.6 V
xcopy lbias feed vdd vdd sg13_lv_pmos w={2*wunit} l=1u ; 1:1 into the local diode
xlocal lbias lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=8 ; eight source fingers
xclocal lbias vss cap_cmim w=6u l=6u ; about 70 fF against switch kickback

* CODE INVERTERS
xp0 c0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn0 c0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size
xp1 c1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn1 c1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size
xp2 c2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn2 c2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size
xp3 c3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn3 c3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size
xp4 c4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn4 c4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size
xp5 c5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static, minimum size
xn5 c5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum size

* BINARY SOURCES, TWO HALVES PER BIT
xsa0 ta0 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=1 ; 1/2 LSB
xsb0 tb0 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=1 ; 1/2 LSB
xsa1 ta1 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=2 ; 1 LSB
xsb1 tb1 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=2 ; 1 LSB
xsa2 ta2 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=4 ; 2 LSB
xsb2 tb2 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=4 ; 2 LSB
xsa3 ta3 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=8 ; 4 LSB
xsb3 tb3 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=8 ; 4 LSB
xsa4 ta4 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=16 ; 8 LSB
xsb4 tb4 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=16 ; 8 LSB
xsa5 ta5 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=32 ; 16 LSB
xsb5 tb5 lbias vss vss sg13_lv_nmos w={wunit/2} l=1u m=32 ; 16 LSB

* STEERING
xoa0 out b0 ta0 vss sg13_lv_nmos w={max(wswitch/32, 0.15u)} l=0.13u ; scaled with its bit current
xob0 out b0 tb0 vss sg13_lv_nmos w={max(wswitch/32, 0.15u)} l=0.13u ; scaled with its bit current
xda0 dumpa c0 ta0 vss sg13_lv_nmos w={max(wdump/32, 0.15u)} l=0.13u ; scaled with its bit current
xdb0 dumpb c0 tb0 vss sg13_lv_nmos w={max(wdump/32, 0.15u)} l=0.13u ; scaled with its bit current
xoa1 out b1 ta1 vss sg13_lv_nmos w={max(wswitch/16, 0.15u)} l=0.13u ; scaled with its bit current
xob1 out b1 tb1 vss sg13_lv_nmos w={max(wswitch/16, 0.15u)} l=0.13u ; scaled with its bit current
xda1 dumpa c1 ta1 vss sg13_lv_nmos w={max(wdump/16, 0.15u)} l=0.13u ; scaled with its bit current
xdb1 dumpb c1 tb1 vss sg13_lv_nmos w={max(wdump/16, 0.15u)} l=0.13u ; scaled with its bit current
xoa2 out b2 ta2 vss sg13_lv_nmos w={max(wswitch/8, 0.15u)} l=0.13u ; scaled with its bit current
xob2 out b2 tb2 vss sg13_lv_nmos w={max(wswitch/8, 0.15u)} l=0.13u ; scaled with its bit current
xda2 dumpa c2 ta2 vss sg13_lv_nmos w={max(wdump/8, 0.15u)} l=0.13u ; scaled with its bit current
xdb2 dumpb c2 tb2 vss sg13_lv_nmos w={max(wdump/8, 0.15u)} l=0.13u ; scaled with its bit current
xoa3 out b3 ta3 vss sg13_lv_nmos w={max(wswitch/4, 0.15u)} l=0.13u ; scaled with its bit current
xob3 out b3 tb3 vss sg13_lv_nmos w={max(wswitch/4, 0.15u)} l=0.13u ; scaled with its bit current
xda3 dumpa c3 ta3 vss sg13_lv_nmos w={max(wdump/4, 0.15u)} l=0.13u ; scaled with its bit current
xdb3 dumpb c3 tb3 vss sg13_lv_nmos w={max(wdump/4, 0.15u)} l=0.13u ; scaled with its bit current
xoa4 out b4 ta4 vss sg13_lv_nmos w={max(wswitch/2, 0.15u)} l=0.13u ; scaled with its bit current
xob4 out b4 tb4 vss sg13_lv_nmos w={max(wswitch/2, 0.15u)} l=0.13u ; scaled with its bit current
xda4 dumpa c4 ta4 vss sg13_lv_nmos w={max(wdump/2, 0.15u)} l=0.13u ; scaled with its bit current
xdb4 dumpb c4 tb4 vss sg13_lv_nmos w={max(wdump/2, 0.15u)} l=0.13u ; scaled with its bit current
xoa5 out b5 ta5 vss sg13_lv_nmos w={wswitch} l=0.13u ; MSB
xob5 out b5 tb5 vss sg13_lv_nmos w={wswitch} l=0.13u ; MSB
xda5 dumpa c5 ta5 vss sg13_lv_nmos w={wdump} l=0.13u ; MSB
xdb5 dumpb c5 tb5 vss sg13_lv_nmos w={wdump} l=0.13u ; MSB
.ends current_dac

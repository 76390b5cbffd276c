* Input capacitance per side of the planned input network at 800 MHz: the series switch (NMOS 3u, L 0.13u,
* gate at vdd) into the gin and gff gates (PMOS 5.8u and 5.6u, L 0.13u) with 5 fF of route, against the same
* gates wired to the pad directly. The gin drain (x3) and gff drain (output) carry -0.7 and +0.7 of the pad
* signal for the Miller part (the plan's DC gains, band 4).
.include HEADER
.param vttv=VTT
vdd vdd 0 {vdd}
vpad pad 0 dc {vttv} ac 1
xsw pad vdd g 0 sg13_lv_nmos w=3u l=0.13u ng=1
xgin x3 g vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgff out g vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
ex3 x3 0 vol='0.6 - 0.7*(v(pad)-VTT)'
eout out 0 vol='0.62 + 0.7*(v(pad)-VTT)'
xroute g 0 cparasitic c=5f
vpad2 pad2 0 dc {vttv} ac 1
xgin2 x32 pad2 vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
xgff2 out2 pad2 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
ex32 x32 0 vol='0.6 - 0.7*(v(pad2)-VTT)'
eout2 out2 0 vol='0.62 + 0.7*(v(pad2)-VTT)'
xroute2 pad2 0 cparasitic c=5f
.control
set num_threads=1
ac lin 1 800meg 800meg
let cnet = -imag(i(vpad))/(2*pi*800e6)*1e15
let cgates = -imag(i(vpad2))/(2*pi*800e6)*1e15
let cswitch = cnet - cgates
echo "RESULT c_network_ff $&cnet c_gates_and_route_ff $&cgates c_switch_ff $&cswitch"
quit
.endc
.end

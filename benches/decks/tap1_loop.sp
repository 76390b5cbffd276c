* Tap-1 loop: odd slicer decision through tap 1 of the even summer
.include @HEADER@
.include @CELLS@

.param vcm=0.6

* SUPPLIES, BIAS AND CLOCK
vdd vdd 0 'vdd'
vhi hi 0 'vdd'
vlo lo 0 0
xbias nbias vdd 0 bias
xlev lo lo lo lo lo hi refp refn refcm nbias vdd 0 dlev
@CLOCK@
xclk clk800p clk800n ck_e ck_o vdd 0 clock_buffer

* ODD SUMMER: INPUT OF +-20 MV TOGGLING EVERY CLOCK, STABLE AT EACH FALLING CLK800 EDGE, TAPS OFF
@ODD_INPUT@
rop srcp odd_inp 50
ron srcn odd_inn 50
xsumo odd_inp odd_inn sum_op sum_on d_e d_eb d_o d_ob d3_o d3_ob
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd 0 summer
xsdo sum_op sum_on refcm refcm ck_o d_o d_ob vdd 0 strongarm
xseo sum_op sum_on refp refn ck_o e_o e_ob vdd 0 strongarm

* EVEN SUMMER: INPUT AT ITS COMMON MODE, TAP 1 AT FULL SCALE FROM THE ODD SLICER, TAPS 2 AND 3 OFF
vin app 0 'vcm'
xsume app app sum_ep sum_en d_o d_ob d_e d_eb d3_e d3_eb
+ hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo nbias vdd 0 summer
xsde sum_ep sum_en refcm refcm ck_e d_e d_eb vdd 0 strongarm
xsee sum_ep sum_en refp refn ck_e e_e e_eb vdd 0 strongarm

* TAP-3 FLIP-FLOPS AND DEMUX, THE REST OF THE SLICER AND CLOCK LOADS
xd3e d_o ck_e d3_e d3_eb vdd 0 flipflop
xd3o d_e ck_o d3_o d3_ob vdd 0 flipflop
vreset reset_source 0 pwl(0 'vdd' 0.1n 'vdd' 0.2n 0)
rreset reset_source rst 50
xdmx d_e d_o e_e e_o ck_e ck_o rst w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 vdd 0 demux
.options rshunt=1e12

.control
set num_threads=1
tran 2p @STOP@ 0 2p
set wr_singlescale
set wr_vecnames
wrdata tap1_loop.dat v(clk800p) v(clk800n) v(sum_ep) v(sum_en) v(d_o)
.endc
.end

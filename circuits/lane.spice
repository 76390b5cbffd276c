* Filpass receive lane: blocks only, no devices of its own

.subckt lane rxp rxn clk800p clk800n
+ t0 t1 t2 t3 t4 ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ ofse0 ofse1 ofse2 ofse3 ofse4 ofse5 ofso0 ofso1 ofso2 ofso3 ofso4 ofso5 short short_ap
+ w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 rst rext cal_clk cal_out vdd vss

* PADS AND TERMINATION
xpadp rxp vdd vss pad_esd
xpadn rxn vdd vss pad_esd
xterm rxp rxn vtt t0 t1 t2 t3 t4 vdd vss termination

* TERMINATION CALIBRATION
xpadr rext vdd vss pad_esd
xreplica vtt t0 t1 t2 t3 t4 rext cal_clk cal_out vdd vss term_replica

* FORWARD EQUALISER
xap rxp rxn app apn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd vss allpass_core

* CLOCKS
xclk clk800p clk800n ck_e ck_o vdd vss clock_buffer

* EVEN SUMMER: tap 1 from the odd slicer, tap 3 from the odd slicer one even clock later
xsume app apn sum_ep sum_en d_o d_ob d_e d_eb d3_e d3_eb
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 ofse0 ofse1 ofse2 ofse3 ofse4 ofse5 short nbias vdd vss summer

* ODD SUMMER
xsumo app apn sum_op sum_on d_e d_eb d_o d_ob d3_o d3_ob
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 ofso0 ofso1 ofso2 ofso3 ofso4 ofso5 short nbias vdd vss summer

* BIAS AND ERROR LEVEL
xbias nbias vdd vss bias
xlev dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 refp refn refcm nbias vdd vss dlev

* SLICERS
xsde sum_ep sum_en refcm refcm ck_e d_e d_eb vdd vss strongarm
xsee sum_ep sum_en refp refn ck_e e_e e_eb vdd vss strongarm
xsdo sum_op sum_on refcm refcm ck_o d_o d_ob vdd vss strongarm
xseo sum_op sum_on refp refn ck_o e_o e_ob vdd vss strongarm

* TAP 3 RETIMING
xd3e d_o ck_e d3_e d3_eb vdd vss flipflop
xd3o d_e ck_o d3_o d3_ob vdd vss flipflop

* DEMULTIPLEXER
xdmx d_e d_o e_e e_o ck_e ck_o rst w0 w1 w2 w3 w4 w5 w6 w7 err0 err1 clk200 vdd vss demux
.ends lane

* allpass_core large-signal transient
* Two copies of the core run side by side, one driven with 40 mV and one with 400 mV peak differential
* at 100 MHz (at the pins, after the 50 ohm divider). The fundamental and third harmonic of input and
* output are taken over the last two periods. @GMCODE@ is the gm band (0 to 7), @APCODE@ the capacitor code.

.include @HEADER@
.include @CELLS@

.param gmcode = @GMCODE@
.param apcode = @APCODE@
.param fsig = 100e6

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vshort short_ap 0 0
vgm0 gm0 0 {vdd*(gmcode-2*floor(gmcode/2))}
vgm1 gm1 0 {vdd*(floor(gmcode/2)-2*floor(gmcode/4))}
vgm2 gm2 0 {vdd*floor(gmcode/4)}
vap0 ap0 0 {vdd*(apcode-2*floor(apcode/2))}
vap1 ap1 0 {vdd*(floor(apcode/2)-2*floor(apcode/4))}
vap2 ap2 0 {vdd*(floor(apcode/4)-2*floor(apcode/8))}
vap3 ap3 0 {vdd*(floor(apcode/8)-2*floor(apcode/16))}
vap4 ap4 0 {vdd*floor(apcode/16)}

* SOURCES, 50 OHM PER SIDE, COMMON MODE FOLLOWING EACH CORE'S VTT
vsig sig 0 sin(0 1 {fsig})
es_p ssp vtt_s sig 0 0.04
es_n ssn vtt_s sig 0 -0.04
rs_p ssp inp_s 50
rs_n ssn inn_s 50
rts_p inp_s vtt_s 50
rts_n inn_s vtt_s 50
el_p slp vtt_l sig 0 0.4
el_n sln vtt_l sig 0 -0.4
rl_p slp inp_l 50
rl_n sln inn_l 50
rtl_p inp_l vtt_l 50
rtl_n inn_l vtt_l 50

* TWO CORES
xsmall inp_s inn_s outp_s outn_s vtt_s ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd 0 allpass_core
xlarge inp_l inn_l outp_l outn_l vtt_l ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd 0 allpass_core
* both summer inputs per side, as the series R and C of the AC deck
rs_lp outp_s sp @LOAD_OHM@
cs_p sp 0 @LOAD_F@
rs_ln outn_s sn @LOAD_OHM@
cs_n sn 0 @LOAD_F@
rl_lp outp_l lp @LOAD_OHM@
cl_p lp 0 @LOAD_F@
rl_ln outn_l ln @LOAD_OHM@
cl_n ln 0 @LOAD_F@

* OPERATING POINT START
* Band 4 values at tt, as in the AC deck, keep both operating points out of gmin stepping.
.nodeset v(xsmall.vpb)=0.500 v(xsmall.vbn)=0.426 v(xsmall.vj)=0.584 v(vtt_s)=0.366 v(xsmall.vk3)=0.604
.nodeset v(xsmall.vo)=0.462 v(xsmall.vc)=0.635 v(outp_s)=0.635 v(outn_s)=0.635
.nodeset v(xlarge.vpb)=0.500 v(xlarge.vbn)=0.426 v(xlarge.vj)=0.584 v(vtt_l)=0.366 v(xlarge.vk3)=0.604
.nodeset v(xlarge.vo)=0.462 v(xlarge.vc)=0.635 v(outp_l)=0.635 v(outn_l)=0.635

.control
set num_threads=1
tran 10p 30n 10n 50p
linearize
let w = 2*pi*100e6
let ci = cos(w*time)
let si = sin(w*time)
let c3 = cos(3*w*time)
let s3 = sin(3*w*time)
let vis = v(inp_s)-v(inn_s)
let vos = v(outp_s)-v(outn_s)
let vil = v(inp_l)-v(inn_l)
let vol = v(outp_l)-v(outn_l)
let ap_small_in = 2*sqrt(mean(vis*ci)^2+mean(vis*si)^2)
let ap_small_out = 2*sqrt(mean(vos*ci)^2+mean(vos*si)^2)
let ap_large_in = 2*sqrt(mean(vil*ci)^2+mean(vil*si)^2)
let ap_large_out = 2*sqrt(mean(vol*ci)^2+mean(vol*si)^2)
let ap_large_h3 = 2*sqrt(mean(vol*c3)^2+mean(vol*s3)^2)
let ap_large_thd = 100*ap_large_h3/ap_large_out
let ap_tran_vtt = mean(v(vtt_l))
let ap_tran_out_cm = mean((v(outp_l)+v(outn_l))/2)
print ap_small_in ap_small_out ap_large_in ap_large_out ap_large_thd ap_tran_vtt ap_tran_out_cm
.endc

.end

* Front end and summer AC, summer input load and chain noise, allpass at band 4 and code 16
* frontend_ac.dat holds frequency and the real and imaginary parts of the driver open circuit to the pads
* (hfe), the allpass output to the even summer output (hsum), and the input admittance of both summers
* per side (yload), and the allpass with the real summers as a check of the load network (hap).

.include @HEADER@
.include @CELLS@
.include @ROOT@/channel/channel.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddap vddap 0 {vdd}                                  ; allpass only
vhi hi 0 {vdd}
vlo lo 0 0
vgm0 gm0 0 0
vgm1 gm1 0 0
vgm2 gm2 0 {vdd}
vap0 ap0 0 0
vap1 ap1 0 0
vap2 ap2 0 0
vap3 ap3 0 0
vap4 ap4 0 {vdd}

* DRIVER, 1 V DIFFERENTIAL OPEN CIRCUIT, 50 OHM PER SIDE, AC COUPLED
vsrc src 0 dc 0 ac 1
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp cplp 50
rsn srcn cpln 50
ccp cplp txp 100n
ccn cpln txn 100n
xchannel txp txn rxp rxn channel

* PADS AND TERMINATION AT THE CALIBRATED CODE
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vtt @TERM_BITS@ vdd 0 termination

* ALLPASS
xap rxp rxn app apn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 lo vddap 0 allpass_core

* BOTH SUMMERS BEHIND A CURRENT SENSE
vsensep app sump 0
vsensen apn sumn 0

* SUMMERS, TAPS AT CODE 16 WITH FIXED DECISIONS, OFFSET AT CODE 32
* The input pair carries the load current that the taps do not steer, so its gain falls as the taps grow.
* Training rests near code 16 of every tap at tt and fast, so the model takes the summer gain there.
xbias nbias vdd 0 bias
xsume sump sumn sum_ep sum_en hi lo lo hi hi lo
+ lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo lo hi lo nbias vdd 0 summer
xsumo sump sumn sum_op sum_on lo hi hi lo lo hi
+ lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo lo hi lo nbias vdd 0 summer

* SLICER LOADS
.subckt slicer_load p n
xgp p 0 cparasitic c=16f ; two StrongARM input gates
xgn n 0 cparasitic c=16f
xwp p 0 cparasitic c=15f ; wiring
xwn n 0 cparasitic c=15f
.ends slicer_load
xle sum_ep sum_en slicer_load
xlo sum_op sum_on slicer_load

* OPERATING POINT START
* Without a start the termination's gate buffers and the allpass loops send both operating points into
* gmin stepping, about 700 iterations each. The allpass values are those of band 4 at tt.
.param term0=@T0@ term1=@T1@ term2=@T2@ term3=@T3@ term4=@T4@
.nodeset v(xterm.gate_p0)={term0} v(xterm.gate_p0_b)={vdd-term0} v(xterm.gate_n0)={term0} v(xterm.gate_n0_b)={vdd-term0}
.nodeset v(xterm.gate_p1)={term1} v(xterm.gate_p1_b)={vdd-term1} v(xterm.gate_n1)={term1} v(xterm.gate_n1_b)={vdd-term1}
.nodeset v(xterm.gate_p2)={term2} v(xterm.gate_p2_b)={vdd-term2} v(xterm.gate_n2)={term2} v(xterm.gate_n2_b)={vdd-term2}
.nodeset v(xterm.gate_p3)={term3} v(xterm.gate_p3_b)={vdd-term3} v(xterm.gate_n3)={term3} v(xterm.gate_n3_b)={vdd-term3}
.nodeset v(xterm.gate_p4)={term4} v(xterm.gate_p4_b)={vdd-term4} v(xterm.gate_n4)={term4} v(xterm.gate_n4_b)={vdd-term4}
.nodeset v(xap.vpb)=0.500 v(xap.vbn)=0.426 v(xap.vj)=0.584 v(vtt)=0.366 v(xap.vk3)=0.604
.nodeset v(xap.vo)=0.462 v(xap.vc)=0.635 v(app)=0.635 v(apn)=0.635

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSFERS
ac lin 2000 5e6 10e9
let vin = v(rxp)-v(rxn)
let vap = v(app)-v(apn)
let hfe = vin/v(src)
let hsum = (v(sum_ep)-v(sum_en))/vap
let yload = (i(vsensep)-i(vsensen))/vap
let hap = vap/vin
let fe_re = real(hfe)
let fe_im = imag(hfe)
let sum_re = real(hsum)
let sum_im = imag(hsum)
let load_re = real(yload)
let load_im = imag(yload)
let ap_re = real(hap)
let ap_im = imag(hap)
wrdata frontend_ac.dat fe_re fe_im sum_re sum_im load_re load_im ap_re ap_im
destroy all

* NOISE AT THE EVEN SUMMER OUTPUT
noise v(sum_ep,sum_en) vsrc dec 20 1e6 20e9
setplot noise2
let chain_noise_mv = 1000*onoise_total
print chain_noise_mv
.endc

.end

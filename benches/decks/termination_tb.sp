* Termination resistance per side at every code

.include @HEADER@
.include @CELLS@

* SUPPLIES
vdd vdd 0 {vdd}
vtt vtt 0 @VTT@ ; the allpass's own vtt from pad_cin.sp, held by the bench
vdrive drive 0 @VTT@

* ONE TERMINATION PER CODE
* Each termination's switch gates start at their code's levels. From zero the operating point falls back
* to gmin stepping, which doubles the analysis time. The starts are plain numbers because ngspice misreads
* an expression in a nodeset on a node that a stand-in netlist does not have.
vp0 drive p0 0
vn0 drive n0 0
xcode0 p0 n0 vtt 0 0 0 0 0 vdd 0 termination
.nodeset v(xcode0.gate_p0)=0 v(xcode0.gate_n0)=0 v(xcode0.gate_p1)=0 v(xcode0.gate_n1)=0 v(xcode0.gate_p2)=0 v(xcode0.gate_n2)=0 v(xcode0.gate_p3)=0 v(xcode0.gate_n3)=0 v(xcode0.gate_p4)=0 v(xcode0.gate_n4)=0
vp1 drive p1 0
vn1 drive n1 0
xcode1 p1 n1 vtt vdd 0 0 0 0 vdd 0 termination
.nodeset v(xcode1.gate_p0)=1.2 v(xcode1.gate_n0)=1.2 v(xcode1.gate_p1)=0 v(xcode1.gate_n1)=0 v(xcode1.gate_p2)=0 v(xcode1.gate_n2)=0 v(xcode1.gate_p3)=0 v(xcode1.gate_n3)=0 v(xcode1.gate_p4)=0 v(xcode1.gate_n4)=0
vp2 drive p2 0
vn2 drive n2 0
xcode2 p2 n2 vtt 0 vdd 0 0 0 vdd 0 termination
.nodeset v(xcode2.gate_p0)=0 v(xcode2.gate_n0)=0 v(xcode2.gate_p1)=1.2 v(xcode2.gate_n1)=1.2 v(xcode2.gate_p2)=0 v(xcode2.gate_n2)=0 v(xcode2.gate_p3)=0 v(xcode2.gate_n3)=0 v(xcode2.gate_p4)=0 v(xcode2.gate_n4)=0
vp3 drive p3 0
vn3 drive n3 0
xcode3 p3 n3 vtt vdd vdd 0 0 0 vdd 0 termination
.nodeset v(xcode3.gate_p0)=1.2 v(xcode3.gate_n0)=1.2 v(xcode3.gate_p1)=1.2 v(xcode3.gate_n1)=1.2 v(xcode3.gate_p2)=0 v(xcode3.gate_n2)=0 v(xcode3.gate_p3)=0 v(xcode3.gate_n3)=0 v(xcode3.gate_p4)=0 v(xcode3.gate_n4)=0
vp4 drive p4 0
vn4 drive n4 0
xcode4 p4 n4 vtt 0 0 vdd 0 0 vdd 0 termination
.nodeset v(xcode4.gate_p0)=0 v(xcode4.gate_n0)=0 v(xcode4.gate_p1)=0 v(xcode4.gate_n1)=0 v(xcode4.gate_p2)=1.2 v(xcode4.gate_n2)=1.2 v(xcode4.gate_p3)=0 v(xcode4.gate_n3)=0 v(xcode4.gate_p4)=0 v(xcode4.gate_n4)=0
vp5 drive p5 0
vn5 drive n5 0
xcode5 p5 n5 vtt vdd 0 vdd 0 0 vdd 0 termination
.nodeset v(xcode5.gate_p0)=1.2 v(xcode5.gate_n0)=1.2 v(xcode5.gate_p1)=0 v(xcode5.gate_n1)=0 v(xcode5.gate_p2)=1.2 v(xcode5.gate_n2)=1.2 v(xcode5.gate_p3)=0 v(xcode5.gate_n3)=0 v(xcode5.gate_p4)=0 v(xcode5.gate_n4)=0
vp6 drive p6 0
vn6 drive n6 0
xcode6 p6 n6 vtt 0 vdd vdd 0 0 vdd 0 termination
.nodeset v(xcode6.gate_p0)=0 v(xcode6.gate_n0)=0 v(xcode6.gate_p1)=1.2 v(xcode6.gate_n1)=1.2 v(xcode6.gate_p2)=1.2 v(xcode6.gate_n2)=1.2 v(xcode6.gate_p3)=0 v(xcode6.gate_n3)=0 v(xcode6.gate_p4)=0 v(xcode6.gate_n4)=0
vp7 drive p7 0
vn7 drive n7 0
xcode7 p7 n7 vtt vdd vdd vdd 0 0 vdd 0 termination
.nodeset v(xcode7.gate_p0)=1.2 v(xcode7.gate_n0)=1.2 v(xcode7.gate_p1)=1.2 v(xcode7.gate_n1)=1.2 v(xcode7.gate_p2)=1.2 v(xcode7.gate_n2)=1.2 v(xcode7.gate_p3)=0 v(xcode7.gate_n3)=0 v(xcode7.gate_p4)=0 v(xcode7.gate_n4)=0
vp8 drive p8 0
vn8 drive n8 0
xcode8 p8 n8 vtt 0 0 0 vdd 0 vdd 0 termination
.nodeset v(xcode8.gate_p0)=0 v(xcode8.gate_n0)=0 v(xcode8.gate_p1)=0 v(xcode8.gate_n1)=0 v(xcode8.gate_p2)=0 v(xcode8.gate_n2)=0 v(xcode8.gate_p3)=1.2 v(xcode8.gate_n3)=1.2 v(xcode8.gate_p4)=0 v(xcode8.gate_n4)=0
vp9 drive p9 0
vn9 drive n9 0
xcode9 p9 n9 vtt vdd 0 0 vdd 0 vdd 0 termination
.nodeset v(xcode9.gate_p0)=1.2 v(xcode9.gate_n0)=1.2 v(xcode9.gate_p1)=0 v(xcode9.gate_n1)=0 v(xcode9.gate_p2)=0 v(xcode9.gate_n2)=0 v(xcode9.gate_p3)=1.2 v(xcode9.gate_n3)=1.2 v(xcode9.gate_p4)=0 v(xcode9.gate_n4)=0
vp10 drive p10 0
vn10 drive n10 0
xcode10 p10 n10 vtt 0 vdd 0 vdd 0 vdd 0 termination
.nodeset v(xcode10.gate_p0)=0 v(xcode10.gate_n0)=0 v(xcode10.gate_p1)=1.2 v(xcode10.gate_n1)=1.2 v(xcode10.gate_p2)=0 v(xcode10.gate_n2)=0 v(xcode10.gate_p3)=1.2 v(xcode10.gate_n3)=1.2 v(xcode10.gate_p4)=0 v(xcode10.gate_n4)=0
vp11 drive p11 0
vn11 drive n11 0
xcode11 p11 n11 vtt vdd vdd 0 vdd 0 vdd 0 termination
.nodeset v(xcode11.gate_p0)=1.2 v(xcode11.gate_n0)=1.2 v(xcode11.gate_p1)=1.2 v(xcode11.gate_n1)=1.2 v(xcode11.gate_p2)=0 v(xcode11.gate_n2)=0 v(xcode11.gate_p3)=1.2 v(xcode11.gate_n3)=1.2 v(xcode11.gate_p4)=0 v(xcode11.gate_n4)=0
vp12 drive p12 0
vn12 drive n12 0
xcode12 p12 n12 vtt 0 0 vdd vdd 0 vdd 0 termination
.nodeset v(xcode12.gate_p0)=0 v(xcode12.gate_n0)=0 v(xcode12.gate_p1)=0 v(xcode12.gate_n1)=0 v(xcode12.gate_p2)=1.2 v(xcode12.gate_n2)=1.2 v(xcode12.gate_p3)=1.2 v(xcode12.gate_n3)=1.2 v(xcode12.gate_p4)=0 v(xcode12.gate_n4)=0
vp13 drive p13 0
vn13 drive n13 0
xcode13 p13 n13 vtt vdd 0 vdd vdd 0 vdd 0 termination
.nodeset v(xcode13.gate_p0)=1.2 v(xcode13.gate_n0)=1.2 v(xcode13.gate_p1)=0 v(xcode13.gate_n1)=0 v(xcode13.gate_p2)=1.2 v(xcode13.gate_n2)=1.2 v(xcode13.gate_p3)=1.2 v(xcode13.gate_n3)=1.2 v(xcode13.gate_p4)=0 v(xcode13.gate_n4)=0
vp14 drive p14 0
vn14 drive n14 0
xcode14 p14 n14 vtt 0 vdd vdd vdd 0 vdd 0 termination
.nodeset v(xcode14.gate_p0)=0 v(xcode14.gate_n0)=0 v(xcode14.gate_p1)=1.2 v(xcode14.gate_n1)=1.2 v(xcode14.gate_p2)=1.2 v(xcode14.gate_n2)=1.2 v(xcode14.gate_p3)=1.2 v(xcode14.gate_n3)=1.2 v(xcode14.gate_p4)=0 v(xcode14.gate_n4)=0
vp15 drive p15 0
vn15 drive n15 0
xcode15 p15 n15 vtt vdd vdd vdd vdd 0 vdd 0 termination
.nodeset v(xcode15.gate_p0)=1.2 v(xcode15.gate_n0)=1.2 v(xcode15.gate_p1)=1.2 v(xcode15.gate_n1)=1.2 v(xcode15.gate_p2)=1.2 v(xcode15.gate_n2)=1.2 v(xcode15.gate_p3)=1.2 v(xcode15.gate_n3)=1.2 v(xcode15.gate_p4)=0 v(xcode15.gate_n4)=0
vp16 drive p16 0
vn16 drive n16 0
xcode16 p16 n16 vtt 0 0 0 0 vdd vdd 0 termination
.nodeset v(xcode16.gate_p0)=0 v(xcode16.gate_n0)=0 v(xcode16.gate_p1)=0 v(xcode16.gate_n1)=0 v(xcode16.gate_p2)=0 v(xcode16.gate_n2)=0 v(xcode16.gate_p3)=0 v(xcode16.gate_n3)=0 v(xcode16.gate_p4)=1.2 v(xcode16.gate_n4)=1.2
vp17 drive p17 0
vn17 drive n17 0
xcode17 p17 n17 vtt vdd 0 0 0 vdd vdd 0 termination
.nodeset v(xcode17.gate_p0)=1.2 v(xcode17.gate_n0)=1.2 v(xcode17.gate_p1)=0 v(xcode17.gate_n1)=0 v(xcode17.gate_p2)=0 v(xcode17.gate_n2)=0 v(xcode17.gate_p3)=0 v(xcode17.gate_n3)=0 v(xcode17.gate_p4)=1.2 v(xcode17.gate_n4)=1.2
vp18 drive p18 0
vn18 drive n18 0
xcode18 p18 n18 vtt 0 vdd 0 0 vdd vdd 0 termination
.nodeset v(xcode18.gate_p0)=0 v(xcode18.gate_n0)=0 v(xcode18.gate_p1)=1.2 v(xcode18.gate_n1)=1.2 v(xcode18.gate_p2)=0 v(xcode18.gate_n2)=0 v(xcode18.gate_p3)=0 v(xcode18.gate_n3)=0 v(xcode18.gate_p4)=1.2 v(xcode18.gate_n4)=1.2
vp19 drive p19 0
vn19 drive n19 0
xcode19 p19 n19 vtt vdd vdd 0 0 vdd vdd 0 termination
.nodeset v(xcode19.gate_p0)=1.2 v(xcode19.gate_n0)=1.2 v(xcode19.gate_p1)=1.2 v(xcode19.gate_n1)=1.2 v(xcode19.gate_p2)=0 v(xcode19.gate_n2)=0 v(xcode19.gate_p3)=0 v(xcode19.gate_n3)=0 v(xcode19.gate_p4)=1.2 v(xcode19.gate_n4)=1.2
vp20 drive p20 0
vn20 drive n20 0
xcode20 p20 n20 vtt 0 0 vdd 0 vdd vdd 0 termination
.nodeset v(xcode20.gate_p0)=0 v(xcode20.gate_n0)=0 v(xcode20.gate_p1)=0 v(xcode20.gate_n1)=0 v(xcode20.gate_p2)=1.2 v(xcode20.gate_n2)=1.2 v(xcode20.gate_p3)=0 v(xcode20.gate_n3)=0 v(xcode20.gate_p4)=1.2 v(xcode20.gate_n4)=1.2
vp21 drive p21 0
vn21 drive n21 0
xcode21 p21 n21 vtt vdd 0 vdd 0 vdd vdd 0 termination
.nodeset v(xcode21.gate_p0)=1.2 v(xcode21.gate_n0)=1.2 v(xcode21.gate_p1)=0 v(xcode21.gate_n1)=0 v(xcode21.gate_p2)=1.2 v(xcode21.gate_n2)=1.2 v(xcode21.gate_p3)=0 v(xcode21.gate_n3)=0 v(xcode21.gate_p4)=1.2 v(xcode21.gate_n4)=1.2
vp22 drive p22 0
vn22 drive n22 0
xcode22 p22 n22 vtt 0 vdd vdd 0 vdd vdd 0 termination
.nodeset v(xcode22.gate_p0)=0 v(xcode22.gate_n0)=0 v(xcode22.gate_p1)=1.2 v(xcode22.gate_n1)=1.2 v(xcode22.gate_p2)=1.2 v(xcode22.gate_n2)=1.2 v(xcode22.gate_p3)=0 v(xcode22.gate_n3)=0 v(xcode22.gate_p4)=1.2 v(xcode22.gate_n4)=1.2
vp23 drive p23 0
vn23 drive n23 0
xcode23 p23 n23 vtt vdd vdd vdd 0 vdd vdd 0 termination
.nodeset v(xcode23.gate_p0)=1.2 v(xcode23.gate_n0)=1.2 v(xcode23.gate_p1)=1.2 v(xcode23.gate_n1)=1.2 v(xcode23.gate_p2)=1.2 v(xcode23.gate_n2)=1.2 v(xcode23.gate_p3)=0 v(xcode23.gate_n3)=0 v(xcode23.gate_p4)=1.2 v(xcode23.gate_n4)=1.2
vp24 drive p24 0
vn24 drive n24 0
xcode24 p24 n24 vtt 0 0 0 vdd vdd vdd 0 termination
.nodeset v(xcode24.gate_p0)=0 v(xcode24.gate_n0)=0 v(xcode24.gate_p1)=0 v(xcode24.gate_n1)=0 v(xcode24.gate_p2)=0 v(xcode24.gate_n2)=0 v(xcode24.gate_p3)=1.2 v(xcode24.gate_n3)=1.2 v(xcode24.gate_p4)=1.2 v(xcode24.gate_n4)=1.2
vp25 drive p25 0
vn25 drive n25 0
xcode25 p25 n25 vtt vdd 0 0 vdd vdd vdd 0 termination
.nodeset v(xcode25.gate_p0)=1.2 v(xcode25.gate_n0)=1.2 v(xcode25.gate_p1)=0 v(xcode25.gate_n1)=0 v(xcode25.gate_p2)=0 v(xcode25.gate_n2)=0 v(xcode25.gate_p3)=1.2 v(xcode25.gate_n3)=1.2 v(xcode25.gate_p4)=1.2 v(xcode25.gate_n4)=1.2
vp26 drive p26 0
vn26 drive n26 0
xcode26 p26 n26 vtt 0 vdd 0 vdd vdd vdd 0 termination
.nodeset v(xcode26.gate_p0)=0 v(xcode26.gate_n0)=0 v(xcode26.gate_p1)=1.2 v(xcode26.gate_n1)=1.2 v(xcode26.gate_p2)=0 v(xcode26.gate_n2)=0 v(xcode26.gate_p3)=1.2 v(xcode26.gate_n3)=1.2 v(xcode26.gate_p4)=1.2 v(xcode26.gate_n4)=1.2
vp27 drive p27 0
vn27 drive n27 0
xcode27 p27 n27 vtt vdd vdd 0 vdd vdd vdd 0 termination
.nodeset v(xcode27.gate_p0)=1.2 v(xcode27.gate_n0)=1.2 v(xcode27.gate_p1)=1.2 v(xcode27.gate_n1)=1.2 v(xcode27.gate_p2)=0 v(xcode27.gate_n2)=0 v(xcode27.gate_p3)=1.2 v(xcode27.gate_n3)=1.2 v(xcode27.gate_p4)=1.2 v(xcode27.gate_n4)=1.2
vp28 drive p28 0
vn28 drive n28 0
xcode28 p28 n28 vtt 0 0 vdd vdd vdd vdd 0 termination
.nodeset v(xcode28.gate_p0)=0 v(xcode28.gate_n0)=0 v(xcode28.gate_p1)=0 v(xcode28.gate_n1)=0 v(xcode28.gate_p2)=1.2 v(xcode28.gate_n2)=1.2 v(xcode28.gate_p3)=1.2 v(xcode28.gate_n3)=1.2 v(xcode28.gate_p4)=1.2 v(xcode28.gate_n4)=1.2
vp29 drive p29 0
vn29 drive n29 0
xcode29 p29 n29 vtt vdd 0 vdd vdd vdd vdd 0 termination
.nodeset v(xcode29.gate_p0)=1.2 v(xcode29.gate_n0)=1.2 v(xcode29.gate_p1)=0 v(xcode29.gate_n1)=0 v(xcode29.gate_p2)=1.2 v(xcode29.gate_n2)=1.2 v(xcode29.gate_p3)=1.2 v(xcode29.gate_n3)=1.2 v(xcode29.gate_p4)=1.2 v(xcode29.gate_n4)=1.2
vp30 drive p30 0
vn30 drive n30 0
xcode30 p30 n30 vtt 0 vdd vdd vdd vdd vdd 0 termination
.nodeset v(xcode30.gate_p0)=0 v(xcode30.gate_n0)=0 v(xcode30.gate_p1)=1.2 v(xcode30.gate_n1)=1.2 v(xcode30.gate_p2)=1.2 v(xcode30.gate_n2)=1.2 v(xcode30.gate_p3)=1.2 v(xcode30.gate_n3)=1.2 v(xcode30.gate_p4)=1.2 v(xcode30.gate_n4)=1.2
vp31 drive p31 0
vn31 drive n31 0
xcode31 p31 n31 vtt vdd vdd vdd vdd vdd vdd 0 termination
.nodeset v(xcode31.gate_p0)=1.2 v(xcode31.gate_n0)=1.2 v(xcode31.gate_p1)=1.2 v(xcode31.gate_n1)=1.2 v(xcode31.gate_p2)=1.2 v(xcode31.gate_n2)=1.2 v(xcode31.gate_p3)=1.2 v(xcode31.gate_n3)=1.2 v(xcode31.gate_p4)=1.2 v(xcode31.gate_n4)=1.2

.control
set num_threads=1

* Steps 14 and 16 are vtt -+ 10 mV, steps 0 and 30 are vtt -+ 150 mV.
let sweep_low = @VTT@-0.15
let sweep_high = @VTT@+0.15+0.001
dc vdrive $&sweep_low $&sweep_high 0.01

* RESISTANCE PER CODE
let rp = vector(32)
let rn = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rp[$code] = 0.02/(i(vp$code)[16]-i(vp$code)[14])
  let rn[$code] = 0.02/(i(vn$code)[16]-i(vn$code)[14])
  let term_p_$code = rp[$code]
  let term_n_$code = rn[$code]
  print term_p_$code term_n_$code
end

* WORST OF THE TWO SIDES
if abs(rp[16]-50) > abs(rn[16]-50)
  let term_code16_ohm = rp[16]
else
  let term_code16_ohm = rn[16]
end
let term_min_ohm = (vecmin(rp)+vecmin(rn))/2-abs(vecmin(rp)-vecmin(rn))/2
let term_max_ohm = (vecmax(rp)+vecmax(rn))/2+abs(vecmax(rp)-vecmax(rn))/2
let stepp = vecmax(abs(rp[1,31]/rp[0,30]-1))*100
let stepn = vecmax(abs(rn[1,31]/rn[0,30]-1))*100
let term_step_pct = (stepp+stepn)/2+abs(stepp-stepn)/2

* SWITCH SHARE OF THE CODE-16 LEG
let sharep = 100*(v(xcode16.legp4)[16]-v(xcode16.legp4)[14])/0.02
let sharen = 100*(v(xcode16.legn4)[16]-v(xcode16.legn4)[14])/0.02
let term_switch_share_pct = (sharep+sharen)/2+abs(sharep-sharen)/2

* LARGE-SIGNAL RESISTANCE AT CODE 16
let chordp = 0.3/(i(vp16)[30]-i(vp16)[0])/rp[16]-1
let chordn = 0.3/(i(vn16)[30]-i(vn16)[0])/rn[16]-1
let term_swing_pct = 100*((abs(chordp)+abs(chordn))/2+abs(abs(chordp)-abs(chordn))/2)

print term_code16_ohm term_min_ohm term_max_ohm term_step_pct term_switch_share_pct term_swing_pct
.endc

.end

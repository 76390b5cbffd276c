* Termination of each side at one code, and the trim range over vtt

.include @HEADER@
.include @CELLS@

* SUPPLIES AND CODE
vdd vdd 0 {vdd}
vtt vtt 0 @VTT@ ; the allpass's own vtt at this corner, held by the bench
vcode0 t0 0 dc @T0@
vcode1 t1 0 dc @T1@
vcode2 t2 0 dc @T2@
vcode3 t3 0 dc @T3@
vcode4 t4 0 dc @T4@

* TERMINATION AT THE CODE
vdrive drive 0 @VTT@
vside_p drive side_p 0
vside_n drive side_n 0
xterm side_p side_n vtt t0 t1 t2 t3 t4 vdd 0 termination

* ENDS OF THE RANGE
* vtt is swept 50 mV either side of the allpass's own value, for its spread and for supply steps.
vrange vtt_range 0 @VTT@
vrange_drive range_drive vtt_range 0.01
vbottom_p range_drive bottom_p 0
vbottom_n range_drive bottom_n 0
xbottom bottom_p bottom_n vtt_range 0 0 0 0 0 vdd 0 termination
vtop_p range_drive top_p 0
vtop_n range_drive top_n 0
xtop top_p top_n vtt_range vdd vdd vdd vdd vdd vdd 0 termination

.control
set num_threads=1

* RESISTANCE PER SIDE, 10 MV EACH WAY
dc vdrive @VTT_BELOW@ @VTT_ABOVE@ 0.02
let term_ohm_p = 0.02/(i(vside_p)[1]-i(vside_p)[0])
let term_ohm_n = 0.02/(i(vside_n)[1]-i(vside_n)[0])
print term_ohm_p term_ohm_n

* LOWEST CODE 0 AND HIGHEST CODE 31 OVER VTT, BOTH SIDES
dc vrange @VTT_LOW@ @VTT_HIGH@ 0.01
let bottom_p = 0.01/vecmax(i(vbottom_p))
let bottom_n = 0.01/vecmax(i(vbottom_n))
let top_p = 0.01/vecmin(i(vtop_p))
let top_n = 0.01/vecmin(i(vtop_n))
let term_range_bottom_ohm = (bottom_p+bottom_n)/2-abs(bottom_p-bottom_n)/2
let term_range_top_ohm = (top_p+top_n)/2+abs(top_p-top_n)/2
print term_range_bottom_ohm term_range_top_ohm
.endc

.end

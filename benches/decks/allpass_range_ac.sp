* allpass_core AC response at codes 0 and 31 of band 4, loaded by both summer inputs
* A short screen of the capacitor range for benches/checks.py. Rows as in allpass_bands_ac.sp: frequency,
* band, code, real part, imaginary part.

.include @HEADER@
.include @CELLS@

.csparam supply_v={vdd}

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vshort short_ap 0 0
vgm0 gm0 0 0
vgm1 gm1 0 0
vgm2 gm2 0 {vdd}
vap0 ap0 0 0
vap1 ap1 0 0
vap2 ap2 0 0
vap3 ap3 0 0
vap4 ap4 0 0

* AC-COUPLED SOURCE, 50 OHM PER SIDE, TERMINATED TO VTT
vsrc src 0 dc 0 ac 1
esp srcp 0 src 0 0.5
esn srcn 0 src 0 -0.5
rsp srcp cpl_p 50
rsn srcn cpl_n 50
ccp cpl_p inp 1u
ccn cpl_n inn 1u
rtp inp vtt 50
rtn inn vtt 50

* DEVICE UNDER TEST AND BOTH SUMMER INPUTS
xap inp inn outp outn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd 0 allpass_core
rloadp outp loadp @LOAD_OHM@
cloadp loadp 0 @LOAD_F@
rloadn outn loadn @LOAD_OHM@
cloadn loadn 0 @LOAD_F@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f allpass_range_ac.dat
set supply = "$&supply_v"
foreach c 0 31
  let codev = $c
  alter vap0 dc = $supply*(codev % 2)
  alter vap1 dc = $supply*(floor(codev/2) % 2)
  alter vap2 dc = $supply*(floor(codev/4) % 2)
  alter vap3 dc = $supply*(floor(codev/8) % 2)
  alter vap4 dc = $supply*(floor(codev/16) % 2)
  * eight points an octave from 50 MHz / 16, so 50 and 800 MHz are sweep points
  ac oct 8 3.125e6 10e9
  let h = (v(outp)-v(outn))/(v(inp)-v(inn))
  let band_col = real(h)*0+4
  let code_col = real(h)*0+$c
  let hr = real(h)
  let hi = imag(h)
  wrdata allpass_range_ac.dat band_col code_col hr hi
  set appendwrite
  destroy all
end
.endc

.end

* allpass_core AC response at every capacitor code of every gm band, loaded by both summer inputs
* The load per side is the series R and C that match the input admittance of both summers at 800 MHz,
* measured by frontend_ac.sp at the same corner. Each response H = v(outp,outn)/v(inp,inn) is appended
* to allpass_bands_ac.dat as frequency, band, code, real part, imaginary part.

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

* OPERATING POINT START
* Without a start the bias and common-mode loops send every operating point into gmin stepping, about
* 300 iterations each. These values of band 4 at tt bring every band to 10 to 30 iterations at every corner.
.nodeset v(xap.vpb)=0.500 v(xap.vbn)=0.426 v(xap.vj)=0.584 v(vtt)=0.366 v(xap.vk3)=0.604
.nodeset v(xap.vo)=0.462 v(xap.vc)=0.635 v(outp)=0.635 v(outn)=0.635

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f allpass_bands_ac.dat
set supply = "$&supply_v"

* OPERATING POINT AT EVERY BAND, CODE 0
* The PMOS headroom is the smallest source-drain voltage less the saturation voltage, over the input
* buffer and every PMOS source of the signal path.
foreach b 0 1 2 3 4 5 6 7
  let bandv = $b
  alter vgm0 dc = $supply*(bandv % 2)
  alter vgm1 dc = $supply*(floor(bandv/2) % 2)
  alter vgm2 dc = $supply*(floor(bandv/4) % 2)
  op
  let ap_vdd = v(vdd)
  let ap_idd_ma_band$b = -i(vdd)*1000
  let ap_vtt_band$b = v(vtt)
  let ap_out_cm_band$b = (v(outp)+v(outn))/2
  let ap_node_cm_min_band$b = min(v(xap.x1p), min(v(xap.x2p), v(xap.x3p)))
  let ap_node_cm_max_band$b = max(v(xap.x1p), max(v(xap.x2p), v(xap.x3p)))
  let ap_buffer_cm_band$b = (v(xap.bp)+v(xap.bn))/2
  let ap_output_bias_band$b = v(xap.vbo)
  let h_bp = abs(@n.xap.xbpp.nsg13_lv_pmos[vds]) - abs(@n.xap.xbpp.nsg13_lv_pmos[vdss])
  let h_x1 = abs(@n.xap.xp1p.nsg13_lv_pmos[vds]) - abs(@n.xap.xp1p.nsg13_lv_pmos[vdss])
  let h_x2 = abs(@n.xap.xp2p.nsg13_lv_pmos[vds]) - abs(@n.xap.xp2p.nsg13_lv_pmos[vdss])
  let h_x3 = abs(@n.xap.xp3p.nsg13_lv_pmos[vds]) - abs(@n.xap.xp3p.nsg13_lv_pmos[vdss])
  let h_out = abs(@n.xap.xpop.nsg13_lv_pmos[vds]) - abs(@n.xap.xpop.nsg13_lv_pmos[vdss])
  let ap_pmos_headroom_band$b = min(min(min(h_bp, h_x1), min(h_x2, h_x3)), h_out)
  print ap_idd_ma_band$b ap_vtt_band$b ap_out_cm_band$b ap_node_cm_min_band$b ap_node_cm_max_band$b ap_pmos_headroom_band$b
  print ap_buffer_cm_band$b ap_output_bias_band$b
  print ap_vdd
  destroy all
end

* SWEEPS
foreach b 0 1 2 3 4 5 6 7
  let bandv = $b
  alter vgm0 dc = $supply*(bandv % 2)
  alter vgm1 dc = $supply*(floor(bandv/2) % 2)
  alter vgm2 dc = $supply*(floor(bandv/4) % 2)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let codev = $c
    alter vap0 dc = $supply*(codev % 2)
    alter vap1 dc = $supply*(floor(codev/2) % 2)
    alter vap2 dc = $supply*(floor(codev/4) % 2)
    alter vap3 dc = $supply*(floor(codev/8) % 2)
    alter vap4 dc = $supply*(floor(codev/16) % 2)
    * eight points an octave from 50 MHz / 16, so 50 and 800 MHz are sweep points
    ac oct 8 3.125e6 10e9
    let h = (v(outp)-v(outn))/(v(inp)-v(inn))
    let band_col = real(h)*0+$b
    let code_col = real(h)*0+$c
    let hr = real(h)
    let hi = imag(h)
    wrdata allpass_bands_ac.dat band_col code_col hr hi
    set appendwrite
    destroy all
  end
end
.endc

.end

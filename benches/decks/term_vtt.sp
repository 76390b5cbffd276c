* Termination node vtt as the allpass sets it, with the pads, the termination and the replica on it

.include @HEADER@
.include @CELLS@

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
vddap vddap 0 {vdd} ; allpass only
vlo lo 0 0
vhi hi 0 {vdd}

* FRONT END AT TERMINATION CODE 16, ALLPASS AT BAND 4 AND CODE 16
* The link is AC-coupled, so the pads rest at vtt and only the replica's mirror difference flows in vtt.
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vtt lo lo lo lo hi vdd 0 termination
xap rxp rxn app apn vtt lo lo lo lo hi lo lo hi lo vddap 0 allpass_core
xreplica vtt lo lo lo lo hi rext lo cal_out vdd 0 term_replica
xrext rext vdd 0 pad_esd
rext rext 0 500 ; bench reference resistor

.control
set num_threads=1
op
let term_vtt = v(vtt)
print term_vtt
.endc

.end

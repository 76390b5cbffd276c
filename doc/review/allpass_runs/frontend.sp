* Planned allpass input per side: bootstrapped NMOS series switch (gate at vtt + vdd), NMOS buffer 1.2 mS
* at 17.5 uA/um into a diode node, bp loaded by the 5 mS feedthrough and 3.3 mS input CS gates
.include HEADER
.param jn=17.5 wb=6.7 wsw=4
vdd vdd 0 {vdd}

* BIAS (bench sources)
irep vdd vtt {jn*10u}
xrep vtt vtt 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ibp bpb 0 {2*jn*wb*1u}
xbpb bpb bpb vdd vdd sg13_lv_pmos w={2*jn*wb*0.1u} l=0.5u
eboot gate vtt vdd 0 1
vpad pad vtt dc 0 ac 1

* SWITCHES
xsw pad gate gp 0 sg13_lv_nmos w={wsw*1u} l=0.13u ng=1
xhn gp 0 vtt 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp gp vdd vtt vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwg gp 0 cparasitic c=5f

* BUFFER AND BP NODE
xb bp gp 0 0 sg13_lv_nmos w={wb*1u} l=0.18u ng=3
xbd bp bp 0 0 sg13_lv_nmos w={wb*1u} l=0.18u ng=3
xbs bp bpb vdd vdd sg13_lv_pmos w={2*jn*wb*0.1u} l=0.5u
xff dff bp 0 0 sg13_lv_nmos w=27.8u l=0.18u ng=14
xgin dgin bp 0 0 sg13_lv_nmos w=18u l=0.18u ng=9
vdff dff 0 0.6
vdgin dgin 0 0.6
xwb bp 0 cparasitic c=10f

* PLAIN SWITCH FOR COMPARISON (gate at vdd)
xplain vtt vdd vtt2 0 sg13_lv_nmos w={wsw*1u} l=0.13u ng=1
vt2 vtt2 vtt 0

.control
set num_threads=1
save all @n.xsw.nsg13_lv_nmos[gds] @n.xplain.nsg13_lv_nmos[gds]
op
let ron_boot = 1/@n.xsw.nsg13_lv_nmos[gds]
let ron_plain = 1/@n.xplain.nsg13_lv_nmos[gds]
let vttv = v(vtt)
let vgate = v(gate)
print vttv vgate ron_boot ron_plain
ac dec 40 10meg 20g
let cpad = -imag(i(vpad))/(2*pi*frequency)
meas ac cpad800 find cpad at=800meg
meas ac b50 find vdb(bp) at=50meg
meas ac b800 find vdb(bp) at=800meg
let ref = b50 - 3
meas ac fbp when vdb(bp)=ref fall=1
quit
.endc
.end

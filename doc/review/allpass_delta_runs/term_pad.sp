* termination per side at codes 0, 16, 31 and pad capacitance, pad common mode VTT
.include HEADER
.include ../../../circuits/termination.spice
.include ../../../circuits/pad_esd.spice
.param vcm=VCM
vdd vdd 0 {vdd}
vt vtt 0 {vcm}
vp inp 0 dc {vcm+0.01}
vn inn 0 dc {vcm}
vb0 t0 0 0
vb1 t1 0 0
vb2 t2 0 0
vb3 t3 0 0
vb4 t4 0 0
xt inp inn vtt t0 t1 t2 t3 t4 vdd 0 termination
* pad alone, for its capacitance
vpad pad 0 dc {vcm} ac 1
xpad pad vdd 0 pad_esd
.control
set num_threads=1
op
let r0 = 0.01/(-i(vp))
print r0
alter vb4 dc=1.2
op
let r16 = 0.01/(-i(vp))
print r16
alter vb0 dc=1.2
alter vb1 dc=1.2
alter vb2 dc=1.2
alter vb3 dc=1.2
op
let r31 = 0.01/(-i(vp))
print r31
ac lin 3 100meg 800meg 1.5g
let cpad = imag(-i(vpad))/(2*pi*frequency)
let cpad8 = cpad[1]

print cpad8
quit
.endc
.end

* rppd and cap_cmim values at a corner
.include HEADER
xr a 0 0 rppd w=1u l=10u b=0
ir 0 a 10u
xc c 0 cap_cmim w=10u l=10u
vc c 0 dc 0.6 ac 1
.control
set num_threads=1
op
let rval = v(a)/10u
print rval
ac lin 1 1e9 1e9
let cap = abs(i(vc))/(2*pi*1e9)
print cap
quit
.endc
.end

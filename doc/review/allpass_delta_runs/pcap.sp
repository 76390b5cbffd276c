* PMOS buffer gate admittance at 800 MHz and noise, one side with rppd load
.include HEADER
.param dens=30u wb=8u
vdd vdd 0 {vdd}
xrep vdd vtt vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1
irep vtt 0 {dens*2}
xj vj vj 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
ij vdd vj {17.5u*10}
vin gp vtt dc 0 ac 1
xbp bp gp vdd vdd sg13_lv_pmos w={wb} l=0.13u ng=4
xrl bp cmn 0 rppd w=2u l=2.2u b=0
rf bp bpf 1meg
cf bpf 0 1u
rf2 vj vjf 1meg
cf2 vjf 0 1u
ecm cmn 0 vol='1000*(v(vjf)-v(bpf))'
.control
set num_threads=1
save all @n.xbp.nsg13_lv_pmos[ids]
op
let rload = (v(bp)-v(cmn))/@n.xbp.nsg13_lv_pmos[ids]
print rload
ac lin 3 400meg 800meg 1.2g
let cin = imag(-i(vin))/(2*pi*frequency)
let gv = mag(v(bp))
print cin gv
noise v(bp) vin lin 2 100meg 800meg 1
setplot noise1
print onoise_spectrum inoise_spectrum
quit
.endc
.end

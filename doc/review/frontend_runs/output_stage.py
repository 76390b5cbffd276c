"""Planned output summation per side at every corner and band: gff (PMOS 5.6u, L 0.13u) biased by the plan's
gm*R rule, gout (NMOS 13u, L 0.18u) with its gate at vj of the band, rppd loads of about 600 ohm to a midpoint,
PMOS sources (L 0.3u, 8u) under a common-mode loop to 0.62 V, 80 fF per side for both summers and wiring.
Writes one deck per corner and band, runs two at a time, prints the figures."""
import os
import subprocess
import sys

HEAD = "/tmp/plan/h"
os.environ["PDK"] = "ihp-sg13g2"
CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]
# band DAC current (uA) from band_dac.sp with today's source diode, bands 0, 1, 2, 4, 7
DAC = {"tt": [74.6, 94.3, 113.6, 151.7, 207.2], "slow": [76.9, 97.1, 117.0, 155.9, 212.3],
       "fast": [75.4, 95.3, 114.9, 153.6, 210.2], "slow_cold": [46.6, 58.8, 70.9, 94.7, 129.5],
       "fast_hot_low": [108.9, 137.8, 166.2, 221.7, 301.9]}
BANDS = [0, 1, 2, 4, 7]

DECK = """* output stage, {corner}, band {band}
.include {head}/{corner}.spice
.param jl={density} kx={kx} gain=0.70
vdd vdd 0 {{vdd}}

* REPLICAS OF GFF FOR THE GM*R RULE: a diode, and one with its drain at the output common mode
xrl vdd rl 0 rppd w=2u l=4.4u b=0
vrl rl 0 {{vdd-0.1}}
xrd gd gd vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
vgd vdd gd 0.7
xro dro gro vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
vgro vdd gro 0.7
vdro dro 0 0.62

* LADDER COMMON MODE vj AT THE BAND'S DENSITY
ivj vdd vj {{jl*13u}}
xvj vj vj 0 0 sg13_lv_nmos w=13u l=0.18u ng=6

* SIGNAL: u per side on the gff gates, -kx*u per side on the gout gates
vu u 0 dc 0 ac 1
vtt vtt 0 0.4
egfp gfp vtt u 0 1
egfn gfn vtt u 0 -1
egop gop vj u 0 {{-kx}}
egon gon vj u 0 {{kx}}

* STAGE WITH ITS LOOP (a) AND WITH THE LOOP FROZEN (b)
xffpa outpa gfp vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xffna outna gfn vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xgopa outpa gop 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xgona outna gon 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xrlpa outpa vca 0 rppd w=2u l=4.4u b=0
xrlna outna vca 0 rppd w=2u l=4.4u b=0
xspa outpa pga vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xsna outna pga vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
bloop pga 0 v = max(0, min({{vdd}}, 0.6 + 50*(v(vca)-0.62)))
xcpa outpa 0 cparasitic c=80f
xcna outna 0 cparasitic c=80f

xffpb outpb gfp vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xffnb outnb gfn vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xgopb outpb gop 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xgonb outnb gon 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xrlpb outpb vcb 0 rppd w=2u l=4.4u b=0
xrlnb outnb vcb 0 rppd w=2u l=4.4u b=0
xspb outpb pgb vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xsnb outnb pgb vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
vpgb pgb 0 0.6
xcpb outpb 0 cparasitic c=80f
xcnb outnb 0 cparasitic c=80f

xffpc outpc gfp vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xffnc outnc gfn vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xgopc outpc vj 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xgonc outnc vj 0 0 sg13_lv_nmos w=13u l=0.18u ng=6
xrlpc outpc vcc 0 rppd w=2u l=4.4u b=0
xrlnc outnc vcc 0 rppd w=2u l=4.4u b=0
xspc outpc pgb vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xsnc outnc pgb vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
xcpc outpc 0 cparasitic c=80f
xcnc outnc 0 cparasitic c=80f

.control
set num_threads=1
save all @n.xrd.nsg13_lv_pmos[gm] @n.xro.nsg13_lv_pmos[gm] @n.xffpa.nsg13_lv_pmos[gm] @n.xffpa.nsg13_lv_pmos[ids]
+ @n.xgopa.nsg13_lv_nmos[ids] @n.xspa.nsg13_lv_pmos[ids] @n.xffpa.nsg13_lv_pmos[gds] @n.xgopa.nsg13_lv_nmos[gds]
+ @n.xspa.nsg13_lv_pmos[gds]
op
let rload = 0.1/abs(i(vrl))
let target = 0.70/rload
set rl = "$&rload"
set tg = "$&target"
set vddv = "$&v(vdd)"
dc vgd 0.4 1.1 0.001
let gmd = @n.xrd.nsg13_lv_pmos[gm]
meas dc vttd find v(gd) when gmd=$tg
set vtt_diode = "$&vttd"
dc vgro 0.4 1.1 0.001
let gmo = @n.xro.nsg13_lv_pmos[gm]
meas dc vtti find v(gro) when gmo=$tg
set vtt_ideal = "$&vtti"
alter vtt dc = $vtt_ideal
op
let gffi = @n.xffpa.nsg13_lv_pmos[gm]*$rl
set gff_ideal = "$&gffi"
alter vtt dc = $vtt_diode
op
let gffd = @n.xffpa.nsg13_lv_pmos[gm]*$rl
let iff = abs(@n.xffpa.nsg13_lv_pmos[ids])*1e6
let igo = abs(@n.xgopa.nsg13_lv_nmos[ids])*1e6
let isrc = abs(@n.xspa.nsg13_lv_pmos[ids])*1e6
let gdsr = (@n.xffpa.nsg13_lv_pmos[gds]+@n.xgopa.nsg13_lv_nmos[gds]+@n.xspa.nsg13_lv_pmos[gds])*$rl
set pg = "$&v(pga)"
echo "RESULT rload $rl vtt_diode $vtt_diode vtt_ideal $vtt_ideal vj $&v(vj) gffR_diode $&gffd gffR_ideal $gff_ideal"
echo "RESULT iff_ua $&iff igout_ua $&igo isrc_ua $&isrc cm_loop $&v(vca) pgate $pg gdsR $&gdsr"
alter vpgb dc = $pg
ac lin 1 100meg 100meg
let again = mag(v(outpc)-v(outnc))/2
echo "RESULT gff_path_gain100 $&again"
dc vu -0.2 0.2 0.005
let cmb = (v(outpb)+v(outnb))/2
let dpb = v(outpb)-v(outnb)
meas dc d180 find dpb at=0.18
meas dc dm180 find dpb at=-0.18
meas dc d005 find dpb at=0.005
meas dc dm005 find dpb at=-0.005
meas dc cm0 find cmb at=0
meas dc cm180 find cmb at=0.18
let ratio = (d180-dm180)/(36*(d005-dm005))
let dcm = (cm180 - cm0)*1000
let dpa = v(outpa)-v(outna)
meas dc a180 find dpa at=0.18
meas dc am180 find dpa at=-0.18
meas dc a005 find dpa at=0.005
meas dc am005 find dpa at=-0.005
let ratioa = (a180-am180)/(36*(a005-am005))
wrdata {name}_dc.txt dpa
echo "RESULT frozen_large_over_small $&ratio cm_shift_mv_frozen $&dcm loop_large_over_small $&ratioa"
quit
.endc
.end
"""


def main():
    os.makedirs("out", exist_ok=True)
    jobs = []
    for corner in CORNERS:
        for index, band in enumerate(BANDS):
            density = 30 * DAC[corner][index] / DAC["tt"][3]
            kx = 0.7 * (1.4 if band == 0 else 1.0)
            name = f"out/output_stage_{corner}_b{band}"
            with open(name + ".sp", "w") as deck:
                deck.write(DECK.format(corner=corner, band=band, head=HEAD, density=density, kx=kx, name=name))
            jobs.append(name)
    running = []
    for name in jobs:
        running.append(subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=open(name + ".log", "w"),
                                        stderr=subprocess.STDOUT))
        if len(running) == 2:
            for proc in running:
                proc.wait()
            running = []
    for proc in running:
        proc.wait()
    for name in jobs:
        lines = [l.strip() for l in open(name + ".log") if l.startswith("RESULT")]
        print(name.split("output_stage_")[1], " ".join(l[7:] for l in lines))


if __name__ == "__main__":
    main()

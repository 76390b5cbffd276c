* Summer transfer, every tap at code 16
.include @HEADER@
.include @CELLS@

.param vcm=0.625

* SUPPLIES AND BIAS
vdd vdd 0 'vdd'
vss vss 0 0
vhi hi 0 'vdd'
vlo lo 0 0
xbias nbias vdd vss bias
xwb nbias vss cparasitic c=50f

* INPUT
vcm cm 0 'vcm'
vip inp cm 0
ein inn cm inp cm -1

* SUMMER, EVERY TAP AT CODE 16 WITH DECISION 1, OFFSET AT CODE 32
* The input pair carries the load current that the taps do not steer, so the transfer is taken at the
* tap codes of the chain deck, where the model takes the summer gain.
xsum inp inn outp outn hi lo hi lo hi lo
+ lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo lo hi lo nbias vdd vss summer

* SLICER LOAD
* The data and error slicers of one phase, as in the lane, held in precharge with their clock low
* through 50 ohm; their reference inputs sit at the summer output common mode.
vslref slref 0 '0.6*vdd'
rslck slck 0 50
xlsd outp outn slref slref slck lsdq lsdqb vdd 0 strongarm
xlse outp outn slref slref slck lseq lseqb vdd 0 strongarm
xwp outp vss cparasitic c=15f ; wiring
xwn outn vss cparasitic c=15f

.control
dc vip -0.25 0.25 0.0025
let vin_diff = v(inp)-v(inn)
let vout_diff = v(outp)-v(outn)
wrdata summer_sweep.txt vin_diff vout_diff
.endc
.end

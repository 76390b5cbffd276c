* Bias start-up with two summers and the dLev block on a supply ramp
.include @HEADER@
.include @CELLS@

.param vcm=0.625

* SUPPLY RAMP, 0 TO VDD IN 20 NS
vdd vdd 0 pwl(0 0 20n 'vdd')
vss vss 0 0
xbias nbias vdd vss bias
xwb nbias vss cparasitic c=50f

* INPUTS AND CODES
vcm cm 0 'vcm'
vlo lo 0 0

* EVEN AND ODD SUMMERS, TAPS AT CODE 0 AND OFFSET AT CODE 32
xsume cm cm ep en vdd lo vdd lo vdd lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo nbias vdd vss summer
xsumo cm cm op on vdd lo vdd lo vdd lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd lo nbias vdd vss summer
xlev lo lo lo lo lo vdd refp refn refcm nbias vdd vss dlev

* SLICER LOAD
* The data and error slicers of one phase, as in the lane, held in precharge with their clock low
* through 50 ohm; their reference inputs sit at the summer output common mode.
vslref slref 0 '0.6*vdd'
rslck slck 0 50
xled ep en slref slref slck ledq ledqb vdd 0 strongarm
xlee ep en slref slref slck leeq leeqb vdd 0 strongarm
xlod op on slref slref slck lodq lodqb vdd 0 strongarm
xloe op on slref slref slck loeq loeqb vdd 0 strongarm
xwep ep vss cparasitic c=15f ; wiring
xwen en vss cparasitic c=15f
xwop op vss cparasitic c=15f
xwon on vss cparasitic c=15f

.control
tran 0.5n 2u 0 1n
meas tran nbias_v find v(nbias) at=2u
meas tran start_out_cm_v find v(ep) at=2u
let level = 0.95*nbias_v
meas tran bias_start_s when v(nbias)=$&level rise=1
let bias_start_ns = 1e9*bias_start_s
print bias_start_ns
.endc
.end

* Summer transfer at each input common mode, all taps at full scale
.include @HEADER@
.include @CELLS@

* SUPPLIES AND BIAS
vdd vdd 0 'vdd'
vss vss 0 0
vhi hi 0 'vdd'
vlo lo 0 0
xbias nbias vdd vss bias
xwb nbias vss cparasitic c=50f

* INPUT
vcm cm 0 0.6
vip inp cm 0
ein inn cm inp cm -1

* SUMMER, EVERY TAP AT FULL SCALE WITH DECISION 1, OFFSET AT CODE 32
xsum inp inn outp outn hi lo hi lo hi lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo hi lo nbias vdd vss summer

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
set num_threads=1

* INPUT COMMON MODE 0.45 V
alter vcm dc=0.45
dc vip -0.25 0.25 0.0025
wrdata summer_window_45.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.50 V
alter vcm dc=0.50
dc vip -0.25 0.25 0.0025
wrdata summer_window_50.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.55 V
alter vcm dc=0.55
dc vip -0.25 0.25 0.0025
wrdata summer_window_55.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.60 V
alter vcm dc=0.60
dc vip -0.25 0.25 0.0025
wrdata summer_window_60.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.65 V
alter vcm dc=0.65
dc vip -0.25 0.25 0.0025
wrdata summer_window_65.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.70 V
alter vcm dc=0.70
dc vip -0.25 0.25 0.0025
wrdata summer_window_70.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.75 V
alter vcm dc=0.75
dc vip -0.25 0.25 0.0025
wrdata summer_window_75.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.80 V
alter vcm dc=0.80
dc vip -0.25 0.25 0.0025
wrdata summer_window_80.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2

* INPUT COMMON MODE 0.85 V
alter vcm dc=0.85
dc vip -0.25 0.25 0.0025
wrdata summer_window_85.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end

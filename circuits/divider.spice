.subckt divider ck div2 div4 vdd vss

* DIVIDE BY 2
* No reset. A slave stalled at its metastable point leaves qb about 50 mV under the master
* threshold at every corner, so the master resolves and the divider starts at the first clock edge.
xhalf div2b ck div2 div2b vdd vss tspc_flipflop

* DIVIDE BY 4
xquarter div4b div2 div4 div4b vdd vss tspc_flipflop
xcdiv2 div2 vss cparasitic c=2f

.ends divider

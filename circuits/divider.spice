.subckt divider ck div2 div4 vdd vss

* DIVIDE BY 2
* No reset. Each stage feeds its own dynamic qb back to d, and whatever state the operating point
* leaves resolves at the first clock edge, at every corner and supply-temperature crossing tried.
xhalf div2b ck div2 div2b vdd vss tspc_flipflop

* DIVIDE BY 4
xquarter div4b div2 div4 div4b vdd vss tspc_flipflop
xcdiv2 div2 vss cparasitic c=2f

.ends divider

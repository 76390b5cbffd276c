.subckt gm_cell inp inn outp outn vss width=1
* width is per side in um, in 2 um fingers. A node's common-mode load is the same cell with its inputs on
* its own outputs (diode) or crossed (negative conductance).
xn1 outp inp vss vss sg13_lv_nmos w={width*1u} l=0.18u ng={max(1,floor(width/2+0.5))}
xn2 outn inn vss vss sg13_lv_nmos w={width*1u} l=0.18u ng={max(1,floor(width/2+0.5))}
.ends gm_cell

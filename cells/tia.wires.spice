* input strap across eight device units, the coupling capacitor and the divider, about 90 um at 0.1 fF/um
cw_in in 0 9f
cw_out out 0 5f
cw_pg pg 0 8f

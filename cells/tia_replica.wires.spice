* output strap across two device units and both capacitors, about 60 um at 0.1 fF/um
cw_out out 0 6f
cw_pg pg 0 4f

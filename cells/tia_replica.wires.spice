* output strap across three device units and the mim plate, about 40 um at 0.1 fF/um
cw_out out 0 4f

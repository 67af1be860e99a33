* input and output straps across twelve device units and the feedback resistor, about 50 um each at 0.1 fF/um
cw_in in 0 5f
cw_out out 0 5f

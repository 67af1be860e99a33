* about 10 um of metal at 0.2 fF/um on each switched node, 20 um on the output
cw_x1 x1 0 2f
cw_x2 x2 0 2f
cw_out out 0 4f

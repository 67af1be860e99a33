* output strap across two device units and both capacitors, about 60 um at 0.1 fF/um
cw_out out 0 6f
cw_pg pg 0 4f
* reference beside the pull-up, about 30 um of y to the bias resistor and 20 um of x
cw_y y 0 3f
cw_x x 0 2f

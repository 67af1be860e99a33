* input strap across eight device units and the coupling capacitor, about 90 um at 0.1 fF/um
cw_in in 0 9f
cw_out out 0 5f
cw_pg pg 0 8f
cw_fb fb 0 1f
* reference beside the pull-up, about 30 um of y to the bias resistor and 20 um of x
cw_y y 0 3f
cw_x x 0 2f

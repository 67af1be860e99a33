* 10 um metal strap between the two clamps at about 0.2 fF/um
cw_pad pad 0 2f

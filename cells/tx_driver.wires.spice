* metal2 at about 0.2 fF/um: 20 um gate runs to the output pair, 15 um from the pair to the rppd
cw_pgate pgate 0 4f
cw_ngate ngate 0 4f
cw_data data 0 2f
cw_drive drive 0 3f

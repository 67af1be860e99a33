* metal2 at about 0.2 fF/um: 40 um gate runs along the output pair, 25 um from the pair to the rppd
cw_pgate pgate 0 8f
cw_ngate ngate 0 8f
cw_data data 0 4f
cw_drive drive 0 5f

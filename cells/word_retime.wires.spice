* q runs about 20 um to both deserialisers at 0.2 fF/um, the clock pair stays within the flop
cw_ck ck 0 1f
cw_ckb ckb 0 1f
cw_q q 0 4f

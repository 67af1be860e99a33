* clock pair spans eleven flops (about 60 um of metal 2 at 0.1 fF/um), other nets are local
cw_ck ck 0 6f
cw_ckb ckb 0 6f
cw_load load 0 2f
cw_load_b load_b 0 2f
cw_s0 s0 0 1f
cw_s1 s1 0 1f
cw_s2 s2 0 1f
cw_s3 s3 0 1f

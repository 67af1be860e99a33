* clock pair spans five flops (about 30 um of metal 2 at 0.1 fF/um), outputs leave the cell within 10 um
cw_ck ck 0 3f
cw_ckb ckb 0 3f
cw_clk_250 clk_250 0 1f
cw_clk_125 clk_125 0 1f

* estimate: 0.2 fF/um of metal2 over a 25 x 20 um cell, input pair and trim banks mirrored
cw_drain_p drain_p 0 3f
cw_drain_n drain_n 0 3f
cw_latch_p latch_p 0 1.5f
cw_latch_n latch_n 0 1.5f
cw_tail tail 0 2f
cw_clk clk 0 3f
cw_down_q down_q 0 0.5f
cw_down_qb down_qb 0 0.5f
cw_q q 0 1f
cw_qb qb 0 1f

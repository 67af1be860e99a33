* estimate: 0.2 fF/um of metal2 over a 30 x 26 um cell, input pair and trim banks mirrored
* top plates of a group are joined over the plates themselves, so only the run from the group to its switch counts
cw_drain_p drain_p 0 4f
cw_drain_n drain_n 0 4f
cw_latch_p latch_p 0 1.5f
cw_latch_n latch_n 0 1.5f
cw_tail tail 0 2.5f
cw_clk clk 0 6f
cw_down_q down_q 0 0.5f
cw_down_qb down_qb 0 0.5f
cw_q q 0 1f
cw_qb qb 0 1f
cw_cap_p0 cap_p0 0 0.6f
cw_cap_n0 cap_n0 0 0.6f
cw_cap_p1 cap_p1 0 0.7f
cw_cap_n1 cap_n1 0 0.7f
cw_cap_p2 cap_p2 0 0.8f
cw_cap_n2 cap_n2 0 0.8f
cw_cap_p3 cap_p3 0 1f
cw_cap_n3 cap_n3 0 1f
cw_cap_p4 cap_p4 0 1.2f
cw_cap_n4 cap_n4 0 1.2f
cw_cap_p5 cap_p5 0 1.6f
cw_cap_n5 cap_n5 0 1.6f

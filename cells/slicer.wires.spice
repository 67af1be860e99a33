* wiring of the drawn slicer: each net's whole extracted capacitance, its couplings lumped to ground
* from signoff extract on the slicer cell of layout/rx_frontend_slicer.tcl at commit d63e9de, capacitance only
cw_drain_p drain_p 0 27.96f
cw_drain_n drain_n 0 26.14f
cw_latch_p latch_p 0 14.44f
cw_latch_n latch_n 0 14.44f
cw_tail tail 0 28.39f
cw_clk clk 0 36.42f
cw_down_q down_q 0 4.25f
cw_down_qb down_qb 0 4.17f
cw_q q 0 13.08f
cw_qb qb 0 9.56f
cw_inp inp 0 10.06f
cw_inn inn 0 9.47f
cw_cap_p0 cap_p0 0 5.81f
cw_cap_n0 cap_n0 0 5.19f
cw_cap_p1 cap_p1 0 4.86f
cw_cap_n1 cap_n1 0 4.77f
cw_cap_p2 cap_p2 0 4.78f
cw_cap_n2 cap_n2 0 4.88f
cw_cap_p3 cap_p3 0 9.93f
cw_cap_n3 cap_n3 0 8.57f
cw_cap_p4 cap_p4 0 11.28f
cw_cap_n4 cap_n4 0 10.80f
cw_cap_p5 cap_p5 0 13.89f
cw_cap_n5 cap_n5 0 15.07f
cw_sign_b sign_b 0 11.22f
cw_foot_p foot_p 0 5.53f
cw_foot_n foot_n 0 5.33f
cw_enable_p_b0 enable_p_b0 0 12.72f
cw_enable_n_b0 enable_n_b0 0 9.17f
cw_enable_p_b1 enable_p_b1 0 11.02f
cw_enable_n_b1 enable_n_b1 0 12.14f
cw_enable_p_b2 enable_p_b2 0 9.91f
cw_enable_n_b2 enable_n_b2 0 10.39f
cw_enable_p_b3 enable_p_b3 0 14.11f
cw_enable_n_b3 enable_n_b3 0 11.32f
cw_enable_p_b4 enable_p_b4 0 13.11f
cw_enable_n_b4 enable_n_b4 0 13.76f
cw_enable_p_b5 enable_p_b5 0 10.93f
cw_enable_n_b5 enable_n_b5 0 12.15f

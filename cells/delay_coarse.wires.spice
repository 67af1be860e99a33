* taps 10 um to the mux and select lines across the tree, at 0.2 fF/um
cw_t0 t0 0 2f
cw_t1 t1 0 2f
cw_t2 t2 0 2f
cw_t3 t3 0 2f
cw_t4 t4 0 2f
cw_t5 t5 0 2f
cw_t6 t6 0 2f
cw_t7 t7 0 2f
cw_t8 t8 0 2f
cw_t9 t9 0 2f
cw_t10 t10 0 2f
cw_t11 t11 0 2f
cw_t12 t12 0 2f
cw_t13 t13 0 2f
cw_t14 t14 0 2f
cw_t15 t15 0 2f
cw_t16 t16 0 2f
cw_t17 t17 0 2f
cw_t18 t18 0 2f
cw_t19 t19 0 2f
cw_t20 t20 0 2f
cw_t21 t21 0 2f
cw_t22 t22 0 2f
cw_t23 t23 0 2f
cw_t24 t24 0 2f
cw_t25 t25 0 2f
cw_t26 t26 0 2f
cw_t27 t27 0 2f
cw_t28 t28 0 2f
cw_t29 t29 0 2f
cw_t30 t30 0 2f
cw_t31 t31 0 2f
cw_gt0 gt0 0 12f
cw_gb0 gb0 0 12f
cw_gt1 gt1 0 6f
cw_gb1 gb1 0 6f
cw_g2 g2 0 4f
cw_gb2 gb2 0 4f
cw_g3 g3 0 3f
cw_gb3 gb3 0 3f
cw_g4 g4 0 2f
cw_gb4 gb4 0 2f
cw_mux mux 0 3f
cw_ck ck 0 4f
cw_out out 0 5f

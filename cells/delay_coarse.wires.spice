* tap buffers 10 um from the mux and select lines across the tree, at 0.2 fF/um
cw_tap0 tap0 0 2f
cw_tap1 tap1 0 2f
cw_tap2 tap2 0 2f
cw_tap3 tap3 0 2f
cw_tap4 tap4 0 2f
cw_tap5 tap5 0 2f
cw_tap6 tap6 0 2f
cw_tap7 tap7 0 2f
cw_tap8 tap8 0 2f
cw_tap9 tap9 0 2f
cw_tap10 tap10 0 2f
cw_tap11 tap11 0 2f
cw_tap12 tap12 0 2f
cw_tap13 tap13 0 2f
cw_tap14 tap14 0 2f
cw_tap15 tap15 0 2f
cw_tap16 tap16 0 2f
cw_tap17 tap17 0 2f
cw_tap18 tap18 0 2f
cw_tap19 tap19 0 2f
cw_tap20 tap20 0 2f
cw_tap21 tap21 0 2f
cw_tap22 tap22 0 2f
cw_tap23 tap23 0 2f
cw_tap24 tap24 0 2f
cw_tap25 tap25 0 2f
cw_tap26 tap26 0 2f
cw_tap27 tap27 0 2f
cw_tap28 tap28 0 2f
cw_tap29 tap29 0 2f
cw_tap30 tap30 0 2f
cw_tap31 tap31 0 2f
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
cw_nb0 nb0 0 2f
cw_nb1 nb1 0 2f
cw_nb2 nb2 0 2f
cw_nb3 nb3 0 2f
cw_nb4 nb4 0 2f
cw_nb5 nb5 0 2f
cw_nb6 nb6 0 2f
cw_nb7 nb7 0 2f
cw_nd0 nd0 0 2f
cw_nd1 nd1 0 2f
* each t dummy drives a stub as long as a tap wire
cw_stub0 stub0 0 2f
cw_stub1 stub1 0 2f
cw_stub2 stub2 0 2f
cw_stub3 stub3 0 2f
cw_stub4 stub4 0 2f
cw_stub5 stub5 0 2f
cw_stub6 stub6 0 2f
cw_stub7 stub7 0 2f
cw_stub8 stub8 0 2f
cw_stub9 stub9 0 2f
cw_stub10 stub10 0 2f
cw_stub11 stub11 0 2f
cw_stub12 stub12 0 2f
cw_stub13 stub13 0 2f
cw_stub14 stub14 0 2f
cw_stub15 stub15 0 2f
cw_stub16 stub16 0 2f
cw_stub17 stub17 0 2f
cw_stub18 stub18 0 2f
cw_stub19 stub19 0 2f
cw_stub20 stub20 0 2f
cw_stub21 stub21 0 2f
cw_stub22 stub22 0 2f
cw_stub23 stub23 0 2f
cw_stub24 stub24 0 2f
cw_stub25 stub25 0 2f
cw_stub26 stub26 0 2f
cw_stub27 stub27 0 2f
cw_stub28 stub28 0 2f
cw_stub29 stub29 0 2f
cw_stub30 stub30 0 2f
cw_stub31 stub31 0 2f

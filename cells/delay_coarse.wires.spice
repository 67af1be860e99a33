* taps 10 um to the mux at 0.2 fF/um; select lines span the 16 leaves (about 60 um)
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
cw_s0 s0 0 12f
cw_s1 s1 0 6f
cw_s2 s2 0 4f
cw_s3 s3 0 3f
cw_s4 s4 0 2.4f
cw_sb0 sb0 0 12f
cw_sb1 sb1 0 6f
cw_sb2 sb2 0 4f
cw_sb3 sb3 0 3f
cw_sb4 sb4 0 2.4f
cw_out out 0 5f

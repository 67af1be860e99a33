deser4 and word_retime on the clock spines, fine codes 0 and 15 at both spine ends

.include sg13g2_stdcell.spice
.include ../spice/rx_clock.spice
.include ../spice/clock_split.spice
.include ../spice/rx_bit.spice

vsupply vdd 0 {vdd}

* KLU, the sparse default's waveforms at less CPU
.option klu

vtie tie 0 0
xhigh high tie vdd 0 sg13g2_inv_1
xlow low high vdd 0 sg13g2_inv_1

* delay_coarse output, 1 GHz; a smooth square wave sets no breakpoints, which would cut the step
* at every corner of a pulse
bcoarse coarse_src 0 v = time < 0.2n ? 0 : vdd/2*(1 + tanh(11*sin(6.283185307e9*(time - 0.515n))))
xcoarse_a coarse_mid coarse_src vdd 0 sg13g2_inv_2
xcoarse_b coarse coarse_mid vdd 0 sg13g2_inv_4

* reset released at 1 ns
vreset reset_src 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
xreset rst_n reset_src vdd 0 sg13g2_inv_1

xspines coarse rst_n coarse_near coarse_far clk_250_near clk_250_far clk_125_near clk_125_far vdd 0 clock_spines

* slicer decisions: PRBS7 split into even and odd bits, changing 100 ps before each
* coarse edge, retimed by a kit flop on each case's own bit clock
veven even_src 0 pwl(
+ 0.000n {vdd} 2.400n {vdd} 2.430n 0 3.400n 0 3.430n {vdd} 5.400n {vdd} 5.430n 0 6.400n 0
+ 6.430n {vdd} 8.400n {vdd} 8.430n 0 10.400n 0 10.430n {vdd} 11.400n {vdd} 11.430n 0 13.400n 0
+ 13.430n {vdd} 14.400n {vdd} 14.430n 0 15.400n 0 15.430n {vdd} 16.400n {vdd} 16.430n 0 18.400n 0
+ 18.430n {vdd} 19.400n {vdd} 19.430n 0
+ )
xeven_in even_d even_src vdd 0 sg13g2_inv_2
vodd odd_src 0 pwl(
+ 0.000n {vdd} 5.900n {vdd} 5.930n 0 6.900n 0 6.930n {vdd} 11.900n {vdd} 11.930n 0 13.900n 0
+ 13.930n {vdd} 17.900n {vdd} 17.930n 0 18.900n 0 18.930n {vdd} 19.900n {vdd} 19.930n 0 20.900n 0
+ 20.930n {vdd}
+ )
xodd_in odd_d odd_src vdd 0 sg13g2_inv_2

* near end, fine code 0
xnear0 coarse_near clk_250_near low low low low near0_d_even near0_d_odd
+ near0_qe3 near0_qe2 near0_qe1 near0_qe0 near0_qo3 near0_qo2 near0_qo1 near0_qo0
+ near0_clk near0_clkb vdd 0 bit_words
xnear0_slicer_even near0_d_even near0_d_even_b near0_clk even_d high vdd 0 sg13g2_dfrbp_1
xnear0_slicer_odd near0_d_odd near0_d_odd_b near0_clkb odd_d high vdd 0 sg13g2_dfrbp_1
* the rest of the slicers' clock input, and the logic's word flops
cnear0_clk near0_clk 0 36f
cnear0_clkb near0_clkb 0 36f
cnear0_qe0 near0_qe0 0 10f
cnear0_qo0 near0_qo0 0 10f
cnear0_qe1 near0_qe1 0 10f
cnear0_qo1 near0_qo1 0 10f
cnear0_qe2 near0_qe2 0 10f
cnear0_qo2 near0_qo2 0 10f
cnear0_qe3 near0_qe3 0 10f
cnear0_qo3 near0_qo3 0 10f

* near end, fine code 15
xnear15 coarse_near clk_250_near high high high high near15_d_even near15_d_odd
+ near15_qe3 near15_qe2 near15_qe1 near15_qe0 near15_qo3 near15_qo2 near15_qo1 near15_qo0
+ near15_clk near15_clkb vdd 0 bit_words
xnear15_slicer_even near15_d_even near15_d_even_b near15_clk even_d high vdd 0 sg13g2_dfrbp_1
xnear15_slicer_odd near15_d_odd near15_d_odd_b near15_clkb odd_d high vdd 0 sg13g2_dfrbp_1
* the rest of the slicers' clock input, and the logic's word flops
cnear15_clk near15_clk 0 36f
cnear15_clkb near15_clkb 0 36f
cnear15_qe0 near15_qe0 0 10f
cnear15_qo0 near15_qo0 0 10f
cnear15_qe1 near15_qe1 0 10f
cnear15_qo1 near15_qo1 0 10f
cnear15_qe2 near15_qe2 0 10f
cnear15_qo2 near15_qo2 0 10f
cnear15_qe3 near15_qe3 0 10f
cnear15_qo3 near15_qo3 0 10f

* far end, fine code 0
xfar0 coarse_far clk_250_far low low low low far0_d_even far0_d_odd
+ far0_qe3 far0_qe2 far0_qe1 far0_qe0 far0_qo3 far0_qo2 far0_qo1 far0_qo0
+ far0_clk far0_clkb vdd 0 bit_words
xfar0_slicer_even far0_d_even far0_d_even_b far0_clk even_d high vdd 0 sg13g2_dfrbp_1
xfar0_slicer_odd far0_d_odd far0_d_odd_b far0_clkb odd_d high vdd 0 sg13g2_dfrbp_1
* the rest of the slicers' clock input, and the logic's word flops
cfar0_clk far0_clk 0 36f
cfar0_clkb far0_clkb 0 36f
cfar0_qe0 far0_qe0 0 10f
cfar0_qo0 far0_qo0 0 10f
cfar0_qe1 far0_qe1 0 10f
cfar0_qo1 far0_qo1 0 10f
cfar0_qe2 far0_qe2 0 10f
cfar0_qo2 far0_qo2 0 10f
cfar0_qe3 far0_qe3 0 10f
cfar0_qo3 far0_qo3 0 10f

* far end, fine code 15
xfar15 coarse_far clk_250_far high high high high far15_d_even far15_d_odd
+ far15_qe3 far15_qe2 far15_qe1 far15_qe0 far15_qo3 far15_qo2 far15_qo1 far15_qo0
+ far15_clk far15_clkb vdd 0 bit_words
xfar15_slicer_even far15_d_even far15_d_even_b far15_clk even_d high vdd 0 sg13g2_dfrbp_1
xfar15_slicer_odd far15_d_odd far15_d_odd_b far15_clkb odd_d high vdd 0 sg13g2_dfrbp_1
* the rest of the slicers' clock input, and the logic's word flops
cfar15_clk far15_clk 0 36f
cfar15_clkb far15_clkb 0 36f
cfar15_qe0 far15_qe0 0 10f
cfar15_qo0 far15_qo0 0 10f
cfar15_qe1 far15_qe1 0 10f
cfar15_qo1 far15_qo1 0 10f
cfar15_qe2 far15_qe2 0 10f
cfar15_qo2 far15_qo2 0 10f
cfar15_qe3 far15_qe3 0 10f
cfar15_qo3 far15_qo3 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* waveforms for tramline.deser
set waves = ( v(vdd)
+ v(clk_250_near) v(clk_250_far) v(near0_clk) v(near0_clkb) v(xnear0.clk_mid) v(xnear0.xretime.master) v(xnear0.xretime.d_b) v(xnear0.xretime.ck)
+ v(near0_d_even) v(near0_d_odd) v(xnear0.xdeser_even.out0_master) v(xnear0.xdeser_even.out1_master) v(xnear0.xdeser_even.out2_master) v(xnear0.xdeser_even.out3_master) v(xnear0.xdeser_even.sample_master) v(xnear0.xdeser_even.load_en_b)
+ v(xnear0.xdeser_even.ck) v(xnear0.xdeser_odd.out0_master) v(xnear0.xdeser_odd.out1_master) v(xnear0.xdeser_odd.out2_master) v(xnear0.xdeser_odd.out3_master) v(xnear0.xdeser_odd.sample_master) v(xnear0.xdeser_odd.load_en_b) v(xnear0.xdeser_odd.ck)
+ v(near0_qe0) v(near0_qe1) v(near0_qe2) v(near0_qe3) v(near0_qo0) v(near0_qo1) v(near0_qo2) v(near0_qo3)
+ v(near15_clk) v(near15_clkb) v(xnear15.clk_mid) v(xnear15.xretime.master) v(xnear15.xretime.d_b) v(xnear15.xretime.ck) v(near15_d_even) v(near15_d_odd)
+ v(xnear15.xdeser_even.out0_master) v(xnear15.xdeser_even.out1_master) v(xnear15.xdeser_even.out2_master) v(xnear15.xdeser_even.out3_master) v(xnear15.xdeser_even.sample_master) v(xnear15.xdeser_even.load_en_b) v(xnear15.xdeser_even.ck) v(xnear15.xdeser_odd.out0_master)
+ v(xnear15.xdeser_odd.out1_master) v(xnear15.xdeser_odd.out2_master) v(xnear15.xdeser_odd.out3_master) v(xnear15.xdeser_odd.sample_master) v(xnear15.xdeser_odd.load_en_b) v(xnear15.xdeser_odd.ck) v(near15_qe0) v(near15_qe1)
+ v(near15_qe2) v(near15_qe3) v(near15_qo0) v(near15_qo1) v(near15_qo2) v(near15_qo3) v(far0_clk) v(far0_clkb)
+ v(xfar0.clk_mid) v(xfar0.xretime.master) v(xfar0.xretime.d_b) v(xfar0.xretime.ck) v(far0_d_even) v(far0_d_odd) v(xfar0.xdeser_even.out0_master) v(xfar0.xdeser_even.out1_master)
+ v(xfar0.xdeser_even.out2_master) v(xfar0.xdeser_even.out3_master) v(xfar0.xdeser_even.sample_master) v(xfar0.xdeser_even.load_en_b) v(xfar0.xdeser_even.ck) v(xfar0.xdeser_odd.out0_master) v(xfar0.xdeser_odd.out1_master) v(xfar0.xdeser_odd.out2_master)
+ v(xfar0.xdeser_odd.out3_master) v(xfar0.xdeser_odd.sample_master) v(xfar0.xdeser_odd.load_en_b) v(xfar0.xdeser_odd.ck) v(far0_qe0) v(far0_qe1) v(far0_qe2) v(far0_qe3)
+ v(far0_qo0) v(far0_qo1) v(far0_qo2) v(far0_qo3) v(far15_clk) v(far15_clkb) v(xfar15.clk_mid) v(xfar15.xretime.master)
+ v(xfar15.xretime.d_b) v(xfar15.xretime.ck) v(far15_d_even) v(far15_d_odd) v(xfar15.xdeser_even.out0_master) v(xfar15.xdeser_even.out1_master) v(xfar15.xdeser_even.out2_master) v(xfar15.xdeser_even.out3_master)
+ v(xfar15.xdeser_even.sample_master) v(xfar15.xdeser_even.load_en_b) v(xfar15.xdeser_even.ck) v(xfar15.xdeser_odd.out0_master) v(xfar15.xdeser_odd.out1_master) v(xfar15.xdeser_odd.out2_master) v(xfar15.xdeser_odd.out3_master) v(xfar15.xdeser_odd.sample_master)
+ v(xfar15.xdeser_odd.load_en_b) v(xfar15.xdeser_odd.ck) v(far15_qe0) v(far15_qe1) v(far15_qe2) v(far15_qe3) v(far15_qo0) v(far15_qo1)
+ v(far15_qo2) v(far15_qo3) )
save $waves
tran 10p 23n 0 50p uic
rusage time
wrdata deser.txt $waves
.endc

.end

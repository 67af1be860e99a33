* receive clock: pad, clock tia, squaring buffer with duty-cycle corrector, shared coarse delay, spines to the sixteen bits
.subckt rx_clock pad sel[4] sel[3] sel[2] sel[1] sel[0] rst_n
+ clk_coarse clk_250 clk_125 vdd vss

xesd pad vdd vss pad_esd
xtia pad tia_out vdd vss tia
xbuffer tia_out clk_square clkb_square vdd vss clk_buffer

* clkb_square carries the corrector's other phase; a dummy inverter matches its load to clk
xdummy dummy_out clkb_square vdd vss sg13g2_inv_2

xcoarse clk_square coarse_out sel[4] sel[3] sel[2] sel[1] sel[0] vdd vss delay_coarse

* the lane's bit sits at the far end of the spines
xspines coarse_out rst_n clk_coarse_near clk_coarse clk_250_near clk_250 clk_125_near clk_125 vdd vss clock_spines
.ends rx_clock

* div4 and the three spines of 0.8 mm, with the other fifteen bits and the logic as loads
.subckt clock_spines in rst_n clk_coarse_1 clk_coarse_16 clk_250_1 clk_250_16 clk_125_1 clk_125_16 vdd vss

* every spine has the same kit driver and div4 takes its clock behind the coarse one, so
* clk_250 passes div4 and its own driver where the bit clock passes its spine, delay_fine and
* the clock split
xdrive_coarse clk_coarse_root in vdd vss sg13g2_buf_16
xdivider clk_coarse_root rst_n divider_250 divider_125 vdd vss div4
xdrive_250 clk_250_root divider_250 vdd vss sg13g2_buf_16
xdrive_125 clk_125_root divider_125 vdd vss sg13g2_buf_16

xspine_clk_coarse clk_coarse_root clk_coarse_1 clk_coarse_2 clk_coarse_3 clk_coarse_4 clk_coarse_5 clk_coarse_6 clk_coarse_7 clk_coarse_8 clk_coarse_9 clk_coarse_10 clk_coarse_11 clk_coarse_12 clk_coarse_13 clk_coarse_14 clk_coarse_15 clk_coarse_16 vss spine
xspine_clk_250 clk_250_root clk_250_1 clk_250_2 clk_250_3 clk_250_4 clk_250_5 clk_250_6 clk_250_7 clk_250_8 clk_250_9 clk_250_10 clk_250_11 clk_250_12 clk_250_13 clk_250_14 clk_250_15 clk_250_16 vss spine
xspine_clk_125 clk_125_root clk_125_1 clk_125_2 clk_125_3 clk_125_4 clk_125_5 clk_125_6 clk_125_7 clk_125_8 clk_125_9 clk_125_10 clk_125_11 clk_125_12 clk_125_13 clk_125_14 clk_125_15 clk_125_16 vss spine

* bits 0 to 14 on taps 1 to 15, the lane's bit on tap 16
* loads: measured input charge of each stage over a full edge, largest of the three corners
cfine_1 clk_coarse_1 vss 3.2f
cfine_2 clk_coarse_2 vss 3.2f
cfine_3 clk_coarse_3 vss 3.2f
cfine_4 clk_coarse_4 vss 3.2f
cfine_5 clk_coarse_5 vss 3.2f
cfine_6 clk_coarse_6 vss 3.2f
cfine_7 clk_coarse_7 vss 3.2f
cfine_8 clk_coarse_8 vss 3.2f
cfine_9 clk_coarse_9 vss 3.2f
cfine_10 clk_coarse_10 vss 3.2f
cfine_11 clk_coarse_11 vss 3.2f
cfine_12 clk_coarse_12 vss 3.2f
cfine_13 clk_coarse_13 vss 3.2f
cfine_14 clk_coarse_14 vss 3.2f
cfine_15 clk_coarse_15 vss 3.2f
cretime_1 clk_250_1 vss 5.3f
cretime_2 clk_250_2 vss 5.3f
cretime_3 clk_250_3 vss 5.3f
cretime_4 clk_250_4 vss 5.3f
cretime_5 clk_250_5 vss 5.3f
cretime_6 clk_250_6 vss 5.3f
cretime_7 clk_250_7 vss 5.3f
cretime_8 clk_250_8 vss 5.3f
cretime_9 clk_250_9 vss 5.3f
cretime_10 clk_250_10 vss 5.3f
cretime_11 clk_250_11 vss 5.3f
cretime_12 clk_250_12 vss 5.3f
cretime_13 clk_250_13 vss 5.3f
cretime_14 clk_250_14 vss 5.3f
cretime_15 clk_250_15 vss 5.3f

* the logic: one kit flop clock on each clock at every bit
clogic_250_1 clk_250_1 vss 4.0f
clogic_250_2 clk_250_2 vss 4.0f
clogic_250_3 clk_250_3 vss 4.0f
clogic_250_4 clk_250_4 vss 4.0f
clogic_250_5 clk_250_5 vss 4.0f
clogic_250_6 clk_250_6 vss 4.0f
clogic_250_7 clk_250_7 vss 4.0f
clogic_250_8 clk_250_8 vss 4.0f
clogic_250_9 clk_250_9 vss 4.0f
clogic_250_10 clk_250_10 vss 4.0f
clogic_250_11 clk_250_11 vss 4.0f
clogic_250_12 clk_250_12 vss 4.0f
clogic_250_13 clk_250_13 vss 4.0f
clogic_250_14 clk_250_14 vss 4.0f
clogic_250_15 clk_250_15 vss 4.0f
clogic_250_16 clk_250_16 vss 4.0f
clogic_125_1 clk_125_1 vss 4.0f
clogic_125_2 clk_125_2 vss 4.0f
clogic_125_3 clk_125_3 vss 4.0f
clogic_125_4 clk_125_4 vss 4.0f
clogic_125_5 clk_125_5 vss 4.0f
clogic_125_6 clk_125_6 vss 4.0f
clogic_125_7 clk_125_7 vss 4.0f
clogic_125_8 clk_125_8 vss 4.0f
clogic_125_9 clk_125_9 vss 4.0f
clogic_125_10 clk_125_10 vss 4.0f
clogic_125_11 clk_125_11 vss 4.0f
clogic_125_12 clk_125_12 vss 4.0f
clogic_125_13 clk_125_13 vss 4.0f
clogic_125_14 clk_125_14 vss 4.0f
clogic_125_15 clk_125_15 vss 4.0f
clogic_125_16 clk_125_16 vss 4.0f
.ends clock_spines

* one spine of 0.8 mm, 70 ohm and 160 fF, in sixteen pi sections of one bit pitch (50 um)
.subckt spine root tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss
r1 root tap1 4.375
c1a root vss 5f
c1b tap1 vss 5f
r2 tap1 tap2 4.375
c2a tap1 vss 5f
c2b tap2 vss 5f
r3 tap2 tap3 4.375
c3a tap2 vss 5f
c3b tap3 vss 5f
r4 tap3 tap4 4.375
c4a tap3 vss 5f
c4b tap4 vss 5f
r5 tap4 tap5 4.375
c5a tap4 vss 5f
c5b tap5 vss 5f
r6 tap5 tap6 4.375
c6a tap5 vss 5f
c6b tap6 vss 5f
r7 tap6 tap7 4.375
c7a tap6 vss 5f
c7b tap7 vss 5f
r8 tap7 tap8 4.375
c8a tap7 vss 5f
c8b tap8 vss 5f
r9 tap8 tap9 4.375
c9a tap8 vss 5f
c9b tap9 vss 5f
r10 tap9 tap10 4.375
c10a tap9 vss 5f
c10b tap10 vss 5f
r11 tap10 tap11 4.375
c11a tap10 vss 5f
c11b tap11 vss 5f
r12 tap11 tap12 4.375
c12a tap11 vss 5f
c12b tap12 vss 5f
r13 tap12 tap13 4.375
c13a tap12 vss 5f
c13b tap13 vss 5f
r14 tap13 tap14 4.375
c14a tap13 vss 5f
c14b tap14 vss 5f
r15 tap14 tap15 4.375
c15a tap14 vss 5f
c15b tap15 vss 5f
r16 tap15 tap16 4.375
c16a tap15 vss 5f
c16b tap16 vss 5f
.ends spine

* receive clock: pad, clock tia, squaring buffer with duty-cycle corrector, shared coarse delay, divider
.subckt rx_clock pad sel[4] sel[3] sel[2] sel[1] sel[0] rst_n
+ clk_coarse clk_250 clk_125 vdd vss

xesd pad vdd vss pad_esd
xtia pad tia_out vdd vss tia
xbuffer tia_out clk_square clkb_square vdd vss clk_buffer

* clkb_square carries the corrector's other phase; a dummy inverter matches its load to clk
xdummy dummy_out clkb_square vdd vss sg13g2_inv_2

xcoarse clk_square clk_coarse sel[4] sel[3] sel[2] sel[1] sel[0] vdd vss delay_coarse
xdivider clk_coarse rst_n clk_250 clk_125 vdd vss div4
.ends rx_clock

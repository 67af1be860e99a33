* receive clock: pad, clock tia, squaring buffer with duty-cycle corrector, shared coarse delay, divider
.subckt rx_clock pad sel[4] sel[3] sel[2] sel[1] sel[0] rst_n
+ clk_coarse clk_250 clk_125 vdd vss

xesd pad vdd vss pad_esd
xtia pad tia_out vdd vss tia
xbuffer tia_out clk_square clkb_square vdd vss clk_buffer

* clkb_square carries the corrector's other phase; a dummy inverter matches its load to clk
xdummy dummy_out clkb_square vdd vss sg13g2_inv_2

xcoarse clk_square clk_coarse sel[4] sel[3] sel[2] sel[1] sel[0] vdd vss delay_coarse
* the deserialisers retime clk_250 on the far edge of their own clocks, even on the falling
* edge of clk and odd on the rising edge; a kit delay gate puts the clk_250 edges about a
* quarter period after the bit clock's rising edge, midway between the two
xdivider_delay clk_divider_slow clk_coarse vdd vss sg13g2_dlygate4sd1_1
xdivider_buffer clk_divider clk_divider_slow vdd vss sg13g2_buf_2
xdivider clk_divider rst_n clk_250 clk_125 vdd vss div4
.ends rx_clock

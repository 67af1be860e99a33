* one data bit and the forwarded clock, transmit driver to deserialiser outputs
* the neighbours of both wires are bench sources, reached through a_data, b_data, a_clock, b_clock
.subckt lane din cin oe rst_n
+ sel[4] sel[3] sel[2] sel[1] sel[0] fine[3] fine[2] fine[1] fine[0]
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ q_even[3] q_even[2] q_even[1] q_even[0] q_odd[3] q_odd[2] q_odd[1] q_odd[0]
+ clk_250 clk_125 tia_out ref
+ a_data_tx b_data_tx a_data_rx b_data_rx a_clock_tx b_clock_tx a_clock_rx b_clock_rx
+ vdd_tx_data vdd_tx_clock vdd_bit vdd_clock vss

* transmit die
xdriver_data din oe pad_data_tx vdd_tx_data vss tx_driver
xesd_data_tx pad_data_tx vdd_tx_data vss pad_esd
xdriver_clock cin oe pad_clock_tx vdd_tx_clock vss tx_driver
xesd_clock_tx pad_clock_tx vdd_tx_clock vss pad_esd

* interposer
xwire_data a_data_tx pad_data_tx b_data_tx a_data_rx pad_data_rx b_data_rx vss interposer
xwire_clock a_clock_tx pad_clock_tx b_clock_tx a_clock_rx pad_clock_rx b_clock_rx vss interposer

* receive die
xclock pad_clock_rx sel[4] sel[3] sel[2] sel[1] sel[0] rst_n
+ clk_coarse clk_250 clk_125 vdd_clock vss rx_clock
xbit pad_data_rx clk_coarse clk_250
+ fine[3] fine[2] fine[1] fine[0]
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ q_even[3] q_even[2] q_even[1] q_even[0] q_odd[3] q_odd[2] q_odd[1] q_odd[0]
+ tia_out ref clk_bit vdd_bit vss rx_bit
.ends lane

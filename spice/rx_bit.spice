* one receive bit: pad, front end, own fine delay, even and odd deserialisers
.subckt rx_bit pad clk_coarse load_en
+ fine[3] fine[2] fine[1] fine[0]
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ q_even[3] q_even[2] q_even[1] q_even[0] q_odd[3] q_odd[2] q_odd[1] q_odd[0]
+ tia_out ref clk vdd vss

xesd pad vdd vss pad_esd

xfrontend pad tia_out ref clk clkb
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ d_even db_even d_odd db_odd vdd vss rx_frontend

xfine clk_coarse clk_fine fine[3] fine[2] fine[1] fine[0] vdd vss delay_fine

* clock split: two kit inverters for clk against one for clkb, the one-inverter
* path sized down so both reach their loads together
xsplit_a clk_mid clk_fine vdd vss sg13g2_inv_4
xsplit_b clk clk_mid vdd vss sg13g2_inv_8
xsplit_c clkb clk_fine vdd vss sg13g2_inv_4

xdeser_even d_even clk load_en q_even[3] q_even[2] q_even[1] q_even[0] vdd vss deser4
xdeser_odd d_odd clkb load_en q_odd[3] q_odd[2] q_odd[1] q_odd[0] vdd vss deser4
.ends rx_bit

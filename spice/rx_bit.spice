* one receive bit: pad, front end, own fine delay, clk_250 retiming, even and odd deserialisers
.subckt rx_bit pad clk_coarse clk_250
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

xwords clk_coarse clk_250 fine[3] fine[2] fine[1] fine[0] d_even d_odd
+ q_even[3] q_even[2] q_even[1] q_even[0] q_odd[3] q_odd[2] q_odd[1] q_odd[0] clk clkb vdd vss bit_words
.ends rx_bit

* the bit's clock and word path: fine delay, clock split, clk_250 retiming and both deserialisers
.subckt bit_words clk_coarse clk_250 fine[3] fine[2] fine[1] fine[0] d_even d_odd
+ q_even[3] q_even[2] q_even[1] q_even[0] q_odd[3] q_odd[2] q_odd[1] q_odd[0] clk clkb vdd vss

xfine clk_coarse clk_fine fine[3] fine[2] fine[1] fine[0] vdd vss delay_fine

xsplit clk_fine clk clkb clk_mid vdd vss clock_split

* clk_250 edges fall within about 110 ps of the rising edges of clk, so they are retimed half a
* period later, on clk_mid (clkb's phase on the lightly loaded node, which leaves the even cell
* more of its half period). word is the inverse of clk_250, so q loads just after a rising edge
* of clk_250 and has most of its period before the next. Both load strobes come from this flop.
xretime clk_250 clk_mid word vdd vss word_retime

* the odd cell samples word on the clkb edge that launched it, so its copy passes four kit
* buffers to hold it past that edge at fast. Its setup still has a whole period.
xhold_1 word_hold_1 word vdd vss sg13g2_buf_1
xhold_2 word_hold_2 word_hold_1 vdd vss sg13g2_buf_1
xhold_3 word_hold_3 word_hold_2 vdd vss sg13g2_buf_1
xhold_4 word_odd word_hold_3 vdd vss sg13g2_buf_1

xdeser_even d_even clk word q_even[3] q_even[2] q_even[1] q_even[0] vdd vss deser4
xdeser_odd d_odd clkb word_odd q_odd[3] q_odd[2] q_odd[1] q_odd[0] vdd vss deser4
.ends bit_words

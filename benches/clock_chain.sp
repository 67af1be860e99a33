clock chain duty: coarse tap 31, spine and the lane bit's fine delay to both slicer clock pins
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/rx_clock.spice
.include ../spice/clock_split.spice

vvdd vdd 0 {vdd}

* 1 GHz from kit inverters in place of clk_buffer; its own duty is measured and taken off
vck ck0 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 clk_square ck1 vdd 0 sg13g2_inv_4

* coarse tap 31, the longest path through the line, and div4 out of reset after 2 ns
vsel nsel 0 0
xsel sel nsel vdd 0 sg13g2_inv_1
vrst nrst 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xrst rst_n nrst vdd 0 sg13g2_inv_1
xcoarse clk_square coarse_out sel sel sel sel sel vdd 0 delay_coarse
xspines coarse_out rst_n clk_coarse_near clk_coarse clk_250_near clk_250 clk_125_near clk_125 vdd 0 clock_spines

* the lane's bit at the far end of the spine, fine code 15, split as in rx_bit
xfine clk_coarse clk_fine sel sel sel sel vdd 0 delay_fine
xsplit clk_fine clk clkb clk_mid vdd 0 clock_split
xretime clk_250 clk_mid word vdd 0 word_retime
cword word 0 10f

* both slicers deciding a fixed input at trim code 0, deser4 clock pins as their 12 fF
vinp inp 0 0.62
vinn inn 0 0.60
xeven inp inn clk nsel nsel nsel nsel nsel nsel nsel q_even qb_even vdd 0 slicer
xodd inp inn clkb nsel nsel nsel nsel nsel nsel nsel q_odd qb_odd vdd 0 slicer
cdeser_even clk 0 12f
cdeser_odd clkb 0 12f

.control
set num_threads=1
save v(vdd) v(clk_square) v(clk_coarse) v(clk_fine) v(clk) v(clkb)
tran 1p 19n 0 10p
rusage time
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* ten periods after the line has filled, taken edge by edge at each node
let input_high = 0
let coarse_high = 0
let fine_high = 0
let pin_high = 0
let spacing = 0
foreach period 1 2 3 4 5 6 7 8 9 10
  meas tran in_up$period when v(clk_square)=$&half rise=$period td=8n
  meas tran in_down$period when v(clk_square)=$&half fall=1 td=in_up$period
  meas tran coarse_up$period when v(clk_coarse)=$&half rise=$period td=8n
  meas tran coarse_down$period when v(clk_coarse)=$&half fall=1 td=coarse_up$period
  meas tran fine_up$period when v(clk_fine)=$&half rise=$period td=8n
  meas tran fine_down$period when v(clk_fine)=$&half fall=1 td=fine_up$period
  meas tran even_up$period when v(clk)=$&half rise=$period td=8n
  meas tran even_down$period when v(clk)=$&half fall=1 td=even_up$period
  meas tran odd_up$period when v(clkb)=$&half rise=1 td=even_up$period
  let input_high = input_high + (in_down$period - in_up$period)/10
  let coarse_high = coarse_high + (coarse_down$period - coarse_up$period)/10
  let fine_high = fine_high + (fine_down$period - fine_up$period)/10
  let pin_high = pin_high + (even_down$period - even_up$period)/10
  let spacing = spacing + (odd_up$period - even_up$period)/10
end
let input_duty_ps = 1e12*(input_high - 500p)
let coarse_added_ps = 1e12*(coarse_high - input_high)
let fine_added_ps = 1e12*(fine_high - coarse_high)
let pin_added_ps = 1e12*(pin_high - input_high)
let even_odd_added_ps = 1e12*(spacing - input_high)
let split_added_ps = 1e12*(spacing - fine_high)
print input_duty_ps coarse_added_ps fine_added_ps pin_added_ps even_odd_added_ps split_added_ps
.endc
.end

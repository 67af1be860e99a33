rc driven by 1 ns pulses, every node every 1 ns
.subckt cell a b
r1 a m 1k
c1 m b 1p
.ends
v1 a 0 pulse(0 1 1n 10p 10p 1n 2n)
x1 a 0 cell
.option interp
.tran 1n 10n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle_all_table.txt all
.endc
.end

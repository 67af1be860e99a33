rc step, short run
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 250p 3n 0 250p
set wr_singlescale
set wr_vecnames
wrdata rc_small.txt v(in) v(out) i(v1)
.endc
.end

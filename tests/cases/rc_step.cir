rc step for the wrdata reader
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 4n 0 10p
set wr_singlescale
set wr_vecnames
wrdata single_names.txt v(in) v(out) i(v1)
unset wr_vecnames
wrdata single_bare.txt v(in) v(out) i(v1)
unset wr_singlescale
wrdata multi_bare.txt v(in) v(out) i(v1)
set wr_vecnames
wrdata multi_names.txt v(in) v(out) i(v1)
.endc
.end

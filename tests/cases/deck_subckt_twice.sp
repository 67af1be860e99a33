deck that defines one subcircuit twice
.subckt cell a b
r1 a m 1k
c1 m b 1p
.ends
.subckt cell a b
r1 a m 2k
c1 m b 1p
.ends
v1 a 0 1
x1 a 0 cell
.tran 1n 10n
.control
set num_threads=1
run
.endc
.end

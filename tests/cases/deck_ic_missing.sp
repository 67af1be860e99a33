deck with a preset on a node that the netlist does not have
.subckt cell a b
r1 a m 1k
c1 m b 1p
.ends
v1 a 0 1
x1 a 0 cell
.ic v(x1.m)=0.2 v(x1_m)=0.2
.tran 1n 10n uic
.control
set num_threads=1
run
.endc
.end

deck with a nodeset on a node that the netlist does not have
.subckt cell a b
r1 a m 1k
c1 m b 1p
.ends
v1 a 0 1
x1 a 0 cell
.nodeset v(x2.m)=0.2
.op
.control
set num_threads=1
run
.endc
.end

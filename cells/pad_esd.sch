v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pad}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
T {clamp to vdd: kit 2 kV cell} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 200 0 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 170 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
T {clamp to vss: kit 2 kV cell} 240 -10 0 0 0.2 0.2 {}

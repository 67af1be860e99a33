v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 300 0 0 0 {name=p1 lab=out}
C {iopin.sym} 300 -150 0 0 {name=p2 lab=vdd}
C {iopin.sym} 300 150 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=16u ng=8 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=out}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {pull-up: tia unit, m=3 of its 12} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=8u ng=4 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=out}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {pull-down: tia unit, m=3 of its 12} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 150 30 0 0 {name=l10 lab=vss}
T {decoupling: 2 pF, 10 fC kick is 5 mV, tau 160 ps} 170 40 0 0 0.2 0.2 {}

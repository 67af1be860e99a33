v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -90 -240 -90 {lab=pg}
N -240 -90 -160 -90 {lab=pg}
N -160 -90 -20 -90 {lab=pg}
N -240 -30 -240 0 {lab=out}
N -160 -30 -160 0 {lab=out}
N -240 0 -160 0 {lab=out}
N -160 0 -80 0 {lab=out}
N -80 0 -80 90 {lab=out}
N -80 90 -20 90 {lab=out}
N -80 0 20 0 {lab=out}
N 20 -60 20 0 {lab=out}
N 20 0 20 60 {lab=out}
N 20 0 160 0 {lab=out}
N 160 0 320 0 {lab=out}
N 160 0 160 30 {lab=out}
C {opin.sym} 320 0 0 0 {name=p1 lab=out}
C {iopin.sym} 320 -200 0 0 {name=p2 lab=vdd}
C {iopin.sym} 320 240 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M1 l=0.18u w=14u ng=7 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
T {pull-up: tia unit, m=2 of its 8} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.18u w=10u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
T {pull-down: tia unit, m=2 of its 8} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 -60 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -320 -60 0 0 {name=R2 w=0.5e-6 l=328e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -90 0 1 {name=l9 lab=pg}
T {divider: the tia's own, so pg shifts alike} -420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 -60 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {coupling: a quarter of the tia's} -200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 60 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 90 0 0 {name=l6 lab=vss}
T {decoupling: 2 pF, 10 fC kick is 5 mV, tau 160 ps} 180 100 0 0 0.2 0.2 {}

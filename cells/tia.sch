v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -360 0 -240 0 {lab=in}
N -240 0 -160 0 {lab=in}
N -160 0 -80 0 {lab=in}
N -240 -30 -240 0 {lab=in}
N -160 -30 -160 0 {lab=in}
N -80 0 -80 90 {lab=in}
N -80 90 -20 90 {lab=in}
N -80 90 -80 180 {lab=in}
N -80 180 120 180 {lab=in}
N -320 -90 -240 -90 {lab=pg}
N -240 -90 -160 -90 {lab=pg}
N -160 -90 -20 -90 {lab=pg}
N 20 -60 20 0 {lab=out}
N 20 0 20 60 {lab=out}
N 20 0 120 0 {lab=out}
N 120 0 320 0 {lab=out}
N 120 0 120 120 {lab=out}
C {ipin.sym} -360 0 0 0 {name=p1 lab=in}
C {opin.sym} 320 0 0 0 {name=p2 lab=out}
C {iopin.sym} 320 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} 320 240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M1 l=0.18u w=14u ng=7 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
T {pull-up: 112 um for 2.4 mA at typ, l = 0.18 um for gain and a narrower current spread} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.18u w=10u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
T {pull-down: 80 um, trip point near 0.6 V with the shifted pull-up} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 150 0 0 {name=R1 w=2e-6 l=1.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {feedback: 268 ohm, zt = rf - rin lands mid-window at fast and slow} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 -60 0 0 {name=R2 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -320 -60 0 0 {name=R3 w=0.5e-6 l=328e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -90 0 1 {name=l9 lab=pg}
T {divider: pg sits 0.18 of in below in, 3 uA} -420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 -60 0 0 {name=C1 model=cap_cmim w=30e-6 l=120e-6 m=1 spiceprefix=X}
T {coupling: 5.4 pF against about 0.5 pF at pg} -200 -20 0 0 0.2 0.2 {}

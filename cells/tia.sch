v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -360 0 -240 0 {lab=in}
N -240 0 -160 0 {lab=in}
N -160 0 -80 0 {lab=in}
N -160 -30 -160 0 {lab=in}
N -80 0 -80 90 {lab=in}
N -80 90 -20 90 {lab=in}
N -80 90 -80 180 {lab=in}
N -80 180 120 180 {lab=in}
N -240 -90 -160 -90 {lab=pg}
N -160 -90 -20 -90 {lab=pg}
N -240 -120 -240 -90 {lab=pg}
N 20 -60 20 0 {lab=out}
N 20 0 20 60 {lab=out}
N 20 0 120 0 {lab=out}
N 120 0 320 0 {lab=out}
N 120 0 120 30 {lab=out}
N 120 90 120 120 {lab=fb}
N -240 -200 -240 -180 {lab=y}
N -480 -200 -240 -200 {lab=y}
N -480 -220 -480 -200 {lab=y}
N -480 -200 -480 -160 {lab=y}
N -570 -200 -480 -200 {lab=y}
N -570 -250 -570 -200 {lab=y}
N -620 -250 -570 -250 {lab=y}
N -570 -250 -520 -250 {lab=y}
N -660 -220 -660 -190 {lab=x}
N -660 -190 -660 -160 {lab=x}
N -660 -190 -590 -190 {lab=x}
N -590 -190 -590 -130 {lab=x}
N -620 -130 -590 -130 {lab=x}
N -590 -130 -520 -130 {lab=x}
N -480 -100 -480 -80 {lab=sr}
N -780 -220 -780 -190 {lab=st}
N -780 -190 -780 -160 {lab=st}
N -780 -190 -760 -190 {lab=st}
C {ipin.sym} -360 0 0 0 {name=p1 lab=in}
C {opin.sym} 320 0 0 0 {name=p2 lab=out}
C {iopin.sym} 320 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} 320 240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M1 l=0.18u w=14u ng=7 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
T {pull-up: 112 um, 50 times mp2, l = 0.18 um for gain} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.18u w=10u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
T {pull-down: 80 um, 50 times mn1 at its current density, so its gm follows the reference} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 60 0 0 {name=R1 w=1.2e-6 l=0.855e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {feedback: 243 ohm, short and wide so that a quarter is head resistance, which the sheet corners leave alone} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 120 150 0 0 {name=R4 w=2e-6 l=5.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {feedback: 24 ohm of rsil, whose 3100 ppm/K offsets the rise of rin with temperature} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 -60 0 0 {name=C1 model=cap_cmim w=30e-6 l=120e-6 m=1 spiceprefix=X}
T {coupling: 5.4 pF, pg follows in above 100 kHz} -200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -240 -150 0 0 {name=RB w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {pg bias: 300 kohm from the mirror} -380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -250 0 1 {name=MP1 l=0.18u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -660 -250 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -250 0 0 {name=MP2 l=0.18u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -280 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -480 -250 0 1 {name=l8 lab=vdd}
T {mirror: 2.24 um, m1 over 50} -620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -130 0 1 {name=MN1 l=0.18u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -660 -100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -660 -130 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -130 0 0 {name=MN2 l=0.18u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 1 {name=l11 lab=vss}
T {reference: mn1 is m2 over 50, mn2 four times mn1} -700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 -50 0 0 {name=RS w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -20 0 0 {name=l12 lab=vss}
T {reference: 2.65 kohm sets gm of mn1 near 1/rs, so rin follows the rppd corner} -460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -250 0 0 {name=MS2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -280 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -780 -250 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -820 -250 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -130 0 0 {name=MS3 l=0.18u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -780 -130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -820 -130 0 0 {name=l18 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -190 0 0 {name=MS1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -220 0 1 {name=l19 lab=y}
C {lab_pin.sym} -720 -160 0 1 {name=l20 lab=x}
C {lab_pin.sym} -720 -190 0 1 {name=l21 lab=vss}
T {start-up: ms2 weak (l = 10 um) holds st high until mn1 conducts and ms3 pulls it down} -900 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -90 0 1 {name=l22 lab=pg}
C {lab_pin.sym} -240 -180 0 1 {name=l23 lab=y}
C {lab_pin.sym} -660 -160 0 0 {name=l24 lab=x}
C {lab_pin.sym} 120 120 0 0 {name=l25 lab=fb}
C {lab_pin.sym} -480 -80 0 0 {name=l26 lab=sr}
C {lab_pin.sym} -760 -190 0 0 {name=l27 lab=st}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=din}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=oe}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=oe}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=oeb}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {oe inverter: static, minimum} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=oe}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=oeb}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {oe inverter: static, minimum} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=din}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=dinb}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {input buffer: 13 fF on din} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=din}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=dinb}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {input buffer: 13 fF on din} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=dinb}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=data}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
T {second buffer: drives nand and nor} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=dinb}
C {lab_pin.sym} 620 -30 0 0 {name=l22 lab=data}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
T {second buffer: drives nand and nor} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=data}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {nand pull-up: p off first even at ff and 1.26 V} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=0.13u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=oe}
C {lab_pin.sym} 320 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vdd}
T {nand pull-up: p off first even at ff and 1.26 V} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=data}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=nstack}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {nand stack: slow p turn-on, break-before-make} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l37 lab=oe}
C {lab_pin.sym} 20 470 0 0 {name=l38 lab=nstack}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=vss}
T {nand stack: slow p turn-on, break-before-make} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M11 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=oeb}
C {lab_pin.sym} 620 270 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=pstack}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {nor stack: slow n turn-on, break-before-make} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M12 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=data}
C {lab_pin.sym} 620 370 0 0 {name=l46 lab=pstack}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=ngate}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vdd}
T {nor stack: slow n turn-on, break-before-make} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M13 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=data}
C {lab_pin.sym} 620 470 0 0 {name=l50 lab=ngate}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=vss}
T {nor pull-down: fast turn-off of output n} 640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M14 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l53 lab=oeb}
C {lab_pin.sym} 920 470 0 0 {name=l54 lab=ngate}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=vss}
T {nor pull-down: fast turn-off of output n} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M15 l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 1220 270 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=drive}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd}
T {output p: 14 to 30 ohm, small share against the rppd} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M16 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1220 470 0 0 {name=l62 lab=drive}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=vss}
T {output n: 14 to 30 ohm, small share against the rppd} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R1 w=4e-6 l=2.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l65 lab=drive}
C {lab_pin.sym} 1500 430 0 0 {name=l66 lab=pad}
T {series rppd: 177 ohm, the stable share, 4 um wide for 6 mA} 1540 390 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=d}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {opin.sym} -400 120 0 0 {name=p3 lab=q}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clock: fast clock to q, 6 fF input} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {clock: fast clock to q, 6 fF input} 170 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {clock: fast clock to q} 370 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {clock: fast clock to q} 570 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=d}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=d_b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {clk_250 in: 5 fF on the spine} 770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=d_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {clk_250 in: 5 fF on the spine} 970 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=master}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=d_b}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {master gate: setup at ss} 1170 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=master}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=d_b}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {master gate: setup at ss} 1370 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=master}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 lab=master_b}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
T {master: drives the slave gate} 1570 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=master}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=master_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
T {master: drives the slave gate} 1770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=master_b}
C {lab_pin.sym} 20 210 0 0 {name=l42 lab=master_fb}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l44 lab=vss}
T {keeper: weak, gated} -30 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l45 lab=master_b}
C {lab_pin.sym} 220 270 0 0 {name=l46 lab=master_fb}
C {lab_pin.sym} 220 210 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l48 lab=vdd}
T {keeper: weak, gated} 170 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 420 210 0 0 {name=l50 lab=master}
C {lab_pin.sym} 420 270 0 0 {name=l51 lab=master_fb}
C {lab_pin.sym} 420 240 0 0 {name=l52 lab=vss}
T {keeper gate: minimum} 370 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 620 270 0 0 {name=l54 lab=master}
C {lab_pin.sym} 620 210 0 0 {name=l55 lab=master_fb}
C {lab_pin.sym} 620 240 0 0 {name=l56 lab=vdd}
T {keeper gate: minimum} 570 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M15 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 820 210 0 0 {name=l58 lab=slave}
C {lab_pin.sym} 820 270 0 0 {name=l59 lab=master_b}
C {lab_pin.sym} 820 240 0 0 {name=l60 lab=vss}
T {slave gate: fast clock to q} 770 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=M16 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 1020 270 0 0 {name=l62 lab=slave}
C {lab_pin.sym} 1020 210 0 0 {name=l63 lab=master_b}
C {lab_pin.sym} 1020 240 0 0 {name=l64 lab=vdd}
T {slave gate: fast clock to q} 970 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M17 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l65 lab=slave}
C {lab_pin.sym} 1220 210 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1220 270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l68 lab=vss}
T {q, inverting: two load_en inputs, 20 um} 1170 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=M18 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 240 0 0 {name=l69 lab=slave}
C {lab_pin.sym} 1420 270 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1420 210 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l72 lab=vdd}
T {q, inverting: two load_en inputs, 20 um} 1370 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1620 210 0 0 {name=l74 lab=slave_fb}
C {lab_pin.sym} 1620 270 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l76 lab=vss}
T {keeper: weak, gated} 1570 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 240 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1820 270 0 0 {name=l78 lab=slave_fb}
C {lab_pin.sym} 1820 210 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 240 0 0 {name=l80 lab=vdd}
T {keeper: weak, gated} 1770 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 20 450 0 0 {name=l82 lab=slave}
C {lab_pin.sym} 20 510 0 0 {name=l83 lab=slave_fb}
C {lab_pin.sym} 20 480 0 0 {name=l84 lab=vss}
T {keeper gate: minimum} -30 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 220 510 0 0 {name=l86 lab=slave}
C {lab_pin.sym} 220 450 0 0 {name=l87 lab=slave_fb}
C {lab_pin.sym} 220 480 0 0 {name=l88 lab=vdd}
T {keeper gate: minimum} 170 525 0 0 0.2 0.2 {}

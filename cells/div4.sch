v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 80 0 0 {name=p2 lab=rst_n}
C {opin.sym} -400 120 0 0 {name=p3 lab=clk_250}
C {opin.sym} -400 160 0 0 {name=p4 lab=clk_125}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clock: 5 flops} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {clock: 5 flops} 170 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {clock: 5 flops, matched to ckb} 370 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {clock: 5 flops, matched to ckb} 570 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=sync0_master}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {master gate: 1 ghz at ss 125c} 770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=sync0_master}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {master gate: 1 ghz at ss 125c} 970 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=sync0_master}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=sync0_master_b}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=sync0_master_b_stack}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {master: nand clears the flop, two in series} 1170 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=rst_n}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=sync0_master_b_stack}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {master: nand clears the flop, two in series} 1370 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=sync0_master}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=sync0_master_b}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
T {master: nand clears the flop} 1570 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=sync0_master_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
T {master: nand clears the flop} 1770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=sync0_master_b}
C {lab_pin.sym} 20 210 0 0 {name=l42 lab=sync0_master_fb}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l44 lab=vss}
T {keeper: weak, gated} -30 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l45 lab=sync0_master_b}
C {lab_pin.sym} 220 270 0 0 {name=l46 lab=sync0_master_fb}
C {lab_pin.sym} 220 210 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l48 lab=vdd}
T {keeper: weak, gated} 170 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 420 210 0 0 {name=l50 lab=sync0_master}
C {lab_pin.sym} 420 270 0 0 {name=l51 lab=sync0_master_fb}
C {lab_pin.sym} 420 240 0 0 {name=l52 lab=vss}
T {keeper gate: minimum} 370 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 620 270 0 0 {name=l54 lab=sync0_master}
C {lab_pin.sym} 620 210 0 0 {name=l55 lab=sync0_master_fb}
C {lab_pin.sym} 620 240 0 0 {name=l56 lab=vdd}
T {keeper gate: minimum} 570 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M15 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 820 210 0 0 {name=l58 lab=sync0_slave}
C {lab_pin.sym} 820 270 0 0 {name=l59 lab=sync0_master_b}
C {lab_pin.sym} 820 240 0 0 {name=l60 lab=vss}
T {slave gate: 1 ghz at ss 125c} 770 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=M16 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 1020 270 0 0 {name=l62 lab=sync0_slave}
C {lab_pin.sym} 1020 210 0 0 {name=l63 lab=sync0_master_b}
C {lab_pin.sym} 1020 240 0 0 {name=l64 lab=vdd}
T {slave gate: 1 ghz at ss 125c} 970 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M17 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l65 lab=sync0_slave}
C {lab_pin.sym} 1220 210 0 0 {name=l66 lab=sync0_q}
C {lab_pin.sym} 1220 270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l68 lab=vss}
T {slave: drives q and the next flop} 1170 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=M18 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 240 0 0 {name=l69 lab=sync0_slave}
C {lab_pin.sym} 1420 270 0 0 {name=l70 lab=sync0_q}
C {lab_pin.sym} 1420 210 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l72 lab=vdd}
T {slave: drives q and the next flop} 1370 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l73 lab=sync0_q}
C {lab_pin.sym} 1620 210 0 0 {name=l74 lab=sync0_slave_fb}
C {lab_pin.sym} 1620 270 0 0 {name=l75 lab=sync0_slave_fb_stack}
C {lab_pin.sym} 1620 240 0 0 {name=l76 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1570 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 240 0 0 {name=l77 lab=rst_n}
C {lab_pin.sym} 1820 210 0 0 {name=l78 lab=sync0_slave_fb_stack}
C {lab_pin.sym} 1820 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l80 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1770 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l81 lab=sync0_q}
C {lab_pin.sym} 20 510 0 0 {name=l82 lab=sync0_slave_fb}
C {lab_pin.sym} 20 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l84 lab=vdd}
T {keeper: nand holds q low in reset} -30 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l85 lab=rst_n}
C {lab_pin.sym} 220 510 0 0 {name=l86 lab=sync0_slave_fb}
C {lab_pin.sym} 220 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l88 lab=vdd}
T {keeper: nand holds q low in reset} 170 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 420 450 0 0 {name=l90 lab=sync0_slave}
C {lab_pin.sym} 420 510 0 0 {name=l91 lab=sync0_slave_fb}
C {lab_pin.sym} 420 480 0 0 {name=l92 lab=vss}
T {keeper gate: minimum} 370 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 620 510 0 0 {name=l94 lab=sync0_slave}
C {lab_pin.sym} 620 450 0 0 {name=l95 lab=sync0_slave_fb}
C {lab_pin.sym} 620 480 0 0 {name=l96 lab=vdd}
T {keeper gate: minimum} 570 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M25 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 820 450 0 0 {name=l98 lab=sync1_master}
C {lab_pin.sym} 820 510 0 0 {name=l99 lab=sync0_q}
C {lab_pin.sym} 820 480 0 0 {name=l100 lab=vss}
T {master gate: 1 ghz at ss 125c} 770 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=M26 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 1020 510 0 0 {name=l102 lab=sync1_master}
C {lab_pin.sym} 1020 450 0 0 {name=l103 lab=sync0_q}
C {lab_pin.sym} 1020 480 0 0 {name=l104 lab=vdd}
T {master gate: 1 ghz at ss 125c} 970 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l105 lab=sync1_master}
C {lab_pin.sym} 1220 450 0 0 {name=l106 lab=sync1_master_b}
C {lab_pin.sym} 1220 510 0 0 {name=l107 lab=sync1_master_b_stack}
C {lab_pin.sym} 1220 480 0 0 {name=l108 lab=vss}
T {master: nand clears the flop, two in series} 1170 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l109 lab=rst_n}
C {lab_pin.sym} 1420 450 0 0 {name=l110 lab=sync1_master_b_stack}
C {lab_pin.sym} 1420 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l112 lab=vss}
T {master: nand clears the flop, two in series} 1370 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l113 lab=sync1_master}
C {lab_pin.sym} 1620 510 0 0 {name=l114 lab=sync1_master_b}
C {lab_pin.sym} 1620 450 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l116 lab=vdd}
T {master: nand clears the flop} 1570 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 480 0 0 {name=l117 lab=rst_n}
C {lab_pin.sym} 1820 510 0 0 {name=l118 lab=sync1_master_b}
C {lab_pin.sym} 1820 450 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 480 0 0 {name=l120 lab=vdd}
T {master: nand clears the flop} 1770 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l121 lab=sync1_master_b}
C {lab_pin.sym} 20 690 0 0 {name=l122 lab=sync1_master_fb}
C {lab_pin.sym} 20 750 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l124 lab=vss}
T {keeper: weak, gated} -30 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l125 lab=sync1_master_b}
C {lab_pin.sym} 220 750 0 0 {name=l126 lab=sync1_master_fb}
C {lab_pin.sym} 220 690 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l128 lab=vdd}
T {keeper: weak, gated} 170 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l129 lab=ck}
C {lab_pin.sym} 420 690 0 0 {name=l130 lab=sync1_master}
C {lab_pin.sym} 420 750 0 0 {name=l131 lab=sync1_master_fb}
C {lab_pin.sym} 420 720 0 0 {name=l132 lab=vss}
T {keeper gate: minimum} 370 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=l133 lab=ckb}
C {lab_pin.sym} 620 750 0 0 {name=l134 lab=sync1_master}
C {lab_pin.sym} 620 690 0 0 {name=l135 lab=sync1_master_fb}
C {lab_pin.sym} 620 720 0 0 {name=l136 lab=vdd}
T {keeper gate: minimum} 570 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M35 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 820 690 0 0 {name=l138 lab=sync1_slave}
C {lab_pin.sym} 820 750 0 0 {name=l139 lab=sync1_master_b}
C {lab_pin.sym} 820 720 0 0 {name=l140 lab=vss}
T {slave gate: 1 ghz at ss 125c} 770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=M36 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 720 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 1020 750 0 0 {name=l142 lab=sync1_slave}
C {lab_pin.sym} 1020 690 0 0 {name=l143 lab=sync1_master_b}
C {lab_pin.sym} 1020 720 0 0 {name=l144 lab=vdd}
T {slave gate: 1 ghz at ss 125c} 970 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M37 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 720 0 0 {name=l145 lab=sync1_slave}
C {lab_pin.sym} 1220 690 0 0 {name=l146 lab=reset_b}
C {lab_pin.sym} 1220 750 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l148 lab=vss}
T {slave: drives q and the next flop} 1170 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=M38 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 720 0 0 {name=l149 lab=sync1_slave}
C {lab_pin.sym} 1420 750 0 0 {name=l150 lab=reset_b}
C {lab_pin.sym} 1420 690 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l152 lab=vdd}
T {slave: drives q and the next flop} 1370 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 720 0 0 {name=l153 lab=reset_b}
C {lab_pin.sym} 1620 690 0 0 {name=l154 lab=sync1_slave_fb}
C {lab_pin.sym} 1620 750 0 0 {name=l155 lab=sync1_slave_fb_stack}
C {lab_pin.sym} 1620 720 0 0 {name=l156 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1570 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 720 0 0 {name=l157 lab=rst_n}
C {lab_pin.sym} 1820 690 0 0 {name=l158 lab=sync1_slave_fb_stack}
C {lab_pin.sym} 1820 750 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l160 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1770 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l161 lab=reset_b}
C {lab_pin.sym} 20 990 0 0 {name=l162 lab=sync1_slave_fb}
C {lab_pin.sym} 20 930 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l164 lab=vdd}
T {keeper: nand holds q low in reset} -30 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 960 0 0 {name=l165 lab=rst_n}
C {lab_pin.sym} 220 990 0 0 {name=l166 lab=sync1_slave_fb}
C {lab_pin.sym} 220 930 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l168 lab=vdd}
T {keeper: nand holds q low in reset} 170 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 0 {name=l169 lab=ckb}
C {lab_pin.sym} 420 930 0 0 {name=l170 lab=sync1_slave}
C {lab_pin.sym} 420 990 0 0 {name=l171 lab=sync1_slave_fb}
C {lab_pin.sym} 420 960 0 0 {name=l172 lab=vss}
T {keeper gate: minimum} 370 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 960 0 0 {name=l173 lab=ck}
C {lab_pin.sym} 620 990 0 0 {name=l174 lab=sync1_slave}
C {lab_pin.sym} 620 930 0 0 {name=l175 lab=sync1_slave_fb}
C {lab_pin.sym} 620 960 0 0 {name=l176 lab=vdd}
T {keeper gate: minimum} 570 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=M45 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 960 0 0 {name=l177 lab=ckb}
C {lab_pin.sym} 820 930 0 0 {name=l178 lab=phase0_master}
C {lab_pin.sym} 820 990 0 0 {name=l179 lab=phase1_b}
C {lab_pin.sym} 820 960 0 0 {name=l180 lab=vss}
T {master gate: 1 ghz at ss 125c} 770 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=M46 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 960 0 0 {name=l181 lab=ck}
C {lab_pin.sym} 1020 990 0 0 {name=l182 lab=phase0_master}
C {lab_pin.sym} 1020 930 0 0 {name=l183 lab=phase1_b}
C {lab_pin.sym} 1020 960 0 0 {name=l184 lab=vdd}
T {master gate: 1 ghz at ss 125c} 970 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 960 0 0 {name=l185 lab=phase0_master}
C {lab_pin.sym} 1220 930 0 0 {name=l186 lab=phase0_master_b}
C {lab_pin.sym} 1220 990 0 0 {name=l187 lab=phase0_master_b_stack}
C {lab_pin.sym} 1220 960 0 0 {name=l188 lab=vss}
T {master: nand clears the flop, two in series} 1170 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 960 0 0 {name=l189 lab=reset_b}
C {lab_pin.sym} 1420 930 0 0 {name=l190 lab=phase0_master_b_stack}
C {lab_pin.sym} 1420 990 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l192 lab=vss}
T {master: nand clears the flop, two in series} 1370 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 960 0 0 {name=l193 lab=phase0_master}
C {lab_pin.sym} 1620 990 0 0 {name=l194 lab=phase0_master_b}
C {lab_pin.sym} 1620 930 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l196 lab=vdd}
T {master: nand clears the flop} 1570 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 960 0 0 {name=l197 lab=reset_b}
C {lab_pin.sym} 1820 990 0 0 {name=l198 lab=phase0_master_b}
C {lab_pin.sym} 1820 930 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1820 960 0 0 {name=l200 lab=vdd}
T {master: nand clears the flop} 1770 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=phase0_master_b}
C {lab_pin.sym} 20 1170 0 0 {name=l202 lab=phase0_master_fb}
C {lab_pin.sym} 20 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l204 lab=vss}
T {keeper: weak, gated} -30 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l205 lab=phase0_master_b}
C {lab_pin.sym} 220 1230 0 0 {name=l206 lab=phase0_master_fb}
C {lab_pin.sym} 220 1170 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l208 lab=vdd}
T {keeper: weak, gated} 170 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l209 lab=ck}
C {lab_pin.sym} 420 1170 0 0 {name=l210 lab=phase0_master}
C {lab_pin.sym} 420 1230 0 0 {name=l211 lab=phase0_master_fb}
C {lab_pin.sym} 420 1200 0 0 {name=l212 lab=vss}
T {keeper gate: minimum} 370 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l213 lab=ckb}
C {lab_pin.sym} 620 1230 0 0 {name=l214 lab=phase0_master}
C {lab_pin.sym} 620 1170 0 0 {name=l215 lab=phase0_master_fb}
C {lab_pin.sym} 620 1200 0 0 {name=l216 lab=vdd}
T {keeper gate: minimum} 570 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M55 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l217 lab=ck}
C {lab_pin.sym} 820 1170 0 0 {name=l218 lab=phase0_slave}
C {lab_pin.sym} 820 1230 0 0 {name=l219 lab=phase0_master_b}
C {lab_pin.sym} 820 1200 0 0 {name=l220 lab=vss}
T {slave gate: 1 ghz at ss 125c} 770 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M56 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l221 lab=ckb}
C {lab_pin.sym} 1020 1230 0 0 {name=l222 lab=phase0_slave}
C {lab_pin.sym} 1020 1170 0 0 {name=l223 lab=phase0_master_b}
C {lab_pin.sym} 1020 1200 0 0 {name=l224 lab=vdd}
T {slave gate: 1 ghz at ss 125c} 970 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M57 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l225 lab=phase0_slave}
C {lab_pin.sym} 1220 1170 0 0 {name=l226 lab=phase0_q}
C {lab_pin.sym} 1220 1230 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l228 lab=vss}
T {slave: drives q and the next flop} 1170 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M58 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l229 lab=phase0_slave}
C {lab_pin.sym} 1420 1230 0 0 {name=l230 lab=phase0_q}
C {lab_pin.sym} 1420 1170 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l232 lab=vdd}
T {slave: drives q and the next flop} 1370 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l233 lab=phase0_q}
C {lab_pin.sym} 1620 1170 0 0 {name=l234 lab=phase0_slave_fb}
C {lab_pin.sym} 1620 1230 0 0 {name=l235 lab=phase0_slave_fb_stack}
C {lab_pin.sym} 1620 1200 0 0 {name=l236 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1570 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l237 lab=reset_b}
C {lab_pin.sym} 1820 1170 0 0 {name=l238 lab=phase0_slave_fb_stack}
C {lab_pin.sym} 1820 1230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l240 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1770 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l241 lab=phase0_q}
C {lab_pin.sym} 20 1470 0 0 {name=l242 lab=phase0_slave_fb}
C {lab_pin.sym} 20 1410 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l244 lab=vdd}
T {keeper: nand holds q low in reset} -30 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1440 0 0 {name=l245 lab=reset_b}
C {lab_pin.sym} 220 1470 0 0 {name=l246 lab=phase0_slave_fb}
C {lab_pin.sym} 220 1410 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 220 1440 0 0 {name=l248 lab=vdd}
T {keeper: nand holds q low in reset} 170 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1440 0 0 {name=l249 lab=ckb}
C {lab_pin.sym} 420 1410 0 0 {name=l250 lab=phase0_slave}
C {lab_pin.sym} 420 1470 0 0 {name=l251 lab=phase0_slave_fb}
C {lab_pin.sym} 420 1440 0 0 {name=l252 lab=vss}
T {keeper gate: minimum} 370 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1440 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1440 0 0 {name=l253 lab=ck}
C {lab_pin.sym} 620 1470 0 0 {name=l254 lab=phase0_slave}
C {lab_pin.sym} 620 1410 0 0 {name=l255 lab=phase0_slave_fb}
C {lab_pin.sym} 620 1440 0 0 {name=l256 lab=vdd}
T {keeper gate: minimum} 570 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=M65 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1440 0 0 {name=l257 lab=ckb}
C {lab_pin.sym} 820 1410 0 0 {name=l258 lab=phase1_master}
C {lab_pin.sym} 820 1470 0 0 {name=l259 lab=phase0_q}
C {lab_pin.sym} 820 1440 0 0 {name=l260 lab=vss}
T {master gate: 1 ghz at ss 125c} 770 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1440 0 0 {name=M66 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1440 0 0 {name=l261 lab=ck}
C {lab_pin.sym} 1020 1470 0 0 {name=l262 lab=phase1_master}
C {lab_pin.sym} 1020 1410 0 0 {name=l263 lab=phase0_q}
C {lab_pin.sym} 1020 1440 0 0 {name=l264 lab=vdd}
T {master gate: 1 ghz at ss 125c} 970 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1440 0 0 {name=l265 lab=phase1_master}
C {lab_pin.sym} 1220 1410 0 0 {name=l266 lab=phase1_master_b}
C {lab_pin.sym} 1220 1470 0 0 {name=l267 lab=phase1_master_b_stack}
C {lab_pin.sym} 1220 1440 0 0 {name=l268 lab=vss}
T {master: nand clears the flop, two in series} 1170 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1440 0 0 {name=l269 lab=reset_b}
C {lab_pin.sym} 1420 1410 0 0 {name=l270 lab=phase1_master_b_stack}
C {lab_pin.sym} 1420 1470 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1420 1440 0 0 {name=l272 lab=vss}
T {master: nand clears the flop, two in series} 1370 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1440 0 0 {name=l273 lab=phase1_master}
C {lab_pin.sym} 1620 1470 0 0 {name=l274 lab=phase1_master_b}
C {lab_pin.sym} 1620 1410 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l276 lab=vdd}
T {master: nand clears the flop} 1570 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1440 0 0 {name=l277 lab=reset_b}
C {lab_pin.sym} 1820 1470 0 0 {name=l278 lab=phase1_master_b}
C {lab_pin.sym} 1820 1410 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1820 1440 0 0 {name=l280 lab=vdd}
T {master: nand clears the flop} 1770 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l281 lab=phase1_master_b}
C {lab_pin.sym} 20 1650 0 0 {name=l282 lab=phase1_master_fb}
C {lab_pin.sym} 20 1710 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l284 lab=vss}
T {keeper: weak, gated} -30 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1680 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1680 0 0 {name=l285 lab=phase1_master_b}
C {lab_pin.sym} 220 1710 0 0 {name=l286 lab=phase1_master_fb}
C {lab_pin.sym} 220 1650 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 220 1680 0 0 {name=l288 lab=vdd}
T {keeper: weak, gated} 170 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1680 0 0 {name=l289 lab=ck}
C {lab_pin.sym} 420 1650 0 0 {name=l290 lab=phase1_master}
C {lab_pin.sym} 420 1710 0 0 {name=l291 lab=phase1_master_fb}
C {lab_pin.sym} 420 1680 0 0 {name=l292 lab=vss}
T {keeper gate: minimum} 370 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1680 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1680 0 0 {name=l293 lab=ckb}
C {lab_pin.sym} 620 1710 0 0 {name=l294 lab=phase1_master}
C {lab_pin.sym} 620 1650 0 0 {name=l295 lab=phase1_master_fb}
C {lab_pin.sym} 620 1680 0 0 {name=l296 lab=vdd}
T {keeper gate: minimum} 570 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1680 0 0 {name=M75 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1680 0 0 {name=l297 lab=ck}
C {lab_pin.sym} 820 1650 0 0 {name=l298 lab=phase1_slave}
C {lab_pin.sym} 820 1710 0 0 {name=l299 lab=phase1_master_b}
C {lab_pin.sym} 820 1680 0 0 {name=l300 lab=vss}
T {slave gate: 1 ghz at ss 125c} 770 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1680 0 0 {name=M76 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1680 0 0 {name=l301 lab=ckb}
C {lab_pin.sym} 1020 1710 0 0 {name=l302 lab=phase1_slave}
C {lab_pin.sym} 1020 1650 0 0 {name=l303 lab=phase1_master_b}
C {lab_pin.sym} 1020 1680 0 0 {name=l304 lab=vdd}
T {slave gate: 1 ghz at ss 125c} 970 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=M77 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1680 0 0 {name=l305 lab=phase1_slave}
C {lab_pin.sym} 1220 1650 0 0 {name=l306 lab=phase1_q}
C {lab_pin.sym} 1220 1710 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 1680 0 0 {name=l308 lab=vss}
T {slave: drives q and the next flop} 1170 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1680 0 0 {name=M78 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1680 0 0 {name=l309 lab=phase1_slave}
C {lab_pin.sym} 1420 1710 0 0 {name=l310 lab=phase1_q}
C {lab_pin.sym} 1420 1650 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1420 1680 0 0 {name=l312 lab=vdd}
T {slave: drives q and the next flop} 1370 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1680 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1680 0 0 {name=l313 lab=phase1_q}
C {lab_pin.sym} 1620 1650 0 0 {name=l314 lab=phase1_slave_fb}
C {lab_pin.sym} 1620 1710 0 0 {name=l315 lab=phase1_slave_fb_stack}
C {lab_pin.sym} 1620 1680 0 0 {name=l316 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1570 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1680 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1680 0 0 {name=l317 lab=reset_b}
C {lab_pin.sym} 1820 1650 0 0 {name=l318 lab=phase1_slave_fb_stack}
C {lab_pin.sym} 1820 1710 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1820 1680 0 0 {name=l320 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1770 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l321 lab=phase1_q}
C {lab_pin.sym} 20 1950 0 0 {name=l322 lab=phase1_slave_fb}
C {lab_pin.sym} 20 1890 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l324 lab=vdd}
T {keeper: nand holds q low in reset} -30 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1920 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1920 0 0 {name=l325 lab=reset_b}
C {lab_pin.sym} 220 1950 0 0 {name=l326 lab=phase1_slave_fb}
C {lab_pin.sym} 220 1890 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l328 lab=vdd}
T {keeper: nand holds q low in reset} 170 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1920 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1920 0 0 {name=l329 lab=ckb}
C {lab_pin.sym} 420 1890 0 0 {name=l330 lab=phase1_slave}
C {lab_pin.sym} 420 1950 0 0 {name=l331 lab=phase1_slave_fb}
C {lab_pin.sym} 420 1920 0 0 {name=l332 lab=vss}
T {keeper gate: minimum} 370 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1920 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1920 0 0 {name=l333 lab=ck}
C {lab_pin.sym} 620 1950 0 0 {name=l334 lab=phase1_slave}
C {lab_pin.sym} 620 1890 0 0 {name=l335 lab=phase1_slave_fb}
C {lab_pin.sym} 620 1920 0 0 {name=l336 lab=vdd}
T {keeper gate: minimum} 570 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1920 0 0 {name=M85 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1920 0 0 {name=l337 lab=phase1_q}
C {lab_pin.sym} 820 1890 0 0 {name=l338 lab=phase1_b}
C {lab_pin.sym} 820 1950 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 820 1920 0 0 {name=l340 lab=vss}
T {counter: light load} 770 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1920 0 0 {name=M86 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1920 0 0 {name=l341 lab=phase1_q}
C {lab_pin.sym} 1020 1950 0 0 {name=l342 lab=phase1_b}
C {lab_pin.sym} 1020 1890 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1020 1920 0 0 {name=l344 lab=vdd}
T {counter: light load} 970 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=M87 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1920 0 0 {name=l345 lab=phase0_q}
C {lab_pin.sym} 1220 1890 0 0 {name=l346 lab=phase0_b}
C {lab_pin.sym} 1220 1950 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1220 1920 0 0 {name=l348 lab=vss}
T {counter: light load} 1170 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=M88 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1920 0 0 {name=l349 lab=phase0_q}
C {lab_pin.sym} 1420 1950 0 0 {name=l350 lab=phase0_b}
C {lab_pin.sym} 1420 1890 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l352 lab=vdd}
T {counter: light load} 1370 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=M89 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1920 0 0 {name=l353 lab=phase0_b}
C {lab_pin.sym} 1620 1890 0 0 {name=l354 lab=toggle}
C {lab_pin.sym} 1620 1950 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1620 1920 0 0 {name=l356 lab=vss}
T {counter: mux gates only} 1570 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=M90 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1920 0 0 {name=l357 lab=phase1_q}
C {lab_pin.sym} 1820 1890 0 0 {name=l358 lab=toggle}
C {lab_pin.sym} 1820 1950 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1820 1920 0 0 {name=l360 lab=vss}
T {counter: mux gates only} 1770 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=M91 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2160 0 0 {name=l361 lab=phase0_b}
C {lab_pin.sym} 20 2190 0 0 {name=l362 lab=toggle_stack}
C {lab_pin.sym} 20 2130 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l364 lab=vdd}
T {counter: mux gates only, two in series} -30 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2160 0 0 {name=M92 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2160 0 0 {name=l365 lab=phase1_q}
C {lab_pin.sym} 220 2190 0 0 {name=l366 lab=toggle}
C {lab_pin.sym} 220 2130 0 0 {name=l367 lab=toggle_stack}
C {lab_pin.sym} 220 2160 0 0 {name=l368 lab=vdd}
T {counter: mux gates only, two in series} 170 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=M93 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2160 0 0 {name=l369 lab=toggle}
C {lab_pin.sym} 420 2130 0 0 {name=l370 lab=toggle_b}
C {lab_pin.sym} 420 2190 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 420 2160 0 0 {name=l372 lab=vss}
T {counter: mux gates only} 370 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2160 0 0 {name=M94 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2160 0 0 {name=l373 lab=toggle}
C {lab_pin.sym} 620 2190 0 0 {name=l374 lab=toggle_b}
C {lab_pin.sym} 620 2130 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 620 2160 0 0 {name=l376 lab=vdd}
T {counter: mux gates only} 570 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2160 0 0 {name=M95 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2160 0 0 {name=l377 lab=ckb}
C {lab_pin.sym} 820 2130 0 0 {name=l378 lab=half_master}
C {lab_pin.sym} 820 2190 0 0 {name=l379 lab=half_d}
C {lab_pin.sym} 820 2160 0 0 {name=l380 lab=vss}
T {master gate: 1 ghz at ss 125c} 770 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2160 0 0 {name=M96 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2160 0 0 {name=l381 lab=ck}
C {lab_pin.sym} 1020 2190 0 0 {name=l382 lab=half_master}
C {lab_pin.sym} 1020 2130 0 0 {name=l383 lab=half_d}
C {lab_pin.sym} 1020 2160 0 0 {name=l384 lab=vdd}
T {master gate: 1 ghz at ss 125c} 970 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=M97 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2160 0 0 {name=l385 lab=half_master}
C {lab_pin.sym} 1220 2130 0 0 {name=l386 lab=half_master_b}
C {lab_pin.sym} 1220 2190 0 0 {name=l387 lab=half_master_b_stack}
C {lab_pin.sym} 1220 2160 0 0 {name=l388 lab=vss}
T {master: nand clears the flop, two in series} 1170 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2160 0 0 {name=M98 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2160 0 0 {name=l389 lab=reset_b}
C {lab_pin.sym} 1420 2130 0 0 {name=l390 lab=half_master_b_stack}
C {lab_pin.sym} 1420 2190 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1420 2160 0 0 {name=l392 lab=vss}
T {master: nand clears the flop, two in series} 1370 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2160 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2160 0 0 {name=l393 lab=half_master}
C {lab_pin.sym} 1620 2190 0 0 {name=l394 lab=half_master_b}
C {lab_pin.sym} 1620 2130 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 1620 2160 0 0 {name=l396 lab=vdd}
T {master: nand clears the flop} 1570 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2160 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2160 0 0 {name=l397 lab=reset_b}
C {lab_pin.sym} 1820 2190 0 0 {name=l398 lab=half_master_b}
C {lab_pin.sym} 1820 2130 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1820 2160 0 0 {name=l400 lab=vdd}
T {master: nand clears the flop} 1770 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l401 lab=half_master_b}
C {lab_pin.sym} 20 2370 0 0 {name=l402 lab=half_master_fb}
C {lab_pin.sym} 20 2430 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l404 lab=vss}
T {keeper: weak, gated} -30 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=l405 lab=half_master_b}
C {lab_pin.sym} 220 2430 0 0 {name=l406 lab=half_master_fb}
C {lab_pin.sym} 220 2370 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l408 lab=vdd}
T {keeper: weak, gated} 170 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l409 lab=ck}
C {lab_pin.sym} 420 2370 0 0 {name=l410 lab=half_master}
C {lab_pin.sym} 420 2430 0 0 {name=l411 lab=half_master_fb}
C {lab_pin.sym} 420 2400 0 0 {name=l412 lab=vss}
T {keeper gate: minimum} 370 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2400 0 0 {name=l413 lab=ckb}
C {lab_pin.sym} 620 2430 0 0 {name=l414 lab=half_master}
C {lab_pin.sym} 620 2370 0 0 {name=l415 lab=half_master_fb}
C {lab_pin.sym} 620 2400 0 0 {name=l416 lab=vdd}
T {keeper gate: minimum} 570 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M105 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l417 lab=ck}
C {lab_pin.sym} 820 2370 0 0 {name=l418 lab=half_slave}
C {lab_pin.sym} 820 2430 0 0 {name=l419 lab=half_master_b}
C {lab_pin.sym} 820 2400 0 0 {name=l420 lab=vss}
T {slave gate: 1 ghz at ss 125c} 770 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=M106 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l421 lab=ckb}
C {lab_pin.sym} 1020 2430 0 0 {name=l422 lab=half_slave}
C {lab_pin.sym} 1020 2370 0 0 {name=l423 lab=half_master_b}
C {lab_pin.sym} 1020 2400 0 0 {name=l424 lab=vdd}
T {slave gate: 1 ghz at ss 125c} 970 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M107 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l425 lab=half_slave}
C {lab_pin.sym} 1220 2370 0 0 {name=l426 lab=half_q}
C {lab_pin.sym} 1220 2430 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l428 lab=vss}
T {slave: drives q and the next flop} 1170 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=M108 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2400 0 0 {name=l429 lab=half_slave}
C {lab_pin.sym} 1420 2430 0 0 {name=l430 lab=half_q}
C {lab_pin.sym} 1420 2370 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1420 2400 0 0 {name=l432 lab=vdd}
T {slave: drives q and the next flop} 1370 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M109 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l433 lab=half_q}
C {lab_pin.sym} 1620 2370 0 0 {name=l434 lab=half_slave_fb}
C {lab_pin.sym} 1620 2430 0 0 {name=l435 lab=half_slave_fb_stack}
C {lab_pin.sym} 1620 2400 0 0 {name=l436 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1570 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M110 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2400 0 0 {name=l437 lab=reset_b}
C {lab_pin.sym} 1820 2370 0 0 {name=l438 lab=half_slave_fb_stack}
C {lab_pin.sym} 1820 2430 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l440 lab=vss}
T {keeper: nand holds q low in reset, two in series} 1770 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=M111 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l441 lab=half_q}
C {lab_pin.sym} 20 2670 0 0 {name=l442 lab=half_slave_fb}
C {lab_pin.sym} 20 2610 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 20 2640 0 0 {name=l444 lab=vdd}
T {keeper: nand holds q low in reset} -30 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2640 0 0 {name=M112 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2640 0 0 {name=l445 lab=reset_b}
C {lab_pin.sym} 220 2670 0 0 {name=l446 lab=half_slave_fb}
C {lab_pin.sym} 220 2610 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 220 2640 0 0 {name=l448 lab=vdd}
T {keeper: nand holds q low in reset} 170 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=M113 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2640 0 0 {name=l449 lab=ckb}
C {lab_pin.sym} 420 2610 0 0 {name=l450 lab=half_slave}
C {lab_pin.sym} 420 2670 0 0 {name=l451 lab=half_slave_fb}
C {lab_pin.sym} 420 2640 0 0 {name=l452 lab=vss}
T {keeper gate: minimum} 370 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=M114 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2640 0 0 {name=l453 lab=ck}
C {lab_pin.sym} 620 2670 0 0 {name=l454 lab=half_slave}
C {lab_pin.sym} 620 2610 0 0 {name=l455 lab=half_slave_fb}
C {lab_pin.sym} 620 2640 0 0 {name=l456 lab=vdd}
T {keeper gate: minimum} 570 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2640 0 0 {name=M115 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2640 0 0 {name=l457 lab=half_q}
C {lab_pin.sym} 820 2610 0 0 {name=l458 lab=half_b}
C {lab_pin.sym} 820 2670 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 820 2640 0 0 {name=l460 lab=vss}
T {counter: light load} 770 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2640 0 0 {name=M116 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2640 0 0 {name=l461 lab=half_q}
C {lab_pin.sym} 1020 2670 0 0 {name=l462 lab=half_b}
C {lab_pin.sym} 1020 2610 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 1020 2640 0 0 {name=l464 lab=vdd}
T {counter: light load} 970 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=M117 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2640 0 0 {name=l465 lab=toggle}
C {lab_pin.sym} 1220 2610 0 0 {name=l466 lab=half_d}
C {lab_pin.sym} 1220 2670 0 0 {name=l467 lab=half_b}
C {lab_pin.sym} 1220 2640 0 0 {name=l468 lab=vss}
T {xor mux: matches flop gate} 1170 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2640 0 0 {name=M118 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2640 0 0 {name=l469 lab=toggle_b}
C {lab_pin.sym} 1420 2670 0 0 {name=l470 lab=half_d}
C {lab_pin.sym} 1420 2610 0 0 {name=l471 lab=half_b}
C {lab_pin.sym} 1420 2640 0 0 {name=l472 lab=vdd}
T {xor mux: matches flop gate} 1370 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2640 0 0 {name=M119 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2640 0 0 {name=l473 lab=toggle_b}
C {lab_pin.sym} 1620 2610 0 0 {name=l474 lab=half_d}
C {lab_pin.sym} 1620 2670 0 0 {name=l475 lab=half_q}
C {lab_pin.sym} 1620 2640 0 0 {name=l476 lab=vss}
T {xor mux: matches flop gate} 1570 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2640 0 0 {name=M120 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2640 0 0 {name=l477 lab=toggle}
C {lab_pin.sym} 1820 2670 0 0 {name=l478 lab=half_d}
C {lab_pin.sym} 1820 2610 0 0 {name=l479 lab=half_q}
C {lab_pin.sym} 1820 2640 0 0 {name=l480 lab=vdd}
T {xor mux: matches flop gate} 1770 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=M121 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2880 0 0 {name=l481 lab=phase1_q}
C {lab_pin.sym} 20 2850 0 0 {name=l482 lab=out250_b}
C {lab_pin.sym} 20 2910 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 20 2880 0 0 {name=l484 lab=vss}
T {buffer: fan-out 4 to the driver} -30 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2880 0 0 {name=M122 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2880 0 0 {name=l485 lab=phase1_q}
C {lab_pin.sym} 220 2910 0 0 {name=l486 lab=out250_b}
C {lab_pin.sym} 220 2850 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 220 2880 0 0 {name=l488 lab=vdd}
T {buffer: fan-out 4 to the driver} 170 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2880 0 0 {name=M123 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2880 0 0 {name=l489 lab=out250_b}
C {lab_pin.sym} 420 2850 0 0 {name=l490 lab=clk_250}
C {lab_pin.sym} 420 2910 0 0 {name=l491 lab=vss}
C {lab_pin.sym} 420 2880 0 0 {name=l492 lab=vss}
T {driver: 32 load_en and 50 fF, skew under 20 ps} 370 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2880 0 0 {name=M124 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2880 0 0 {name=l493 lab=out250_b}
C {lab_pin.sym} 620 2910 0 0 {name=l494 lab=clk_250}
C {lab_pin.sym} 620 2850 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 620 2880 0 0 {name=l496 lab=vdd}
T {driver: 32 load_en and 50 fF, skew under 20 ps} 570 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2880 0 0 {name=M125 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2880 0 0 {name=l497 lab=half_q}
C {lab_pin.sym} 820 2850 0 0 {name=l498 lab=out125_b}
C {lab_pin.sym} 820 2910 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 820 2880 0 0 {name=l500 lab=vss}
T {buffer: same as clk_250} 770 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2880 0 0 {name=M126 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2880 0 0 {name=l501 lab=half_q}
C {lab_pin.sym} 1020 2910 0 0 {name=l502 lab=out125_b}
C {lab_pin.sym} 1020 2850 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 1020 2880 0 0 {name=l504 lab=vdd}
T {buffer: same as clk_250} 970 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=M127 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2880 0 0 {name=l505 lab=out125_b}
C {lab_pin.sym} 1220 2850 0 0 {name=l506 lab=clk_125}
C {lab_pin.sym} 1220 2910 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1220 2880 0 0 {name=l508 lab=vss}
T {driver: same as clk_250 for skew} 1170 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2880 0 0 {name=M128 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2880 0 0 {name=l509 lab=out125_b}
C {lab_pin.sym} 1420 2910 0 0 {name=l510 lab=clk_125}
C {lab_pin.sym} 1420 2850 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 1420 2880 0 0 {name=l512 lab=vdd}
T {driver: same as clk_250 for skew} 1370 2925 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=trim[6]}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=trim[5]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=trim[4]}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=trim[3]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=trim[2]}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=trim[1]}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=trim[0]}
C {opin.sym} 1600 -400 0 0 {name=p11 lab=q}
C {opin.sym} 1600 -360 0 0 {name=p12 lab=qb}
C {iopin.sym} 1600 -320 0 0 {name=p13 lab=vdd}
C {iopin.sym} 1600 -280 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail: clk to q at ss after a full reset} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 270 -30 0 0 {name=l6 lab=drain_p}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {input pair: 0.3 um sits below the halo vt rise, 3x the current cold} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=drain_n}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {input pair: 0.3 um sits below the halo vt rise, 3x the current cold} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=latch_n}
C {lab_pin.sym} 770 -30 0 0 {name=l14 lab=latch_p}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=drain_p}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {cross nmos: regeneration} 710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=latch_p}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=latch_n}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=drain_n}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {cross nmos: regeneration} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l21 lab=latch_n}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=latch_p}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
T {cross pmos: 2 um, less gate load on the latch nodes} 1210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l25 lab=latch_p}
C {lab_pin.sym} 20 120 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l27 lab=latch_n}
C {lab_pin.sym} 20 150 0 0 {name=l28 lab=vdd}
T {cross pmos: 2 um, less gate load on the latch nodes} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 150 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 270 120 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 270 180 0 0 {name=l31 lab=latch_p}
C {lab_pin.sym} 270 150 0 0 {name=l32 lab=vdd}
T {reset: 500 ps low phase} 210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 520 120 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 520 180 0 0 {name=l35 lab=latch_n}
C {lab_pin.sym} 520 150 0 0 {name=l36 lab=vdd}
T {reset: 500 ps low phase} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 150 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 770 120 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 770 180 0 0 {name=l39 lab=drain_p}
C {lab_pin.sym} 770 150 0 0 {name=l40 lab=vdd}
T {drain reset: full level at ss, 125 C} 710 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1020 120 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l43 lab=drain_n}
C {lab_pin.sym} 1020 150 0 0 {name=l44 lab=vdd}
T {drain reset: full level at ss, 125 C} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 150 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 150 0 0 {name=l45 lab=latch_p}
C {lab_pin.sym} 1270 120 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1270 180 0 0 {name=l47 lab=down_qb}
C {lab_pin.sym} 1270 150 0 0 {name=l48 lab=vdd}
T {skewed high: trips early} 1210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=latch_p}
C {lab_pin.sym} 20 270 0 0 {name=l50 lab=down_qb}
C {lab_pin.sym} 20 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=vss}
T {skewed high: trips early} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l53 lab=latch_n}
C {lab_pin.sym} 270 270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 270 330 0 0 {name=l55 lab=down_q}
C {lab_pin.sym} 270 300 0 0 {name=l56 lab=vdd}
T {skewed high: trips early} 210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l57 lab=latch_n}
C {lab_pin.sym} 520 270 0 0 {name=l58 lab=down_q}
C {lab_pin.sym} 520 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l60 lab=vss}
T {skewed high: trips early} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 300 0 0 {name=l61 lab=latch_p}
C {lab_pin.sym} 770 270 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 770 330 0 0 {name=l63 lab=q}
C {lab_pin.sym} 770 300 0 0 {name=l64 lab=vdd}
T {q pull-up: two deser inputs} 710 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l65 lab=down_q}
C {lab_pin.sym} 1020 270 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1020 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l68 lab=vss}
T {q pull-down: two deser inputs} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 300 0 0 {name=l69 lab=latch_n}
C {lab_pin.sym} 1270 270 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1270 330 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 1270 300 0 0 {name=l72 lab=vdd}
T {qb pull-up: two deser inputs} 1210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l73 lab=down_qb}
C {lab_pin.sym} 20 420 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 480 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l76 lab=vss}
T {qb pull-down: two deser inputs} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 450 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 270 420 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 270 480 0 0 {name=l79 lab=q}
C {lab_pin.sym} 270 450 0 0 {name=l80 lab=vdd}
T {keeper: weak, holds the cycle} 210 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 520 420 0 0 {name=l82 lab=q}
C {lab_pin.sym} 520 480 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 520 450 0 0 {name=l84 lab=vss}
T {keeper: weak, holds the cycle} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 450 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 450 0 0 {name=l85 lab=q}
C {lab_pin.sym} 770 420 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 770 480 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 770 450 0 0 {name=l88 lab=vdd}
T {keeper: weak, holds the cycle} 710 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1020 420 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1020 480 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 450 0 0 {name=l92 lab=vss}
T {keeper: weak, holds the cycle} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 450 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 450 0 0 {name=l93 lab=trim[6]}
C {lab_pin.sym} 1270 420 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1270 480 0 0 {name=l95 lab=sign_b}
C {lab_pin.sym} 1270 450 0 0 {name=l96 lab=vdd}
T {sign inverter: static} 1210 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=trim[6]}
C {lab_pin.sym} 20 570 0 0 {name=l98 lab=sign_b}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {sign inverter: static} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 600 0 0 {name=l101 lab=trim[6]}
C {lab_pin.sym} 270 570 0 0 {name=l102 lab=foot_n}
C {lab_pin.sym} 270 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l104 lab=vss}
T {shared nand foot: static} 210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l105 lab=sign_b}
C {lab_pin.sym} 520 570 0 0 {name=l106 lab=foot_p}
C {lab_pin.sym} 520 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l108 lab=vss}
T {shared nand foot: static} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 600 0 0 {name=l109 lab=trim[0]}
C {lab_pin.sym} 770 570 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 770 630 0 0 {name=l111 lab=enable_n_b0}
C {lab_pin.sym} 770 600 0 0 {name=l112 lab=vdd}
T {bit 0 n nand: static} 710 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l113 lab=trim[6]}
C {lab_pin.sym} 1020 570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l115 lab=enable_n_b0}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=vdd}
T {bit 0 n nand: static} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 600 0 0 {name=l117 lab=trim[0]}
C {lab_pin.sym} 1270 570 0 0 {name=l118 lab=enable_n_b0}
C {lab_pin.sym} 1270 630 0 0 {name=l119 lab=foot_n}
C {lab_pin.sym} 1270 600 0 0 {name=l120 lab=vss}
T {bit 0 n nand: static} 1210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l121 lab=trim[0]}
C {lab_pin.sym} 20 720 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l123 lab=enable_p_b0}
C {lab_pin.sym} 20 750 0 0 {name=l124 lab=vdd}
T {bit 0 p nand: static} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 750 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 750 0 0 {name=l125 lab=sign_b}
C {lab_pin.sym} 270 720 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 270 780 0 0 {name=l127 lab=enable_p_b0}
C {lab_pin.sym} 270 750 0 0 {name=l128 lab=vdd}
T {bit 0 p nand: static} 210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l129 lab=trim[0]}
C {lab_pin.sym} 520 720 0 0 {name=l130 lab=enable_p_b0}
C {lab_pin.sym} 520 780 0 0 {name=l131 lab=foot_p}
C {lab_pin.sym} 520 750 0 0 {name=l132 lab=vss}
T {bit 0 p nand: static} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 750 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 750 0 0 {name=l133 lab=trim[1]}
C {lab_pin.sym} 770 720 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 770 780 0 0 {name=l135 lab=enable_n_b1}
C {lab_pin.sym} 770 750 0 0 {name=l136 lab=vdd}
T {bit 1 n nand: static} 710 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l137 lab=trim[6]}
C {lab_pin.sym} 1020 720 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l139 lab=enable_n_b1}
C {lab_pin.sym} 1020 750 0 0 {name=l140 lab=vdd}
T {bit 1 n nand: static} 960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 750 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 750 0 0 {name=l141 lab=trim[1]}
C {lab_pin.sym} 1270 720 0 0 {name=l142 lab=enable_n_b1}
C {lab_pin.sym} 1270 780 0 0 {name=l143 lab=foot_n}
C {lab_pin.sym} 1270 750 0 0 {name=l144 lab=vss}
T {bit 1 n nand: static} 1210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l145 lab=trim[1]}
C {lab_pin.sym} 20 870 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l147 lab=enable_p_b1}
C {lab_pin.sym} 20 900 0 0 {name=l148 lab=vdd}
T {bit 1 p nand: static} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l149 lab=sign_b}
C {lab_pin.sym} 270 870 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 270 930 0 0 {name=l151 lab=enable_p_b1}
C {lab_pin.sym} 270 900 0 0 {name=l152 lab=vdd}
T {bit 1 p nand: static} 210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l153 lab=trim[1]}
C {lab_pin.sym} 520 870 0 0 {name=l154 lab=enable_p_b1}
C {lab_pin.sym} 520 930 0 0 {name=l155 lab=foot_p}
C {lab_pin.sym} 520 900 0 0 {name=l156 lab=vss}
T {bit 1 p nand: static} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 900 0 0 {name=l157 lab=trim[2]}
C {lab_pin.sym} 770 870 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 770 930 0 0 {name=l159 lab=enable_n_b2}
C {lab_pin.sym} 770 900 0 0 {name=l160 lab=vdd}
T {bit 2 n nand: static} 710 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l161 lab=trim[6]}
C {lab_pin.sym} 1020 870 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l163 lab=enable_n_b2}
C {lab_pin.sym} 1020 900 0 0 {name=l164 lab=vdd}
T {bit 2 n nand: static} 960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 900 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 900 0 0 {name=l165 lab=trim[2]}
C {lab_pin.sym} 1270 870 0 0 {name=l166 lab=enable_n_b2}
C {lab_pin.sym} 1270 930 0 0 {name=l167 lab=foot_n}
C {lab_pin.sym} 1270 900 0 0 {name=l168 lab=vss}
T {bit 2 n nand: static} 1210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l169 lab=trim[2]}
C {lab_pin.sym} 20 1020 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l171 lab=enable_p_b2}
C {lab_pin.sym} 20 1050 0 0 {name=l172 lab=vdd}
T {bit 2 p nand: static} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1050 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1050 0 0 {name=l173 lab=sign_b}
C {lab_pin.sym} 270 1020 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 270 1080 0 0 {name=l175 lab=enable_p_b2}
C {lab_pin.sym} 270 1050 0 0 {name=l176 lab=vdd}
T {bit 2 p nand: static} 210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1050 0 0 {name=l177 lab=trim[2]}
C {lab_pin.sym} 520 1020 0 0 {name=l178 lab=enable_p_b2}
C {lab_pin.sym} 520 1080 0 0 {name=l179 lab=foot_p}
C {lab_pin.sym} 520 1050 0 0 {name=l180 lab=vss}
T {bit 2 p nand: static} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1050 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1050 0 0 {name=l181 lab=trim[3]}
C {lab_pin.sym} 770 1020 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 770 1080 0 0 {name=l183 lab=enable_n_b3}
C {lab_pin.sym} 770 1050 0 0 {name=l184 lab=vdd}
T {bit 3 n nand: static} 710 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1050 0 0 {name=l185 lab=trim[6]}
C {lab_pin.sym} 1020 1020 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1020 1080 0 0 {name=l187 lab=enable_n_b3}
C {lab_pin.sym} 1020 1050 0 0 {name=l188 lab=vdd}
T {bit 3 n nand: static} 960 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1050 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1050 0 0 {name=l189 lab=trim[3]}
C {lab_pin.sym} 1270 1020 0 0 {name=l190 lab=enable_n_b3}
C {lab_pin.sym} 1270 1080 0 0 {name=l191 lab=foot_n}
C {lab_pin.sym} 1270 1050 0 0 {name=l192 lab=vss}
T {bit 3 n nand: static} 1210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l193 lab=trim[3]}
C {lab_pin.sym} 20 1170 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=enable_p_b3}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {bit 3 p nand: static} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l197 lab=sign_b}
C {lab_pin.sym} 270 1170 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 270 1230 0 0 {name=l199 lab=enable_p_b3}
C {lab_pin.sym} 270 1200 0 0 {name=l200 lab=vdd}
T {bit 3 p nand: static} 210 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l201 lab=trim[3]}
C {lab_pin.sym} 520 1170 0 0 {name=l202 lab=enable_p_b3}
C {lab_pin.sym} 520 1230 0 0 {name=l203 lab=foot_p}
C {lab_pin.sym} 520 1200 0 0 {name=l204 lab=vss}
T {bit 3 p nand: static} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1200 0 0 {name=l205 lab=trim[4]}
C {lab_pin.sym} 770 1170 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 770 1230 0 0 {name=l207 lab=enable_n_b4}
C {lab_pin.sym} 770 1200 0 0 {name=l208 lab=vdd}
T {bit 4 n nand: static} 710 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l209 lab=trim[6]}
C {lab_pin.sym} 1020 1170 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l211 lab=enable_n_b4}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=vdd}
T {bit 4 n nand: static} 960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1200 0 0 {name=l213 lab=trim[4]}
C {lab_pin.sym} 1270 1170 0 0 {name=l214 lab=enable_n_b4}
C {lab_pin.sym} 1270 1230 0 0 {name=l215 lab=foot_n}
C {lab_pin.sym} 1270 1200 0 0 {name=l216 lab=vss}
T {bit 4 n nand: static} 1210 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1350 0 0 {name=l217 lab=trim[4]}
C {lab_pin.sym} 20 1320 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 20 1380 0 0 {name=l219 lab=enable_p_b4}
C {lab_pin.sym} 20 1350 0 0 {name=l220 lab=vdd}
T {bit 4 p nand: static} -40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1350 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1350 0 0 {name=l221 lab=sign_b}
C {lab_pin.sym} 270 1320 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 270 1380 0 0 {name=l223 lab=enable_p_b4}
C {lab_pin.sym} 270 1350 0 0 {name=l224 lab=vdd}
T {bit 4 p nand: static} 210 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=l225 lab=trim[4]}
C {lab_pin.sym} 520 1320 0 0 {name=l226 lab=enable_p_b4}
C {lab_pin.sym} 520 1380 0 0 {name=l227 lab=foot_p}
C {lab_pin.sym} 520 1350 0 0 {name=l228 lab=vss}
T {bit 4 p nand: static} 460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1350 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1350 0 0 {name=l229 lab=trim[5]}
C {lab_pin.sym} 770 1320 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 770 1380 0 0 {name=l231 lab=enable_n_b5}
C {lab_pin.sym} 770 1350 0 0 {name=l232 lab=vdd}
T {bit 5 n nand: static} 710 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1350 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1350 0 0 {name=l233 lab=trim[6]}
C {lab_pin.sym} 1020 1320 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1020 1380 0 0 {name=l235 lab=enable_n_b5}
C {lab_pin.sym} 1020 1350 0 0 {name=l236 lab=vdd}
T {bit 5 n nand: static} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1350 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1350 0 0 {name=l237 lab=trim[5]}
C {lab_pin.sym} 1270 1320 0 0 {name=l238 lab=enable_n_b5}
C {lab_pin.sym} 1270 1380 0 0 {name=l239 lab=foot_n}
C {lab_pin.sym} 1270 1350 0 0 {name=l240 lab=vss}
T {bit 5 n nand: static} 1210 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l241 lab=trim[5]}
C {lab_pin.sym} 20 1470 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l243 lab=enable_p_b5}
C {lab_pin.sym} 20 1500 0 0 {name=l244 lab=vdd}
T {bit 5 p nand: static} -40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1500 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l245 lab=sign_b}
C {lab_pin.sym} 270 1470 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 270 1530 0 0 {name=l247 lab=enable_p_b5}
C {lab_pin.sym} 270 1500 0 0 {name=l248 lab=vdd}
T {bit 5 p nand: static} 210 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l249 lab=trim[5]}
C {lab_pin.sym} 520 1470 0 0 {name=l250 lab=enable_p_b5}
C {lab_pin.sym} 520 1530 0 0 {name=l251 lab=foot_p}
C {lab_pin.sym} 520 1500 0 0 {name=l252 lab=vss}
T {bit 5 p nand: static} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1500 0 0 {name=l253 lab=enable_p_b0}
C {lab_pin.sym} 770 1470 0 0 {name=l254 lab=drain_p}
C {lab_pin.sym} 770 1530 0 0 {name=l255 lab=cap_p0}
C {lab_pin.sym} 770 1500 0 0 {name=l256 lab=vdd}
T {bit 0 switch: 1x unit, passes vdd} 710 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l257 lab=enable_n_b0}
C {lab_pin.sym} 1020 1470 0 0 {name=l258 lab=drain_n}
C {lab_pin.sym} 1020 1530 0 0 {name=l259 lab=cap_n0}
C {lab_pin.sym} 1020 1500 0 0 {name=l260 lab=vdd}
T {bit 0 switch: 1x unit, passes vdd} 960 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1500 0 0 {name=l261 lab=enable_p_b1}
C {lab_pin.sym} 1270 1470 0 0 {name=l262 lab=drain_p}
C {lab_pin.sym} 1270 1530 0 0 {name=l263 lab=cap_p1}
C {lab_pin.sym} 1270 1500 0 0 {name=l264 lab=vdd}
T {bit 1 switch: 2x unit, passes vdd} 1210 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1650 0 0 {name=l265 lab=enable_n_b1}
C {lab_pin.sym} 20 1620 0 0 {name=l266 lab=drain_n}
C {lab_pin.sym} 20 1680 0 0 {name=l267 lab=cap_n1}
C {lab_pin.sym} 20 1650 0 0 {name=l268 lab=vdd}
T {bit 1 switch: 2x unit, passes vdd} -40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1650 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1650 0 0 {name=l269 lab=enable_p_b2}
C {lab_pin.sym} 270 1620 0 0 {name=l270 lab=drain_p}
C {lab_pin.sym} 270 1680 0 0 {name=l271 lab=cap_p2}
C {lab_pin.sym} 270 1650 0 0 {name=l272 lab=vdd}
T {bit 2 switch: 4x unit, passes vdd} 210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1650 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1650 0 0 {name=l273 lab=enable_n_b2}
C {lab_pin.sym} 520 1620 0 0 {name=l274 lab=drain_n}
C {lab_pin.sym} 520 1680 0 0 {name=l275 lab=cap_n2}
C {lab_pin.sym} 520 1650 0 0 {name=l276 lab=vdd}
T {bit 2 switch: 4x unit, passes vdd} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1650 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1650 0 0 {name=l277 lab=enable_p_b3}
C {lab_pin.sym} 770 1620 0 0 {name=l278 lab=drain_p}
C {lab_pin.sym} 770 1680 0 0 {name=l279 lab=cap_p3}
C {lab_pin.sym} 770 1650 0 0 {name=l280 lab=vdd}
T {bit 3 switch: 8x unit, passes vdd} 710 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1650 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 0 {name=l281 lab=enable_n_b3}
C {lab_pin.sym} 1020 1620 0 0 {name=l282 lab=drain_n}
C {lab_pin.sym} 1020 1680 0 0 {name=l283 lab=cap_n3}
C {lab_pin.sym} 1020 1650 0 0 {name=l284 lab=vdd}
T {bit 3 switch: 8x unit, passes vdd} 960 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1650 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1650 0 0 {name=l285 lab=enable_p_b4}
C {lab_pin.sym} 1270 1620 0 0 {name=l286 lab=drain_p}
C {lab_pin.sym} 1270 1680 0 0 {name=l287 lab=cap_p4}
C {lab_pin.sym} 1270 1650 0 0 {name=l288 lab=vdd}
T {bit 4 switch: 15x unit, passes vdd} 1210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l289 lab=enable_n_b4}
C {lab_pin.sym} 20 1770 0 0 {name=l290 lab=drain_n}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=cap_n4}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=vdd}
T {bit 4 switch: 15x unit, passes vdd} -40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1800 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1800 0 0 {name=l293 lab=enable_p_b5}
C {lab_pin.sym} 270 1770 0 0 {name=l294 lab=drain_p}
C {lab_pin.sym} 270 1830 0 0 {name=l295 lab=cap_p5}
C {lab_pin.sym} 270 1800 0 0 {name=l296 lab=vdd}
T {bit 5 switch: 29x unit, passes vdd} 210 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l297 lab=enable_n_b5}
C {lab_pin.sym} 520 1770 0 0 {name=l298 lab=drain_n}
C {lab_pin.sym} 520 1830 0 0 {name=l299 lab=cap_n5}
C {lab_pin.sym} 520 1800 0 0 {name=l300 lab=vdd}
T {bit 5 switch: 29x unit, passes vdd} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1800 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1770 0 0 {name=l301 lab=cap_p0}
C {lab_pin.sym} 750 1830 0 0 {name=l302 lab=vss}
T {bit 0: 1x 1.14 um square mim} 710 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l303 lab=cap_n0}
C {lab_pin.sym} 1000 1830 0 0 {name=l304 lab=vss}
T {bit 0: 1x 1.14 um square mim} 960 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 1800 0 0 {name=C3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1250 1770 0 0 {name=l305 lab=cap_p1}
C {lab_pin.sym} 1250 1830 0 0 {name=l306 lab=vss}
T {bit 1: 2x 1.14 um square mim} 1210 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1950 0 0 {name=C4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1920 0 0 {name=l307 lab=cap_n1}
C {lab_pin.sym} 0 1980 0 0 {name=l308 lab=vss}
T {bit 1: 2x 1.14 um square mim} -40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 1950 0 0 {name=C5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 250 1920 0 0 {name=l309 lab=cap_p2}
C {lab_pin.sym} 250 1980 0 0 {name=l310 lab=vss}
T {bit 2: 4x 1.14 um square mim} 210 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1950 0 0 {name=C6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 500 1920 0 0 {name=l311 lab=cap_n2}
C {lab_pin.sym} 500 1980 0 0 {name=l312 lab=vss}
T {bit 2: 4x 1.14 um square mim} 460 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1950 0 0 {name=C7 model=cap_cmim w=1.14e-6 l=1.14e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 750 1920 0 0 {name=l313 lab=cap_p3}
C {lab_pin.sym} 750 1980 0 0 {name=l314 lab=vss}
T {bit 3: 6x unit and one 1.14 by 2.01 um plate, 7.73 units} 710 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1950 0 0 {name=C8 model=cap_cmim w=1.14e-6 l=1.14e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 1000 1920 0 0 {name=l315 lab=cap_n3}
C {lab_pin.sym} 1000 1980 0 0 {name=l316 lab=vss}
T {bit 3: 6x unit and one 1.14 by 2.01 um plate, 7.73 units} 960 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 1950 0 0 {name=C9 model=cap_cmim w=1.14e-6 l=1.14e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 1250 1920 0 0 {name=l317 lab=cap_p4}
C {lab_pin.sym} 1250 1980 0 0 {name=l318 lab=vss}
T {bit 4: 15x unit, trimmed for the carry from 15 to 16} 1210 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C10 model=cap_cmim w=1.14e-6 l=1.14e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l319 lab=cap_n4}
C {lab_pin.sym} 0 2130 0 0 {name=l320 lab=vss}
T {bit 4: 15x unit, trimmed for the carry from 15 to 16} -40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 2100 0 0 {name=C11 model=cap_cmim w=1.14e-6 l=1.14e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 250 2070 0 0 {name=l321 lab=cap_p5}
C {lab_pin.sym} 250 2130 0 0 {name=l322 lab=vss}
T {bit 5: 27x unit and one 1.14 by 1.77 um plate, 28.5 units} 210 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2100 0 0 {name=C12 model=cap_cmim w=1.14e-6 l=1.14e-6 m=27 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l323 lab=cap_n5}
C {lab_pin.sym} 500 2130 0 0 {name=l324 lab=vss}
T {bit 5: 27x unit and one 1.14 by 1.77 um plate, 28.5 units} 460 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2100 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 2100 0 0 {name=l325 lab=clk}
C {lab_pin.sym} 770 2070 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 770 2130 0 0 {name=l327 lab=cap_p0}
C {lab_pin.sym} 770 2100 0 0 {name=l328 lab=vdd}
T {bit 0 precharge: 1x, full level at ss} 710 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=M77 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l329 lab=clk}
C {lab_pin.sym} 1020 2070 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 1020 2130 0 0 {name=l331 lab=cap_n0}
C {lab_pin.sym} 1020 2100 0 0 {name=l332 lab=vdd}
T {bit 0 precharge: 1x, full level at ss} 960 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2100 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 2100 0 0 {name=l333 lab=clk}
C {lab_pin.sym} 1270 2070 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1270 2130 0 0 {name=l335 lab=cap_p1}
C {lab_pin.sym} 1270 2100 0 0 {name=l336 lab=vdd}
T {bit 1 precharge: 1x, full level at ss} 1210 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2250 0 0 {name=M79 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 2250 0 0 {name=l337 lab=clk}
C {lab_pin.sym} 770 2220 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 770 2280 0 0 {name=l339 lab=cap_n1}
C {lab_pin.sym} 770 2250 0 0 {name=l340 lab=vdd}
T {bit 1 precharge: 1x, full level at ss} 710 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2250 0 0 {name=M80 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2250 0 0 {name=l341 lab=clk}
C {lab_pin.sym} 1020 2220 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 1020 2280 0 0 {name=l343 lab=cap_p2}
C {lab_pin.sym} 1020 2250 0 0 {name=l344 lab=vdd}
T {bit 2 precharge: 2x, full level at ss} 960 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2250 0 0 {name=M81 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 2250 0 0 {name=l345 lab=clk}
C {lab_pin.sym} 1270 2220 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 1270 2280 0 0 {name=l347 lab=cap_n2}
C {lab_pin.sym} 1270 2250 0 0 {name=l348 lab=vdd}
T {bit 2 precharge: 2x, full level at ss} 1210 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M82 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l349 lab=clk}
C {lab_pin.sym} 20 2220 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} 20 2280 0 0 {name=l351 lab=cap_p3}
C {lab_pin.sym} 20 2250 0 0 {name=l352 lab=vdd}
T {bit 3 precharge: 4x, full level at ss} -40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2250 0 0 {name=M83 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 2250 0 0 {name=l353 lab=clk}
C {lab_pin.sym} 270 2220 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 270 2280 0 0 {name=l355 lab=cap_n3}
C {lab_pin.sym} 270 2250 0 0 {name=l356 lab=vdd}
T {bit 3 precharge: 4x, full level at ss} 210 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2250 0 0 {name=M84 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2250 0 0 {name=l357 lab=clk}
C {lab_pin.sym} 520 2220 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 520 2280 0 0 {name=l359 lab=cap_p4}
C {lab_pin.sym} 520 2250 0 0 {name=l360 lab=vdd}
T {bit 4 precharge: 8x, full level at ss} 460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2400 0 0 {name=M85 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 2400 0 0 {name=l361 lab=clk}
C {lab_pin.sym} 770 2370 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 770 2430 0 0 {name=l363 lab=cap_n4}
C {lab_pin.sym} 770 2400 0 0 {name=l364 lab=vdd}
T {bit 4 precharge: 8x, full level at ss} 710 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=M86 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l365 lab=clk}
C {lab_pin.sym} 1020 2370 0 0 {name=l366 lab=vdd}
C {lab_pin.sym} 1020 2430 0 0 {name=l367 lab=cap_p5}
C {lab_pin.sym} 1020 2400 0 0 {name=l368 lab=vdd}
T {bit 5 precharge: 16x, full level at ss} 960 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2400 0 0 {name=M87 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 2400 0 0 {name=l369 lab=clk}
C {lab_pin.sym} 1270 2370 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} 1270 2430 0 0 {name=l371 lab=cap_n5}
C {lab_pin.sym} 1270 2400 0 0 {name=l372 lab=vdd}
T {bit 5 precharge: 16x, full level at ss} 1210 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l373 lab=clk}
C {lab_pin.sym} 20 2370 0 0 {name=l374 lab=latch_p}
C {lab_pin.sym} 20 2430 0 0 {name=l375 lab=latch_n}
C {lab_pin.sym} 20 2400 0 0 {name=l376 lab=vdd}
T {latch equaliser: no memory of the last decision} -40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2400 0 0 {name=M89 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 2400 0 0 {name=l377 lab=latch_p}
C {lab_pin.sym} 270 2370 0 0 {name=l378 lab=qb}
C {lab_pin.sym} 270 2430 0 0 {name=l379 lab=qb}
C {lab_pin.sym} 270 2400 0 0 {name=l380 lab=vdd}
T {balance: a third of the q pull-up, no memory} 210 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=M90 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2400 0 0 {name=l381 lab=latch_n}
C {lab_pin.sym} 520 2370 0 0 {name=l382 lab=q}
C {lab_pin.sym} 520 2430 0 0 {name=l383 lab=q}
C {lab_pin.sym} 520 2400 0 0 {name=l384 lab=vdd}
T {balance: a third of the qb pull-up, no memory} 460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2550 0 0 {name=C15 model=cap_cmim w=1.14e-6 l=2.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2520 0 0 {name=l_c15_top lab=cap_p3}
C {lab_pin.sym} 0 2580 0 0 {name=l_c15_bottom lab=vss}
T {bit 3 trim plate: MIM.a allows no plate under 1.14 um} -40 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 2550 0 0 {name=C16 model=cap_cmim w=1.14e-6 l=2.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 2520 0 0 {name=l_c16_top lab=cap_n3}
C {lab_pin.sym} 250 2580 0 0 {name=l_c16_bottom lab=vss}
T {bit 3 trim plate: MIM.a allows no plate under 1.14 um} 210 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2550 0 0 {name=C17 model=cap_cmim w=1.14e-6 l=1.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2520 0 0 {name=l_c17_top lab=cap_p5}
C {lab_pin.sym} 500 2580 0 0 {name=l_c17_bottom lab=vss}
T {bit 5 trim plate: MIM.a allows no plate under 1.14 um} 460 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 2550 0 0 {name=C18 model=cap_cmim w=1.14e-6 l=1.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 2520 0 0 {name=l_c18_top lab=cap_n5}
C {lab_pin.sym} 750 2580 0 0 {name=l_c18_bottom lab=vss}
T {bit 5 trim plate: MIM.a allows no plate under 1.14 um} 710 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2550 0 0 {name=C13 model=cap_cmim w=1.14e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2520 0 0 {name=l_c13_top lab=drain_p}
C {lab_pin.sym} 1000 2580 0 0 {name=l_c13_bottom lab=vss}
T {drain load: 8 fF keeps the trim unit under 4 mV at ss} 960 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 2550 0 0 {name=C14 model=cap_cmim w=1.14e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 2520 0 0 {name=l_c14_top lab=drain_n}
C {lab_pin.sym} 1250 2580 0 0 {name=l_c14_bottom lab=vss}
T {drain load: 8 fF keeps the trim unit under 4 mV at ss} 1210 2590 0 0 0.2 0.2 {}

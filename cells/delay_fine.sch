v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 40 0 0 {name=p1 lab=in}
C {opin.sym} -600 80 0 0 {name=p2 lab=out}
C {ipin.sym} -600 120 0 0 {name=p3 lab=code[3]}
C {ipin.sym} -600 160 0 0 {name=p4 lab=code[2]}
C {ipin.sym} -600 200 0 0 {name=p5 lab=code[1]}
C {ipin.sym} -600 240 0 0 {name=p6 lab=code[0]}
C {iopin.sym} -600 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0p l=0.13u w=0.925u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=x0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input buffer: 1.5 um of gate in all, the spine load of before} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI0n l=0.13u w=0.575u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=x0}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {input buffer: trip point below mid-rail against the slow edge at the spine end} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MI1p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {switched stage: the coarse line inverter} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI1n l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {switched stage: the coarse line inverter} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI2p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {second switched stage: the coarse line inverter} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MI2n l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {second switched stage: the coarse line inverter} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MI3p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=x3}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {line inverter: loads x2 as in the line} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MI3n l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=x3}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
T {line inverter: loads x2 as in the line} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MI4p l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 3220 30 0 1 {name=l34 lab=x4}
C {lab_pin.sym} 3220 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l36 lab=vdd}
T {two line inverters: load x3 as a tap loads the line} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MI4n l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=x3}
C {lab_pin.sym} 3620 -30 0 1 {name=l38 lab=x4}
C {lab_pin.sym} 3620 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=vss}
T {two line inverters: load x3 as a tap loads the line} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MI5p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l41 lab=x4}
C {lab_pin.sym} 4020 30 0 1 {name=l42 lab=out}
C {lab_pin.sym} 4020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 4020 0 0 1 {name=l44 lab=vdd}
T {drives the clock splitters of the bit} 4040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MI5n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 0 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 4420 -30 0 1 {name=l46 lab=out}
C {lab_pin.sym} 4420 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=l48 lab=vss}
T {drives the clock splitters of the bit} 4440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=code[0]}
C {lab_pin.sym} 20 330 0 1 {name=l50 lab=cb0}
C {lab_pin.sym} 20 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=vdd}
T {bit 0: code complement for the headers} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MC0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l53 lab=code[0]}
C {lab_pin.sym} 420 270 0 1 {name=l54 lab=cb0}
C {lab_pin.sym} 420 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l56 lab=vss}
T {bit 0: code complement for the headers} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLx10p l=0.13u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 820 330 0 1 {name=l58 lab=lox10}
C {lab_pin.sym} 820 270 0 1 {name=l59 lab=hpx10}
C {lab_pin.sym} 820 300 0 1 {name=l60 lab=vdd}
T {bit 0 on x1: 1 unit, 1.04 of a line finger sets an eighth of a tap} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MLx10n l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=x1}
C {lab_pin.sym} 1220 270 0 1 {name=l62 lab=lox10}
C {lab_pin.sym} 1220 330 0 1 {name=l63 lab=hnx10}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=vss}
T {bit 0 on x1: 1 unit, 1.04 of a line finger sets an eighth of a tap} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MHx10p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l65 lab=cb0}
C {lab_pin.sym} 1620 330 0 1 {name=l66 lab=hpx10}
C {lab_pin.sym} 1620 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l68 lab=vdd}
T {bit 0 on x1: header, one a unit} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MHx10n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l69 lab=code[0]}
C {lab_pin.sym} 2020 270 0 1 {name=l70 lab=hnx10}
C {lab_pin.sym} 2020 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l72 lab=vss}
T {bit 0 on x1: footer, one a unit} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MLx20p l=0.13u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l73 lab=x2}
C {lab_pin.sym} 2420 330 0 1 {name=l74 lab=lox20}
C {lab_pin.sym} 2420 270 0 1 {name=l75 lab=hpx20}
C {lab_pin.sym} 2420 300 0 1 {name=l76 lab=vdd}
T {bit 0 on x2: 1 unit, 1.04 of a line finger sets an eighth of a tap} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MLx20n l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l77 lab=x2}
C {lab_pin.sym} 2820 270 0 1 {name=l78 lab=lox20}
C {lab_pin.sym} 2820 330 0 1 {name=l79 lab=hnx20}
C {lab_pin.sym} 2820 300 0 1 {name=l80 lab=vss}
T {bit 0 on x2: 1 unit, 1.04 of a line finger sets an eighth of a tap} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=MHx20p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l81 lab=cb0}
C {lab_pin.sym} 3220 330 0 1 {name=l82 lab=hpx20}
C {lab_pin.sym} 3220 270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3220 300 0 1 {name=l84 lab=vdd}
T {bit 0 on x2: header, one a unit} 3240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MHx20n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l85 lab=code[0]}
C {lab_pin.sym} 3620 270 0 1 {name=l86 lab=hnx20}
C {lab_pin.sym} 3620 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l88 lab=vss}
T {bit 0 on x2: footer, one a unit} 3640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MC1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 300 0 0 {name=l89 lab=code[1]}
C {lab_pin.sym} 4020 330 0 1 {name=l90 lab=cb1}
C {lab_pin.sym} 4020 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 4020 300 0 1 {name=l92 lab=vdd}
T {bit 1: code complement for the headers} 4040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=MC1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 300 0 0 {name=l93 lab=code[1]}
C {lab_pin.sym} 4420 270 0 1 {name=l94 lab=cb1}
C {lab_pin.sym} 4420 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4420 300 0 1 {name=l96 lab=vss}
T {bit 1: code complement for the headers} 4440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLx11p l=0.13u w=1.04u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=x1}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=lox11}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=hpx11}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {bit 1 on x1: 2 units, 1.04 of a line finger sets an eighth of a tap} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MLx11n l=0.13u w=0.52u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 420 570 0 1 {name=l102 lab=lox11}
C {lab_pin.sym} 420 630 0 1 {name=l103 lab=hnx11}
C {lab_pin.sym} 420 600 0 1 {name=l104 lab=vss}
T {bit 1 on x1: 2 units, 1.04 of a line finger sets an eighth of a tap} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MHx11p l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l105 lab=cb1}
C {lab_pin.sym} 820 630 0 1 {name=l106 lab=hpx11}
C {lab_pin.sym} 820 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=vdd}
T {bit 1 on x1: header, one a unit} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MHx11n l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l109 lab=code[1]}
C {lab_pin.sym} 1220 570 0 1 {name=l110 lab=hnx11}
C {lab_pin.sym} 1220 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=vss}
T {bit 1 on x1: footer, one a unit} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MLx21p l=0.13u w=1.04u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l113 lab=x2}
C {lab_pin.sym} 1620 630 0 1 {name=l114 lab=lox21}
C {lab_pin.sym} 1620 570 0 1 {name=l115 lab=hpx21}
C {lab_pin.sym} 1620 600 0 1 {name=l116 lab=vdd}
T {bit 1 on x2: 2 units, 1.04 of a line finger sets an eighth of a tap} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MLx21n l=0.13u w=0.52u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l117 lab=x2}
C {lab_pin.sym} 2020 570 0 1 {name=l118 lab=lox21}
C {lab_pin.sym} 2020 630 0 1 {name=l119 lab=hnx21}
C {lab_pin.sym} 2020 600 0 1 {name=l120 lab=vss}
T {bit 1 on x2: 2 units, 1.04 of a line finger sets an eighth of a tap} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MHx21p l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l121 lab=cb1}
C {lab_pin.sym} 2420 630 0 1 {name=l122 lab=hpx21}
C {lab_pin.sym} 2420 570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=vdd}
T {bit 1 on x2: header, one a unit} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MHx21n l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l125 lab=code[1]}
C {lab_pin.sym} 2820 570 0 1 {name=l126 lab=hnx21}
C {lab_pin.sym} 2820 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=vss}
T {bit 1 on x2: footer, one a unit} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MC2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 600 0 0 {name=l129 lab=code[2]}
C {lab_pin.sym} 3220 630 0 1 {name=l130 lab=cb2}
C {lab_pin.sym} 3220 570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3220 600 0 1 {name=l132 lab=vdd}
T {bit 2: code complement for the headers} 3240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MC2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 600 0 0 {name=l133 lab=code[2]}
C {lab_pin.sym} 3620 570 0 1 {name=l134 lab=cb2}
C {lab_pin.sym} 3620 630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=l136 lab=vss}
T {bit 2: code complement for the headers} 3640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MLx12p l=0.13u w=1.04u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 600 0 0 {name=l137 lab=x1}
C {lab_pin.sym} 4020 630 0 1 {name=l138 lab=lox12}
C {lab_pin.sym} 4020 570 0 1 {name=l139 lab=hpx12}
C {lab_pin.sym} 4020 600 0 1 {name=l140 lab=vdd}
T {bit 2 on x1: 4 units, 1.04 of a line finger sets an eighth of a tap} 4040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=MLx12n l=0.13u w=0.52u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 600 0 0 {name=l141 lab=x1}
C {lab_pin.sym} 4420 570 0 1 {name=l142 lab=lox12}
C {lab_pin.sym} 4420 630 0 1 {name=l143 lab=hnx12}
C {lab_pin.sym} 4420 600 0 1 {name=l144 lab=vss}
T {bit 2 on x1: 4 units, 1.04 of a line finger sets an eighth of a tap} 4440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MHx12p l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l145 lab=cb2}
C {lab_pin.sym} 20 930 0 1 {name=l146 lab=hpx12}
C {lab_pin.sym} 20 870 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l148 lab=vdd}
T {bit 2 on x1: header, one a unit} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MHx12n l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l149 lab=code[2]}
C {lab_pin.sym} 420 870 0 1 {name=l150 lab=hnx12}
C {lab_pin.sym} 420 930 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l152 lab=vss}
T {bit 2 on x1: footer, one a unit} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MLx22p l=0.13u w=1.04u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l153 lab=x2}
C {lab_pin.sym} 820 930 0 1 {name=l154 lab=lox22}
C {lab_pin.sym} 820 870 0 1 {name=l155 lab=hpx22}
C {lab_pin.sym} 820 900 0 1 {name=l156 lab=vdd}
T {bit 2 on x2: 4 units, 1.04 of a line finger sets an eighth of a tap} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MLx22n l=0.13u w=0.52u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l157 lab=x2}
C {lab_pin.sym} 1220 870 0 1 {name=l158 lab=lox22}
C {lab_pin.sym} 1220 930 0 1 {name=l159 lab=hnx22}
C {lab_pin.sym} 1220 900 0 1 {name=l160 lab=vss}
T {bit 2 on x2: 4 units, 1.04 of a line finger sets an eighth of a tap} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MHx22p l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l161 lab=cb2}
C {lab_pin.sym} 1620 930 0 1 {name=l162 lab=hpx22}
C {lab_pin.sym} 1620 870 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l164 lab=vdd}
T {bit 2 on x2: header, one a unit} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MHx22n l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l165 lab=code[2]}
C {lab_pin.sym} 2020 870 0 1 {name=l166 lab=hnx22}
C {lab_pin.sym} 2020 930 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l168 lab=vss}
T {bit 2 on x2: footer, one a unit} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MC3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l169 lab=code[3]}
C {lab_pin.sym} 2420 930 0 1 {name=l170 lab=cb3}
C {lab_pin.sym} 2420 870 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2420 900 0 1 {name=l172 lab=vdd}
T {bit 3: code complement for the headers} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MC3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l173 lab=code[3]}
C {lab_pin.sym} 2820 870 0 1 {name=l174 lab=cb3}
C {lab_pin.sym} 2820 930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l176 lab=vss}
T {bit 3: code complement for the headers} 2840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=MLx13p l=0.13u w=1.04u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 3220 930 0 1 {name=l178 lab=lox13}
C {lab_pin.sym} 3220 870 0 1 {name=l179 lab=hpx13}
C {lab_pin.sym} 3220 900 0 1 {name=l180 lab=vdd}
T {bit 3 on x1: 8 units, 1.04 of a line finger sets an eighth of a tap} 3240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MLx13n l=0.13u w=0.52u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l181 lab=x1}
C {lab_pin.sym} 3620 870 0 1 {name=l182 lab=lox13}
C {lab_pin.sym} 3620 930 0 1 {name=l183 lab=hnx13}
C {lab_pin.sym} 3620 900 0 1 {name=l184 lab=vss}
T {bit 3 on x1: 8 units, 1.04 of a line finger sets an eighth of a tap} 3640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=MHx13p l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 900 0 0 {name=l185 lab=cb3}
C {lab_pin.sym} 4020 930 0 1 {name=l186 lab=hpx13}
C {lab_pin.sym} 4020 870 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 4020 900 0 1 {name=l188 lab=vdd}
T {bit 3 on x1: header, one a unit} 4040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 900 0 0 {name=MHx13n l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 900 0 0 {name=l189 lab=code[3]}
C {lab_pin.sym} 4420 870 0 1 {name=l190 lab=hnx13}
C {lab_pin.sym} 4420 930 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4420 900 0 1 {name=l192 lab=vss}
T {bit 3 on x1: footer, one a unit} 4440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MLx23p l=0.13u w=1.04u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l193 lab=x2}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=lox23}
C {lab_pin.sym} 20 1170 0 1 {name=l195 lab=hpx23}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
T {bit 3 on x2: 8 units, 1.04 of a line finger sets an eighth of a tap} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MLx23n l=0.13u w=0.52u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l197 lab=x2}
C {lab_pin.sym} 420 1170 0 1 {name=l198 lab=lox23}
C {lab_pin.sym} 420 1230 0 1 {name=l199 lab=hnx23}
C {lab_pin.sym} 420 1200 0 1 {name=l200 lab=vss}
T {bit 3 on x2: 8 units, 1.04 of a line finger sets an eighth of a tap} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MHx23p l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l201 lab=cb3}
C {lab_pin.sym} 820 1230 0 1 {name=l202 lab=hpx23}
C {lab_pin.sym} 820 1170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l204 lab=vdd}
T {bit 3 on x2: header, one a unit} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MHx23n l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l205 lab=code[3]}
C {lab_pin.sym} 1220 1170 0 1 {name=l206 lab=hnx23}
C {lab_pin.sym} 1220 1230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l208 lab=vss}
T {bit 3 on x2: footer, one a unit} 1240 1140 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=x0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input buffer: light load on the shared line} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=x0}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {input buffer: light load on the shared line} 440 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=code[0]}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=x1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=ld0}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {bit 0: 1 unit switches} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CLB0 model=cap_cmim w=1.3u l=1.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=ld0}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=vss}
T {bit 0: 1 unit caps, step near an eighth of a tap} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l23 lab=code[1]}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=x1}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=ld1}
C {lab_pin.sym} 2420 0 0 1 {name=l26 lab=vss}
T {bit 1: 2 unit switches} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CLB1 model=cap_cmim w=1.3u l=1.3u m=2 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l27 lab=ld1}
C {lab_pin.sym} 2800 30 0 0 {name=l28 lab=vss}
T {bit 1: 2 unit caps, step near an eighth of a tap} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l29 lab=code[2]}
C {lab_pin.sym} 3220 -30 0 1 {name=l30 lab=x1}
C {lab_pin.sym} 3220 30 0 1 {name=l31 lab=ld2}
C {lab_pin.sym} 3220 0 0 1 {name=l32 lab=vss}
T {bit 2: 4 unit switches} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CLB2 model=cap_cmim w=1.3u l=1.3u m=4 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l33 lab=ld2}
C {lab_pin.sym} 3600 30 0 0 {name=l34 lab=vss}
T {bit 2: 4 unit caps, step near an eighth of a tap} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l35 lab=code[3]}
C {lab_pin.sym} 4020 -30 0 1 {name=l36 lab=x1}
C {lab_pin.sym} 4020 30 0 1 {name=l37 lab=ld3}
C {lab_pin.sym} 4020 0 0 1 {name=l38 lab=vss}
T {bit 3: 8 unit switches} 4040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=CLB3 model=cap_cmim w=1.3u l=1.3u m=8 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l39 lab=ld3}
C {lab_pin.sym} 4400 30 0 0 {name=l40 lab=vss}
T {bit 3: 8 unit caps, step near an eighth of a tap} 4440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI2p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 20 330 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l44 lab=vdd}
T {coarse inverter: loads x1 like a line stage} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MI2n l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 420 270 0 1 {name=l46 lab=x2}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l48 lab=vss}
T {coarse inverter: loads x1 like a line stage} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MI3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 820 330 0 1 {name=l50 lab=out}
C {lab_pin.sym} 820 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l52 lab=vdd}
T {drives the clock splitters of the bit} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MI3n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 1220 270 0 1 {name=l54 lab=out}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
T {drives the clock splitters of the bit} 1240 240 0 0 0.2 0.2 {}

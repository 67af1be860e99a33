v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 40 0 0 {name=p1 lab=in}
C {opin.sym} -600 80 0 0 {name=p2 lab=clk}
C {opin.sym} -600 120 0 0 {name=p3 lab=clkb}
C {iopin.sym} -600 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a}
T {coupling: 100 fF, far above the gate it drives} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=a}
T {bias: about 50k, input corner near 20 MHz} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MA1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
T {first squarer, high gain at its trip point} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {first squarer, high gain at its trip point} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1620 30 0 1 {name=l14 lab=c}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vdd}
T {second squarer} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MA2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=b}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=c}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {second squarer} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MA3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l21 lab=c}
C {lab_pin.sym} 2420 30 0 1 {name=l22 lab=d}
C {lab_pin.sym} 2420 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdd}
T {clk branch} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MA3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l25 lab=c}
C {lab_pin.sym} 2820 -30 0 1 {name=l26 lab=d}
C {lab_pin.sym} 2820 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l28 lab=vss}
T {clk branch} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MA4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l29 lab=d}
C {lab_pin.sym} 3220 30 0 1 {name=l30 lab=clk}
C {lab_pin.sym} 3220 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l32 lab=vdd}
T {clk driver: delay_coarse input and averager} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MA4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l33 lab=d}
C {lab_pin.sym} 3620 -30 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 3620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l36 lab=vss}
T {clk driver: delay_coarse input and averager} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MA5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l37 lab=c}
C {lab_pin.sym} 4020 30 0 1 {name=l38 lab=e}
C {lab_pin.sym} 4020 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 4020 0 0 1 {name=l40 lab=vdd}
T {clkb branch, same depth as clk} 4040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MA5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 0 0 0 {name=l41 lab=c}
C {lab_pin.sym} 4420 -30 0 1 {name=l42 lab=e}
C {lab_pin.sym} 4420 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=l44 lab=vss}
T {clkb branch, same depth as clk} 4440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MA6p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l45 lab=e}
C {lab_pin.sym} 20 330 0 1 {name=l46 lab=f}
C {lab_pin.sym} 20 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=vdd}
T {clkb branch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MA6n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l49 lab=e}
C {lab_pin.sym} 420 270 0 1 {name=l50 lab=f}
C {lab_pin.sym} 420 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l52 lab=vss}
T {clkb branch} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MA7p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l53 lab=f}
C {lab_pin.sym} 820 330 0 1 {name=l54 lab=clkb}
C {lab_pin.sym} 820 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l56 lab=vdd}
T {clkb driver, loaded like clk} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MA7n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=f}
C {lab_pin.sym} 1220 270 0 1 {name=l58 lab=clkb}
C {lab_pin.sym} 1220 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l60 lab=vss}
T {clkb driver, loaded like clk} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 1600 330 0 0 {name=l62 lab=avgp}
T {average of clk: about 20k} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l63 lab=avgp}
C {lab_pin.sym} 2000 330 0 0 {name=l64 lab=vss}
T {1 pF: 1 GHz ripple under 5 mV} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l65 lab=clkb}
C {lab_pin.sym} 2400 330 0 0 {name=l66 lab=avgn}
T {average of clkb: matches clk} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CN model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l67 lab=avgn}
C {lab_pin.sym} 2800 330 0 0 {name=l68 lab=vss}
T {1 pF, matches clk} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 300 0 0 {name=RI w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 3200 330 0 0 {name=l70 lab=ibias}
T {bias branch about 8 uA at typ} 3240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MI l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 3620 270 0 1 {name=l72 lab=ibias}
C {lab_pin.sym} 3620 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l74 lab=vss}
T {bias diode, four times MT: the pair runs on a quarter of the branch, so the loop is damped} 3640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 300 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 4020 270 0 1 {name=l76 lab=tail}
C {lab_pin.sym} 4020 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 4020 300 0 1 {name=l78 lab=vss}
T {tail: 1:4 mirror, 1.7 uA at typ} 4040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 300 0 0 {name=l79 lab=avgn}
C {lab_pin.sym} 4420 270 0 1 {name=l80 lab=mir}
C {lab_pin.sym} 4420 330 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 4420 300 0 1 {name=l82 lab=vss}
T {pair: 8 um by 2 um, W/L of 4 for the same gm, a quarter of the offset of 2 by 0.5} 4440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l83 lab=avgp}
C {lab_pin.sym} 20 570 0 1 {name=l84 lab=vb}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l86 lab=vss}
T {pair: 8 um by 2 um, W/L of 4 for the same gm, a quarter of the offset of 2 by 0.5} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l87 lab=mir}
C {lab_pin.sym} 420 630 0 1 {name=l88 lab=mir}
C {lab_pin.sym} 420 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l90 lab=vdd}
T {mirror load, 1 um by 2 um: at the quarter current mir sits near vb, which holds the systematic offset to 2 mV} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l91 lab=mir}
C {lab_pin.sym} 820 630 0 1 {name=l92 lab=vb}
C {lab_pin.sym} 820 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l94 lab=vdd}
T {mirror load, matches MP1} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l95 lab=vb}
C {lab_pin.sym} 1200 630 0 0 {name=l96 lab=vss}
T {3.8 pF: dominant pole, with the quarter gm the loop settles well inside 400 ns} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l97 lab=vt}
C {lab_pin.sym} 1620 630 0 1 {name=l98 lab=vt}
C {lab_pin.sym} 1620 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l100 lab=vdd}
T {replica of the first squarer: its trip point} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l101 lab=vt}
C {lab_pin.sym} 2020 570 0 1 {name=l102 lab=vt}
C {lab_pin.sym} 2020 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l104 lab=vss}
T {replica of the first squarer: its trip point} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RL w=0.5e-6 l=800e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l105 lab=vb}
C {lab_pin.sym} 2400 630 0 0 {name=l106 lab=vt}
T {about 400k: keeps the dc gain at the quarter gm, vb rests at the trip point} 2440 540 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -90 400 -120 {lab=tail}
N 300 -150 300 -120 {lab=tail}
N 300 -120 400 -120 {lab=tail}
N 400 -120 500 -120 {lab=tail}
N 500 -120 500 -150 {lab=tail}
N 300 -60 360 -60 {lab=clk}
N 200 -180 260 -180 {lab=inp}
N 540 -180 600 -180 {lab=inn}
N 300 -210 300 -240 {lab=drain_p}
N 300 -240 300 -270 {lab=drain_p}
N -60 -240 300 -240 {lab=drain_p}
N -60 -390 -60 -240 {lab=drain_p}
N -100 -240 -60 -240 {lab=drain_p}
N -100 -240 -100 -130 {lab=drain_p}
N 500 -210 500 -240 {lab=drain_n}
N 500 -240 500 -270 {lab=drain_n}
N 500 -240 860 -240 {lab=drain_n}
N 860 -390 860 -240 {lab=drain_n}
N 860 -240 900 -240 {lab=drain_n}
N 900 -240 900 -130 {lab=drain_n}
N 300 -330 300 -350 {lab=latch_p}
N 300 -350 300 -390 {lab=latch_p}
N 140 -390 140 -350 {lab=latch_p}
N 140 -350 300 -350 {lab=latch_p}
N 300 -350 560 -350 {lab=latch_p}
N 560 -420 560 -350 {lab=latch_p}
N 560 -350 560 -300 {lab=latch_p}
N 540 -420 560 -420 {lab=latch_p}
N 540 -300 560 -300 {lab=latch_p}
N 500 -330 500 -370 {lab=latch_n}
N 500 -370 500 -390 {lab=latch_n}
N 660 -390 660 -370 {lab=latch_n}
N 500 -370 660 -370 {lab=latch_n}
N 240 -370 500 -370 {lab=latch_n}
N 240 -420 240 -370 {lab=latch_n}
N 240 -370 240 -300 {lab=latch_n}
N 240 -420 260 -420 {lab=latch_n}
N 240 -300 260 -300 {lab=latch_n}
N -60 -450 -60 -480 {lab=vdd}
N 140 -450 140 -480 {lab=vdd}
N 300 -450 300 -480 {lab=vdd}
N 500 -450 500 -480 {lab=vdd}
N 660 -450 660 -480 {lab=vdd}
N 860 -450 860 -480 {lab=vdd}
N -60 -480 140 -480 {lab=vdd}
N 140 -480 300 -480 {lab=vdd}
N 300 -480 500 -480 {lab=vdd}
N 500 -480 660 -480 {lab=vdd}
N 660 -480 860 -480 {lab=vdd}
N 860 -480 960 -480 {lab=vdd}
N 400 -30 400 0 {lab=vss}
N -100 -70 -100 0 {lab=vss}
N 900 -70 900 0 {lab=vss}
N -2320 0 -2090 0 {lab=vss}
N -2090 0 -1920 0 {lab=vss}
N -1920 0 -1520 0 {lab=vss}
N -1520 0 -1290 0 {lab=vss}
N -1290 0 -1120 0 {lab=vss}
N -1120 0 -720 0 {lab=vss}
N -720 0 -320 0 {lab=vss}
N -320 0 -100 0 {lab=vss}
N -100 0 400 0 {lab=vss}
N 400 0 900 0 {lab=vss}
N 900 0 1120 0 {lab=vss}
N 1120 0 1520 0 {lab=vss}
N 1520 0 1920 0 {lab=vss}
N 1920 0 2090 0 {lab=vss}
N 2090 0 2320 0 {lab=vss}
N 2320 0 2720 0 {lab=vss}
N 2720 0 2890 0 {lab=vss}
N 2890 0 3120 0 {lab=vss}
N 3120 0 3200 0 {lab=vss}
C {ipin.sym} 200 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 600 -180 0 1 {name=p2 lab=inn}
C {ipin.sym} 300 -60 0 0 {name=p3 lab=clk}
C {ipin.sym} -2300 240 0 0 {name=p4 lab=trim[6]}
C {ipin.sym} -2300 280 0 0 {name=p5 lab=trim[5]}
C {ipin.sym} -2300 320 0 0 {name=p6 lab=trim[4]}
C {ipin.sym} -2300 360 0 0 {name=p7 lab=trim[3]}
C {ipin.sym} -2300 400 0 0 {name=p8 lab=trim[2]}
C {ipin.sym} -2300 440 0 0 {name=p9 lab=trim[1]}
C {ipin.sym} -2300 480 0 0 {name=p10 lab=trim[0]}
C {opin.sym} 1500 -640 1 0 {name=p11 lab=q}
C {opin.sym} 1900 -640 1 0 {name=p12 lab=qb}
C {iopin.sym} 960 -480 0 0 {name=p13 lab=vdd}
C {iopin.sym} 3200 0 0 0 {name=p14 lab=vss}
C {lab_wire.sym} 350 -120 0 0 {name=l1 lab=tail}
C {lab_wire.sym} 120 -240 0 0 {name=l2 lab=drain_p}
C {lab_wire.sym} 720 -240 0 0 {name=l3 lab=drain_n}
C {lab_wire.sym} 200 -350 0 0 {name=l4 lab=latch_p}
C {lab_wire.sym} 620 -370 0 0 {name=l5 lab=latch_n}
N -320 -240 -100 -240 {lab=drain_p}
N -720 -240 -320 -240 {lab=drain_p}
N -1120 -240 -720 -240 {lab=drain_p}
N -1520 -240 -1120 -240 {lab=drain_p}
N -1920 -240 -1520 -240 {lab=drain_p}
N -2320 -240 -1920 -240 {lab=drain_p}
N -320 -240 -320 -220 {lab=drain_p}
N -720 -240 -720 -220 {lab=drain_p}
N -1120 -240 -1120 -220 {lab=drain_p}
N -1520 -240 -1520 -220 {lab=drain_p}
N -1920 -240 -1920 -220 {lab=drain_p}
N -2320 -240 -2320 -220 {lab=drain_p}
N -320 -160 -320 -130 {lab=cap_p0}
N -320 -130 -180 -130 {lab=cap_p0}
N -180 -160 -180 -130 {lab=cap_p0}
N -180 -220 -180 -230 {lab=vdd}
N -320 -70 -320 0 {lab=vss}
N -720 -160 -720 -130 {lab=cap_p1}
N -720 -130 -580 -130 {lab=cap_p1}
N -580 -160 -580 -130 {lab=cap_p1}
N -580 -220 -580 -230 {lab=vdd}
N -720 -70 -720 0 {lab=vss}
N -1120 -160 -1120 -130 {lab=cap_p2}
N -1120 -130 -980 -130 {lab=cap_p2}
N -980 -160 -980 -130 {lab=cap_p2}
N -980 -220 -980 -230 {lab=vdd}
N -1120 -70 -1120 0 {lab=vss}
N -1520 -160 -1520 -130 {lab=cap_p3}
N -1520 -130 -1380 -130 {lab=cap_p3}
N -1380 -160 -1380 -130 {lab=cap_p3}
N -1380 -130 -1290 -130 {lab=cap_p3}
N -1380 -220 -1380 -230 {lab=vdd}
N -1520 -70 -1520 0 {lab=vss}
N -1290 -70 -1290 0 {lab=vss}
N -1920 -160 -1920 -130 {lab=cap_p4}
N -1920 -130 -1780 -130 {lab=cap_p4}
N -1780 -160 -1780 -130 {lab=cap_p4}
N -1780 -220 -1780 -230 {lab=vdd}
N -1920 -70 -1920 0 {lab=vss}
N -2320 -160 -2320 -130 {lab=cap_p5}
N -2320 -130 -2180 -130 {lab=cap_p5}
N -2180 -160 -2180 -130 {lab=cap_p5}
N -2180 -130 -2090 -130 {lab=cap_p5}
N -2180 -220 -2180 -230 {lab=vdd}
N -2320 -70 -2320 0 {lab=vss}
N -2090 -70 -2090 0 {lab=vss}
N 900 -240 1120 -240 {lab=drain_n}
N 1120 -240 1520 -240 {lab=drain_n}
N 1520 -240 1920 -240 {lab=drain_n}
N 1920 -240 2320 -240 {lab=drain_n}
N 2320 -240 2720 -240 {lab=drain_n}
N 2720 -240 3120 -240 {lab=drain_n}
N 1120 -240 1120 -220 {lab=drain_n}
N 1520 -240 1520 -220 {lab=drain_n}
N 1920 -240 1920 -220 {lab=drain_n}
N 2320 -240 2320 -220 {lab=drain_n}
N 2720 -240 2720 -220 {lab=drain_n}
N 3120 -240 3120 -220 {lab=drain_n}
N 1120 -160 1120 -130 {lab=cap_n0}
N 980 -130 1120 -130 {lab=cap_n0}
N 980 -160 980 -130 {lab=cap_n0}
N 980 -220 980 -230 {lab=vdd}
N 1120 -70 1120 0 {lab=vss}
N 1520 -160 1520 -130 {lab=cap_n1}
N 1380 -130 1520 -130 {lab=cap_n1}
N 1380 -160 1380 -130 {lab=cap_n1}
N 1380 -220 1380 -230 {lab=vdd}
N 1520 -70 1520 0 {lab=vss}
N 1920 -160 1920 -130 {lab=cap_n2}
N 1780 -130 1920 -130 {lab=cap_n2}
N 1780 -160 1780 -130 {lab=cap_n2}
N 1780 -220 1780 -230 {lab=vdd}
N 1920 -70 1920 0 {lab=vss}
N 2320 -160 2320 -130 {lab=cap_n3}
N 2180 -130 2320 -130 {lab=cap_n3}
N 2180 -160 2180 -130 {lab=cap_n3}
N 2090 -130 2180 -130 {lab=cap_n3}
N 2180 -220 2180 -230 {lab=vdd}
N 2320 -70 2320 0 {lab=vss}
N 2090 -70 2090 0 {lab=vss}
N 2720 -160 2720 -130 {lab=cap_n4}
N 2580 -130 2720 -130 {lab=cap_n4}
N 2580 -160 2580 -130 {lab=cap_n4}
N 2580 -220 2580 -230 {lab=vdd}
N 2720 -70 2720 0 {lab=vss}
N 3120 -160 3120 -130 {lab=cap_n5}
N 2980 -130 3120 -130 {lab=cap_n5}
N 2980 -160 2980 -130 {lab=cap_n5}
N 2890 -130 2980 -130 {lab=cap_n5}
N 2980 -220 2980 -230 {lab=vdd}
N 3120 -70 3120 0 {lab=vss}
N 2890 -70 2890 0 {lab=vss}
C {lab_wire.sym} -190 -130 0 0 {name=l21 lab=cap_p0}
C {lab_wire.sym} -590 -130 0 0 {name=l22 lab=cap_p1}
C {lab_wire.sym} -990 -130 0 0 {name=l23 lab=cap_p2}
C {lab_wire.sym} -1390 -130 0 0 {name=l24 lab=cap_p3}
C {lab_wire.sym} -1790 -130 0 0 {name=l25 lab=cap_p4}
C {lab_wire.sym} -2190 -130 0 0 {name=l26 lab=cap_p5}
C {lab_wire.sym} 1110 -130 0 0 {name=l27 lab=cap_n0}
C {lab_wire.sym} 1510 -130 0 0 {name=l28 lab=cap_n1}
C {lab_wire.sym} 1910 -130 0 0 {name=l29 lab=cap_n2}
C {lab_wire.sym} 2310 -130 0 0 {name=l30 lab=cap_n3}
C {lab_wire.sym} 2710 -130 0 0 {name=l31 lab=cap_n4}
C {lab_wire.sym} 3110 -130 0 0 {name=l32 lab=cap_n5}
N 1200 -930 1200 -980 {lab=vdd}
N 1400 -930 1400 -980 {lab=vdd}
N 1600 -930 1600 -980 {lab=vdd}
N 1800 -930 1800 -980 {lab=vdd}
N 2000 -930 2000 -980 {lab=vdd}
N 2200 -930 2200 -980 {lab=vdd}
N 1200 -980 1400 -980 {lab=vdd}
N 1400 -980 1600 -980 {lab=vdd}
N 1600 -980 1800 -980 {lab=vdd}
N 1800 -980 2000 -980 {lab=vdd}
N 2000 -980 2200 -980 {lab=vdd}
N 1200 -730 1200 -680 {lab=vss}
N 1400 -730 1400 -680 {lab=vss}
N 1600 -730 1600 -680 {lab=vss}
N 1800 -730 1800 -680 {lab=vss}
N 2000 -730 2000 -680 {lab=vss}
N 2200 -730 2200 -680 {lab=vss}
N 1200 -680 1400 -680 {lab=vss}
N 1600 -680 1800 -680 {lab=vss}
N 2000 -680 2200 -680 {lab=vss}
N 1080 -830 1140 -830 {lab=latch_n}
N 1160 -900 1140 -900 {lab=latch_n}
N 1140 -900 1140 -830 {lab=latch_n}
N 1140 -830 1140 -760 {lab=latch_n}
N 1140 -760 1160 -760 {lab=latch_n}
N 1200 -870 1200 -830 {lab=down_q}
N 1200 -830 1200 -790 {lab=down_q}
N 1200 -830 1300 -830 {lab=down_q}
N 1300 -830 1300 -760 {lab=down_q}
N 1300 -760 1360 -760 {lab=down_q}
N 1400 -870 1400 -850 {lab=q}
N 1400 -850 1400 -790 {lab=q}
N 1400 -850 1500 -850 {lab=q}
N 1500 -850 1600 -850 {lab=q}
N 1500 -850 1500 -640 {lab=q}
N 1600 -870 1600 -850 {lab=q}
N 1600 -850 1600 -790 {lab=q}
N 1600 -850 1740 -850 {lab=q}
N 1760 -900 1740 -900 {lab=q}
N 1740 -900 1740 -850 {lab=q}
N 1740 -850 1740 -760 {lab=q}
N 1740 -760 1760 -760 {lab=q}
N 1640 -900 1660 -900 {lab=qb}
N 1660 -900 1660 -820 {lab=qb}
N 1660 -820 1660 -760 {lab=qb}
N 1640 -760 1660 -760 {lab=qb}
N 1660 -820 1800 -820 {lab=qb}
N 1800 -870 1800 -820 {lab=qb}
N 1800 -820 1800 -790 {lab=qb}
N 1800 -820 1900 -820 {lab=qb}
N 1900 -820 2000 -820 {lab=qb}
N 1900 -820 1900 -640 {lab=qb}
N 2000 -870 2000 -820 {lab=qb}
N 2000 -820 2000 -790 {lab=qb}
N 2200 -870 2200 -830 {lab=down_qb}
N 2200 -830 2200 -790 {lab=down_qb}
N 2100 -830 2200 -830 {lab=down_qb}
N 2100 -830 2100 -760 {lab=down_qb}
N 2040 -760 2100 -760 {lab=down_qb}
N 2240 -900 2260 -900 {lab=latch_p}
N 2260 -900 2260 -830 {lab=latch_p}
N 2260 -830 2260 -760 {lab=latch_p}
N 2240 -760 2260 -760 {lab=latch_p}
N 2260 -830 2320 -830 {lab=latch_p}
N 1200 -530 1200 -550 {lab=latch_p}
N 1200 -470 1200 -450 {lab=latch_n}
N 1600 -530 1600 -550 {lab=qb}
N 1600 -470 1600 -450 {lab=qb}
N 2000 -530 2000 -550 {lab=q}
N 2000 -470 2000 -450 {lab=q}
C {lab_pin.sym} 1200 -980 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1200 -680 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1800 -680 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2200 -680 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1080 -830 0 0 {name=l97 lab=latch_n}
C {lab_pin.sym} 2320 -830 0 1 {name=l98 lab=latch_p}
C {lab_wire.sym} 1260 -830 0 0 {name=l99 lab=down_q}
C {lab_wire.sym} 2160 -830 0 0 {name=l100 lab=down_qb}
N -1900 220 -1740 220 {lab=vdd}
N -1740 220 -1480 220 {lab=vdd}
N -1480 220 -1320 220 {lab=vdd}
N -1320 220 -1060 220 {lab=vdd}
N -1060 220 -900 220 {lab=vdd}
N -900 220 -640 220 {lab=vdd}
N -640 220 -480 220 {lab=vdd}
N -480 220 -220 220 {lab=vdd}
N -220 220 -60 220 {lab=vdd}
N -60 220 200 220 {lab=vdd}
N 200 220 360 220 {lab=vdd}
N -1900 460 -1480 460 {lab=foot_n}
N -1480 460 -1060 460 {lab=foot_n}
N -1060 460 -640 460 {lab=foot_n}
N -640 460 -220 460 {lab=foot_n}
N -220 460 200 460 {lab=foot_n}
N 200 460 700 460 {lab=foot_n}
N 700 460 700 490 {lab=foot_n}
N -1900 620 -1740 620 {lab=vdd}
N -1740 620 -1480 620 {lab=vdd}
N -1480 620 -1320 620 {lab=vdd}
N -1320 620 -1060 620 {lab=vdd}
N -1060 620 -900 620 {lab=vdd}
N -900 620 -640 620 {lab=vdd}
N -640 620 -480 620 {lab=vdd}
N -480 620 -220 620 {lab=vdd}
N -220 620 -60 620 {lab=vdd}
N -60 620 200 620 {lab=vdd}
N 200 620 360 620 {lab=vdd}
N 360 620 1100 620 {lab=vdd}
N -1900 860 -1480 860 {lab=foot_p}
N -1480 860 -1060 860 {lab=foot_p}
N -1060 860 -640 860 {lab=foot_p}
N -640 860 -220 860 {lab=foot_p}
N -220 860 200 860 {lab=foot_p}
N 200 860 700 860 {lab=foot_p}
N 700 860 700 890 {lab=foot_p}
N -1900 250 -1900 220 {lab=vdd}
N -1740 250 -1740 220 {lab=vdd}
N -1900 310 -1900 340 {lab=enable_n_b0}
N -1900 340 -1900 370 {lab=enable_n_b0}
N -1740 310 -1740 340 {lab=enable_n_b0}
N -1900 340 -1740 340 {lab=enable_n_b0}
N -1740 340 -1660 340 {lab=enable_n_b0}
N -1940 280 -1960 280 {lab=trim[0]}
N -1960 280 -1960 400 {lab=trim[0]}
N -1960 400 -1940 400 {lab=trim[0]}
N -1900 430 -1900 460 {lab=foot_n}
N -1480 250 -1480 220 {lab=vdd}
N -1320 250 -1320 220 {lab=vdd}
N -1480 310 -1480 340 {lab=enable_n_b1}
N -1480 340 -1480 370 {lab=enable_n_b1}
N -1320 310 -1320 340 {lab=enable_n_b1}
N -1480 340 -1320 340 {lab=enable_n_b1}
N -1320 340 -1240 340 {lab=enable_n_b1}
N -1520 280 -1540 280 {lab=trim[1]}
N -1540 280 -1540 400 {lab=trim[1]}
N -1540 400 -1520 400 {lab=trim[1]}
N -1480 430 -1480 460 {lab=foot_n}
N -1060 250 -1060 220 {lab=vdd}
N -900 250 -900 220 {lab=vdd}
N -1060 310 -1060 340 {lab=enable_n_b2}
N -1060 340 -1060 370 {lab=enable_n_b2}
N -900 310 -900 340 {lab=enable_n_b2}
N -1060 340 -900 340 {lab=enable_n_b2}
N -900 340 -820 340 {lab=enable_n_b2}
N -1100 280 -1120 280 {lab=trim[2]}
N -1120 280 -1120 400 {lab=trim[2]}
N -1120 400 -1100 400 {lab=trim[2]}
N -1060 430 -1060 460 {lab=foot_n}
N -640 250 -640 220 {lab=vdd}
N -480 250 -480 220 {lab=vdd}
N -640 310 -640 340 {lab=enable_n_b3}
N -640 340 -640 370 {lab=enable_n_b3}
N -480 310 -480 340 {lab=enable_n_b3}
N -640 340 -480 340 {lab=enable_n_b3}
N -480 340 -400 340 {lab=enable_n_b3}
N -680 280 -700 280 {lab=trim[3]}
N -700 280 -700 400 {lab=trim[3]}
N -700 400 -680 400 {lab=trim[3]}
N -640 430 -640 460 {lab=foot_n}
N -220 250 -220 220 {lab=vdd}
N -60 250 -60 220 {lab=vdd}
N -220 310 -220 340 {lab=enable_n_b4}
N -220 340 -220 370 {lab=enable_n_b4}
N -60 310 -60 340 {lab=enable_n_b4}
N -220 340 -60 340 {lab=enable_n_b4}
N -60 340 20 340 {lab=enable_n_b4}
N -260 280 -280 280 {lab=trim[4]}
N -280 280 -280 400 {lab=trim[4]}
N -280 400 -260 400 {lab=trim[4]}
N -220 430 -220 460 {lab=foot_n}
N 200 250 200 220 {lab=vdd}
N 360 250 360 220 {lab=vdd}
N 200 310 200 340 {lab=enable_n_b5}
N 200 340 200 370 {lab=enable_n_b5}
N 360 310 360 340 {lab=enable_n_b5}
N 200 340 360 340 {lab=enable_n_b5}
N 360 340 440 340 {lab=enable_n_b5}
N 160 280 140 280 {lab=trim[5]}
N 140 280 140 400 {lab=trim[5]}
N 140 400 160 400 {lab=trim[5]}
N 200 430 200 460 {lab=foot_n}
N -1900 650 -1900 620 {lab=vdd}
N -1740 650 -1740 620 {lab=vdd}
N -1900 710 -1900 740 {lab=enable_p_b0}
N -1900 740 -1900 770 {lab=enable_p_b0}
N -1740 710 -1740 740 {lab=enable_p_b0}
N -1900 740 -1740 740 {lab=enable_p_b0}
N -1740 740 -1660 740 {lab=enable_p_b0}
N -1940 680 -1960 680 {lab=trim[0]}
N -1960 680 -1960 800 {lab=trim[0]}
N -1960 800 -1940 800 {lab=trim[0]}
N -1900 830 -1900 860 {lab=foot_p}
N -1480 650 -1480 620 {lab=vdd}
N -1320 650 -1320 620 {lab=vdd}
N -1480 710 -1480 740 {lab=enable_p_b1}
N -1480 740 -1480 770 {lab=enable_p_b1}
N -1320 710 -1320 740 {lab=enable_p_b1}
N -1480 740 -1320 740 {lab=enable_p_b1}
N -1320 740 -1240 740 {lab=enable_p_b1}
N -1520 680 -1540 680 {lab=trim[1]}
N -1540 680 -1540 800 {lab=trim[1]}
N -1540 800 -1520 800 {lab=trim[1]}
N -1480 830 -1480 860 {lab=foot_p}
N -1060 650 -1060 620 {lab=vdd}
N -900 650 -900 620 {lab=vdd}
N -1060 710 -1060 740 {lab=enable_p_b2}
N -1060 740 -1060 770 {lab=enable_p_b2}
N -900 710 -900 740 {lab=enable_p_b2}
N -1060 740 -900 740 {lab=enable_p_b2}
N -900 740 -820 740 {lab=enable_p_b2}
N -1100 680 -1120 680 {lab=trim[2]}
N -1120 680 -1120 800 {lab=trim[2]}
N -1120 800 -1100 800 {lab=trim[2]}
N -1060 830 -1060 860 {lab=foot_p}
N -640 650 -640 620 {lab=vdd}
N -480 650 -480 620 {lab=vdd}
N -640 710 -640 740 {lab=enable_p_b3}
N -640 740 -640 770 {lab=enable_p_b3}
N -480 710 -480 740 {lab=enable_p_b3}
N -640 740 -480 740 {lab=enable_p_b3}
N -480 740 -400 740 {lab=enable_p_b3}
N -680 680 -700 680 {lab=trim[3]}
N -700 680 -700 800 {lab=trim[3]}
N -700 800 -680 800 {lab=trim[3]}
N -640 830 -640 860 {lab=foot_p}
N -220 650 -220 620 {lab=vdd}
N -60 650 -60 620 {lab=vdd}
N -220 710 -220 740 {lab=enable_p_b4}
N -220 740 -220 770 {lab=enable_p_b4}
N -60 710 -60 740 {lab=enable_p_b4}
N -220 740 -60 740 {lab=enable_p_b4}
N -60 740 20 740 {lab=enable_p_b4}
N -260 680 -280 680 {lab=trim[4]}
N -280 680 -280 800 {lab=trim[4]}
N -280 800 -260 800 {lab=trim[4]}
N -220 830 -220 860 {lab=foot_p}
N 200 650 200 620 {lab=vdd}
N 360 650 360 620 {lab=vdd}
N 200 710 200 740 {lab=enable_p_b5}
N 200 740 200 770 {lab=enable_p_b5}
N 360 710 360 740 {lab=enable_p_b5}
N 200 740 360 740 {lab=enable_p_b5}
N 360 740 440 740 {lab=enable_p_b5}
N 160 680 140 680 {lab=trim[5]}
N 140 680 140 800 {lab=trim[5]}
N 140 800 160 800 {lab=trim[5]}
N 200 830 200 860 {lab=foot_p}
N 1100 650 1100 620 {lab=vdd}
N 1100 710 1100 740 {lab=sign_b}
N 1100 740 1100 770 {lab=sign_b}
N 1100 740 1180 740 {lab=sign_b}
N 1060 680 1040 680 {lab=trim[6]}
N 1040 680 1040 740 {lab=trim[6]}
N 1040 740 1040 800 {lab=trim[6]}
N 1040 800 1060 800 {lab=trim[6]}
C {lab_pin.sym} -1900 220 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -1900 620 0 0 {name=l128 lab=vdd}
C {lab_wire.sym} -1800 460 0 0 {name=l129 lab=foot_n}
C {lab_wire.sym} -1800 860 0 0 {name=l130 lab=foot_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 0 0 {name=M1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -60 0 1 {name=l6 lab=vss}
T {tail: clk to q at ss after a full reset} 420 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -180 0 0 {name=M2 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l7 lab=vss}
T {input pair: 0.3 um sits below the halo vt rise, 3x the current cold} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -180 0 1 {name=M3 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -300 0 1 {name=l9 lab=vss}
T {cross nmos: regeneration} 580 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 1 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -420 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -420 0 1 {name=l11 lab=vdd}
T {cross pmos: 2 um, less gate load on the latch nodes} 280 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -420 0 1 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -420 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -420 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 140 -420 0 1 {name=l14 lab=vdd}
T {reset: 500 ps low phase} 100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 1 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -420 0 1 {name=l15 lab=clk}
C {lab_pin.sym} 660 -420 0 0 {name=l16 lab=vdd}
T {reset: 500 ps low phase} 600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -420 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -420 0 0 {name=l17 lab=clk}
C {lab_pin.sym} -60 -420 0 1 {name=l18 lab=vdd}
T {drain reset: full level at ss, 125 C} -160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -420 0 1 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -420 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 860 -420 0 0 {name=l20 lab=vdd}
T {drain reset: full level at ss, 125 C} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -900 0 1 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -900 0 0 {name=l101 lab=vdd}
T {skewed high: trips early} 2120 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -760 0 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -760 0 0 {name=l102 lab=vss}
T {skewed high: trips early} 2120 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -900 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -900 0 1 {name=l103 lab=vdd}
T {skewed high: trips early} 1140 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -760 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -760 0 1 {name=l104 lab=vss}
T {skewed high: trips early} 1140 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -900 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -900 0 0 {name=l105 lab=latch_p}
C {lab_pin.sym} 1400 -900 0 1 {name=l106 lab=vdd}
T {q pull-up: two deser inputs} 1300 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -760 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -760 0 1 {name=l107 lab=vss}
T {q pull-down: two deser inputs} 1300 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -900 0 1 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -900 0 1 {name=l108 lab=latch_n}
C {lab_pin.sym} 2000 -900 0 0 {name=l109 lab=vdd}
T {qb pull-up: two deser inputs} 1940 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -760 0 1 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -760 0 0 {name=l110 lab=vss}
T {qb pull-down: two deser inputs} 1940 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -900 0 1 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -900 0 0 {name=l111 lab=vdd}
T {keeper: weak, holds the cycle} 1540 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -760 0 1 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -760 0 0 {name=l112 lab=vss}
T {keeper: weak, holds the cycle} 1540 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -900 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -900 0 1 {name=l113 lab=vdd}
T {keeper: weak, holds the cycle} 1720 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -760 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -760 0 1 {name=l114 lab=vss}
T {keeper: weak, holds the cycle} 1720 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 680 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 740 0 0 {name=l131 lab=trim[6]}
C {lab_pin.sym} 1100 680 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1180 740 0 1 {name=l133 lab=sign_b}
T {sign inverter: static} 1000 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 800 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1100 830 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 520 0 0 {name=l136 lab=trim[6]}
C {lab_pin.sym} 700 520 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 700 550 0 1 {name=l138 lab=vss}
T {shared nand foot: static} 640 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 920 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 920 0 0 {name=l139 lab=sign_b}
C {lab_pin.sym} 700 920 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 700 950 0 1 {name=l141 lab=vss}
T {shared nand foot: static} 640 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 280 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1960 280 0 0 {name=l142 lab=trim[0]}
C {lab_pin.sym} -1900 280 0 1 {name=l143 lab=vdd}
T {bit 0 n nand: static} -1960 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1720 280 0 1 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1700 280 0 1 {name=l144 lab=trim[6]}
C {lab_pin.sym} -1740 280 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -1660 340 0 1 {name=l146 lab=enable_n_b0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1900 400 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 680 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1960 680 0 0 {name=l148 lab=trim[0]}
C {lab_pin.sym} -1900 680 0 1 {name=l149 lab=vdd}
T {bit 0 p nand: static} -1960 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1720 680 0 1 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1700 680 0 1 {name=l150 lab=sign_b}
C {lab_pin.sym} -1740 680 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} -1660 740 0 1 {name=l152 lab=enable_p_b0}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 800 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1900 800 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 280 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1540 280 0 0 {name=l154 lab=trim[1]}
C {lab_pin.sym} -1480 280 0 1 {name=l155 lab=vdd}
T {bit 1 n nand: static} -1540 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 280 0 1 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 280 0 1 {name=l156 lab=trim[6]}
C {lab_pin.sym} -1320 280 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} -1240 340 0 1 {name=l158 lab=enable_n_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 400 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 400 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 680 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1540 680 0 0 {name=l160 lab=trim[1]}
C {lab_pin.sym} -1480 680 0 1 {name=l161 lab=vdd}
T {bit 1 p nand: static} -1540 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 680 0 1 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 680 0 1 {name=l162 lab=sign_b}
C {lab_pin.sym} -1320 680 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -1240 740 0 1 {name=l164 lab=enable_p_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 800 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 800 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 280 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 280 0 0 {name=l166 lab=trim[2]}
C {lab_pin.sym} -1060 280 0 1 {name=l167 lab=vdd}
T {bit 2 n nand: static} -1120 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 280 0 1 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 280 0 1 {name=l168 lab=trim[6]}
C {lab_pin.sym} -900 280 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -820 340 0 1 {name=l170 lab=enable_n_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 400 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1060 400 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 680 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 680 0 0 {name=l172 lab=trim[2]}
C {lab_pin.sym} -1060 680 0 1 {name=l173 lab=vdd}
T {bit 2 p nand: static} -1120 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 680 0 1 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 680 0 1 {name=l174 lab=sign_b}
C {lab_pin.sym} -900 680 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -820 740 0 1 {name=l176 lab=enable_p_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 800 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1060 800 0 1 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 280 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 280 0 0 {name=l178 lab=trim[3]}
C {lab_pin.sym} -640 280 0 1 {name=l179 lab=vdd}
T {bit 3 n nand: static} -700 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 280 0 1 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 280 0 1 {name=l180 lab=trim[6]}
C {lab_pin.sym} -480 280 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} -400 340 0 1 {name=l182 lab=enable_n_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 400 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 400 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 680 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 680 0 0 {name=l184 lab=trim[3]}
C {lab_pin.sym} -640 680 0 1 {name=l185 lab=vdd}
T {bit 3 p nand: static} -700 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 680 0 1 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 680 0 1 {name=l186 lab=sign_b}
C {lab_pin.sym} -480 680 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} -400 740 0 1 {name=l188 lab=enable_p_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 800 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 800 0 1 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 280 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 280 0 0 {name=l190 lab=trim[4]}
C {lab_pin.sym} -220 280 0 1 {name=l191 lab=vdd}
T {bit 4 n nand: static} -280 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 280 0 1 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 1 {name=l192 lab=trim[6]}
C {lab_pin.sym} -60 280 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l194 lab=enable_n_b4}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 400 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 400 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 680 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 680 0 0 {name=l196 lab=trim[4]}
C {lab_pin.sym} -220 680 0 1 {name=l197 lab=vdd}
T {bit 4 p nand: static} -280 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 680 0 1 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 1 {name=l198 lab=sign_b}
C {lab_pin.sym} -60 680 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l200 lab=enable_p_b4}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 800 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 800 0 1 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 280 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 280 0 0 {name=l202 lab=trim[5]}
C {lab_pin.sym} 200 280 0 1 {name=l203 lab=vdd}
T {bit 5 n nand: static} 140 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 280 0 1 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 280 0 1 {name=l204 lab=trim[6]}
C {lab_pin.sym} 360 280 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l206 lab=enable_n_b5}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 400 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 400 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 680 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 680 0 0 {name=l208 lab=trim[5]}
C {lab_pin.sym} 200 680 0 1 {name=l209 lab=vdd}
T {bit 5 p nand: static} 140 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 680 0 1 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 680 0 1 {name=l210 lab=sign_b}
C {lab_pin.sym} 360 680 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 440 740 0 1 {name=l212 lab=enable_p_b5}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 800 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 800 0 1 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -190 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -190 0 0 {name=l33 lab=enable_p_b0}
C {lab_pin.sym} -320 -190 0 1 {name=l34 lab=vdd}
T {bit 0 switch: 1x unit, passes vdd} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -190 0 1 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -190 0 1 {name=l63 lab=enable_n_b0}
C {lab_pin.sym} 1120 -190 0 0 {name=l64 lab=vdd}
T {bit 0 switch: 1x unit, passes vdd} 1000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -190 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -760 -190 0 0 {name=l38 lab=enable_p_b1}
C {lab_pin.sym} -720 -190 0 1 {name=l39 lab=vdd}
T {bit 1 switch: 2x unit, passes vdd} -800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -190 0 1 {name=M67 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -190 0 1 {name=l68 lab=enable_n_b1}
C {lab_pin.sym} 1520 -190 0 0 {name=l69 lab=vdd}
T {bit 1 switch: 2x unit, passes vdd} 1400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -190 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1160 -190 0 0 {name=l43 lab=enable_p_b2}
C {lab_pin.sym} -1120 -190 0 1 {name=l44 lab=vdd}
T {bit 2 switch: 4x unit, passes vdd} -1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -190 0 1 {name=M69 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -190 0 1 {name=l73 lab=enable_n_b2}
C {lab_pin.sym} 1920 -190 0 0 {name=l74 lab=vdd}
T {bit 2 switch: 4x unit, passes vdd} 1800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1540 -190 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1560 -190 0 0 {name=l48 lab=enable_p_b3}
C {lab_pin.sym} -1520 -190 0 1 {name=l49 lab=vdd}
T {bit 3 switch: 8x unit, passes vdd} -1600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -190 0 1 {name=M71 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -190 0 1 {name=l78 lab=enable_n_b3}
C {lab_pin.sym} 2320 -190 0 0 {name=l79 lab=vdd}
T {bit 3 switch: 8x unit, passes vdd} 2200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1940 -190 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1960 -190 0 0 {name=l53 lab=enable_p_b4}
C {lab_pin.sym} -1920 -190 0 1 {name=l54 lab=vdd}
T {bit 4 switch: 15x unit, passes vdd} -2000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -190 0 1 {name=M73 l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -190 0 1 {name=l83 lab=enable_n_b4}
C {lab_pin.sym} 2720 -190 0 0 {name=l84 lab=vdd}
T {bit 4 switch: 15x unit, passes vdd} 2600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2340 -190 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2360 -190 0 0 {name=l58 lab=enable_p_b5}
C {lab_pin.sym} -2320 -190 0 1 {name=l59 lab=vdd}
T {bit 5 switch: 29x unit, passes vdd} -2400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -190 0 1 {name=M75 l=0.13u w=0.3u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -190 0 1 {name=l88 lab=enable_n_b5}
C {lab_pin.sym} 3120 -190 0 0 {name=l89 lab=vdd}
T {bit 5 switch: 29x unit, passes vdd} 3000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -320 -100 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
T {bit 0: 1x 1.14 by 1.15 um mim} -340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -100 0 1 {name=C2 model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
T {bit 0: 1x 1.14 by 1.15 um mim} 1100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -720 -100 0 0 {name=C3 model=cap_cmim w=1.14e-6 l=1.15e-6 m=2 spiceprefix=X}
T {bit 1: 2x 1.14 by 1.15 um mim} -740 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -100 0 1 {name=C4 model=cap_cmim w=1.14e-6 l=1.15e-6 m=2 spiceprefix=X}
T {bit 1: 2x 1.14 by 1.15 um mim} 1500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1120 -100 0 0 {name=C5 model=cap_cmim w=1.14e-6 l=1.15e-6 m=4 spiceprefix=X}
T {bit 2: 4x 1.14 by 1.15 um mim} -1140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -100 0 1 {name=C6 model=cap_cmim w=1.14e-6 l=1.15e-6 m=4 spiceprefix=X}
T {bit 2: 4x 1.14 by 1.15 um mim} 1900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1520 -100 0 0 {name=C7 model=cap_cmim w=1.14e-6 l=1.15e-6 m=6 spiceprefix=X}
T {bit 3: 6x unit and one 1.14 by 2.01 um plate, 7.73 units} -1540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2320 -100 0 1 {name=C8 model=cap_cmim w=1.14e-6 l=1.15e-6 m=6 spiceprefix=X}
T {bit 3: 6x unit and one 1.14 by 2.01 um plate, 7.73 units} 2100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1920 -100 0 0 {name=C9 model=cap_cmim w=1.14e-6 l=1.15e-6 m=15 spiceprefix=X}
T {bit 4: 15x unit, trimmed for the carry from 15 to 16} -1940 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -100 0 1 {name=C10 model=cap_cmim w=1.14e-6 l=1.15e-6 m=15 spiceprefix=X}
T {bit 4: 15x unit, trimmed for the carry from 15 to 16} 2520 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2320 -100 0 0 {name=C11 model=cap_cmim w=1.14e-6 l=1.15e-6 m=27 spiceprefix=X}
T {bit 5: 27x unit and one 1.14 by 1.77 um plate, 28.5 units} -2340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 -100 0 1 {name=C12 model=cap_cmim w=1.14e-6 l=1.15e-6 m=27 spiceprefix=X}
T {bit 5: 27x unit and one 1.14 by 1.77 um plate, 28.5 units} 2900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -190 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -190 0 0 {name=l35 lab=clk}
C {lab_pin.sym} -180 -230 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -180 -190 0 1 {name=l37 lab=vdd}
T {bit 0 precharge: 1x, full level at ss} -400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -190 0 1 {name=M77 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l65 lab=clk}
C {lab_pin.sym} 980 -230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 980 -190 0 0 {name=l67 lab=vdd}
T {bit 0 precharge: 1x, full level at ss} 1000 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -190 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -190 0 0 {name=l40 lab=clk}
C {lab_pin.sym} -580 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -580 -190 0 1 {name=l42 lab=vdd}
T {bit 1 precharge: 1x, full level at ss} -800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -190 0 1 {name=M79 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l70 lab=clk}
C {lab_pin.sym} 1380 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 -190 0 0 {name=l72 lab=vdd}
T {bit 1 precharge: 1x, full level at ss} 1400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -190 0 0 {name=M80 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -190 0 0 {name=l45 lab=clk}
C {lab_pin.sym} -980 -230 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -980 -190 0 1 {name=l47 lab=vdd}
T {bit 2 precharge: 2x, full level at ss} -1200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -190 0 1 {name=M81 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l75 lab=clk}
C {lab_pin.sym} 1780 -230 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1780 -190 0 0 {name=l77 lab=vdd}
T {bit 2 precharge: 2x, full level at ss} 1800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -190 0 0 {name=M82 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 -190 0 0 {name=l50 lab=clk}
C {lab_pin.sym} -1380 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -1380 -190 0 1 {name=l52 lab=vdd}
T {bit 3 precharge: 4x, full level at ss} -1600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -190 0 1 {name=M83 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=l80 lab=clk}
C {lab_pin.sym} 2180 -230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2180 -190 0 0 {name=l82 lab=vdd}
T {bit 3 precharge: 4x, full level at ss} 2200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -190 0 0 {name=M84 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -190 0 0 {name=l55 lab=clk}
C {lab_pin.sym} -1780 -230 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -1780 -190 0 1 {name=l57 lab=vdd}
T {bit 4 precharge: 8x, full level at ss} -2000 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -190 0 1 {name=M85 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l85 lab=clk}
C {lab_pin.sym} 2580 -230 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2580 -190 0 0 {name=l87 lab=vdd}
T {bit 4 precharge: 8x, full level at ss} 2600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -190 0 0 {name=M86 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2220 -190 0 0 {name=l60 lab=clk}
C {lab_pin.sym} -2180 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -2180 -190 0 1 {name=l62 lab=vdd}
T {bit 5 precharge: 16x, full level at ss} -2400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -190 0 1 {name=M87 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 1 {name=l90 lab=clk}
C {lab_pin.sym} 2980 -230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2980 -190 0 0 {name=l92 lab=vdd}
T {bit 5 precharge: 16x, full level at ss} 3000 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -500 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -500 0 0 {name=l115 lab=clk}
C {lab_pin.sym} 1200 -550 0 1 {name=l116 lab=latch_p}
C {lab_pin.sym} 1200 -450 0 1 {name=l117 lab=latch_n}
C {lab_pin.sym} 1200 -500 0 1 {name=l118 lab=vdd}
T {latch equaliser: no memory of the last decision} 1120 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -500 0 0 {name=M89 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -500 0 0 {name=l119 lab=latch_p}
C {lab_pin.sym} 1600 -550 0 1 {name=l120 lab=qb}
C {lab_pin.sym} 1600 -450 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 1600 -500 0 1 {name=l122 lab=vdd}
T {balance: a third of the q pull-up, no memory} 1520 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -500 0 0 {name=M90 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -500 0 0 {name=l123 lab=latch_n}
C {lab_pin.sym} 2000 -550 0 1 {name=l124 lab=q}
C {lab_pin.sym} 2000 -450 0 1 {name=l125 lab=q}
C {lab_pin.sym} 2000 -500 0 1 {name=l126 lab=vdd}
T {balance: a third of the qb pull-up, no memory} 1920 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1290 -100 0 1 {name=C15 model=cap_cmim w=1.14e-6 l=2.01e-6 m=1 spiceprefix=X}
T {bit 3 trim plate: MIM.a allows no plate under 1.14 um} -1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2090 -100 0 0 {name=C16 model=cap_cmim w=1.14e-6 l=2.01e-6 m=1 spiceprefix=X}
T {bit 3 trim plate: MIM.a allows no plate under 1.14 um} 2100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2090 -100 0 1 {name=C17 model=cap_cmim w=1.14e-6 l=1.77e-6 m=1 spiceprefix=X}
T {bit 5 trim plate: MIM.a allows no plate under 1.14 um} -2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2890 -100 0 0 {name=C18 model=cap_cmim w=1.14e-6 l=1.77e-6 m=1 spiceprefix=X}
T {bit 5 trim plate: MIM.a allows no plate under 1.14 um} 2900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=C13 model=cap_cmim w=1.14e-6 l=4.4e-6 m=1 spiceprefix=X}
T {drain load: 8 fF keeps the trim unit under 4 mV at ss} 10 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C14 model=cap_cmim w=1.14e-6 l=4.4e-6 m=1 spiceprefix=X}
T {drain load: 8 fF keeps the trim unit under 4 mV at ss} 800 -100 0 1 0.2 0.2 {}

delay line walk: every coarse tap on a running 1 GHz clock, fine codes 0 to 7 on eight bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}

* four edges to load the select flops, a pause to empty the line, then 1 GHz
vck ck0 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2n 0 2.03n {vdd} 2.5n {vdd} 2.53n 0
+ 3n 0 3.03n {vdd} 3.5n {vdd} 3.53n 0 4n 0 4.03n {vdd} 4.5n {vdd} 4.53n 0
+ 8n 0 8.03n {vdd} 8.5n {vdd} 8.53n 0 9n 0) r=8n
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 ckin ck1 vdd 0 sg13g2_inv_4

* coarse tap walked one step a clk_125 cycle, through register inverters
vsel0 nsel0 0 pwl(
+ 0.000n {vdd} 14.000n {vdd} 14.030n 0 22.040n 0 22.070n {vdd} 30.080n {vdd} 30.110n 0 38.120n 0
+ 38.150n {vdd} 46.160n {vdd} 46.190n 0 54.200n 0 54.230n {vdd} 62.240n {vdd} 62.270n 0 70.280n 0
+ 70.310n {vdd} 78.320n {vdd} 78.350n 0 86.360n 0 86.390n {vdd} 94.400n {vdd} 94.430n 0 102.440n 0
+ 102.470n {vdd} 110.480n {vdd} 110.510n 0 118.520n 0 118.550n {vdd} 126.560n {vdd} 126.590n 0
+ 134.600n 0 134.630n {vdd} 142.640n {vdd} 142.670n 0 150.680n 0 150.710n {vdd} 158.720n {vdd}
+ 158.750n 0 166.760n 0 166.790n {vdd} 174.800n {vdd} 174.830n 0 182.840n 0 182.870n {vdd}
+ 190.880n {vdd} 190.910n 0 198.920n 0 198.950n {vdd} 206.960n {vdd} 206.990n 0 215.000n 0
+ 215.030n {vdd} 223.040n {vdd} 223.070n 0 231.080n 0 231.110n {vdd} 239.120n {vdd} 239.150n 0
+ 247.160n 0 247.190n {vdd} 255.200n {vdd} 255.230n 0
+ )
vsel1 nsel1 0 pwl(
+ 0.000n {vdd} 22.040n {vdd} 22.070n 0 38.120n 0 38.150n {vdd} 54.200n {vdd} 54.230n 0 70.280n 0
+ 70.310n {vdd} 86.360n {vdd} 86.390n 0 102.440n 0 102.470n {vdd} 118.520n {vdd} 118.550n 0
+ 134.600n 0 134.630n {vdd} 150.680n {vdd} 150.710n 0 166.760n 0 166.790n {vdd} 182.840n {vdd}
+ 182.870n 0 198.920n 0 198.950n {vdd} 215.000n {vdd} 215.030n 0 231.080n 0 231.110n {vdd}
+ 247.160n {vdd} 247.190n 0
+ )
vsel2 nsel2 0 pwl(
+ 0.000n {vdd} 38.120n {vdd} 38.150n 0 70.280n 0 70.310n {vdd} 102.440n {vdd} 102.470n 0 134.600n 0
+ 134.630n {vdd} 166.760n {vdd} 166.790n 0 198.920n 0 198.950n {vdd} 231.080n {vdd} 231.110n 0
+ )
vsel3 nsel3 0 pwl(
+ 0.000n {vdd} 70.280n {vdd} 70.310n 0 134.600n 0 134.630n {vdd} 198.920n {vdd} 198.950n 0
+ )
vsel4 nsel4 0 pwl(
+ 0.000n {vdd} 134.600n {vdd} 134.630n 0
+ )
xsel0 sel0 nsel0 vdd 0 sg13g2_inv_1
xsel1 sel1 nsel1 vdd 0 sg13g2_inv_1
xsel2 sel2 nsel2 vdd 0 sg13g2_inv_1
xsel3 sel3 nsel3 vdd 0 sg13g2_inv_1
xsel4 sel4 nsel4 vdd 0 sg13g2_inv_1
xdut ckin cout sel4 sel3 sel2 sel1 sel0 vdd 0 delay_coarse

* word clocks, reset released during the pause
vrst nrst 0 pwl(0 {vdd} 6n {vdd} 6.03n 0)
xrst rst_n nrst vdd 0 sg13g2_inv_1
xdiv cout rst_n clk_250 clk_125 vdd 0 div4
c250 clk_250 0 20f
c125 clk_125 0 20f

* fine code levels from register inverters
vhigh nhigh 0 0
vlow nlow 0 {vdd}
xhigh high nhigh vdd 0 sg13g2_inv_1
xlow low nlow vdd 0 sg13g2_inv_1

* sixteen bits, codes 0 to 7 on the first eight
xf0 cout f0 low low low low vdd 0 delay_fine
xf1 cout f1 low low low high vdd 0 delay_fine
xf2 cout f2 low low high low vdd 0 delay_fine
xf3 cout f3 low low high high vdd 0 delay_fine
xf4 cout f4 low high low low vdd 0 delay_fine
xf5 cout f5 low high low high vdd 0 delay_fine
xf6 cout f6 low high high low vdd 0 delay_fine
xf7 cout f7 low high high high vdd 0 delay_fine
xf8 cout f8 low low low low vdd 0 delay_fine
xf9 cout f9 low low low low vdd 0 delay_fine
xf10 cout f10 low low low low vdd 0 delay_fine
xf11 cout f11 low low low low vdd 0 delay_fine
xf12 cout f12 low low low low vdd 0 delay_fine
xf13 cout f13 low low low low vdd 0 delay_fine
xf14 cout f14 low low low low vdd 0 delay_fine
xf15 cout f15 low low low low vdd 0 delay_fine

* clock splitters, slicer (40 fF) and deser4 (15 fF) clock inputs as capacitors
xe0a e0a f0 vdd 0 sg13g2_inv_4
xe0b ce0 e0a vdd 0 sg13g2_inv_8
xo0 co0 f0 vdd 0 sg13g2_inv_4
cce0 ce0 0 55f
cco0 co0 0 55f
xe1a e1a f1 vdd 0 sg13g2_inv_4
xe1b ce1 e1a vdd 0 sg13g2_inv_8
xo1 co1 f1 vdd 0 sg13g2_inv_4
cce1 ce1 0 55f
cco1 co1 0 55f
xe2a e2a f2 vdd 0 sg13g2_inv_4
xe2b ce2 e2a vdd 0 sg13g2_inv_8
xo2 co2 f2 vdd 0 sg13g2_inv_4
cce2 ce2 0 55f
cco2 co2 0 55f
xe3a e3a f3 vdd 0 sg13g2_inv_4
xe3b ce3 e3a vdd 0 sg13g2_inv_8
xo3 co3 f3 vdd 0 sg13g2_inv_4
cce3 ce3 0 55f
cco3 co3 0 55f
xe4a e4a f4 vdd 0 sg13g2_inv_4
xe4b ce4 e4a vdd 0 sg13g2_inv_8
xo4 co4 f4 vdd 0 sg13g2_inv_4
cce4 ce4 0 55f
cco4 co4 0 55f
xe5a e5a f5 vdd 0 sg13g2_inv_4
xe5b ce5 e5a vdd 0 sg13g2_inv_8
xo5 co5 f5 vdd 0 sg13g2_inv_4
cce5 ce5 0 55f
cco5 co5 0 55f
xe6a e6a f6 vdd 0 sg13g2_inv_4
xe6b ce6 e6a vdd 0 sg13g2_inv_8
xo6 co6 f6 vdd 0 sg13g2_inv_4
cce6 ce6 0 55f
cco6 co6 0 55f
xe7a e7a f7 vdd 0 sg13g2_inv_4
xe7b ce7 e7a vdd 0 sg13g2_inv_8
xo7 co7 f7 vdd 0 sg13g2_inv_4
cce7 ce7 0 55f
cco7 co7 0 55f
xe8a e8a f8 vdd 0 sg13g2_inv_4
xe8b ce8 e8a vdd 0 sg13g2_inv_8
xo8 co8 f8 vdd 0 sg13g2_inv_4
cce8 ce8 0 55f
cco8 co8 0 55f
xe9a e9a f9 vdd 0 sg13g2_inv_4
xe9b ce9 e9a vdd 0 sg13g2_inv_8
xo9 co9 f9 vdd 0 sg13g2_inv_4
cce9 ce9 0 55f
cco9 co9 0 55f
xe10a e10a f10 vdd 0 sg13g2_inv_4
xe10b ce10 e10a vdd 0 sg13g2_inv_8
xo10 co10 f10 vdd 0 sg13g2_inv_4
cce10 ce10 0 55f
cco10 co10 0 55f
xe11a e11a f11 vdd 0 sg13g2_inv_4
xe11b ce11 e11a vdd 0 sg13g2_inv_8
xo11 co11 f11 vdd 0 sg13g2_inv_4
cce11 ce11 0 55f
cco11 co11 0 55f
xe12a e12a f12 vdd 0 sg13g2_inv_4
xe12b ce12 e12a vdd 0 sg13g2_inv_8
xo12 co12 f12 vdd 0 sg13g2_inv_4
cce12 ce12 0 55f
cco12 co12 0 55f
xe13a e13a f13 vdd 0 sg13g2_inv_4
xe13b ce13 e13a vdd 0 sg13g2_inv_8
xo13 co13 f13 vdd 0 sg13g2_inv_4
cce13 ce13 0 55f
cco13 co13 0 55f
xe14a e14a f14 vdd 0 sg13g2_inv_4
xe14b ce14 e14a vdd 0 sg13g2_inv_8
xo14 co14 f14 vdd 0 sg13g2_inv_4
cce14 ce14 0 55f
cco14 co14 0 55f
xe15a e15a f15 vdd 0 sg13g2_inv_4
xe15b ce15 e15a vdd 0 sg13g2_inv_8
xo15 co15 f15 vdd 0 sg13g2_inv_4
cce15 ce15 0 55f
cco15 co15 0 55f

.control
set num_threads=1
save v(ckin) v(cout) v(clk_125) v(clk_250) v(f0) v(f7) v(sel0)
tran 5p 20n
rusage time
meas tran tck when v(ckin)=0.6 rise=1 td=7.9n
meas tran tout when v(cout)=0.6 rise=1 td=7.9n
meas tran t125a when v(clk_125)=0.6 rise=1 td=6n
meas tran t125b when v(clk_125)=0.6 rise=2 td=6n
meas tran t250a when v(clk_250)=0.6 rise=1 td=6n
meas tran tf0 when v(f0)=0.6 rise=1 td=12n
meas tran tf7 when v(f7)=0.6 rise=1 td=12n
meas tran to12 when v(cout)=0.6 rise=1 td=12n
.endc
.end

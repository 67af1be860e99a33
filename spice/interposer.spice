.subckt interposer a1 v1 b1 a2 v2 b2 vss params: r_per_mm=70 l_per_mm=0.5n lm_per_mm=0.15n c_per_mm=100f cc_per_mm=50f length=4 cpad=98f

* copper is specified at 25 C, but the kit runs ngspice at tnom 27 C, so the model carries its own tnom
.model copper r tnom=25 tc1=3.9e-3
.param dl={length/20}
.param rs={r_per_mm*dl} ls={l_per_mm*dl} km={lm_per_mm/l_per_mm}
.param cs={c_per_mm*dl} ccs={cc_per_mm*dl}

* pads
cpad_a1 a1 vss {cpad}
cpad_a2 a2 vss {cpad}
cpad_v1 v1 vss {cpad}
cpad_v2 v2 vss {cpad}
cpad_b1 b1 vss {cpad}
cpad_b2 b2 vss {cpad}

* section 1
ra1 a1 am1 copper r={rs}
la1 am1 a_1 {ls}
rv1 v1 vm1 copper r={rs}
lv1 vm1 v_1 {ls}
rb1 b1 bm1 copper r={rs}
lb1 bm1 b_1 {ls}
kav1 la1 lv1 {km}
kvb1 lv1 lb1 {km}
ca1l a1 vss {cs/2}
cv1l v1 vss {cs/2}
cb1l b1 vss {cs/2}
cav1l a1 v1 {ccs/2}
cvb1l v1 b1 {ccs/2}
ca1r a_1 vss {cs/2}
cv1r v_1 vss {cs/2}
cb1r b_1 vss {cs/2}
cav1r a_1 v_1 {ccs/2}
cvb1r v_1 b_1 {ccs/2}

* section 2
ra2 a_1 am2 copper r={rs}
la2 am2 a_2 {ls}
rv2 v_1 vm2 copper r={rs}
lv2 vm2 v_2 {ls}
rb2 b_1 bm2 copper r={rs}
lb2 bm2 b_2 {ls}
kav2 la2 lv2 {km}
kvb2 lv2 lb2 {km}
ca2l a_1 vss {cs/2}
cv2l v_1 vss {cs/2}
cb2l b_1 vss {cs/2}
cav2l a_1 v_1 {ccs/2}
cvb2l v_1 b_1 {ccs/2}
ca2r a_2 vss {cs/2}
cv2r v_2 vss {cs/2}
cb2r b_2 vss {cs/2}
cav2r a_2 v_2 {ccs/2}
cvb2r v_2 b_2 {ccs/2}

* section 3
ra3 a_2 am3 copper r={rs}
la3 am3 a_3 {ls}
rv3 v_2 vm3 copper r={rs}
lv3 vm3 v_3 {ls}
rb3 b_2 bm3 copper r={rs}
lb3 bm3 b_3 {ls}
kav3 la3 lv3 {km}
kvb3 lv3 lb3 {km}
ca3l a_2 vss {cs/2}
cv3l v_2 vss {cs/2}
cb3l b_2 vss {cs/2}
cav3l a_2 v_2 {ccs/2}
cvb3l v_2 b_2 {ccs/2}
ca3r a_3 vss {cs/2}
cv3r v_3 vss {cs/2}
cb3r b_3 vss {cs/2}
cav3r a_3 v_3 {ccs/2}
cvb3r v_3 b_3 {ccs/2}

* section 4
ra4 a_3 am4 copper r={rs}
la4 am4 a_4 {ls}
rv4 v_3 vm4 copper r={rs}
lv4 vm4 v_4 {ls}
rb4 b_3 bm4 copper r={rs}
lb4 bm4 b_4 {ls}
kav4 la4 lv4 {km}
kvb4 lv4 lb4 {km}
ca4l a_3 vss {cs/2}
cv4l v_3 vss {cs/2}
cb4l b_3 vss {cs/2}
cav4l a_3 v_3 {ccs/2}
cvb4l v_3 b_3 {ccs/2}
ca4r a_4 vss {cs/2}
cv4r v_4 vss {cs/2}
cb4r b_4 vss {cs/2}
cav4r a_4 v_4 {ccs/2}
cvb4r v_4 b_4 {ccs/2}

* section 5
ra5 a_4 am5 copper r={rs}
la5 am5 a_5 {ls}
rv5 v_4 vm5 copper r={rs}
lv5 vm5 v_5 {ls}
rb5 b_4 bm5 copper r={rs}
lb5 bm5 b_5 {ls}
kav5 la5 lv5 {km}
kvb5 lv5 lb5 {km}
ca5l a_4 vss {cs/2}
cv5l v_4 vss {cs/2}
cb5l b_4 vss {cs/2}
cav5l a_4 v_4 {ccs/2}
cvb5l v_4 b_4 {ccs/2}
ca5r a_5 vss {cs/2}
cv5r v_5 vss {cs/2}
cb5r b_5 vss {cs/2}
cav5r a_5 v_5 {ccs/2}
cvb5r v_5 b_5 {ccs/2}

* section 6
ra6 a_5 am6 copper r={rs}
la6 am6 a_6 {ls}
rv6 v_5 vm6 copper r={rs}
lv6 vm6 v_6 {ls}
rb6 b_5 bm6 copper r={rs}
lb6 bm6 b_6 {ls}
kav6 la6 lv6 {km}
kvb6 lv6 lb6 {km}
ca6l a_5 vss {cs/2}
cv6l v_5 vss {cs/2}
cb6l b_5 vss {cs/2}
cav6l a_5 v_5 {ccs/2}
cvb6l v_5 b_5 {ccs/2}
ca6r a_6 vss {cs/2}
cv6r v_6 vss {cs/2}
cb6r b_6 vss {cs/2}
cav6r a_6 v_6 {ccs/2}
cvb6r v_6 b_6 {ccs/2}

* section 7
ra7 a_6 am7 copper r={rs}
la7 am7 a_7 {ls}
rv7 v_6 vm7 copper r={rs}
lv7 vm7 v_7 {ls}
rb7 b_6 bm7 copper r={rs}
lb7 bm7 b_7 {ls}
kav7 la7 lv7 {km}
kvb7 lv7 lb7 {km}
ca7l a_6 vss {cs/2}
cv7l v_6 vss {cs/2}
cb7l b_6 vss {cs/2}
cav7l a_6 v_6 {ccs/2}
cvb7l v_6 b_6 {ccs/2}
ca7r a_7 vss {cs/2}
cv7r v_7 vss {cs/2}
cb7r b_7 vss {cs/2}
cav7r a_7 v_7 {ccs/2}
cvb7r v_7 b_7 {ccs/2}

* section 8
ra8 a_7 am8 copper r={rs}
la8 am8 a_8 {ls}
rv8 v_7 vm8 copper r={rs}
lv8 vm8 v_8 {ls}
rb8 b_7 bm8 copper r={rs}
lb8 bm8 b_8 {ls}
kav8 la8 lv8 {km}
kvb8 lv8 lb8 {km}
ca8l a_7 vss {cs/2}
cv8l v_7 vss {cs/2}
cb8l b_7 vss {cs/2}
cav8l a_7 v_7 {ccs/2}
cvb8l v_7 b_7 {ccs/2}
ca8r a_8 vss {cs/2}
cv8r v_8 vss {cs/2}
cb8r b_8 vss {cs/2}
cav8r a_8 v_8 {ccs/2}
cvb8r v_8 b_8 {ccs/2}

* section 9
ra9 a_8 am9 copper r={rs}
la9 am9 a_9 {ls}
rv9 v_8 vm9 copper r={rs}
lv9 vm9 v_9 {ls}
rb9 b_8 bm9 copper r={rs}
lb9 bm9 b_9 {ls}
kav9 la9 lv9 {km}
kvb9 lv9 lb9 {km}
ca9l a_8 vss {cs/2}
cv9l v_8 vss {cs/2}
cb9l b_8 vss {cs/2}
cav9l a_8 v_8 {ccs/2}
cvb9l v_8 b_8 {ccs/2}
ca9r a_9 vss {cs/2}
cv9r v_9 vss {cs/2}
cb9r b_9 vss {cs/2}
cav9r a_9 v_9 {ccs/2}
cvb9r v_9 b_9 {ccs/2}

* section 10
ra10 a_9 am10 copper r={rs}
la10 am10 a_10 {ls}
rv10 v_9 vm10 copper r={rs}
lv10 vm10 v_10 {ls}
rb10 b_9 bm10 copper r={rs}
lb10 bm10 b_10 {ls}
kav10 la10 lv10 {km}
kvb10 lv10 lb10 {km}
ca10l a_9 vss {cs/2}
cv10l v_9 vss {cs/2}
cb10l b_9 vss {cs/2}
cav10l a_9 v_9 {ccs/2}
cvb10l v_9 b_9 {ccs/2}
ca10r a_10 vss {cs/2}
cv10r v_10 vss {cs/2}
cb10r b_10 vss {cs/2}
cav10r a_10 v_10 {ccs/2}
cvb10r v_10 b_10 {ccs/2}

* section 11
ra11 a_10 am11 copper r={rs}
la11 am11 a_11 {ls}
rv11 v_10 vm11 copper r={rs}
lv11 vm11 v_11 {ls}
rb11 b_10 bm11 copper r={rs}
lb11 bm11 b_11 {ls}
kav11 la11 lv11 {km}
kvb11 lv11 lb11 {km}
ca11l a_10 vss {cs/2}
cv11l v_10 vss {cs/2}
cb11l b_10 vss {cs/2}
cav11l a_10 v_10 {ccs/2}
cvb11l v_10 b_10 {ccs/2}
ca11r a_11 vss {cs/2}
cv11r v_11 vss {cs/2}
cb11r b_11 vss {cs/2}
cav11r a_11 v_11 {ccs/2}
cvb11r v_11 b_11 {ccs/2}

* section 12
ra12 a_11 am12 copper r={rs}
la12 am12 a_12 {ls}
rv12 v_11 vm12 copper r={rs}
lv12 vm12 v_12 {ls}
rb12 b_11 bm12 copper r={rs}
lb12 bm12 b_12 {ls}
kav12 la12 lv12 {km}
kvb12 lv12 lb12 {km}
ca12l a_11 vss {cs/2}
cv12l v_11 vss {cs/2}
cb12l b_11 vss {cs/2}
cav12l a_11 v_11 {ccs/2}
cvb12l v_11 b_11 {ccs/2}
ca12r a_12 vss {cs/2}
cv12r v_12 vss {cs/2}
cb12r b_12 vss {cs/2}
cav12r a_12 v_12 {ccs/2}
cvb12r v_12 b_12 {ccs/2}

* section 13
ra13 a_12 am13 copper r={rs}
la13 am13 a_13 {ls}
rv13 v_12 vm13 copper r={rs}
lv13 vm13 v_13 {ls}
rb13 b_12 bm13 copper r={rs}
lb13 bm13 b_13 {ls}
kav13 la13 lv13 {km}
kvb13 lv13 lb13 {km}
ca13l a_12 vss {cs/2}
cv13l v_12 vss {cs/2}
cb13l b_12 vss {cs/2}
cav13l a_12 v_12 {ccs/2}
cvb13l v_12 b_12 {ccs/2}
ca13r a_13 vss {cs/2}
cv13r v_13 vss {cs/2}
cb13r b_13 vss {cs/2}
cav13r a_13 v_13 {ccs/2}
cvb13r v_13 b_13 {ccs/2}

* section 14
ra14 a_13 am14 copper r={rs}
la14 am14 a_14 {ls}
rv14 v_13 vm14 copper r={rs}
lv14 vm14 v_14 {ls}
rb14 b_13 bm14 copper r={rs}
lb14 bm14 b_14 {ls}
kav14 la14 lv14 {km}
kvb14 lv14 lb14 {km}
ca14l a_13 vss {cs/2}
cv14l v_13 vss {cs/2}
cb14l b_13 vss {cs/2}
cav14l a_13 v_13 {ccs/2}
cvb14l v_13 b_13 {ccs/2}
ca14r a_14 vss {cs/2}
cv14r v_14 vss {cs/2}
cb14r b_14 vss {cs/2}
cav14r a_14 v_14 {ccs/2}
cvb14r v_14 b_14 {ccs/2}

* section 15
ra15 a_14 am15 copper r={rs}
la15 am15 a_15 {ls}
rv15 v_14 vm15 copper r={rs}
lv15 vm15 v_15 {ls}
rb15 b_14 bm15 copper r={rs}
lb15 bm15 b_15 {ls}
kav15 la15 lv15 {km}
kvb15 lv15 lb15 {km}
ca15l a_14 vss {cs/2}
cv15l v_14 vss {cs/2}
cb15l b_14 vss {cs/2}
cav15l a_14 v_14 {ccs/2}
cvb15l v_14 b_14 {ccs/2}
ca15r a_15 vss {cs/2}
cv15r v_15 vss {cs/2}
cb15r b_15 vss {cs/2}
cav15r a_15 v_15 {ccs/2}
cvb15r v_15 b_15 {ccs/2}

* section 16
ra16 a_15 am16 copper r={rs}
la16 am16 a_16 {ls}
rv16 v_15 vm16 copper r={rs}
lv16 vm16 v_16 {ls}
rb16 b_15 bm16 copper r={rs}
lb16 bm16 b_16 {ls}
kav16 la16 lv16 {km}
kvb16 lv16 lb16 {km}
ca16l a_15 vss {cs/2}
cv16l v_15 vss {cs/2}
cb16l b_15 vss {cs/2}
cav16l a_15 v_15 {ccs/2}
cvb16l v_15 b_15 {ccs/2}
ca16r a_16 vss {cs/2}
cv16r v_16 vss {cs/2}
cb16r b_16 vss {cs/2}
cav16r a_16 v_16 {ccs/2}
cvb16r v_16 b_16 {ccs/2}

* section 17
ra17 a_16 am17 copper r={rs}
la17 am17 a_17 {ls}
rv17 v_16 vm17 copper r={rs}
lv17 vm17 v_17 {ls}
rb17 b_16 bm17 copper r={rs}
lb17 bm17 b_17 {ls}
kav17 la17 lv17 {km}
kvb17 lv17 lb17 {km}
ca17l a_16 vss {cs/2}
cv17l v_16 vss {cs/2}
cb17l b_16 vss {cs/2}
cav17l a_16 v_16 {ccs/2}
cvb17l v_16 b_16 {ccs/2}
ca17r a_17 vss {cs/2}
cv17r v_17 vss {cs/2}
cb17r b_17 vss {cs/2}
cav17r a_17 v_17 {ccs/2}
cvb17r v_17 b_17 {ccs/2}

* section 18
ra18 a_17 am18 copper r={rs}
la18 am18 a_18 {ls}
rv18 v_17 vm18 copper r={rs}
lv18 vm18 v_18 {ls}
rb18 b_17 bm18 copper r={rs}
lb18 bm18 b_18 {ls}
kav18 la18 lv18 {km}
kvb18 lv18 lb18 {km}
ca18l a_17 vss {cs/2}
cv18l v_17 vss {cs/2}
cb18l b_17 vss {cs/2}
cav18l a_17 v_17 {ccs/2}
cvb18l v_17 b_17 {ccs/2}
ca18r a_18 vss {cs/2}
cv18r v_18 vss {cs/2}
cb18r b_18 vss {cs/2}
cav18r a_18 v_18 {ccs/2}
cvb18r v_18 b_18 {ccs/2}

* section 19
ra19 a_18 am19 copper r={rs}
la19 am19 a_19 {ls}
rv19 v_18 vm19 copper r={rs}
lv19 vm19 v_19 {ls}
rb19 b_18 bm19 copper r={rs}
lb19 bm19 b_19 {ls}
kav19 la19 lv19 {km}
kvb19 lv19 lb19 {km}
ca19l a_18 vss {cs/2}
cv19l v_18 vss {cs/2}
cb19l b_18 vss {cs/2}
cav19l a_18 v_18 {ccs/2}
cvb19l v_18 b_18 {ccs/2}
ca19r a_19 vss {cs/2}
cv19r v_19 vss {cs/2}
cb19r b_19 vss {cs/2}
cav19r a_19 v_19 {ccs/2}
cvb19r v_19 b_19 {ccs/2}

* section 20
ra20 a_19 am20 copper r={rs}
la20 am20 a2 {ls}
rv20 v_19 vm20 copper r={rs}
lv20 vm20 v2 {ls}
rb20 b_19 bm20 copper r={rs}
lb20 bm20 b2 {ls}
kav20 la20 lv20 {km}
kvb20 lv20 lb20 {km}
ca20l a_19 vss {cs/2}
cv20l v_19 vss {cs/2}
cb20l b_19 vss {cs/2}
cav20l a_19 v_19 {ccs/2}
cvb20l v_19 b_19 {ccs/2}
ca20r a2 vss {cs/2}
cv20r v2 vss {cs/2}
cb20r b2 vss {cs/2}
cav20r a2 v2 {ccs/2}
cvb20r v2 b2 {ccs/2}

.ends interposer

* behavioural stand-ins with the leaf cells' names and ports; they close the lane before the
* transistor cells exist and never reach a signed-off run

.model logic_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model gate_inv d_inverter(rise_delay=5p fall_delay=5p)
.model gate_and d_and(rise_delay=5p fall_delay=5p)
.model gate_or d_or(rise_delay=5p fall_delay=5p)
.model gate_xor d_xor(rise_delay=5p fall_delay=5p)

.subckt tx_driver din oe pad vdd vss
bdrive drive vss v = v(vdd,vss) * 0.5 * (1 + tanh(12 * (v(din,vss) / v(vdd,vss) - 0.5)))
rout drive pad 200
.ends tx_driver

.subckt pad_esd pad vdd vss
cdiodes pad vss 45f
.ends pad_esd

* input held at the bias through 50 ohm, output 220 ohm of transimpedance with a 3 GHz pole
.subckt tia in out vdd vss
rin in bias 50
vbias bias vss 0.55
bgain raw vss v = 0.55 - 4.4 * v(in, bias)
rpole raw out 100
cpole out vss 0.53p
.ends tia

.subckt tia_replica out vdd vss
vlevel level vss 0.55
rlevel level out 50
.ends tia_replica

.subckt slicer inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
bcompare compare vss v = 0.6 + 0.6 * tanh(2000 * v(inp, inn))
aconvert [compare clk] [compare_d clk_d] logic_in
alatch compare_d clk_d NULL NULL q_d qb_d flop
aout [q_d qb_d] [q qb] logic_out
.ends slicer

.subckt deser4 d clk load_en q3 q2 q1 q0 vdd vss
aconvert [d clk load_en] [d_d clk_d load_d] logic_in
asample load_d clk_d NULL NULL load_1 NULL flop
aretime load_1 clk_d NULL NULL load_2 load_2b flop
astrobe [load_1 load_2b] strobe gate_and
ainvstrobe strobe strobeb gate_inv
as0 d_d clk_d NULL NULL s0 NULL flop
as1 s0 clk_d NULL NULL s1 NULL flop
as2 s1 clk_d NULL NULL s2 NULL flop
as3 s2 clk_d NULL NULL s3 NULL flop
am0a [s3 strobe] m0a gate_and
am0b [o0 strobeb] m0b gate_and
am0 [m0a m0b] m0 gate_or
ao0 m0 clk_d NULL NULL o0 NULL flop
am1a [s2 strobe] m1a gate_and
am1b [o1 strobeb] m1b gate_and
am1 [m1a m1b] m1 gate_or
ao1 m1 clk_d NULL NULL o1 NULL flop
am2a [s1 strobe] m2a gate_and
am2b [o2 strobeb] m2b gate_and
am2 [m2a m2b] m2 gate_or
ao2 m2 clk_d NULL NULL o2 NULL flop
am3a [s0 strobe] m3a gate_and
am3b [o3 strobeb] m3b gate_and
am3 [m3a m3b] m3 gate_or
ao3 m3 clk_d NULL NULL o3 NULL flop
aout [o3 o2 o1 o0] [q3 q2 q1 q0] logic_out
.ends deser4

.subckt word_retime d clk q vdd vss
aconvert [d clk] [d_d clk_d] logic_in
aflop d_d clk_d NULL NULL NULL q_d flop
aout [q_d] [q] logic_out
.ends word_retime

.subckt div4 clk rst_n clk_250 clk_125 vdd vss
aconvert [clk rst_n] [clk_d rst_d] logic_in
areset rst_d reset_d gate_inv
ac0inv c0 c0b gate_inv
ac1next [c1 c0] c1n gate_xor
ac01 [c1 c0] c01 gate_and
ac2next [c2 c01] c2n gate_xor
ac0 c0b clk_d NULL reset_d c0 NULL flop
ac1 c1n clk_d NULL reset_d c1 NULL flop
ac2 c2n clk_d NULL reset_d c2 NULL flop
aout [c1 c2] [clk_250 clk_125] logic_out
.ends div4

.subckt clk_buffer in clk clkb vdd vss
bclk clk_raw vss v = 0.6 + 0.6 * tanh(40 * (v(in, vss) - 0.55))
bclkb clkb_raw vss v = 0.6 - 0.6 * tanh(40 * (v(in, vss) - 0.55))
rclk clk_raw clk 100
rclkb clkb_raw clkb 100
cclk clk vss 50f
cclkb clkb vss 50f
.ends clk_buffer

* binary-weighted ideal delays, one matched line a select bit
.subckt delay_stage in out select vss params: delay=10p
bbuffer drive vss v = v(in, vss)
rsend drive sent 50
tline sent vss far vss z0=50 td={delay}
rload far vss 50
bpick out vss v = v(select, vss) > 0.6 ? 2 * v(far, vss) : v(in, vss)
.ends delay_stage

.subckt delay_coarse in out sel4 sel3 sel2 sel1 sel0 vdd vss
xs0 in d0 sel0 vss delay_stage delay=40p
xs1 d0 d1 sel1 vss delay_stage delay=80p
xs2 d1 d2 sel2 vss delay_stage delay=160p
xs3 d2 d3 sel3 vss delay_stage delay=320p
xs4 d3 d4 sel4 vss delay_stage delay=640p
bout raw vss v = 0.6 + 0.6 * tanh(20 * (v(d4, vss) - 0.6))
rout raw out 100
cout out vss 20f
.ends delay_coarse

.subckt delay_fine in out code3 code2 code1 code0 vdd vss
xs0 in d0 code0 vss delay_stage delay=5p
xs1 d0 d1 code1 vss delay_stage delay=10p
xs2 d1 d2 code2 vss delay_stage delay=20p
xs3 d2 d3 code3 vss delay_stage delay=40p
bout raw vss v = 0.6 + 0.6 * tanh(20 * (v(d3, vss) - 0.6))
rout raw out 100
cout out vss 20f
.ends delay_fine

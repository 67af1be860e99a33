* a front end in the hierarchy of its schematic
.subckt tia in out vdd vss
XM1 out pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=8
XM2 out in vss vss sg13_lv_nmos w=10u l=0.18u ng=5 m=8
XR2 pg in vss rppd w=0.5e-6 l=72e-6 m=1 b=0
XC1 pg in cap_cmim w=30e-6 l=120e-6 m=1
cw_pg pg 0 8f
.ends
.subckt tia_replica out vdd vss
XM1 out pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=2
XC1 pg out cap_cmim w=30e-6 l=30e-6 m=1
XC2 out vss cap_cmim w=36e-6 l=36e-6 m=1
.ends
.subckt rx_frontend in tia_out ref
+ vdd vss
xtia in tia_out vdd vss tia
xreplica ref vdd vss tia_replica
xdecouple ref vss cap_cmim w=20e-6 l=20e-6 m=1
.ends rx_frontend

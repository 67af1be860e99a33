* a cell netlist as signoff writes it: schematic cells by include, the extracted block inline
.include "frontend_cells.spice"
* rx_frontend, extracted
.subckt rx_frontend in tia_out ref vdd vss
X0 vdd xtia_pg tia_out vdd sg13_lv_pmos w=2u l=0.18u
X1 tia_out in vss vss sg13_lv_nmos w=2u l=0.18u
X2 xtia_pg in vss rppd l=72u w=0.5u
X7 ref vss cap_cmim l=20u w=20u
X8 xreplica_pg ref cap_cmim l=30u w=30u
X9 ref vss cap_cmim l=36u w=36u
X12 xtia_pg in cap_cmim l=30u w=0.12m
Cw0 ref tia_out 2.7e-17
Cw1 xreplica_pg vss 1.2e-15
.ends rx_frontend

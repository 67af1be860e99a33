* receive front end: data tia, replica threshold, even and odd slicers
.subckt rx_frontend in tia_out ref clk clkb
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ q_even qb_even q_odd qb_odd vdd vss

xtia in tia_out vdd vss tia
xreplica ref vdd vss tia_replica

* reference decoupling beside the slicers, against kickback from both clock phases
xdecouple ref vss cap_cmim w=20e-6 l=20e-6 m=1

* the replica on inp and the tia on inn, so q is high for a one
xeven ref tia_out clk
+ trim_even[6] trim_even[5] trim_even[4] trim_even[3] trim_even[2] trim_even[1] trim_even[0]
+ q_even qb_even vdd vss slicer
xodd ref tia_out clkb
+ trim_odd[6] trim_odd[5] trim_odd[4] trim_odd[3] trim_odd[2] trim_odd[1] trim_odd[0]
+ q_odd qb_odd vdd vss slicer
.ends rx_frontend

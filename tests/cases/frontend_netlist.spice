* a bench netlist that takes the flat front end from an include
.include "frontend_flat.spice"
.subckt pad_esd pad vdd vss
.ends

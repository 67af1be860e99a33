* schematic cells beside the extracted block
.subckt pad_esd pad vdd vss
.ends

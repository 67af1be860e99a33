* bit clock split: clk and clkb from the output of delay_fine, two stages each
.subckt clock_split clk_fine clk clkb clk_mid vdd vss

* clk through two inverters; the first is sized so that clk_mid switches with clkb_mid at every corner
xfirst_p clk_mid clk_fine vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 m=1
xfirst_n clk_mid clk_fine vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
xclk_p clk clk_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xclk_n clk clk_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1

* clkb through an always-on transmission gate with about the first inverter's delay, then a driver
* equal to clk's, so both slicers' rising edges come from the same pmos into the same load
xpass_n clk_fine vdd clkb_mid vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
xpass_p clk_fine vss clkb_mid vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
xclkb_p clkb clkb_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xclkb_n clkb clkb_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1

* the clock input of word_retime hangs on clk_mid, so clkb_mid carries a copy of it
xdummy_p dummy_out clkb_mid vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=1 m=1
xdummy_n dummy_out clkb_mid vss vss sg13_lv_nmos w=1.68u l=0.13u ng=1 m=1

* weak cross-coupled pair, a fifth of the first inverter, pulls the middle crossings together;
* it keeps the spread of the split over corners under 1 ps where the paths alone spread by 3 ps
xhold_mid_p clk_mid clkb_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xhold_mid_n clk_mid clkb_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xhold_midb_p clkb_mid clk_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xhold_midb_n clkb_mid clk_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends clock_split

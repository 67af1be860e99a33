* clk and clkb run about 30 um to the averager and the line at 0.2 fF/um
cw_clk clk 0 6f
cw_clkb clkb 0 6f

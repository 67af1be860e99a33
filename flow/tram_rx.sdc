current_design tram_rx

# clocks
# clk_250 and clk_125 leave div4 from one counter on the same bit-clock edge, so clk_125 is
# timed as clk_250 divided by two and the gearbox hand-over between them is synchronous.
# The divider is outside this block, so OpenSTA warns (STA-1062) that no path leads from the
# master to clk_125 and starts clk_125 at its own port with no source latency.
create_clock -name clk_250 -period 4.0 [get_ports clk_250]
create_generated_clock -name clk_125 -source [get_ports clk_250] -divide_by 2 [get_ports clk_125]
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# clock_watch resynchronises a divided clk_125 into ref_clk through two flops
set_clock_groups -asynchronous -group {clk_250 clk_125} -group {ref_clk}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# port budgets
# The deserialiser words and the codes are timed against the clock at the logic's own
# registers, which sit on the spine tap of each bit. Once the tree is built each budget
# therefore refers to a register clock pin of its clock rather than to the port.
proc port_clock { clock } {
  if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set sink [lindex [all_registers -clock $clock -clock_pins] 0]
    return [list -clock $clock -reference_pin $sink]
  }
  return [list -clock $clock]
}

# deserialiser words change 0.1 to 0.9 ns after each clk_250 rising edge
set rx_inputs [get_ports rx_bits*]
set_input_delay {*}[port_clock clk_250] -max 1.0 $rx_inputs
set_input_delay {*}[port_clock clk_250] -min 0.1 $rx_inputs

# register port
set word_inputs [get_ports {reg_en reg_we reg_addr* reg_wdata*}]
set_input_delay {*}[port_clock clk_125] -max 1.6 $word_inputs
set_input_delay {*}[port_clock clk_125] -min 0.0 $word_inputs

# codes to the analog slice, words and status
set_output_delay {*}[port_clock clk_125] -max 1.6 [all_outputs]
set_output_delay {*}[port_clock clk_125] -min 0.0 [all_outputs]

# the reset is asynchronous and every domain releases it through its own reset_sync
set_input_delay -clock clk_125 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# the sideband acknowledge enters through a two-flop synchroniser
set_input_delay -clock clk_125 0.0 [get_ports tx_mode_ack]
set_false_path -from [get_ports tx_mode_ack]

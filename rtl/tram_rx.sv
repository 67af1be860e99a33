module tram_rx
  import tram_pkg::*;
(
  input  logic         clk_250,
  input  logic         clk_125,
  input  logic         ref_clk,
  input  logic         rst_n,

  input  logic [127:0] rx_bits,
  output logic [255:0] rx_word,

  output logic [111:0] trim_even,
  output logic [111:0] trim_odd,
  output logic [63:0]  fine,
  output logic [4:0]   coarse,

  output logic [1:0]   tx_mode,
  input  logic         tx_mode_ack,

  input  logic         reg_en,
  input  logic         reg_we,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata,

  output logic         trained,
  output logic         fault,
  output logic [3:0]   cause
);

  logic rst_125_n, no_clock;
  logic [15:0] rst_250_n;
  logic [3:0] state, sequence_cause;
  logic sequence_fault;
  logic [15:0] train_clocks;

  logic restart, override, clear_counts, prbs_test;
  logic [3:0] k_override;
  logic [111:0] override_trim_even, override_trim_odd;
  logic [63:0] override_fine;
  logic [4:0] override_coarse, coarse_target;

  logic [79:0] slip;
  logic [15:0] error;
  logic [255:0] error_counts;

  logic offset_start, offset_busy, offset_done, offset_range_fail, offset_accept_fail;
  logic [111:0] offset_trim_even, offset_trim_odd;
  logic [31:0] offset_failed, offset_ended;
  logic deskew_start, deskew_busy, deskew_done, deskew_no_window, deskew_spread_fail;
  logic [4:0] deskew_coarse;
  logic [63:0] deskew_fine;
  logic eye_start, eye_busy, eye_done, eye_active;
  logic [111:0] eye_trim_even, eye_trim_odd;
  logic [31:0] eye_moved;
  logic align_start, align_busy, align_done, align_no_boundary, align_spread_fail;
  logic [111:0] trained_trim_even, trained_trim_odd;
  logic ack_meta, ack_sync;

  reset_sync reset_125 (.clk(clk_125), .rst_n(rst_n), .rst_sync_n(rst_125_n));

  // word path of each bit
  // each bit releases its clk_250 registers through its own synchroniser, so that the release
  // reaches them inside a 4 ns period
  for (genvar b = 0; b < 16; b++) begin : bit_path
    reset_sync reset_250 (.clk(clk_250), .rst_n(rst_n), .rst_sync_n(rst_250_n[b]));
    gearbox gear (
      .clk_250(clk_250), .clk_125(clk_125), .rst_250_n(rst_250_n[b]), .rst_n(rst_125_n),
      .deser(rx_bits[8*b +: 8]), .slip(slip[5*b +: 5]), .word(rx_word[16*b +: 16])
    );
    prbs7_check check (
      .clk(clk_125), .rst_n(rst_125_n), .clear(clear_counts), .count_enable(trained && prbs_test),
      .word(rx_word[16*b +: 16]), .error(error[b]), .count(error_counts[16*b +: 16])
    );
  end

  offset_cal calibration (
    .clk(clk_125), .rst_n(rst_125_n), .start(offset_start), .k_override(k_override),
    .word(rx_word), .trim_even(offset_trim_even), .trim_odd(offset_trim_odd),
    .busy(offset_busy), .done(offset_done), .range_fail(offset_range_fail),
    .accept_fail(offset_accept_fail), .failed(offset_failed), .ended(offset_ended)
  );

  deskew skew (
    .clk(clk_125), .rst_n(rst_125_n), .start(deskew_start), .error(error),
    .coarse(deskew_coarse), .fine(deskew_fine), .busy(deskew_busy), .done(deskew_done),
    .no_window(deskew_no_window), .spread_fail(deskew_spread_fail)
  );

  eye_centre centring (
    .clk(clk_125), .rst_n(rst_125_n), .start(eye_start), .error(error),
    .base_even(offset_trim_even), .base_odd(offset_trim_odd),
    .trim_even(eye_trim_even), .trim_odd(eye_trim_odd),
    .busy(eye_busy), .done(eye_done), .moved(eye_moved)
  );

  // offset_cal and eye_centre find each slicer at fixed places of the word, so a restart
  // clears the slips of the last alignment first
  align alignment (
    .clk(clk_125), .rst_n(rst_125_n), .start(align_start), .clear(restart),
    .word(rx_word), .slip(slip),
    .busy(align_busy), .done(align_done), .no_boundary(align_no_boundary),
    .spread_fail(align_spread_fail)
  );

  train_seq sequencer (
    .clk(clk_125), .rst_n(rst_125_n), .restart(restart), .prbs_test(prbs_test),
    .tx_mode_ack(ack_sync), .tx_mode(tx_mode),
    .offset_start(offset_start), .offset_done(offset_done),
    .offset_range_fail(offset_range_fail), .offset_accept_fail(offset_accept_fail),
    .deskew_start(deskew_start), .deskew_done(deskew_done),
    .deskew_no_window(deskew_no_window), .deskew_spread_fail(deskew_spread_fail),
    .eye_start(eye_start), .eye_done(eye_done),
    .align_start(align_start), .align_done(align_done),
    .align_no_boundary(align_no_boundary), .align_spread_fail(align_spread_fail),
    .state(state), .trained(trained), .fault(sequence_fault), .cause(sequence_cause),
    .train_clocks(train_clocks)
  );

  clock_watch watch (
    .clk_125(clk_125), .rst_125_n(rst_125_n), .ref_clk(ref_clk), .rst_n(rst_n),
    .no_clock(no_clock)
  );

  regs registers (
    .clk(clk_125), .rst_n(rst_125_n),
    .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .restart(restart), .override(override), .clear_counts(clear_counts), .prbs_test(prbs_test),
    .k_override(k_override), .override_trim_even(override_trim_even),
    .override_trim_odd(override_trim_odd), .override_fine(override_fine),
    .override_coarse(override_coarse),
    .trained(trained), .fault(fault), .cause(cause), .state(state), .train_clocks(train_clocks),
    .error_counts(error_counts), .trim_even(trim_even), .trim_odd(trim_odd), .fine(fine),
    .coarse(coarse), .cal_trim_even(offset_trim_even), .cal_trim_odd(offset_trim_odd),
    .cal_failed(offset_failed), .eye_moved(eye_moved), .slip(slip)
  );

  // offset_cal's codes hold until eye centring starts
  always_ff @(posedge clk_125 or negedge rst_125_n) begin
    if (!rst_125_n) eye_active <= 1'b0;
    else if (offset_start || restart) eye_active <= 1'b0;
    else if (eye_start) eye_active <= 1'b1;
  end

  assign trained_trim_even = eye_active ? eye_trim_even : offset_trim_even;
  assign trained_trim_odd = eye_active ? eye_trim_odd : offset_trim_odd;
  assign coarse_target = override ? override_coarse : deskew_coarse;

  // The codes leave from registers, so that the engines' code logic ends at a flop and not at
  // the analog slice or the register read-back. Every engine waits at least SETTLE word clocks
  // after a change, which covers the extra clock.
  always_ff @(posedge clk_125 or negedge rst_125_n) begin
    if (!rst_125_n) begin
      trim_even <= '0;
      trim_odd <= '0;
      fine <= '0;
    end else begin
      trim_even <= override ? override_trim_even : trained_trim_even;
      trim_odd <= override ? override_trim_odd : trained_trim_odd;
      fine <= override ? override_fine : deskew_fine;
    end
  end

  // tx_mode_ack comes from the other die over the sideband
  always_ff @(posedge clk_125 or negedge rst_125_n) begin
    if (!rst_125_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ack_meta <= tx_mode_ack;
      ack_sync <= ack_meta;
    end
  end

  // the coarse select may move one tap a step only, whatever its source; an override or its
  // release is walked there a tap every word clock
  always_ff @(posedge clk_125 or negedge rst_125_n) begin
    if (!rst_125_n) coarse <= '0;
    else if (coarse_target > coarse) coarse <= coarse + 1'b1;
    else if (coarse_target < coarse) coarse <= coarse - 1'b1;
  end

  // the watchdog runs on the reference clock, so it reports even with the word clock stopped
  assign fault = sequence_fault || no_clock;
  assign cause = no_clock ? CAUSE_NO_CLOCK : sequence_cause;

endmodule

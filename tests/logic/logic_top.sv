`timescale 1ns / 1ps

module logic_top (
  input  logic         clock_run,
  input  logic         ref_clk,
  input  logic         tx_clk,
  input  logic         rst_n,
  input  logic         tx_rst_n,
  input  logic [1:0]   tx_fault,
  input  logic [127:0] rx_bits,
  input  logic [255:0] user_word,
  input  logic         reg_en,
  input  logic         reg_we,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata
);

  localparam int SIDEBAND = 16;

  logic clk_250 = 1'b0;
  logic clk_125 = 1'b0;
  logic [255:0] rx_word, tx_word;
  logic [111:0] trim_even, trim_odd;
  logic [63:0] fine;
  logic [4:0] coarse;
  logic [1:0] tx_mode, tx_mode_far;
  logic tx_mode_ack, tx_mode_ack_far, tx_oe;
  logic [15:0] reg_rdata;
  logic trained, fault;
  logic [3:0] cause;
  logic [2*SIDEBAND-1:0] mode_line = '0;
  logic [SIDEBAND-1:0] ack_line = '0;

  // both word clocks from one process, so their rising edges coincide as div4's do
  always begin
    #2;
    if (clock_run) clk_250 = !clk_250;
    if (clock_run && clk_250) clk_125 = !clk_125;
  end

  // sideband of 16 word clocks each way
  always_ff @(posedge clk_125) begin
    mode_line <= {mode_line[2*SIDEBAND-3:0], tx_mode};
    ack_line <= {ack_line[SIDEBAND-2:0], tx_mode_ack_far === 1'b1};
  end
  assign tx_mode_ack = ack_line[SIDEBAND-1];

  // tx_fault 1: the transmitter stays in PRBS7; 2: its data does, its acknowledge follows the request
  logic [1:0] mode_seen, mode_echo;
  always_ff @(posedge tx_clk) mode_echo <= mode_seen;
  assign mode_seen = mode_line[2*SIDEBAND-1 -: 2];
  assign tx_mode_far = tx_fault != 0 ? 2'd1 : mode_seen;
  logic tx_ack_raw;
  assign tx_mode_ack_far = tx_fault == 2 ? mode_echo != 0 : tx_ack_raw;

  tram_tx transmitter (
    .clk(tx_clk), .rst_n(tx_rst_n), .tx_mode(tx_mode_far), .user_word(user_word),
    .tx_word(tx_word), .tx_oe(tx_oe), .tx_mode_ack(tx_ack_raw)
  );

  tram_rx receiver (
    .clk_250(clk_250), .clk_125(clk_125), .ref_clk(ref_clk), .rst_n(rst_n),
    .rx_bits(rx_bits), .rx_word(rx_word),
    .trim_even(trim_even), .trim_odd(trim_odd), .fine(fine), .coarse(coarse),
    .tx_mode(tx_mode), .tx_mode_ack(tx_mode_ack),
    .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .trained(trained), .fault(fault), .cause(cause)
  );

endmodule

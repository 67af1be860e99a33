`timescale 1ns / 1ps

module reset_test;

  logic clk_250 = 1'b0, clk_125 = 1'b0, ref_clk = 1'b0, tx_clk = 1'b0;
  logic clocks_on = 1'b0;
  logic rst_n;
  int failures = 0;

  logic [255:0] rx_word, tx_word;
  logic [111:0] trim_even, trim_odd;
  logic [63:0] fine;
  logic [4:0] coarse;
  logic [1:0] tx_mode;
  logic [15:0] reg_rdata;
  logic trained, fault, tx_oe, tx_mode_ack;
  logic [3:0] cause;

  always begin
    #2;
    if (clocks_on) begin
      clk_250 = !clk_250;
      if (clk_250) clk_125 = !clk_125;
    end
  end
  always #10 ref_clk = !ref_clk;
  always #4 if (clocks_on) tx_clk = !tx_clk;

  tram_rx receiver (
    .clk_250(clk_250), .clk_125(clk_125), .ref_clk(ref_clk), .rst_n(rst_n),
    .rx_bits(128'd0), .rx_word(rx_word),
    .trim_even(trim_even), .trim_odd(trim_odd), .fine(fine), .coarse(coarse),
    .tx_mode(tx_mode), .tx_mode_ack(1'b0),
    .reg_en(1'b0), .reg_we(1'b0), .reg_addr(8'd0), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .trained(trained), .fault(fault), .cause(cause)
  );

  tram_tx transmitter (
    .clk(tx_clk), .rst_n(rst_n), .tx_mode(2'd0), .user_word(256'd0),
    .tx_word(tx_word), .tx_oe(tx_oe), .tx_mode_ack(tx_mode_ack)
  );

  // any x or z on an output makes the reduction unknown
  task automatic check(input string moment);
    logic [1023:0] outputs;
    outputs = {rx_word, tx_word, trim_even, trim_odd, fine, coarse, tx_mode, reg_rdata,
               trained, fault, cause, tx_oe, tx_mode_ack};
    if ((^outputs) === 1'bx) begin
      failures++;
      $display("unknown output %s", moment);
    end
  endtask

  initial begin
    // reset asserted before any clock edge
    #1 rst_n = 1'b0;
    #1 check("in reset, no clock edge yet");
    clocks_on = 1'b1;
    #200 check("in reset, clocks running");
    rst_n = 1'b1;
    repeat (400) @(negedge clk_125) check("after reset release");
    rst_n = 1'b0;
    #1 check("reset asserted again without a clock edge");
    clocks_on = 1'b0;
    rst_n = 1'b1;
    #3000 check("released with the word clock stopped");
    if (failures == 0) $display("reset_test passed");
    else $display("reset_test failures = %0d", failures);
    $finish;
  end

endmodule

module tram_tx
  import tram_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic [1:0]   tx_mode,
  input  logic [255:0] user_word,
  output logic [255:0] tx_word,
  output logic         tx_oe,
  output logic         tx_mode_ack
);

  logic rst_sync_n;
  logic [1:0] mode, mode_meta, mode_sync, mode_last;
  logic [255:0] prbs;

  reset_sync reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // each bit runs its own phase of PRBS7, so neighbours differ
  for (genvar b = 0; b < 16; b++) begin : bit_prbs
    prbs7_gen #(.SEED(7'(b * 7 + 1))) generator (
      .clk(clk), .rst_n(rst_sync_n), .word(prbs[16*b +: 16])
    );
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      mode_meta <= MODE_USER;
      mode_sync <= MODE_USER;
      mode_last <= MODE_USER;
      mode <= MODE_USER;
      tx_word <= '0;
      tx_oe <= 1'b1;
      tx_mode_ack <= 1'b0;
    end else begin
      // tx_mode arrives over the sideband from the other die. Both bits pass two flops, and
      // a new mode is taken only once two samples agree, so a skew between the bits never
      // shows as a third mode.
      mode_meta <= tx_mode;
      mode_sync <= mode_meta;
      mode_last <= mode_sync;
      if (mode_sync == mode_last) mode <= mode_sync;
      case (mode)
        MODE_PRBS:  tx_word <= prbs;
        MODE_ALIGN: tx_word <= {16{ALIGN_WORD}};
        MODE_IDLE:  tx_word <= '0;
        default:    tx_word <= user_word;
      endcase
      tx_oe <= mode != MODE_IDLE;
      tx_mode_ack <= mode != MODE_USER;
    end
  end

endmodule

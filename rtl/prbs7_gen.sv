module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [22:0] sequence_bits;

  // state bits that bit n of x^7 + x^6 + 1 depends on, oldest state bit at bit 0
  function automatic logic [6:0] taps(input int n);
    if (n < 7) return 7'(1) << n;
    return taps(n - 7) ^ taps(n - 6);
  endfunction

  // SEED has its oldest bit at bit 6, as in the lane's own PRBS7
  function automatic logic [6:0] oldest_first(input logic [6:0] seed);
    for (int i = 0; i < 7; i++) oldest_first[i] = seed[6-i];
  endfunction

  // each bit from the state alone, so no bit waits on another
  for (genvar n = 0; n < 23; n++) begin : sequence_bit
    localparam logic [6:0] TAPS = taps(n);
    assign sequence_bits[n] = ^(state & TAPS);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= oldest_first(SEED);
      word <= '0;
    end else begin
      state <= sequence_bits[22:16];
      word <= sequence_bits[22:7];
    end
  end

endmodule

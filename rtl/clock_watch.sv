module clock_watch #(
  parameter int LIMIT = 64
) (
  input  logic clk_125,
  input  logic rst_125_n,
  input  logic ref_clk,
  input  logic rst_n,
  output logic no_clock
);

  logic rst_ref_n, seen;
  logic [3:0] divider;
  logic [2:0] sampled;
  logic [$clog2(LIMIT + 1)-1:0] quiet;

  reset_sync reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // divided by 16 so that a slow reference clock still sees every change
  always_ff @(posedge clk_125 or negedge rst_125_n) begin
    if (!rst_125_n) divider <= '0;
    else divider <= divider + 1'b1;
  end

  // two flops resynchronise, the third finds the changes
  assign seen = sampled[2] != sampled[1];
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      sampled <= '0;
      quiet <= '0;
      no_clock <= 1'b0;
    end else begin
      sampled <= {sampled[1:0], divider[3]};
      if (seen) quiet <= '0;
      else if (quiet != LIMIT) quiet <= quiet + 1'b1;
      if (quiet == LIMIT) no_clock <= 1'b1;
    end
  end

endmodule

module gearbox (
  input  logic        clk_250,
  input  logic        clk_125,
  input  logic        rst_250_n,
  input  logic        rst_n,
  input  logic [7:0]  deser,
  input  logic [4:0]  slip,
  output logic [15:0] word
);

  logic [7:0] interleaved, newer, older;
  logic [47:0] history;

  // q_even[i] then q_odd[i] in time order
  assign interleaved = {deser[7], deser[3], deser[6], deser[2], deser[5], deser[1], deser[4], deser[0]};

  always_ff @(posedge clk_250 or negedge rst_250_n) begin
    if (!rst_250_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= interleaved;
      older <= newer;
    end
  end

  // clk_125 rises with every other clk_250 edge, so both halves are stable here
  always_ff @(posedge clk_125 or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      word <= '0;
    end else begin
      history <= {newer, older, history[47:16]};
      word <= history[slip +: 16];
    end
  end

endmodule

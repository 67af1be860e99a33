module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        count_enable,
  input  logic [15:0] word,
  output logic        error,
  output logic [15:0] count
);

  logic [6:0] previous;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0] mismatches;
  logic counted;

  // x^7 + x^6 + 1 predicted from the received bits themselves
  assign stream = {word, previous};
  for (genvar i = 0; i < 16; i++) begin : predict
    assign mismatch[i] = stream[i+7] ^ stream[i+1] ^ stream[i];
  end

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++) total += 5'(bits[i]);
    return total;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      error <= 1'b0;
      mismatches <= '0;
      counted <= 1'b0;
      count <= '0;
    end else begin
      previous <= word[15:9];
      error <= |mismatch;
      // the word's mismatches are counted a word clock later, so the sum ends at a register
      mismatches <= ones(mismatch);
      counted <= count_enable;
      if (clear) count <= '0;
      else if (counted)
        count <= (17'(count) + 17'(mismatches) > 17'hFFFF) ? 16'hFFFF : count + 16'(mismatches);
    end
  end

endmodule

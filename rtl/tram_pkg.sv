package tram_pkg;

  // tx_mode values, sent to the transmit die over the sideband
  localparam logic [1:0] MODE_USER  = 2'd0;
  localparam logic [1:0] MODE_PRBS  = 2'd1;
  localparam logic [1:0] MODE_IDLE  = 2'd2;
  localparam logic [1:0] MODE_ALIGN = 2'd3;

  // word sent in MODE_ALIGN; its sixteen rotations all differ
  localparam logic [15:0] ALIGN_WORD = 16'h0F35;

  // cause codes
  localparam logic [3:0] CAUSE_NONE         = 4'd0;
  localparam logic [3:0] CAUSE_NO_CLOCK     = 4'd1;
  localparam logic [3:0] CAUSE_ACK_TIMEOUT  = 4'd2;
  localparam logic [3:0] CAUSE_CAL_RANGE    = 4'd3;
  localparam logic [3:0] CAUSE_CAL_REJECT   = 4'd4;
  localparam logic [3:0] CAUSE_CAL_TIMEOUT  = 4'd5;
  localparam logic [3:0] CAUSE_NO_WINDOW    = 4'd6;
  localparam logic [3:0] CAUSE_SKEW_SPREAD  = 4'd7;
  localparam logic [3:0] CAUSE_SKEW_TIMEOUT = 4'd8;
  localparam logic [3:0] CAUSE_EYE_TIMEOUT  = 4'd9;
  localparam logic [3:0] CAUSE_NO_BOUNDARY  = 4'd10;
  localparam logic [3:0] CAUSE_ALIGN_SPREAD = 4'd11;

  // sequencer states, also read back in the status register
  localparam logic [3:0] STATE_RESET    = 4'd0;
  localparam logic [3:0] STATE_WAIT     = 4'd1;
  localparam logic [3:0] STATE_IDLE_REQ = 4'd2;
  localparam logic [3:0] STATE_OFFSET   = 4'd3;
  localparam logic [3:0] STATE_PRBS_REQ = 4'd4;
  localparam logic [3:0] STATE_DESKEW   = 4'd5;
  localparam logic [3:0] STATE_EYE      = 4'd6;
  localparam logic [3:0] STATE_ALIGN_REQ= 4'd7;
  localparam logic [3:0] STATE_ALIGN    = 4'd8;
  localparam logic [3:0] STATE_USER_REQ = 4'd9;
  localparam logic [3:0] STATE_TRAINED  = 4'd10;
  localparam logic [3:0] STATE_FAULT    = 4'd11;
  localparam logic [3:0] STATE_RELEASE  = 4'd12;

  function automatic logic [6:0] to_trim(input logic signed [7:0] code);
    logic [7:0] magnitude;
    magnitude = code[7] ? -code : code;
    return {code > 0, magnitude[5:0]};
  endfunction

  function automatic logic signed [7:0] from_trim(input logic [6:0] trim);
    return trim[6] ? $signed({2'b00, trim[5:0]}) : -$signed({2'b00, trim[5:0]});
  endfunction

endpackage

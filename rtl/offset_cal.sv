module offset_cal
  import tram_pkg::*;
#(
  parameter int BITS = 16,
  parameter int WORDS = 64,
  parameter int COMPARE_WORDS = 512,
  parameter int SETTLE = 10
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [3:0]          k_override,
  input  logic [16*BITS-1:0]  word,
  output logic [7*BITS-1:0]   trim_even,
  output logic [7*BITS-1:0]   trim_odd,
  output logic                busy,
  output logic                done,
  output logic                range_fail,
  output logic                accept_fail,
  output logic [2*BITS-1:0]   failed,
  output logic [2*BITS-1:0]   ended
);

  localparam int SLICERS = 2 * BITS;
  localparam int DECISIONS = 8 * WORDS;
  localparam int HALF = DECISIONS / 2;
  // at least 90 % high above, at most 10 % high below
  localparam int HIGH_COUNT = (DECISIONS * 9 + 9) / 10;
  localparam int LOW_COUNT = DECISIONS / 10;
  // The last code and the next are counted eight times longer, because a slicer can sit a
  // tenth of the noise away from their middle.
  localparam int COMPARE_DECISIONS = 8 * COMPARE_WORDS;
  localparam int COMPARE_HIGH_COUNT = (COMPARE_DECISIONS * 9 + 9) / 10;
  localparam int COMPARE_LOW_COUNT = COMPARE_DECISIONS / 10;
  // the lower compared code's count runs on through the upper one
  localparam int COUNT_WIDTH = $clog2(2 * COMPARE_DECISIONS + 1);

  typedef enum logic [3:0] {
    PHASE_IDLE, PHASE_SEARCH, PHASE_LOWER, PHASE_UPPER, PHASE_ABOVE, PHASE_BELOW, PHASE_DONE
  } phase_t;

  phase_t phase;
  logic [2:0] search_bit;
  logic [$clog2(SETTLE + COMPARE_WORDS + 2)-1:0] timer;
  logic counting, comparing, judging;
  logic [$clog2(SETTLE + COMPARE_WORDS + 2)-1:0] limit;

  // the code of each slicer is its search result less 64, and is kept in search alone
  logic [6:0] search [SLICERS];
  logic signed [7:0] code [SLICERS];
  logic signed [7:0] trial [SLICERS];
  logic signed [7:0] offset [SLICERS];
  logic signed [7:0] applied [SLICERS];
  logic [COUNT_WIDTH-1:0] ones [SLICERS];
  logic [SLICERS-1:0] end_hit, above_ok, below_ok, lower_high, lower_low;

  // Acceptance span in codes above and below each code, the fewest codes that move the trip
  // point 2.5 mV on the model's trim curves. The drawn bank does not fall at every code (code 32
  // trips above code 31 at typ), so the two sides differ. The tables are written by
  // scripts/span_table.py from tests/cases/link_*.json (make link-cases).
  function automatic logic signed [7:0] span(input logic signed [7:0] centre, input logic [3:0] override,
                                             input logic upward);
    logic [2:0] above_value [127];
    logic [2:0] below_value [127];
    above_value = '{
      3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 7, 6, 4, 6, 6,
      3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4,
      4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 4, 4, 2,
      2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 7, 7};
    below_value = '{
      7, 7, 7, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 5, 6, 7, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2,
      7, 7, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4,
      4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 4,
      4, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2};
    if (override != 0) return $signed({4'd0, override});
    return $signed({5'd0, upward ? above_value[int'(centre) + 63] : below_value[int'(centre) + 63]});
  endfunction

  function automatic logic signed [7:0] clip(input logic signed [8:0] value);
    if (value > 63) return 8'sd63;
    if (value < -63) return -8'sd63;
    return value[7:0];
  endfunction

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    logic [3:0] total;
    total = 0;
    for (int i = 0; i < 8; i++) total += bits[i];
    return total;
  endfunction

  // code under test for each slicer; every step after the search adds an offset to the code
  // through one adder a slicer
  always_comb begin
    for (int s = 0; s < SLICERS; s++) begin
      code[s] = $signed({1'b0, search[s]}) - 8'sd64;
      case (phase)
        PHASE_UPPER: offset[s] = 8'sd1;
        PHASE_ABOVE: offset[s] = span(code[s], k_override, 1'b1);
        PHASE_BELOW: offset[s] = -span(code[s], k_override, 1'b0);
        default:     offset[s] = 8'sd0;
      endcase
      if (phase == PHASE_SEARCH)
        trial[s] = $signed({1'b0, search[s] | (7'd1 << search_bit)}) - 8'sd64;
      else
        trial[s] = clip(9'(code[s]) + 9'(offset[s]));
    end
  end

  // The code under test is applied a word clock after it changes, inside the settling time,
  // so that the span and clip arithmetic ends at a register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int s = 0; s < SLICERS; s++) applied[s] <= '0;
    end else begin
      for (int s = 0; s < SLICERS; s++) applied[s] <= trial[s];
    end
  end

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      trim_even[7*b +: 7] = to_trim(applied[2*b]);
      trim_odd[7*b +: 7] = to_trim(applied[2*b+1]);
    end
  end

  assign comparing = phase == PHASE_LOWER || phase == PHASE_UPPER;
  assign limit = SETTLE + (comparing ? COMPARE_WORDS : WORDS);
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;
  assign range_fail = done && |end_hit;
  assign accept_fail = done && !(&above_ok && &below_ok);
  assign failed = done ? (end_hit | ~above_ok | ~below_ok) : '0;
  assign ended = done ? end_hit : '0;

  // Each count is judged one word clock after its last word, while the code is still applied.
  // Both flags are decoded a word clock ahead, because they reach every counter.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      judging <= 1'b0;
      counting <= 1'b0;
    end else begin
      judging <= !start && busy && !judging && timer == limit - 1'b1;
      counting <= !start && busy && !judging && timer + 1'b1 >= SETTLE && timer + 1'b1 < limit;
    end
  end

  // sequence of measurements
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      search_bit <= 3'd6;
      timer <= '0;
    end else if (start) begin
      phase <= PHASE_SEARCH;
      search_bit <= 3'd6;
      timer <= '0;
    end else if (busy) begin
      timer <= judging ? '0 : timer + 1'b1;
      if (judging) begin
        case (phase)
          PHASE_SEARCH: begin
            if (search_bit == 0) phase <= PHASE_LOWER;
            search_bit <= search_bit - 1'b1;
          end
          PHASE_LOWER: phase <= PHASE_UPPER;
          PHASE_UPPER: phase <= PHASE_ABOVE;
          PHASE_ABOVE: phase <= PHASE_BELOW;
          default:     phase <= PHASE_DONE;
        endcase
      end
    end
  end

  // ones count and result of each slicer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int s = 0; s < SLICERS; s++) begin
        search[s] <= 7'd64;
        ones[s] <= '0;
      end
      end_hit <= '0;
      lower_high <= '0;
      lower_low <= '0;
      above_ok <= '0;
      below_ok <= '0;
    end else if (start) begin
      for (int s = 0; s < SLICERS; s++) begin
        search[s] <= '0;
        ones[s] <= '0;
      end
      end_hit <= '0;
      above_ok <= '0;
      below_ok <= '0;
    end else if (busy) begin
      for (int s = 0; s < SLICERS; s++) begin
        if (judging && phase != PHASE_LOWER) ones[s] <= '0;
        else if (counting) ones[s] <= ones[s] + popcount8(slicer_bits(s));
      end

      if (judging) begin
        for (int s = 0; s < SLICERS; s++) begin
          case (phase)
            PHASE_SEARCH: begin
              search[s][search_bit] <= ones[s] < HALF;
            end
            PHASE_LOWER: begin
              lower_high[s] <= ones[s] >= COMPARE_HIGH_COUNT;
              lower_low[s] <= ones[s] <= COMPARE_LOW_COUNT;
            end
            // ones now holds the sum of the lower and the upper count
            PHASE_UPPER: begin
              // A search off either end is a range end only on steady decisions there. Live
              // data gives mixed decisions at every code and is left to the acceptance test.
              if (code[s] < -63 || code[s] == 63) begin
                end_hit[s] <= code[s] < -63 ? lower_high[s] : lower_low[s];
                if (search[s] == 0) search[s] <= 7'd1;
              end else if (ones[s] < COMPARE_DECISIONS) begin
                search[s] <= search[s] + 1'b1;
                end_hit[s] <= code[s] + 8'sd1 == 63;
              end else begin
                end_hit[s] <= code[s] == -63;
              end
            end
            PHASE_ABOVE: above_ok[s] <= ones[s] >= HIGH_COUNT;
            PHASE_BELOW: below_ok[s] <= ones[s] <= LOW_COUNT;
            default: ;
          endcase
        end
      end
    end
  end

  function automatic logic [7:0] slicer_bits(input int s);
    logic [7:0] bits;
    for (int i = 0; i < 8; i++) bits[i] = word[16*(s/2) + 2*i + (s%2)];
    return bits;
  endfunction

endmodule

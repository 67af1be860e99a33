module eye_centre
  import tram_pkg::*;
#(
  parameter int BITS = 16,
  parameter int SETTLE = 10,
  parameter int CHECK = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [BITS-1:0]   error,
  input  logic [7*BITS-1:0] base_even,
  input  logic [7*BITS-1:0] base_odd,
  output logic [7*BITS-1:0] trim_even,
  output logic [7*BITS-1:0] trim_odd,
  output logic              busy,
  output logic              done,
  output logic [2*BITS-1:0] moved
);

  localparam int SLICERS = 2 * BITS;
  localparam int STEPS = 8;

  typedef enum logic [2:0] {PHASE_IDLE, PHASE_SEARCH, PHASE_TARGET, PHASE_SCAN, PHASE_DONE} phase_t;

  phase_t phase;
  logic odd_group, downward;
  logic [2:0] step;
  logic [$clog2(SETTLE + CHECK + 1)-1:0] timer;
  logic last_word, counting, first_step, last_step;
  logic [BITS-1:0] failing, failed;
  logic signed [7:0] table_code, scan_code_held;
  logic signed [10:0] table_level;
  logic signed [12:0] edge_sum;
  logic [$clog2(BITS)-1:0] target_index;
  logic [$clog2(SLICERS)-1:0] target_slicer;
  logic [2:0] target_step;
  logic scan_primed, scan_odd;
  logic [12:0] scan_distance [BITS];
  logic [BITS-1:0] scan_better;

  logic signed [7:0] base [SLICERS];
  // one group of slicers is searched at a time, so the search codes are kept for one group
  logic signed [7:0] good [BITS];
  logic signed [7:0] bad [BITS];
  logic signed [7:0] halfway [BITS];
  logic signed [7:0] trial [SLICERS];
  logic signed [7:0] upper [SLICERS];
  logic signed [7:0] lower [SLICERS];
  logic signed [7:0] upper_fail [SLICERS];
  logic signed [7:0] lower_fail [SLICERS];
  logic signed [7:0] result [SLICERS];
  logic signed [12:0] target [BITS];
  logic [12:0] best_distance [BITS];
  logic [SLICERS-1:0] upper_found, lower_found;

  // fall of the trip point in 0.25 mV by code, on the model's typical trim curve. The two sides of
  // the curve differ and the steps next to code 0 do too, so every code has its own entry. The
  // table is written by scripts/eye_table.py from tests/cases/link_typ.json (make link-cases).
  function automatic logic signed [10:0] level(input logic signed [7:0] code);
    logic signed [10:0] table_value [127];
    table_value = '{
      -484, -479, -474, -469, -464, -459, -454, -449, -444, -439, -434, -429, -424, -419, -414, -409,
      -404, -397, -389, -382, -374, -366, -359, -351, -344, -336, -329, -321, -314, -306, -298, -291,
      -321, -312, -302, -293, -283, -274, -264, -255, -245, -236, -226, -217, -207, -197, -188, -178,
      -169, -160, -151, -142, -133, -124, -115, -106, -98, -89, -80, -71, -63, -25, -17, 0,
      11, 21, 31, 37, 45, 53, 61, 69, 76, 83, 90, 97, 104, 111, 118, 125,
      133, 141, 148, 156, 163, 171, 179, 186, 194, 201, 209, 217, 224, 232, 239, 229,
      237, 244, 251, 259, 266, 273, 280, 288, 295, 302, 310, 317, 324, 331, 339, 344,
      350, 356, 361, 367, 373, 378, 384, 390, 395, 401, 406, 412, 418, 423, 429};
    return table_value[int'(code) + 63];
  endfunction

  function automatic logic signed [7:0] middle(input logic signed [7:0] a, input logic signed [7:0] b);
    logic signed [8:0] total;
    total = 9'(a) + 9'(b);
    return 8'(total >>> 1);
  endfunction

  assign target_slicer = {target_index, scan_odd};

  assign counting = timer >= SETTLE;
  assign failed = failing | error;
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      base[2*b] = from_trim(base_even[7*b +: 7]);
      base[2*b+1] = from_trim(base_odd[7*b +: 7]);
    end
  end

  // slicers of the group under test take the trial code, the others keep their own
  always_comb begin
    for (int s = 0; s < SLICERS; s++) begin
      if (phase == PHASE_SEARCH && (s % 2 == 1) == odd_group)
        trial[s] = first_step ? (downward ? -8'sd63 : 8'sd63) : halfway[s/2];
      else
        trial[s] = result[s];
    end
    for (int b = 0; b < BITS; b++) begin
      trim_even[7*b +: 7] = to_trim(trial[2*b]);
      trim_odd[7*b +: 7] = to_trim(trial[2*b+1]);
    end
  end

  // The midpoint follows good and bad a word clock later, inside the settling time, so that
  // its adder ends at a register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < BITS; b++) halfway[b] <= '0;
    end else begin
      for (int b = 0; b < BITS; b++) halfway[b] <= middle(good[b], bad[b]);
    end
  end

  // the word clock that judges a trial code, and the level of the code in the table
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_word <= 1'b0;
      table_level <= '0;
    end else begin
      last_word <= !start && phase == PHASE_SEARCH && !last_word && timer == SETTLE + CHECK - 2;
      table_level <= level(table_code);
    end
  end

  // a trim moves only when both edges of its error-free range were found
  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      scan_distance[b] = distance(4 * table_level, target[b]);
      scan_better[b] = upper_found[2*b + scan_odd] && lower_found[2*b + scan_odd]
                       && scan_distance[b] < best_distance[b];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      odd_group <= 1'b0;
      downward <= 1'b0;
      step <= '0;
      first_step <= 1'b1;
      last_step <= 1'b0;
      timer <= '0;
      failing <= '0;
      table_code <= '0;
      scan_code_held <= '0;
      scan_primed <= 1'b0;
      scan_odd <= 1'b0;
      target_index <= '0;
      target_step <= '0;
      edge_sum <= '0;
      upper_found <= '0;
      lower_found <= '0;
      moved <= '0;
      for (int b = 0; b < BITS; b++) begin
        good[b] <= '0;
        bad[b] <= '0;
        target[b] <= '0;
        best_distance[b] <= '1;
      end
      for (int s = 0; s < SLICERS; s++) begin
        upper[s] <= '0;
        lower[s] <= '0;
        upper_fail[s] <= '0;
        lower_fail[s] <= '0;
        result[s] <= '0;
      end
    end else if (start) begin
      phase <= PHASE_SEARCH;
      odd_group <= 1'b0;
      downward <= 1'b0;
      step <= '0;
      first_step <= 1'b1;
      last_step <= 1'b0;
      timer <= '0;
      failing <= '0;
      upper_found <= '0;
      lower_found <= '0;
      moved <= '0;
      for (int s = 0; s < SLICERS; s++) result[s] <= base[s];
      for (int b = 0; b < BITS; b++) begin
        good[b] <= base[2*b];
        bad[b] <= 8'sd63;
      end
    end else begin
      case (phase)
        PHASE_SEARCH: begin
          timer <= last_word ? '0 : timer + 1'b1;
          if (counting) failing <= failing | error;
          if (last_word) begin
            failing <= '0;
            step <= step + 1'b1;
            first_step <= step == STEPS - 1;
            last_step <= step == STEPS - 2;
            for (int s = 0; s < SLICERS; s++) begin
              if ((s % 2 == 1) == odd_group) begin
                if (first_step) begin
                  if (downward) lower_found[s] <= failed[s/2];
                  else upper_found[s] <= failed[s/2];
                end else if (last_step) begin
                  // last passing code and the failing code next to it
                  if (downward) begin
                    lower[s] <= failed[s/2] ? good[s/2] : halfway[s/2];
                    lower_fail[s] <= failed[s/2] ? halfway[s/2] : bad[s/2];
                  end else begin
                    upper[s] <= failed[s/2] ? good[s/2] : halfway[s/2];
                    upper_fail[s] <= failed[s/2] ? halfway[s/2] : bad[s/2];
                  end
                  // the next search starts from the base code of the slicer it tests
                  good[s/2] <= downward ? base[s ^ 1] : base[s];
                  bad[s/2] <= downward ? 8'sd63 : -8'sd63;
                end else if (failed[s/2]) begin
                  bad[s/2] <= halfway[s/2];
                end else begin
                  good[s/2] <= halfway[s/2];
                end
              end
            end
            if (last_step) begin
              downward <= !downward;
              if (downward) odd_group <= !odd_group;
              if (downward && odd_group) begin
                phase <= PHASE_TARGET;
                target_index <= '0;
                target_step <= '0;
                scan_odd <= 1'b0;
              end
            end
          end
        end

        // Each edge lies between its last passing code and the failing one next to it, a step
        // of up to 6 mV near code 0, so the target sums all four levels. One table serves the
        // four codes of every slicer in turn and then the scan. Its level is registered, so each
        // level is summed two word clocks after its code is set.
        PHASE_TARGET: begin
          target_step <= target_step == 3'd5 ? 3'd0 : target_step + 1'b1;
          case (target_step)
            3'd0: table_code <= upper[target_slicer];
            3'd1: table_code <= lower[target_slicer];
            3'd2: begin
              edge_sum <= 13'(table_level);
              table_code <= upper_fail[target_slicer];
            end
            3'd3: begin
              edge_sum <= edge_sum + 13'(table_level);
              table_code <= lower_fail[target_slicer];
            end
            3'd4: edge_sum <= edge_sum + 13'(table_level);
            default: begin
              target[target_index] <= edge_sum + 13'(table_level);
              best_distance[target_index] <= '1;
              target_index <= target_index + 1'b1;
              if (target_index == BITS - 1) begin
                table_code <= -8'sd63;
                scan_primed <= 1'b0;
                phase <= PHASE_SCAN;
              end
            end
          endcase
        end

        // The level of each code is registered, so every comparison runs one word clock behind
        // the code under scan. The even slicers take their targets and their scan first and the
        // odd ones after, so that sixteen targets and distance units serve all 32 slicers.
        PHASE_SCAN: begin
          if (table_code != 8'sd63) table_code <= table_code + 8'sd1;
          scan_code_held <= table_code;
          scan_primed <= 1'b1;
          if (scan_primed) begin
            for (int s = 0; s < SLICERS; s++) begin
              if ((s % 2 == 1) == scan_odd && scan_better[s/2]) begin
                best_distance[s/2] <= scan_distance[s/2];
                result[s] <= scan_code_held;
                moved[s] <= scan_code_held != base[s];
              end
            end
            if (scan_code_held == 8'sd63) begin
              scan_odd <= 1'b1;
              target_index <= '0;
              target_step <= '0;
              if (scan_odd) phase <= PHASE_DONE;
              else phase <= PHASE_TARGET;
            end
          end
        end

        default: ;
      endcase
    end
  end

  function automatic logic [12:0] distance(input logic signed [12:0] a, input logic signed [12:0] b);
    logic signed [13:0] difference;
    difference = 14'(a) - 14'(b);
    return difference < 0 ? 13'(-difference) : 13'(difference);
  endfunction

endmodule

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
  logic last_word, counting;
  logic [BITS-1:0] failing, failed;
  logic signed [7:0] scan_code;
  logic signed [10:0] scan_level, upper_level, lower_level;
  logic signed [12:0] edge_sum;
  logic [$clog2(SLICERS)-1:0] target_index;
  logic target_failing;

  logic signed [7:0] base [SLICERS];
  logic signed [7:0] good [SLICERS];
  logic signed [7:0] bad [SLICERS];
  logic signed [7:0] trial [SLICERS];
  logic signed [7:0] upper [SLICERS];
  logic signed [7:0] lower [SLICERS];
  logic signed [7:0] upper_fail [SLICERS];
  logic signed [7:0] lower_fail [SLICERS];
  logic signed [7:0] result [SLICERS];
  logic signed [12:0] target [SLICERS];
  logic [12:0] best_distance [SLICERS];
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

  assign scan_level = level(scan_code);
  assign upper_level = level(target_failing ? upper_fail[target_index] : upper[target_index]);
  assign lower_level = level(target_failing ? lower_fail[target_index] : lower[target_index]);

  assign counting = timer >= SETTLE;
  assign last_word = timer == SETTLE + CHECK - 1;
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
        trial[s] = step == 0 ? (downward ? -8'sd63 : 8'sd63) : middle(good[s], bad[s]);
      else
        trial[s] = result[s];
    end
    for (int b = 0; b < BITS; b++) begin
      trim_even[7*b +: 7] = to_trim(trial[2*b]);
      trim_odd[7*b +: 7] = to_trim(trial[2*b+1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      odd_group <= 1'b0;
      downward <= 1'b0;
      step <= '0;
      timer <= '0;
      failing <= '0;
      scan_code <= '0;
      target_index <= '0;
      target_failing <= 1'b0;
      edge_sum <= '0;
      upper_found <= '0;
      lower_found <= '0;
      moved <= '0;
      for (int s = 0; s < SLICERS; s++) begin
        good[s] <= '0;
        bad[s] <= '0;
        upper[s] <= '0;
        lower[s] <= '0;
        upper_fail[s] <= '0;
        lower_fail[s] <= '0;
        result[s] <= '0;
        target[s] <= '0;
        best_distance[s] <= '1;
      end
    end else if (start) begin
      phase <= PHASE_SEARCH;
      odd_group <= 1'b0;
      downward <= 1'b0;
      step <= '0;
      timer <= '0;
      failing <= '0;
      upper_found <= '0;
      lower_found <= '0;
      moved <= '0;
      for (int s = 0; s < SLICERS; s++) begin
        result[s] <= base[s];
        good[s] <= base[s];
        bad[s] <= 8'sd63;
      end
    end else begin
      case (phase)
        PHASE_SEARCH: begin
          timer <= last_word ? '0 : timer + 1'b1;
          if (counting) failing <= failing | error;
          if (last_word) begin
            failing <= '0;
            step <= step + 1'b1;
            for (int s = 0; s < SLICERS; s++) begin
              if ((s % 2 == 1) == odd_group) begin
                if (step == 0) begin
                  if (downward) lower_found[s] <= failed[s/2];
                  else upper_found[s] <= failed[s/2];
                end else if (step == STEPS - 1) begin
                  // last passing code and the failing code next to it
                  if (downward) begin
                    lower[s] <= failed[s/2] ? good[s] : middle(good[s], bad[s]);
                    lower_fail[s] <= failed[s/2] ? middle(good[s], bad[s]) : bad[s];
                  end else begin
                    upper[s] <= failed[s/2] ? good[s] : middle(good[s], bad[s]);
                    upper_fail[s] <= failed[s/2] ? middle(good[s], bad[s]) : bad[s];
                  end
                  good[s] <= base[s];
                  bad[s] <= downward ? 8'sd63 : -8'sd63;
                end else if (failed[s/2]) begin
                  bad[s] <= middle(good[s], bad[s]);
                end else begin
                  good[s] <= middle(good[s], bad[s]);
                end
              end
            end
            if (step == STEPS - 1) begin
              downward <= !downward;
              if (downward) odd_group <= !odd_group;
              if (downward && odd_group) begin
                phase <= PHASE_TARGET;
                target_index <= '0;
                target_failing <= 1'b0;
              end
            end
          end
        end

        // Each edge lies between its last passing code and the failing one next to it, a step
        // of up to 6 mV near code 0, so the target sums all four levels. Two word clocks a
        // slicer let one pair of tables serve all 32.
        PHASE_TARGET: begin
          target_failing <= !target_failing;
          if (!target_failing) begin
            edge_sum <= 13'(upper_level) + 13'(lower_level);
          end else begin
            target[target_index] <= edge_sum + 13'(upper_level) + 13'(lower_level);
            best_distance[target_index] <= '1;
            target_index <= target_index + 1'b1;
            if (target_index == SLICERS - 1) begin
              scan_code <= -8'sd63;
              phase <= PHASE_SCAN;
            end
          end
        end

        // a trim moves only when both edges of its error-free range were found
        PHASE_SCAN: begin
          scan_code <= scan_code + 8'sd1;
          for (int s = 0; s < SLICERS; s++) begin
            if (upper_found[s] && lower_found[s] && distance(4 * scan_level, target[s]) < best_distance[s]) begin
              best_distance[s] <= distance(4 * scan_level, target[s]);
              result[s] <= scan_code;
              moved[s] <= scan_code != base[s];
            end
          end
          if (scan_code == 8'sd63) phase <= PHASE_DONE;
        end

        default: ;
      endcase
    end
  end

  function automatic logic [12:0] distance(input logic signed [12:0] a, input logic signed [12:0] b);
    return a > b ? 13'(a - b) : 13'(b - a);
  endfunction

endmodule

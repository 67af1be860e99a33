module deskew
  import tram_pkg::*;
#(
  parameter int BITS = 16,
  parameter int WINDOWS = 6,
  parameter int SETTLE = 10,
  parameter int CHECK = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [BITS-1:0]   error,
  output logic [4:0]        coarse,
  output logic [4*BITS-1:0] fine,
  output logic              busy,
  output logic              done,
  output logic              no_window,
  output logic              spread_fail
);

  typedef enum logic [2:0] {
    PHASE_IDLE, PHASE_HOME, PHASE_WALK, PHASE_CHOOSE, PHASE_EARLIEST, PHASE_PLACE, PHASE_MOVE,
    PHASE_DONE
  } phase_t;

  // steps of one candidate: reference, midpoints, nearest centres, spread in two, comparison
  localparam int GROUPS = BITS / 4;
  localparam int STEP_MIDPOINTS = 1;
  localparam int STEP_NEAREST = 2;
  localparam int STEP_GROUPS = 3;
  localparam int STEP_SPREAD = 4;
  localparam int STEP_COMPARE = 5;

  phase_t phase;
  logic [7:0] code;
  logic [$clog2(SETTLE + CHECK + 1)-1:0] timer;
  logic last_word, counting;
  logic [BITS-1:0] failing, passed, previous_pass, open;

  logic [7:0] start_code [BITS];
  logic [7:0] centre [BITS][WINDOWS];
  logic [$clog2(WINDOWS + 1)-1:0] windows [BITS];

  logic [$clog2(BITS)-1:0] candidate_bit;
  logic [$clog2(WINDOWS)-1:0] candidate_window;
  logic candidate_valid;
  logic [2:0] step;
  logic [WINDOWS-2:0] past_midpoint [BITS];
  logic [7:0] reference;
  logic [7:0] nearest [BITS];
  logic [7:0] chosen [BITS];
  logic [7:0] best_spread, first_centre;
  logic [7:0] group_lowest [GROUPS];
  logic [7:0] group_highest [GROUPS];
  logic [4:0] target;
  logic [1:0] move_timer;
  logic [3:0] final_fine [BITS];
  logic [7:0] spread;
  logic [BITS-1:0] empty;

  assign counting = timer >= SETTLE;
  assign last_word = timer == SETTLE + CHECK - 1;
  assign passed = ~(failing | error);
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;

  assign candidate_valid = candidate_window < windows[candidate_bit];

  always_comb begin
    for (int b = 0; b < BITS; b++)
      fine[4*b +: 4] = (phase == PHASE_WALK) ? {1'b0, code[2:0]} : final_fine[b];
  end

  for (genvar b = 0; b < BITS; b++) begin : window_count
    assign empty[b] = windows[b] == 0;
  end

  function automatic logic [7:0] lower(input logic [7:0] a, input logic [7:0] b);
    return b < a ? b : a;
  endfunction

  function automatic logic [7:0] higher(input logic [7:0] a, input logic [7:0] b);
    return b > a ? b : a;
  endfunction

  // The centres of a bit rise with the window number, so the nearest to the reference is the
  // first window whose midpoint with the next lies at or above it, which also keeps the
  // earlier window on a tie.
  function automatic logic [7:0] nearest_centre(input int b);
    for (int w = 0; w < WINDOWS - 1; w++)
      if (past_midpoint[b][w] || w + 1 >= windows[b]) return centre[b][w];
    return centre[b][WINDOWS-1];
  endfunction

  // datapath of the choice, apart from the sequence so that start does not reach it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference <= '0;
      spread <= '0;
      for (int g = 0; g < GROUPS; g++) begin
        group_lowest[g] <= '0;
        group_highest[g] <= '0;
      end
      for (int b = 0; b < BITS; b++) begin
        past_midpoint[b] <= '0;
        nearest[b] <= '0;
        chosen[b] <= '0;
      end
    end else if (phase == PHASE_CHOOSE) begin
      case (step)
        0: reference <= centre[candidate_bit][candidate_window];
        STEP_MIDPOINTS: begin
          for (int b = 0; b < BITS; b++)
            for (int w = 0; w < WINDOWS - 1; w++)
              past_midpoint[b][w] <= 9'(centre[b][w]) + 9'(centre[b][w+1]) >= {reference, 1'b0};
        end
        STEP_NEAREST: for (int b = 0; b < BITS; b++) nearest[b] <= nearest_centre(b);
        STEP_GROUPS: begin
          for (int g = 0; g < GROUPS; g++) begin
            group_lowest[g] <= lower(lower(nearest[4*g], nearest[4*g+1]),
                                     lower(nearest[4*g+2], nearest[4*g+3]));
            group_highest[g] <= higher(higher(nearest[4*g], nearest[4*g+1]),
                                       higher(nearest[4*g+2], nearest[4*g+3]));
          end
        end
        STEP_SPREAD: begin
          spread <= higher(higher(group_highest[0], group_highest[1]),
                           higher(group_highest[2], group_highest[3]))
                  - lower(lower(group_lowest[0], group_lowest[1]),
                          lower(group_lowest[2], group_lowest[3]));
        end
        default:
          if (candidate_valid && spread < best_spread)
            for (int b = 0; b < BITS; b++) chosen[b] <= nearest[b];
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      code <= '0;
      coarse <= '0;
      timer <= '0;
      failing <= '0;
      previous_pass <= '0;
      open <= '0;
      candidate_bit <= '0;
      candidate_window <= '0;
      step <= '0;
      first_centre <= '0;
      best_spread <= 8'hFF;
      move_timer <= '0;
      target <= '0;
      no_window <= 1'b0;
      spread_fail <= 1'b0;
      for (int b = 0; b < BITS; b++) begin
        start_code[b] <= '0;
        final_fine[b] <= '0;
        windows[b] <= '0;
        for (int w = 0; w < WINDOWS; w++) centre[b][w] <= '0;
      end
    end else if (start) begin
      phase <= PHASE_HOME;
      code <= '0;
      timer <= '0;
      move_timer <= '0;
      failing <= '0;
      open <= '0;
      best_spread <= 8'hFF;
      no_window <= 1'b0;
      spread_fail <= 1'b0;
      for (int b = 0; b < BITS; b++) windows[b] <= '0;
    end else begin
      case (phase)
        // a restart finds the coarse code trained, and walks it back to 0 a tap at a time
        PHASE_HOME: begin
          move_timer <= move_timer + 1'b1;
          if (coarse == 0) phase <= PHASE_WALK;
          else if (move_timer == 2'd3) coarse <= coarse - 1'b1;
        end

        PHASE_WALK: begin
          timer <= last_word ? '0 : timer + 1'b1;
          if (counting) failing <= failing | error;
          if (last_word) begin
            failing <= '0;
            for (int b = 0; b < BITS; b++) begin
              if (code != 0 && passed[b] && !previous_pass[b]) begin
                open[b] <= 1'b1;
                start_code[b] <= code;
              end else if (!passed[b] && previous_pass[b] && open[b]) begin
                open[b] <= 1'b0;
                if (windows[b] < WINDOWS) begin
                  centre[b][windows[b]] <= 8'((9'(start_code[b]) + 9'(code) - 9'd1) >> 1);
                  windows[b] <= windows[b] + 1'b1;
                end
              end
            end
            previous_pass <= passed;
            // one tap at a time, so the shared clock never sees a jump
            if (code == 8'hFF) begin
              phase <= PHASE_CHOOSE;
              candidate_bit <= '0;
              candidate_window <= '0;
              step <= '0;
            end else begin
              code <= code + 1'b1;
              coarse <= 5'((code + 1'b1) >> 3);
            end
          end
        end

        // One candidate takes six word clocks, so that the reference, the midpoint comparisons,
        // each bit's nearest centre and their spread each come from a register.
        PHASE_CHOOSE: begin
          if (step == 0) begin
            if (candidate_bit == 0 && candidate_window == 0 && |empty) begin
              no_window <= 1'b1;
              phase <= PHASE_DONE;
            end else if (candidate_valid) begin
              step <= STEP_MIDPOINTS;
            end else begin
              step <= STEP_COMPARE;
            end
          end else if (step != STEP_COMPARE) begin
            step <= step + 1'b1;
          end else begin
            step <= '0;
            if (candidate_valid && spread < best_spread) best_spread <= spread;
            if (candidate_window == WINDOWS - 1) begin
              candidate_window <= '0;
              if (candidate_bit == BITS - 1) begin
                phase <= PHASE_EARLIEST;
                first_centre <= 8'hFF;
              end
              candidate_bit <= candidate_bit + 1'b1;
            end else begin
              candidate_window <= candidate_window + 1'b1;
            end
          end
        end

        // earliest chosen centre, one bit a word clock
        PHASE_EARLIEST: begin
          first_centre <= lower(first_centre, chosen[candidate_bit]);
          candidate_bit <= candidate_bit + 1'b1;
          if (candidate_bit == BITS - 1) phase <= PHASE_PLACE;
        end

        // shared coarse code below the earliest centre, fine codes 0 to 15 above it
        PHASE_PLACE: begin
          target <= 5'(first_centre >> 3);
          phase <= PHASE_MOVE;
          for (int b = 0; b < BITS; b++) begin
            final_fine[b] <= 4'(chosen[b] - (first_centre & 8'hF8));
            if (chosen[b] - (first_centre & 8'hF8) > 15) begin
              spread_fail <= 1'b1;
              phase <= PHASE_DONE;
            end
          end
        end

        PHASE_MOVE: begin
          move_timer <= move_timer + 1'b1;
          if (coarse == target) phase <= PHASE_DONE;
          else if (move_timer == 2'd3) coarse <= coarse > target ? coarse - 1'b1 : coarse + 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule

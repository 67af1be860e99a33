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
    PHASE_IDLE, PHASE_HOME, PHASE_WALK, PHASE_CHOOSE, PHASE_PLACE, PHASE_MOVE, PHASE_DONE
  } phase_t;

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
  logic second_cycle, candidate_valid;
  logic [7:0] reference;
  logic [7:0] nearest [BITS];
  logic [7:0] chosen [BITS];
  logic [7:0] best_spread;
  logic [4:0] target;
  logic [1:0] move_timer;
  logic [3:0] final_fine [BITS];
  logic [7:0] spread;
  logic [BITS-1:0] empty;
  logic [8*BITS-1:0] nearest_flat, chosen_flat;

  assign counting = timer >= SETTLE;
  assign last_word = timer == SETTLE + CHECK - 1;
  assign passed = ~(failing | error);
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;

  // window centre of each bit nearest the candidate
  assign reference = centre[candidate_bit][candidate_window];
  assign candidate_valid = candidate_window < windows[candidate_bit];

  always_comb begin
    for (int b = 0; b < BITS; b++)
      fine[4*b +: 4] = (phase == PHASE_WALK) ? {1'b0, code[2:0]} : final_fine[b];
  end

  // Icarus takes no unpacked array arguments, so the arrays are passed flat
  for (genvar b = 0; b < BITS; b++) begin : flat
    assign empty[b] = windows[b] == 0;
    assign nearest_flat[8*b +: 8] = nearest[b];
    assign chosen_flat[8*b +: 8] = chosen[b];
  end

  // both searches compare in pairs, so that each path is a few comparisons deep
  function automatic logic [7:0] earliest(input logic [8*BITS-1:0] centres);
    logic [7:0] first [16];
    for (int b = 0; b < 16; b++) first[b] = b < BITS ? centres[8*b +: 8] : 8'hFF;
    for (int width = 8; width > 0; width = width / 2)
      for (int b = 0; b < width; b++)
        first[b] = first[2*b + 1] < first[2*b] ? first[2*b + 1] : first[2*b];
    return first[0];
  endfunction

  // slot 0 stands for the first window at a distance of 255, and a tie keeps the lower slot,
  // so the first window wins among equals as in a search from window 0 up
  function automatic logic [7:0] nearest_centre(input int b);
    logic [8:0] key [8];
    logic [7:0] found [8];
    logic [7:0] distance;
    key[0] = 9'h0FF;
    found[0] = centre[b][0];
    for (int w = 0; w < 7; w++) begin
      key[w + 1] = 9'h1FF;
      found[w + 1] = '0;
    end
    for (int w = 0; w < WINDOWS; w++) begin
      distance = centre[b][w] > reference ? centre[b][w] - reference : reference - centre[b][w];
      key[w + 1] = w < windows[b] ? {1'b0, distance} : 9'h1FF;
      found[w + 1] = centre[b][w];
    end
    for (int width = 4; width > 0; width = width / 2) begin
      for (int s = 0; s < width; s++) begin
        found[s] = key[2*s + 1] < key[2*s] ? found[2*s + 1] : found[2*s];
        key[s] = key[2*s + 1] < key[2*s] ? key[2*s + 1] : key[2*s];
      end
    end
    return found[0];
  endfunction

  assign spread = spread_of(nearest_flat, BITS);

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
      second_cycle <= 1'b0;
      best_spread <= 8'hFF;
      move_timer <= '0;
      target <= '0;
      no_window <= 1'b0;
      spread_fail <= 1'b0;
      for (int b = 0; b < BITS; b++) begin
        start_code[b] <= '0;
        final_fine[b] <= '0;
        windows[b] <= '0;
        nearest[b] <= '0;
        chosen[b] <= '0;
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
              second_cycle <= 1'b0;
            end else begin
              code <= code + 1'b1;
              coarse <= 5'((code + 1'b1) >> 3);
            end
          end
        end

        PHASE_CHOOSE: begin
          if (!second_cycle && candidate_bit == 0 && candidate_window == 0 && |empty) begin
            no_window <= 1'b1;
            phase <= PHASE_DONE;
          end else begin
            second_cycle <= !second_cycle && candidate_valid;
            if (!second_cycle && candidate_valid) begin
              for (int b = 0; b < BITS; b++) nearest[b] <= nearest_centre(b);
            end else begin
              if (second_cycle && spread < best_spread) begin
                best_spread <= spread;
                for (int b = 0; b < BITS; b++) chosen[b] <= nearest[b];
              end
              if (candidate_window == WINDOWS - 1) begin
                candidate_window <= '0;
                if (candidate_bit == BITS - 1) phase <= PHASE_PLACE;
                candidate_bit <= candidate_bit + 1'b1;
              end else begin
                candidate_window <= candidate_window + 1'b1;
              end
            end
          end
        end

        // shared coarse code below the earliest centre, fine codes 0 to 15 above it
        PHASE_PLACE: begin
          target <= 5'(earliest(chosen_flat) >> 3);
          phase <= PHASE_MOVE;
          for (int b = 0; b < BITS; b++) begin
            final_fine[b] <= 4'(chosen[b] - (earliest(chosen_flat) & 8'hF8));
            if (chosen[b] - (earliest(chosen_flat) & 8'hF8) > 15) begin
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

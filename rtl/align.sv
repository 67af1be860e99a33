module align
  import tram_pkg::*;
#(
  parameter int BITS = 16,
  parameter int SETTLE = 3,
  parameter int MATCHES = 4
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               clear,
  input  logic [16*BITS-1:0] word,
  output logic [5*BITS-1:0]  slip,
  output logic               busy,
  output logic               done,
  output logic               no_boundary,
  output logic               spread_fail
);

  typedef enum logic [2:0] {PHASE_IDLE, PHASE_SEARCH, PHASE_SPREAD, PHASE_CHECK, PHASE_DONE} phase_t;

  phase_t phase;
  logic [$clog2(SETTLE + MATCHES + 1)-1:0] timer;
  logic [4:0] round;
  logic [BITS-1:0] locked, missed;
  logic [4:0] count [BITS];
  logic [4:0] spread;
  logic last_word;
  logic [1:0] spread_wait;
  logic [4:0] group_lowest [4];
  logic [4:0] group_highest [4];

  assign last_word = timer == SETTLE + MATCHES - 1;
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;

  for (genvar b = 0; b < BITS; b++) begin : slip_out
    assign slip[5*b +: 5] = count[b];
  end

  function automatic logic [4:0] lower(input logic [4:0] a, input logic [4:0] b);
    return b < a ? b : a;
  endfunction

  function automatic logic [4:0] higher(input logic [4:0] a, input logic [4:0] b);
    return b > a ? b : a;
  endfunction

  // spread of the slip counts in two registered halves, two word clocks behind the counts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spread <= '0;
      for (int g = 0; g < 4; g++) begin
        group_lowest[g] <= '0;
        group_highest[g] <= '0;
      end
    end else begin
      for (int g = 0; g < 4; g++) begin
        group_lowest[g] <= lower(lower(count[4*g], count[4*g+1]),
                                 lower(count[4*g+2], count[4*g+3]));
        group_highest[g] <= higher(higher(count[4*g], count[4*g+1]),
                                   higher(count[4*g+2], count[4*g+3]));
      end
      spread <= higher(higher(group_highest[0], group_highest[1]),
                       higher(group_highest[2], group_highest[3]))
              - lower(lower(group_lowest[0], group_lowest[1]),
                      lower(group_lowest[2], group_lowest[3]));
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      timer <= '0;
      round <= '0;
      locked <= '0;
      missed <= '0;
      no_boundary <= 1'b0;
      spread_fail <= 1'b0;
      spread_wait <= '0;
      for (int b = 0; b < BITS; b++) count[b] <= '0;
    end else if (clear) begin
      phase <= PHASE_IDLE;
      no_boundary <= 1'b0;
      spread_fail <= 1'b0;
      for (int b = 0; b < BITS; b++) count[b] <= '0;
    end else if (start) begin
      phase <= PHASE_SEARCH;
      timer <= '0;
      round <= '0;
      locked <= '0;
      missed <= '0;
      no_boundary <= 1'b0;
      spread_fail <= 1'b0;
      spread_wait <= '0;
      for (int b = 0; b < BITS; b++) count[b] <= '0;
    end else begin
      case (phase)
        // every unlocked gearbox slips one bit a round
        PHASE_SEARCH: begin
          timer <= last_word ? '0 : timer + 1'b1;
          for (int b = 0; b < BITS; b++)
            if (timer >= SETTLE && word[16*b +: 16] != ALIGN_WORD) missed[b] <= 1'b1;
          if (last_word) begin
            missed <= '0;
            round <= round + 1'b1;
            for (int b = 0; b < BITS; b++) begin
              if (!locked[b] && !missed[b] && word[16*b +: 16] == ALIGN_WORD) locked[b] <= 1'b1;
              else if (!locked[b]) count[b] <= count[b] + 1'b1;
            end
            if (round == 5'd15) phase <= PHASE_SPREAD;
          end
        end

        // each of the two steps below waits two word clocks after the counts change
        PHASE_SPREAD: begin
          spread_wait <= spread_wait == 2'd2 ? 2'd0 : spread_wait + 1'b1;
          if (spread_wait == 2'd2 && locked != '1) begin
            no_boundary <= 1'b1;
            phase <= PHASE_DONE;
          end else if (spread_wait == 2'd2) begin
            // a boundary that wrapped belongs to the next word, one word later
            if (spread > 5'd8)
              for (int b = 0; b < BITS; b++)
                if (count[b] < 5'd8) count[b] <= count[b] + 5'd16;
            phase <= PHASE_CHECK;
          end
        end

        PHASE_CHECK: begin
          spread_wait <= spread_wait == 2'd2 ? 2'd0 : spread_wait + 1'b1;
          if (spread_wait == 2'd2) begin
            if (spread > 5'd8) spread_fail <= 1'b1;
            phase <= PHASE_DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

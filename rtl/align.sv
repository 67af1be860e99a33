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
  logic [8*BITS-1:0] slip_fields;
  logic last_word, spread_ready;
  logic [4:0] spread_now;

  assign last_word = timer == SETTLE + MATCHES - 1;
  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;
  assign done = phase == PHASE_DONE;

  for (genvar b = 0; b < BITS; b++) begin : slip_out
    assign slip[5*b +: 5] = count[b];
  end

  for (genvar b = 0; b < BITS; b++) begin : slip_field
    assign slip_fields[8*b +: 8] = {3'b000, count[b]};
  end

  assign spread_now = 5'(spread_of(slip_fields, BITS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      timer <= '0;
      round <= '0;
      locked <= '0;
      missed <= '0;
      no_boundary <= 1'b0;
      spread_fail <= 1'b0;
      spread <= '0;
      spread_ready <= 1'b0;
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
      spread_ready <= 1'b0;
      for (int b = 0; b < BITS; b++) count[b] <= '0;
    end else begin
      spread <= spread_now;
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

        // spread is registered, so each of the two steps below waits a word clock after the
        // counts change
        PHASE_SPREAD: begin
          spread_ready <= !spread_ready;
          if (spread_ready && locked != '1) begin
            no_boundary <= 1'b1;
            phase <= PHASE_DONE;
          end else if (spread_ready) begin
            // a boundary that wrapped belongs to the next word, one word later
            if (spread > 5'd8)
              for (int b = 0; b < BITS; b++)
                if (count[b] < 5'd8) count[b] <= count[b] + 5'd16;
            phase <= PHASE_CHECK;
          end
        end

        PHASE_CHECK: begin
          spread_ready <= !spread_ready;
          if (spread_ready) begin
            if (spread > 5'd8) spread_fail <= 1'b1;
            phase <= PHASE_DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

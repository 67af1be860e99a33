module train_seq
  import tram_pkg::*;
#(
  parameter int WAIT_CLOCKS = 16,
  parameter int ACK_TIMEOUT = 256,
  parameter int ACK_QUIET = 64,
  parameter int OFFSET_TIMEOUT = 2048,
  parameter int DESKEW_TIMEOUT = 8192,
  parameter int EYE_TIMEOUT = 2048,
  parameter int ALIGN_TIMEOUT = 512
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        prbs_test,
  input  logic        tx_mode_ack,
  output logic [1:0]  tx_mode,

  output logic        offset_start,
  input  logic        offset_done,
  input  logic        offset_range_fail,
  input  logic        offset_accept_fail,
  output logic        deskew_start,
  input  logic        deskew_done,
  input  logic        deskew_no_window,
  input  logic        deskew_spread_fail,
  output logic        eye_start,
  input  logic        eye_done,
  output logic        align_start,
  input  logic        align_done,
  input  logic        align_no_boundary,
  input  logic        align_spread_fail,

  output logic [3:0]  state,
  output logic        trained,
  output logic        fault,
  output logic [3:0]  cause,
  output logic [15:0] train_clocks
);

  logic [12:0] timer;
  logic [$clog2(ACK_QUIET)-1:0] quiet;
  logic acknowledged, requested;
  logic [1:0] request_mode;

  assign trained = state == STATE_TRAINED;
  assign fault = state == STATE_FAULT;

  always_comb begin
    case (state)
      STATE_IDLE_REQ:  request_mode = MODE_IDLE;
      STATE_PRBS_REQ:  request_mode = MODE_PRBS;
      STATE_ALIGN_REQ: request_mode = MODE_ALIGN;
      default:         request_mode = MODE_USER;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      timer <= '0;
      requested <= 1'b0;
      quiet <= '0;
      tx_mode <= MODE_USER;
      cause <= CAUSE_NONE;
      train_clocks <= '0;
      offset_start <= 1'b0;
      deskew_start <= 1'b0;
      eye_start <= 1'b0;
      align_start <= 1'b0;
    end else begin
      offset_start <= 1'b0;
      deskew_start <= 1'b0;
      eye_start <= 1'b0;
      align_start <= 1'b0;
      timer <= timer + 1'b1;
      if (!trained && !fault && train_clocks != 16'hFFFF) train_clocks <= train_clocks + 1'b1;

      if (restart) begin
        state <= STATE_WAIT;
        timer <= '0;
        quiet <= '0;
        requested <= 1'b0;
        tx_mode <= MODE_USER;
        cause <= CAUSE_NONE;
        train_clocks <= '0;
      end else begin
        case (state)
          STATE_RESET: begin
            state <= STATE_WAIT;
            timer <= '0;
          end

          STATE_WAIT: if (timer == WAIT_CLOCKS - 1) begin
            state <= STATE_IDLE_REQ;
            requested <= 1'b0;
            timer <= '0;
          end

          // each change of mode passes through user mode, so a stale acknowledge is never taken
          STATE_IDLE_REQ, STATE_PRBS_REQ, STATE_ALIGN_REQ, STATE_USER_REQ: begin
            // a low acknowledge counts only after it has stayed low for longer than the
            // sideband's round trip, because at start-up the sideband is low before any answer
            if (!requested) begin
              tx_mode <= MODE_USER;
              quiet <= tx_mode_ack ? '0 : quiet + 1'b1;
              if (!tx_mode_ack && quiet == ACK_QUIET - 1) begin
                requested <= state != STATE_USER_REQ;
                timer <= '0;
                quiet <= '0;
                if (state == STATE_USER_REQ) state <= STATE_TRAINED;
              end
            end else begin
              tx_mode <= request_mode;
              if (tx_mode_ack && tx_mode == request_mode) begin
                requested <= 1'b0;
                timer <= '0;
                case (state)
                  STATE_IDLE_REQ: begin state <= STATE_OFFSET; offset_start <= 1'b1; end
                  STATE_PRBS_REQ: begin state <= STATE_DESKEW; deskew_start <= 1'b1; end
                  default:        begin state <= STATE_ALIGN; align_start <= 1'b1; end
                endcase
              end
            end
            if (timer == ACK_TIMEOUT - 1) begin
              state <= STATE_FAULT;
              cause <= CAUSE_ACK_TIMEOUT;
            end
          end

          STATE_OFFSET: begin
            if (timer > 1 && offset_done) begin
              timer <= '0;
              if (offset_range_fail) begin
                state <= STATE_FAULT;
                cause <= CAUSE_CAL_RANGE;
              end else if (offset_accept_fail) begin
                state <= STATE_FAULT;
                cause <= CAUSE_CAL_REJECT;
              end else begin
                state <= STATE_PRBS_REQ;
              end
            end else if (timer == OFFSET_TIMEOUT - 1) begin
              state <= STATE_FAULT;
              cause <= CAUSE_CAL_TIMEOUT;
            end
          end

          STATE_DESKEW: begin
            if (timer > 1 && deskew_done) begin
              timer <= '0;
              if (deskew_no_window) begin
                state <= STATE_FAULT;
                cause <= CAUSE_NO_WINDOW;
              end else if (deskew_spread_fail) begin
                state <= STATE_FAULT;
                cause <= CAUSE_SKEW_SPREAD;
              end else begin
                state <= STATE_EYE;
                eye_start <= 1'b1;
              end
            end else if (timer == DESKEW_TIMEOUT - 1) begin
              state <= STATE_FAULT;
              cause <= CAUSE_SKEW_TIMEOUT;
            end
          end

          STATE_EYE: begin
            if (timer > 1 && eye_done) begin
              timer <= '0;
              state <= STATE_ALIGN_REQ;
            end else if (timer == EYE_TIMEOUT - 1) begin
              state <= STATE_FAULT;
              cause <= CAUSE_EYE_TIMEOUT;
            end
          end

          STATE_ALIGN: begin
            if (timer > 1 && align_done) begin
              timer <= '0;
              if (align_no_boundary) begin
                state <= STATE_FAULT;
                cause <= CAUSE_NO_BOUNDARY;
              end else if (align_spread_fail) begin
                state <= STATE_FAULT;
                cause <= CAUSE_ALIGN_SPREAD;
              end else begin
                state <= STATE_USER_REQ;
              end
            end else if (timer == ALIGN_TIMEOUT - 1) begin
              state <= STATE_FAULT;
              cause <= CAUSE_NO_BOUNDARY;
            end
          end

          STATE_TRAINED: tx_mode <= prbs_test ? MODE_PRBS : MODE_USER;

          default: ;
        endcase
      end
    end
  end

endmodule

module regs (
  input  logic         clk,
  input  logic         rst_n,

  input  logic         reg_en,
  input  logic         reg_we,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata,

  output logic         restart,
  output logic         override,
  output logic         clear_counts,
  output logic         prbs_test,
  output logic [3:0]   k_override,
  output logic [111:0] override_trim_even,
  output logic [111:0] override_trim_odd,
  output logic [63:0]  override_fine,
  output logic [4:0]   override_coarse,

  input  logic         trained,
  input  logic         fault,
  input  logic [3:0]   cause,
  input  logic [3:0]   state,
  input  logic [15:0]  train_clocks,
  input  logic [255:0] error_counts,
  input  logic [111:0] trim_even,
  input  logic [111:0] trim_odd,
  input  logic [63:0]  fine,
  input  logic [4:0]   coarse,
  input  logic [111:0] cal_trim_even,
  input  logic [111:0] cal_trim_odd,
  input  logic [31:0]  cal_failed,
  input  logic [31:0]  eye_moved,
  input  logic [79:0]  slip
);

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h01;
  localparam logic [7:0] ADDR_TRAIN_CLOCKS = 8'h02;
  localparam logic [7:0] ADDR_COARSE = 8'h03;
  localparam logic [7:0] ADDR_CAL_FAILED_EVEN = 8'h04;
  localparam logic [7:0] ADDR_CAL_FAILED_ODD = 8'h05;
  localparam logic [7:0] ADDR_EYE_MOVED_EVEN = 8'h06;
  localparam logic [7:0] ADDR_EYE_MOVED_ODD = 8'h07;

  logic [3:0] index;
  logic [15:0] even_bits_failed, odd_bits_failed, even_bits_moved, odd_bits_moved;
  logic port_en, port_we;
  logic [7:0] port_addr;
  logic [15:0] port_wdata;
  logic [15:0] write_trim_even, write_trim_odd, write_fine;

  assign index = port_addr[3:0];

  // The port is registered first, because its address fans out to every register. The
  // writes to the override codes are decoded into one strobe a register on the way in.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      port_en <= 1'b0;
      port_we <= 1'b0;
      port_addr <= '0;
      port_wdata <= '0;
      write_trim_even <= '0;
      write_trim_odd <= '0;
      write_fine <= '0;
    end else begin
      port_en <= reg_en;
      port_we <= reg_we;
      port_addr <= reg_addr;
      port_wdata <= reg_wdata;
      for (int b = 0; b < 16; b++) begin
        write_trim_even[b] <= reg_en && reg_we && reg_addr == 8'h20 + 8'(b);
        write_trim_odd[b] <= reg_en && reg_we && reg_addr == 8'h30 + 8'(b);
        write_fine[b] <= reg_en && reg_we && reg_addr == 8'h40 + 8'(b);
      end
    end
  end

  always_comb begin
    for (int b = 0; b < 16; b++) begin
      even_bits_failed[b] = cal_failed[2*b];
      odd_bits_failed[b] = cal_failed[2*b+1];
      even_bits_moved[b] = eye_moved[2*b];
      odd_bits_moved[b] = eye_moved[2*b+1];
    end
  end

  // writes; restart and clear_counts last one word clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      override <= 1'b0;
      clear_counts <= 1'b0;
      prbs_test <= 1'b0;
      k_override <= '0;
      override_trim_even <= '0;
      override_trim_odd <= '0;
      override_fine <= '0;
      override_coarse <= '0;
    end else begin
      restart <= 1'b0;
      clear_counts <= 1'b0;
      if (port_en && port_we && port_addr == ADDR_CONTROL) begin
        restart <= port_wdata[0];
        override <= port_wdata[1];
        clear_counts <= port_wdata[2];
        prbs_test <= port_wdata[3];
        k_override <= port_wdata[7:4];
      end
      if (port_en && port_we && port_addr == ADDR_COARSE) override_coarse <= port_wdata[4:0];
      for (int b = 0; b < 16; b++) begin
        if (write_trim_even[b]) override_trim_even[7*b +: 7] <= port_wdata[6:0];
        if (write_trim_odd[b]) override_trim_odd[7*b +: 7] <= port_wdata[6:0];
        if (write_fine[b]) override_fine[4*b +: 4] <= port_wdata[3:0];
      end
    end
  end

  // reads, two word clocks after reg_en
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else if (port_en && !port_we) begin
      case (port_addr[7:4])
        4'h0: begin
          case (port_addr)
            ADDR_CONTROL:        reg_rdata <= {8'd0, k_override, prbs_test, 1'b0, override, 1'b0};
            ADDR_STATUS:         reg_rdata <= {4'd0, cause, state, 2'd0, fault, trained};
            ADDR_TRAIN_CLOCKS:   reg_rdata <= train_clocks;
            ADDR_COARSE:         reg_rdata <= {11'd0, coarse};
            ADDR_CAL_FAILED_EVEN: reg_rdata <= even_bits_failed;
            ADDR_CAL_FAILED_ODD: reg_rdata <= odd_bits_failed;
            ADDR_EYE_MOVED_EVEN: reg_rdata <= even_bits_moved;
            ADDR_EYE_MOVED_ODD:  reg_rdata <= odd_bits_moved;
            default:             reg_rdata <= '0;
          endcase
        end
        4'h1: reg_rdata <= error_counts[16*index +: 16];
        4'h2: reg_rdata <= {9'd0, trim_even[7*index +: 7]};
        4'h3: reg_rdata <= {9'd0, trim_odd[7*index +: 7]};
        4'h4: reg_rdata <= {12'd0, fine[4*index +: 4]};
        4'h5: reg_rdata <= {9'd0, cal_trim_even[7*index +: 7]};
        4'h6: reg_rdata <= {9'd0, cal_trim_odd[7*index +: 7]};
        4'h7: reg_rdata <= {11'd0, slip[5*index +: 5]};
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule

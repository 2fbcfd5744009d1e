// Control, band, trim and status registers on the clk domain.
module abitone_registers (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       m_sel,
  output logic       auto_recal,
  output logic       manual,
  output logic [3:0] manual_band,
  output logic [4:0] manual_trim,
  output logic       restart,         // one-cycle pulse

  input  logic [3:0] band,            // codes in use
  input  logic [4:0] trim,
  input  logic [7:0] status
);

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_BAND    = 2'd1;
  localparam logic [1:0] ADDR_TRIM    = 2'd2;
  localparam logic [1:0] ADDR_STATUS  = 2'd3;

  logic start;
  logic mode_change;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_sel       <= 1'b1;
      auto_recal  <= 1'b1;
      manual      <= 1'b0;
      start       <= 1'b0;
      mode_change <= 1'b0;
      manual_band <= 4'd8;
      manual_trim <= 5'd16;
    end else begin
      start       <= 1'b0;
      mode_change <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            m_sel       <= reg_wdata[0];
            auto_recal  <= reg_wdata[1];
            manual      <= reg_wdata[2];
            start       <= reg_wdata[3];
            mode_change <= (reg_wdata[0] != m_sel) || (reg_wdata[2] != manual);
          end
          ADDR_BAND: manual_band <= reg_wdata[3:0];
          ADDR_TRIM: manual_trim <= reg_wdata[4:0];
          ADDR_STATUS: ;
        endcase
      end
    end
  end

  assign restart = start || mode_change;

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {4'b0, start, manual, auto_recal, m_sel};
      ADDR_BAND:    reg_rdata = {4'b0, band};
      ADDR_TRIM:    reg_rdata = {3'b0, trim};
      ADDR_STATUS:  reg_rdata = status;
    endcase
  end

  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:5]};

endmodule

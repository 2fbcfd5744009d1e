`timescale 1ns / 1ps
// Reset test: every output of abitone_ctrl must be known once reset is released.
module reset_test;

  localparam int RUN_CYCLES  = 12000;    // clk cycles after release, past a whole cold start
  localparam int STOP_CYCLES = 400;      // mon cycles with clk stopped
  localparam int MON_CYCLES  = 2000;     // mon cycles of the run without clk

  // Flops are left unknown at time zero, as in silicon. The reset line is unknown until power-on reset drives it
  // low, and the register bus is not driven while reset is held.
  typedef struct packed {
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [4:0] trim;
    logic       m_sel;
    logic       dll_en;
    logic       inj_en;
    logic       locked;
    logic       loss_of_lock;
    logic       cal_fail;
    logic       ref_lost;
    logic       dll_margin;
  } outputs_t;

  int failures = 0;
  int checks = 0;

  task automatic check_known(input string name, input outputs_t value, input string moment);
    checks++;
    if ($isunknown(value)) begin
      failures++;
      if (failures <= 20) $display("unknown output in %s %s: %b", name, moment, value);
    end
  endtask

  // CASE 1: BOTH CLOCKS RUNNING, THEN clk STOPPED AND RESTARTED
  logic       run_clk = 1'b0;
  logic       run_mon = 1'b0;
  logic       run_rst_n;
  logic       run_clk_on = 1'b1;
  logic       run_we;
  logic [1:0] run_addr;
  logic [7:0] run_wdata;
  outputs_t   run_out;

  abitone_ctrl run_dut (
    .clk(run_clk), .rst_n(run_rst_n), .mon(run_mon), .vctrl_high(1'b0), .vctrl_low(1'b0),
    .reg_we(run_we), .reg_addr(run_addr), .reg_wdata(run_wdata), .reg_rdata(run_out.reg_rdata),
    .band(run_out.band), .trim(run_out.trim), .m_sel(run_out.m_sel), .dll_en(run_out.dll_en),
    .inj_en(run_out.inj_en), .locked(run_out.locked), .loss_of_lock(run_out.loss_of_lock),
    .cal_fail(run_out.cal_fail), .ref_lost(run_out.ref_lost), .dll_margin(run_out.dll_margin)
  );

  // 125 MHz and 93.75 MHz, so the count sits on target and the sequence runs through to lock
  always #4 if (run_clk_on) run_clk = !run_clk;
  initial begin
    #1.3;
    forever #(16.0 / 3.0) run_mon = !run_mon;
  end

  // CASE 2: clk RUNNING, mon STOPPED
  logic       nomon_clk = 1'b0;
  logic       nomon_rst_n;
  logic       nomon_we;
  logic [1:0] nomon_addr;
  logic [7:0] nomon_wdata;
  outputs_t   nomon_out;

  abitone_ctrl nomon_dut (
    .clk(nomon_clk), .rst_n(nomon_rst_n), .mon(1'b0), .vctrl_high(1'b0), .vctrl_low(1'b0),
    .reg_we(nomon_we), .reg_addr(nomon_addr), .reg_wdata(nomon_wdata), .reg_rdata(nomon_out.reg_rdata),
    .band(nomon_out.band), .trim(nomon_out.trim), .m_sel(nomon_out.m_sel), .dll_en(nomon_out.dll_en),
    .inj_en(nomon_out.inj_en), .locked(nomon_out.locked), .loss_of_lock(nomon_out.loss_of_lock),
    .cal_fail(nomon_out.cal_fail), .ref_lost(nomon_out.ref_lost), .dll_margin(nomon_out.dll_margin)
  );

  always #4 nomon_clk = !nomon_clk;

  // CASE 3: mon RUNNING, clk STOPPED
  logic       noclk_mon = 1'b0;
  logic       noclk_rst_n;
  logic       noclk_we;
  logic [1:0] noclk_addr;
  logic [7:0] noclk_wdata;
  outputs_t   noclk_out;

  abitone_ctrl noclk_dut (
    .clk(1'b0), .rst_n(noclk_rst_n), .mon(noclk_mon), .vctrl_high(1'b0), .vctrl_low(1'b1),
    .reg_we(noclk_we), .reg_addr(noclk_addr), .reg_wdata(noclk_wdata), .reg_rdata(noclk_out.reg_rdata),
    .band(noclk_out.band), .trim(noclk_out.trim), .m_sel(noclk_out.m_sel), .dll_en(noclk_out.dll_en),
    .inj_en(noclk_out.inj_en), .locked(noclk_out.locked), .loss_of_lock(noclk_out.loss_of_lock),
    .cal_fail(noclk_out.cal_fail), .ref_lost(noclk_out.ref_lost), .dll_margin(noclk_out.dll_margin)
  );

  initial begin
    #2.1;
    forever #(16.0 / 3.0) noclk_mon = !noclk_mon;
  end

  // RESET AND BUS
  initial begin
    {run_we, run_addr, run_wdata}       = 'x;
    {nomon_we, nomon_addr, nomon_wdata} = 'x;
    {noclk_we, noclk_addr, noclk_wdata} = 'x;
    #5;
    run_rst_n   = 1'b0;
    nomon_rst_n = 1'b0;
    noclk_rst_n = 1'b0;
    #200;
    {run_we, run_addr, run_wdata}       = '0;
    {nomon_we, nomon_addr, nomon_wdata} = '0;
    {noclk_we, noclk_addr, noclk_wdata} = '0;
    #20;
    run_rst_n   = 1'b1;
    nomon_rst_n = 1'b1;
    noclk_rst_n = 1'b1;
  end

  // The read address steps through every register, so reg_rdata is checked on each of them.
  always @(negedge run_clk)   if (run_rst_n === 1'b1)   run_addr   <= run_addr + 2'd1;
  always @(negedge nomon_clk) if (nomon_rst_n === 1'b1) nomon_addr <= nomon_addr + 2'd1;

  // CHECKS
  bit run_done = 0;
  bit nomon_done = 0;
  bit noclk_done = 0;
  bit ref_lost_seen = 0;

  initial begin
    wait (run_rst_n === 1'b1);
    repeat (RUN_CYCLES) begin
      @(negedge run_clk);
      check_known("case 1", run_out, "with both clocks");
    end
    if (run_out.locked !== 1'b1) begin
      failures++;
      $display("case 1 did not reach lock, so the checks did not cover the whole sequence");
    end
    checks++;

    // a start write, then clk stops with mon running
    @(negedge run_clk);
    {run_we, run_addr, run_wdata} = {1'b1, 2'd0, 8'b0000_1011};
    @(negedge run_clk);
    run_we = 1'b0;
    repeat (100) @(negedge run_clk);
    run_clk_on = 1'b0;
    repeat (STOP_CYCLES) begin
      @(negedge run_mon);
      check_known("case 1", run_out, "with clk stopped");
      if (run_out.ref_lost === 1'b1) ref_lost_seen = 1;
    end
    checks++;
    if (!ref_lost_seen) begin
      failures++;
      $display("case 1: ref_lost not raised with clk stopped");
    end
    run_clk_on = 1'b1;
    repeat (2000) begin
      @(negedge run_clk);
      check_known("case 1", run_out, "after clk restarted");
    end
    run_done = 1;
  end

  initial begin
    wait (nomon_rst_n === 1'b1);
    repeat (RUN_CYCLES) begin
      @(negedge nomon_clk);
      check_known("case 2", nomon_out, "with mon stopped");
    end
    nomon_done = 1;
  end

  initial begin
    wait (noclk_rst_n === 1'b1);
    repeat (MON_CYCLES) begin
      @(negedge noclk_mon);
      check_known("case 3", noclk_out, "with clk stopped");
    end
    noclk_done = 1;
  end

  initial begin
    wait (run_done && nomon_done && noclk_done);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

// Abitone controller: start-up sequence, calibration, lock detection and registers.
module abitone_ctrl (
  input  logic       clk,             // clk_logic, 125 MHz
  input  logic       rst_n,
  input  logic       mon,             // ring / 32
  input  logic       vctrl_high,
  input  logic       vctrl_low,

  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       m_sel,
  output logic       dll_en,
  output logic       inj_en,

  output logic       locked,
  output logic       loss_of_lock,
  output logic       cal_fail,
  output logic       ref_lost,
  output logic       dll_margin
);

  localparam int COUNT_WIDTH = 14;

  // RESETS
  logic clk_rst_n;
  logic mon_rst_n;

  abitone_reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .sync_rst_n(clk_rst_n));
  abitone_reset_sync mon_reset (.clk(mon), .rst_n(rst_n), .sync_rst_n(mon_rst_n));

  // CROSSINGS
  logic [COUNT_WIDTH-1:0] mon_count;
  logic                   vctrl_high_sync;
  logic                   vctrl_low_sync;
  logic                   ref_lost_sync;

  abitone_mon_counter #(.WIDTH(COUNT_WIDTH)) mon_counter (
    .mon       (mon),
    .mon_rst_n (mon_rst_n),
    .clk       (clk),
    .clk_rst_n (clk_rst_n),
    .count     (mon_count)
  );

  abitone_sync #(.WIDTH(3)) status_crossing (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .in    ({vctrl_high, vctrl_low, ref_lost}),
    .out   ({vctrl_high_sync, vctrl_low_sync, ref_lost_sync})
  );

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) dll_margin <= 1'b1;
    else            dll_margin <= !(vctrl_high_sync || vctrl_low_sync);
  end

  // WATCHDOG
  abitone_ref_watchdog watchdog (
    .clk       (clk),
    .clk_rst_n (clk_rst_n),
    .mon       (mon),
    .mon_rst_n (mon_rst_n),
    .ref_lost  (ref_lost)
  );

  // REGISTERS
  logic       auto_recal;
  logic       manual;
  logic [3:0] manual_band;
  logic [4:0] manual_trim;
  logic       restart;
  logic [2:0] state_code;
  logic       sequence_locked;

  abitone_registers registers (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .m_sel       (m_sel),
    .auto_recal  (auto_recal),
    .manual      (manual),
    .manual_band (manual_band),
    .manual_trim (manual_trim),
    .restart     (restart),
    .band        (band),
    .trim        (trim),
    .status      ({state_code, dll_margin, ref_lost_sync, cal_fail, loss_of_lock, sequence_locked})
  );

  // SEQUENCER
  abitone_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .m_sel        (m_sel),
    .auto_recal   (auto_recal),
    .manual       (manual),
    .manual_band  (manual_band),
    .manual_trim  (manual_trim),
    .restart      (restart),
    .mon_count    (mon_count),
    .vctrl_alarm  (vctrl_high_sync || vctrl_low_sync),
    .ref_lost     (ref_lost_sync),
    .band         (band),
    .trim         (trim),
    .dll_en       (dll_en),
    .inj_en       (inj_en),
    .locked       (sequence_locked),
    .loss_of_lock (loss_of_lock),
    .cal_fail     (cal_fail),
    .state_code   (state_code)
  );

  // The sequencer stops with clk, so locked is cleared here as soon as the watchdog sees the reference gone.
  assign locked = sequence_locked && !ref_lost;

endmodule

// Reference watchdog clocked by mon, since clk stops with the reference.
module abitone_ref_watchdog #(
  parameter int LIMIT = 32              // mon cycles without a beacon edge
) (
  input  logic clk,
  input  logic clk_rst_n,
  input  logic mon,
  input  logic mon_rst_n,
  output logic ref_lost
);

  // CLK BEACON
  // The beacon runs at clk/8 (15.6 MHz), so no mon rate that the ring can reach samples it as a constant. A clk/2
  // beacon would look stopped at mon = 62.5 MHz.
  logic [2:0] divider;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) divider <= '0;
    else            divider <= divider + 1'b1;
  end

  // MON DOMAIN
  logic beacon;
  logic beacon_last;
  logic [$clog2(LIMIT+1)-1:0] silent;

  abitone_sync beacon_crossing (
    .clk   (mon),
    .rst_n (mon_rst_n),
    .in    (divider[2]),
    .out   (beacon)
  );

  always_ff @(posedge mon or negedge mon_rst_n) begin
    if (!mon_rst_n) begin
      beacon_last <= 1'b0;
      silent      <= '0;
      ref_lost    <= 1'b0;
    end else begin
      beacon_last <= beacon;
      if (beacon != beacon_last)  silent <= '0;
      else if (silent != LIMIT[$bits(silent)-1:0]) silent <= silent + 1'b1;
      ref_lost <= (silent == LIMIT[$bits(silent)-1:0]);
    end
  end

endmodule

// Gray-coded count of mon edges, carried into the clk domain.
module abitone_mon_counter #(
  parameter int WIDTH = 14
) (
  input  logic             mon,
  input  logic             mon_rst_n,
  input  logic             clk,
  input  logic             clk_rst_n,
  output logic [WIDTH-1:0] count        // binary, clk domain
);

  // MON DOMAIN
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;

  assign binary_next = binary + 1'b1;

  // Only one bit of gray moves on each mon edge, so a clk sample is either the old or the new value.
  always_ff @(posedge mon or negedge mon_rst_n) begin
    if (!mon_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // CLK DOMAIN
  logic [WIDTH-1:0] gray_sync;

  abitone_sync #(.WIDTH(WIDTH)) gray_crossing (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .in    (gray),
    .out   (gray_sync)
  );

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ code[i];
    return result;
  endfunction

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) count <= '0;
    else            count <= gray_to_binary(gray_sync);
  end

endmodule

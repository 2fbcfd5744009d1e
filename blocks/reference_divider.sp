.subckt reference_divider clk clk_logic vdd gnd
X1 clk q1 q1_n vdd gnd tspc_stage
X2 q1_n clk_logic q2_n vdd gnd tspc_stage
.ends reference_divider

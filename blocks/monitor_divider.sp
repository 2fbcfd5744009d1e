.subckt monitor_divider clk mon vdd gnd
X1 clk q1 q1_n vdd gnd tspc_stage
X2 q1_n q2 q2_n vdd gnd tspc_stage
X3 q2_n mon q3_n vdd gnd tspc_stage
.ends monitor_divider

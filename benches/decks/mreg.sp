* mreg: the M register, six kit flip-flops (sg13g2_dfrbp_1) clocked by clk_div = fdiv, cell 1's
* mod out (R6). It stands in for the logic's own M register in the divider and loop benches:
* d[5:0] from the logic's modulus encoder (d_cosim), q[5:0] = M[5:0] to the divider.
* rstn is the flip-flops' asynchronous active-low reset (M = 0 while low).
.subckt mreg d0 d1 d2 d3 d4 d5 clk rstn q0 q1 q2 q3 q4 q5 vdd vss
xf0 q0 qb0 clk d0 rstn vdd vss sg13g2_dfrbp_1
xf1 q1 qb1 clk d1 rstn vdd vss sg13g2_dfrbp_1
xf2 q2 qb2 clk d2 rstn vdd vss sg13g2_dfrbp_1
xf3 q3 qb3 clk d3 rstn vdd vss sg13g2_dfrbp_1
xf4 q4 qb4 clk d4 rstn vdd vss sg13g2_dfrbp_1
xf5 q5 qb5 clk d5 rstn vdd vss sg13g2_dfrbp_1
.ends mreg

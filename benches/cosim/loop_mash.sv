// loop_mash: bench-only top for d_cosim in the whole-loop decks. The logic's
// clk_div path for one channel: rtl/mash211.sv into rtl/modulus.sv, with the
// channel's fractional word and N_int fixed at compile time:
//     iverilog -g2012 -DWORD=3172232 -DNINT=25 -s loop_mash ...
// (benches/cosim/build.py does this). Ports, in d_cosim's order: inputs clk
// (clk_div = fdiv), rst_n; output m[5:0], whose bits d_cosim lists MSB first
// (m[5] ... m[0]). Reset is synchronous: hold rst_n low across at least two
// rising clk edges; the last of them is edge 0 of build.model().
// Until the second clk edge the logic's registers hold no value yet (X in Icarus under
// d_cosim); the bench's divider must count from t = 0, so until then m shows N_int, which
// is what the M register holds throughout reset.
`timescale 1ns/1ps

module loop_mash (
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] m
);
`ifdef WORD
    localparam logic [23:0] WORD = 24'(`WORD);
`else
    localparam logic [23:0] WORD = 'x;
    initial $fatal(1, "loop_mash needs -DWORD=<24-bit fractional word>");
`endif
`ifdef NINT
    localparam logic [5:0]  NINT = 6'(`NINT);
`else
    localparam logic [5:0]  NINT = 'x;
    initial $fatal(1, "loop_mash needs -DNINT=<integer part, 24 or 25>");
`endif

    logic [3:0] y;
    logic [5:0] nint_out;

    mash211 mash (.clk(clk), .rst_n(rst_n), .word(WORD), .nint_in(NINT),
                  .y(y), .nint_out(nint_out));
    logic [5:0] m_enc;
    logic [1:0] edges = 2'd0;

    modulus enc (.clk(clk), .arst_n(1'b1), .rst_n(rst_n), .nint(nint_out), .y(y), .m(m_enc));

    always @(posedge clk) if (edges != 2'd2) edges <= edges + 2'd1;
    assign m = (edges == 2'd2) ? m_enc : NINT;
endmodule

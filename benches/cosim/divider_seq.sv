// divider_seq: bench-only top for d_cosim in the divider bench (benches/divider.py).
// It plays a sequence of channel values (nint, y) from divider_seq.hex (one entry a line,
// {nint[5:0], y[3:0]} as three hex digits; the bench writes it) into the logic's one
// modulus encoder, rtl/modulus.sv, clocked by clk = clk_div = fdiv, as the logic does:
// m <= nint + decoded y at each rising clk edge.
// The first NRST edges are the encoder's synchronous reset (m <= nint of entry 0); entry k
// is presented to the encoder before edge NRST + k, so m holds entry k's modulus from
// edge NRST + k on; after the last entry the last one is repeated.
// `run` goes high at edge NRST (the first edge that loads entry 0): the bench finds that
// edge from it. Ports in d_cosim's order: input clk; outputs m[5:0] (listed MSB first), run.
// Compile (benches/cosim/build.py): iverilog -g2012 -DNSEQ=<entries> -s divider_seq ...
`timescale 1ns/1ps

module divider_seq (
    input  logic       clk,
    output logic [5:0] m,
    output logic       run
);
`ifdef NSEQ
    localparam int NSEQ = `NSEQ;
`else
    localparam int NSEQ = 1;
    initial $fatal(1, "divider_seq needs -DNSEQ=<number of entries>");
`endif
    localparam int NRST = 3;

    logic [9:0] seq [0:NSEQ-1];
    initial $readmemh("divider_seq.hex", seq);

    int edges = 0;            // rising clk edges seen
    int k = 0;                // entry presented to the encoder
    logic rst_n;
    assign rst_n = (edges >= NRST);
    initial run = 1'b0;

    always @(posedge clk) begin
        edges <= edges + 1;
        if (rst_n && k < NSEQ - 1) k <= k + 1;
        if (edges == NRST) run <= 1'b1;
    end

    logic [5:0] nint;
    logic [3:0] y;
    assign {nint, y} = seq[k];

    modulus enc (.clk(clk), .rst_n(rst_n), .nint(nint), .y(y), .m(m));
endmodule

// ==============================================================================
// divider_seq.sv: modulus sequence into the encoder for the divider bench
// ==============================================================================
// Entry k of divider_seq.hex ({nint[5:0], y[3:0]}, three hex digits) is loaded at rising
// edge NRST + k; the edges before it hold the encoder in reset. d_cosim takes the ports in
// declaration order, vector bits MSB first.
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

    int edges = 0;            // rising clk edges
    int k = 0;                // entry at the encoder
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

    modulus enc (.clk(clk), .arst_n(1'b1), .rst_n(rst_n), .nint(nint), .y(y), .m(m));
endmodule

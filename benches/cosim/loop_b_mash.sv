// ==============================================================================
// loop_b_mash.sv: MASH and encoder restarted from a saved cycle count
// ==============================================================================
`timescale 1ns/1fs

module loop_b_mash (
    input  logic       clk,
    output logic [5:0] m
);
`ifdef WORD
    localparam logic [23:0] WORD = 24'(`WORD);
`else
    localparam logic [23:0] WORD = 'x;
    initial $fatal(1, "loop_b_mash needs -DWORD=<24-bit fractional word>");
`endif
`ifdef NINT
    localparam logic [5:0]  NINT = 6'(`NINT);
`else
    localparam logic [5:0]  NINT = 'x;
    initial $fatal(1, "loop_b_mash needs -DNINT=<integer part, 24 or 25>");
`endif
`ifdef CYCLES
    localparam int          CYCLES = `CYCLES;
`else
    localparam int          CYCLES = -1;
    initial $fatal(1, "loop_b_mash needs -DCYCLES=<clk_div edges after the last reset edge>");
`endif

    // replay clock: 10 fs half period, so thousands of edges end within the first ns
    localparam real HALF = 0.00001;

    logic       replay_clk = 1'b0;
    logic       rst_n      = 1'b0;
    logic       replayed   = 1'b0;
    logic       armed      = 1'b0;
    logic       mash_clk;
    logic [3:0] y;
    logic [5:0] nint_out;
    logic [5:0] m_enc;

    // replay: two reset edges, then CYCLES edges, as the loop ran them
    initial begin
        repeat (2) begin
            #HALF replay_clk = 1'b1;
            #HALF replay_clk = 1'b0;
        end
        rst_n = 1'b1;
        repeat (CYCLES) begin
            #HALF replay_clk = 1'b1;
            #HALF replay_clk = 1'b0;
        end
        #HALF replayed = 1'b1;
    end

    // clk_div takes over while low, so its level at the hand-over makes no edge
    always @(replayed or clk)
        if (replayed && !clk) armed = 1'b1;

    assign mash_clk = replay_clk | (armed & clk);

    mash211 mash (.clk(mash_clk), .rst_n(rst_n), .word(WORD), .nint_in(NINT),
                  .y(y), .nint_out(nint_out));
    modulus enc (.clk(mash_clk), .arst_n(1'b1), .rst_n(rst_n), .nint(nint_out), .y(y), .m(m_enc));

    // output held during the replay: each change would cut a SPICE time step
    assign m = replayed ? m_enc : NINT;
endmodule

// =============================================================================
// loop_settle.sv: behavioural divider with the MASH and modulus RTL
// =============================================================================
`timescale 1ns/1fs

module loop_settle (
    input  logic vco,
    input  logic rst_n,
    output logic fdiv
);
`ifdef WORD
    localparam logic [23:0] WORD = 24'(`WORD);
`else
    localparam logic [23:0] WORD = 'x;
    initial $fatal(1, "loop_settle needs -DWORD=<24-bit fractional word>");
`endif
`ifdef NINT
    localparam logic [5:0]  NINT = 6'(`NINT);
`else
    localparam logic [5:0]  NINT = 'x;
    initial $fatal(1, "loop_settle needs -DNINT=<integer part, 24 or 25>");
`endif
    localparam int HIGH  = 4;    // fdiv high for 4 VCO cycles, as the level shifter stretches it
`ifdef EARLY
    localparam int EARLY = `EARLY;
`else
    localparam int EARLY = 0;
    initial $fatal(1, "loop_settle needs -DEARLY=<VCO cycles fdiv leaves ahead>");
`endif

    // MASH and M register on clk_div, the end of each counted cycle
    logic       clk_div = 1'b0;
    logic [3:0] y;
    logic [5:0] nint_out;
    logic [5:0] m;

    mash211 mash (.clk(clk_div), .rst_n(rst_n), .word(WORD), .nint_in(NINT),
                  .y(y), .nint_out(nint_out));
    modulus enc (.clk(clk_div), .arst_n(1'b1), .rst_n(rst_n), .nint(nint_out), .y(y), .m(m));

    // counter: the cycle that starts at a clk_div edge counts the M held before that edge
    int left = NINT;
    int high = 0;
    int length;
    initial fdiv = 1'b0;

    assign length = $isunknown(m) ? int'(NINT) : int'(m);

    // ngspice rolls the analog time back when d_cosim's output delay is shorter than the
    // analog step, and Icarus cannot follow it back: fdiv leaves EARLY VCO cycles before
    // the cycle ends, and the deck adds EARLY nominal VCO periods to d_cosim's delay
    always @(posedge vco) begin
        clk_div <= (left == 1);
        if (left == 1) left <= length;
        else           left <= left - 1;
        if (left == EARLY + 1) begin
            fdiv <= 1'b1;
            high <= HIGH;
        end else if (high == 1) begin
            fdiv <= 1'b0;
            high <= 0;
        end else if (high > 0) begin
            high <= high - 1;
        end
    end

    // edge records for the bench: every VCO edge; each cycle's end with its length and reset
    integer vco_log, div_log;
    initial begin
        vco_log = $fopen("vco_edges.txt", "w");
        div_log = $fopen("div_edges.txt", "w");
    end

    always @(posedge vco) $fwrite(vco_log, "%.6f\n", $realtime);

    always @(posedge clk_div) begin
        $fwrite(div_log, "%.6f %0d %0d\n", $realtime, length, rst_n);
        $fflush(vco_log);
        $fflush(div_log);
    end
endmodule

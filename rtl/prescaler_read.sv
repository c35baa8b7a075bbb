// =============================================================================
// prescaler_read.sv: prescaler count to clk_ref, one step a cycle
// =============================================================================
`timescale 1ns/1ps

module prescaler_read (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] pre_q,
    output logic [3:0] step
);
    // pre_q is a twisted-ring count of fvco/4, modulo 10, that moves one bit an edge, so an
    // asynchronous sample reads the count before an edge or after it. Two flops take it in.
    logic [4:0] pre_meta, pre_sync, pre_last;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_meta <= '0;
            pre_sync <= '0;
            pre_last <= '0;
        end else begin
            pre_meta <= pre_q;
            pre_sync <= pre_meta;
            pre_last <= pre_sync;
        end
    end

    // ring decode: k ones from q0 up are count k, k ones from q4 down are count 10 - k
    function automatic logic [3:0] ring_count(input logic [4:0] q);
        logic [3:0] ones;
        ones = 4'(q[0]) + 4'(q[1]) + 4'(q[2]) + 4'(q[3]) + 4'(q[4]);
        return q[4] ? 4'd10 - ones : ones;
    endfunction

    // step modulo 10: 4 to 8 counts a cycle over the oscillator's range
    logic [4:0] diff;
    assign diff = {1'b0, ring_count(pre_sync)} - {1'b0, ring_count(pre_last)};
    assign step = diff[4] ? diff[3:0] + 4'd10 : diff[3:0];
endmodule

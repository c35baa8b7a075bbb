// =============================================================================
// prescaler_read.sv: prescaler count to clk_ref, one step a cycle
// =============================================================================
`timescale 1ns/1ps

module prescaler_read (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] pre_q,
    output logic [2:0] step
);
    // pre_q is a ripple count of fvco/4, sampled twice before use
    logic [2:0] pre_meta, pre_sync, pre_last;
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
    assign step = pre_sync - pre_last;
endmodule

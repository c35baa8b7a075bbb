// =============================================================================
// modulus.sv: divider modulus M from N_int and the MASH output
// =============================================================================
`timescale 1ns/1ps

module modulus (
    input  logic       clk,
    input  logic       arst_n,
    input  logic       rst_n,
    input  logic [5:0] nint,
    input  logic [3:0] y,
    output logic [5:0] m
);
    localparam logic [5:0] M_RESET = 6'd24;

    // y decode: 4'b1000 is +8, never -8
    logic [5:0] y_dec;
    assign y_dec = (y == 4'b1000) ? 6'd8 : {{2{y[3]}}, y};

    // clk is the divider's own output, which stands still until the oscillator runs, so
    // arst_n gives M its value from reset. rst_n holds M at nint while the MASH is held.
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n)     m <= M_RESET;
        else if (!rst_n) m <= nint;
        else             m <= nint + y_dec;   // modulo 64; 17..33 for N_int 24 or 25
    end
endmodule

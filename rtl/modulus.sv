// modulus: the one M[5:0] encoder of Epicycle-Tx.
//
// M = N_int + y, registered on clk (clk_div). y is the MASH 2-1-1 output in
// 4-bit two's complement spanning -7..+8, with +8 coded as 4'b1000: the code
// 4'b1000 decodes as +8, never -8 (a fourth-order MASH with exact
// cancellation never reaches -8; Epicycle-Tx architecture, section
// "Frequency plan and the modulator's swing").
// With N_int in {24, 25}, M spans 17..33.
// Reset is synchronous and active low: at every clk edge with rst_n low,
// m <= nint (so the divider is held at N_int while the MASH is in reset).
// The NumPy reference (model/mash.py, function modulus) is bit-true to this.
`timescale 1ns/1ps

module modulus (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] nint,
    input  logic [3:0] y,
    output logic [5:0] m
);
    // Decode: 4'b1000 -> +8; otherwise plain 4-bit two's complement
    // (4'b1001..4'b1111 -> -7..-1, 4'b0000..4'b0111 -> 0..+7), to 6 bits.
    logic [5:0] y_dec;
    assign y_dec = (y == 4'b1000) ? 6'd8 : {{2{y[3]}}, y};

    always_ff @(posedge clk) begin
        if (!rst_n) m <= nint;
        else        m <= nint + y_dec;   // modulo 64; 17..33 for N_int 24 or 25
    end
endmodule

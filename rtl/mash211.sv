// mash211: pipelined fourth-order MASH 2-1-1 of Epicycle-Tx, on clk_div.
//
// Structure (Epicycle-Tx architecture, sections "Frequency plan and the
// modulator's swing" and "Logic"):
//   stage 1, second order, error-feedback form with a 24-bit residue e1:
//     u[n]  = x[n] + 2 e1[n-1] - e1[n-2]          (26-bit signed)
//     y1[n] = floor(u[n] / 2^24)  in -1..+2,  e1[n] = u[n] mod 2^24
//     so 2^24 y1 = x - (1 - z^-1)^2 e1
//   stage 2, first order, 24-bit accumulator of e1:
//     s2[n] = (s2[n-1] + e1[n]) mod 2^24, carry c2[n];  2^24 c2 = e1 - (1 - z^-1) s2
//   stage 3, first order, 24-bit accumulator of s2: carry c3[n]
//   error cancellation (exact):
//     Y[n] = y1[n] + (1 - z^-1)^2 c2[n] + (1 - z^-1)^3 c3[n]
//          = x[n]/2^24 - (1 - z^-1)^4 s3[n]/2^24        in -7..+8
//   Output y = Y as 4-bit two's complement with +8 coded as 4'b1000 (-8 is
//   never reached); the one decoder of that code is rtl/modulus.sv.
//
// The error-feedback form of stage 1 is chosen because every accumulation
// carries only from lower to higher bits, so each 24-bit accumulator is cut
// into S = 3 slices of 8 bits, slice j working one clk_div cycle after slice
// j-1 (registered slice carries, input bits skewed to match): the longest
// path is an 8-bit three-operand add, for the 5.0 ns clk_div constraint.
// The carries y1, c2, c3 leave their stages in different cycles and are
// retimed in 1-bit registers before the cancellation network, which is a
// carry-save tree whose operand MSBs carry negative weight (y1's sign bit
// weighs -4; the negative taps of the network weigh -1, -2): mixed-sign
// full-adder cells (-x+y+z = 2c-s, -x-y+z = -2c+s) keep the signs without
// sign extension, and a lone negative bit -b 2^k is passed up as
// +b 2^k - b 2^(k+1) until bit 3, where the sign drops out modulo 16.
//
// Reset: synchronous, active low. Every register goes to 0 except:
//   - the first accumulator's least significant bit: e1[-1] = 1 (odd),
//     e1[-2] = 0; the reset fill then leaves s2[-1] = s3[-1] = 1. With that
//     state the output equals, sample for sample, that of a MASH 1-1-1-1
//     whose four accumulators start at 1 (stage 1 is a double integration
//     modulo 2^24; tests/test_mash.py checks the equality). An odd initial
//     condition on the first stage of a fourth-order MASH guarantees a
//     sequence length of 2^(k+1), 2^25 here, for every constant word
//     including 0 ("The practical limits of MASH Delta-Sigma Modulators
//     designed to maintain very long controllable sequence lengths ...",
//     sections 2 and 4, table "Guaranteed Sequence Lengths"), so no word
//     gives a short, tonal cycle. It adds no offset: the sum of y stays
//     within 8 of n x word / 2^24.
//   - the input register, which loads word; the nint pipeline, whose stages
//     all load nint_in (so nint_out = nint_in one edge into reset).
// Hold rst_n low for at least one clk edge.
//
// Latency: LATENCY = S + 3 = 6 edges. A word (and nint_in) sampled at clk
// edge k is in the input register after edge k; stage 1's top slice gives
// y1 after edge k + S, stage 2's carry c2 is ready after k + S + 1, stage
// 3's c3 after k + S + 2, and the registered y after edge k + S + 3 = k + 6.
// nint_out runs through LATENCY + 1 = 7 registers, sampled at the same edge,
// so nint_out and y of one channel value leave together after edge k + 6.
// After the last reset edge k0, y reads 0 through edge k0 + 5; the first
// sample (for the word sampled at k0) appears after edge k0 + 6.
//
// Bit-true reference: model/mash.py (same pipeline, reset state and coding).
`timescale 1ns/1ps

module mash211 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [23:0] word,
    input  logic [5:0]  nint_in,
    output logic [3:0]  y,
    output logic [5:0]  nint_out
);
    localparam int W   = 24;     // accumulator width (fraction word width)
    localparam int S   = 3;      // slices per accumulator
    localparam int B   = W / S;  // bits per slice: 8-bit adds fit 5.0 ns
    localparam int LAT = S + 3;  // edges from sampling word to its y sample

    // ---- input register and skew: slice j sees word delayed by j more cycles
    logic [W-1:0] wd [S];        // wd[0] = word_r, wd[d] = word_r delayed d cycles
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            wd[0] <= word;
            for (int d = 1; d < S; d++) wd[d] <= '0;
        end else begin
            wd[0] <= word;
            for (int d = 1; d < S; d++) wd[d] <= wd[d-1];
        end
    end

    // ---- three sliced stages
    // stage 1: e1a = e1[n-1], e1b = e1[n-2] (slice bits), k1 = slice carry -1..+2
    // stage 2: s2 = accumulator slice, k2 = slice carry
    // stage 3: s3 = accumulator slice, k3 = slice carry
    genvar j;
    generate
        for (j = 0; j < S; j++) begin : sl
            logic [B-1:0]      e1a, e1b;
            logic signed [2:0] k1;
            logic [B-1:0]      s2, s3;
            logic              k2, k3;
            logic signed [2:0] k1_in;
            logic              k2_in, k3_in;
            if (j == 0) begin : lsb
                assign k1_in = 3'sd0;
                assign k2_in = 1'b0;
                assign k3_in = 1'b0;
            end else begin : upper
                assign k1_in = sl[j-1].k1;
                assign k2_in = sl[j-1].k2;
                assign k3_in = sl[j-1].k3;
            end

            // x + 2 e1[n-1] - e1[n-2] + carry in: -2^B .. 3*2^B-1, B+3 bits signed
            logic signed [B+2:0] u1;
            assign u1 = $signed({3'b000, wd[j][j*B +: B]}) + $signed({2'b00, e1a, 1'b0})
                      - $signed({3'b000, e1b}) + $signed({{B{k1_in[2]}}, k1_in});
            logic [B:0] a2, a3;  // stage 2 and 3 sums with carry out
            assign a2 = {1'b0, s2} + {1'b0, e1a} + {{B{1'b0}}, k2_in};
            assign a3 = {1'b0, s3} + {1'b0, s2}  + {{B{1'b0}}, k3_in};

            always_ff @(posedge clk) begin
                if (!rst_n) begin
                    e1a <= (j == 0) ? {{(B-1){1'b0}}, 1'b1} : '0;  // odd first accumulator
                    e1b <= '0;
                    k1  <= 3'sd0;
                    s2  <= '0;  k2 <= 1'b0;
                    s3  <= '0;  k3 <= 1'b0;
                end else begin
                    e1a <= u1[B-1:0];
                    e1b <= e1a;
                    k1  <= u1[B+2:B];        // floor(u1 / 2^B)
                    s2  <= a2[B-1:0];
                    k2  <= a2[B];
                    s3  <= a3[B-1:0];
                    k3  <= a3[B];
                end
            end
        end
    endgenerate

    // ---- carries retimed to one sample index before the cancellation network
    // y1[n] is ready S cycles after sampling, c2[n] S+1, c3[n] S+2.
    logic [2:0] y1_d1, y1_d2;            // y1 (3-bit two's complement) delayed 1, 2
    logic       c2_0, c2_1, c2_2;        // c2[n], c2[n-1], c2[n-2]
    logic       c3_1, c3_2, c3_3;        // c3[n-1], c3[n-2], c3[n-3]
    logic       c3_0;                    // c3[n]
    assign c3_0 = sl[S-1].k3;
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            y1_d1 <= '0;  y1_d2 <= '0;
            c2_0 <= 1'b0; c2_1 <= 1'b0; c2_2 <= 1'b0;
            c3_1 <= 1'b0; c3_2 <= 1'b0; c3_3 <= 1'b0;
        end else begin
            y1_d1 <= sl[S-1].k1;  y1_d2 <= y1_d1;
            c2_0 <= sl[S-1].k2;   c2_1 <= c2_0;  c2_2 <= c2_1;
            c3_1 <= c3_0;         c3_2 <= c3_1;  c3_3 <= c3_2;
        end
    end

    // ---- error cancellation: carry-save tree with negative-weight MSBs
    // Y = y1 + c2_0 - 2 c2_1 + c2_2 + c3_0 - 3 c3_1 + 3 c3_2 - c3_3   (mod 16)
    // cells: fa   p+q+r  = 2c + s    (also -p-q-r = -2c - s)
    //        npp -p+q+r  = 2c - s
    //        nnp -p-q+r  = -2c + s
    function automatic logic [1:0] fa(input logic p, input logic q, input logic r);
        fa = {(p & q) | (p & r) | (q & r), p ^ q ^ r};
    endfunction
    function automatic logic [1:0] npp(input logic p, input logic q, input logic r);
        logic [1:0] t;
        t = fa(~p, q, r);            // ~p+q+r = 2c + s', so -p+q+r = 2c - ~s'
        npp = {t[1], ~t[0]};
    endfunction
    function automatic logic [1:0] nnp(input logic p, input logic q, input logic r);
        logic [1:0] t;
        t = fa(p, q, ~r);            // p+q-r = 2c - ~s', so -p-q+r = -2c + ~s'
        nnp = {t[1], ~t[0]};
    endfunction

    // column k holds bits of weight +-2^k; sign in the comment
    logic y1_0, y1_1, y1_2;                         // y1 bits: +1, +2, -4 (MSB)
    assign {y1_2, y1_1, y1_0} = y1_d2;
    logic c01, s01, c02, s02, c11, s11;             // level 1
    logic c03, s0, c12, s12;                        // level 2
    logic c13, s13, c21, s21;                       // level 3
    logic c22, s22;                                 // level 4
    // level 1
    assign {c01, s01} = fa (y1_0, c2_0, c2_2);      // +1 +1 +1   -> c +2, s +1
    assign {c02, s02} = nnp(c3_1, c3_3, c3_0);      // -1 -1 +1   -> c -2, s +1
    assign {c11, s11} = npp(c2_1, y1_1, c3_2);      // -2 +2 +2   -> c +4, s -2
    // level 2 (c3_1 weighs -3 = -1 -2: its -2 part enters here)
    assign {c03, s0 } = fa (s01, s02, c3_2);        // +1 +1 +1   -> c +2, s +1 (bit 0)
    assign {c12, s12} = nnp(s11, c3_1, c01);        // -2 -2 +2   -> c -4, s +2
    // level 3
    assign {c13, s13} = npp(c02, s12, c03);         // -2 +2 +2   -> c +4, s -2
    assign {c21, s21} = nnp(y1_2, c12, c11);        // -4 -4 +4   -> c -8, s +4
    // lone -2 s13 = +2 s13 - 4 s13: bit 1 is s13, -4 s13 goes to column 2
    // level 4
    assign {c22, s22} = npp(s13, s21, c13);         // -4 +4 +4   -> c +8, s -4
    // lone -4 s22 = +4 s22 - 8 s22: bit 2 is s22; column 3 is taken modulo 2

    always_ff @(posedge clk) begin
        if (!rst_n) y <= 4'b0000;
        else        y <= {c21 ^ c22 ^ s22, s22, s13, s0};
    end

    // ---- N_int through the same depth as the word's path to y
    logic [5:0] nd [LAT+1];
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            for (int d = 0; d <= LAT; d++) nd[d] <= nint_in;
        end else begin
            nd[0] <= nint_in;
            for (int d = 1; d <= LAT; d++) nd[d] <= nd[d-1];
        end
    end
    assign nint_out = nd[LAT];
endmodule

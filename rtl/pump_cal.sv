// =============================================================================
// pump_cal.sv: lock voltage, local Kvco and pump code from counts
// =============================================================================
`timescale 1ns/1ps

module pump_cal (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        go,
    input  logic [28:0] ratio,          // 2^24 x r
    input  logic [4:0]  band,
    input  logic [31:0] fit_lo,         // 0.35 V, 0.6 V and 0.85 V windows, as seq's fit sums
    input  logic [31:0] fit_mid,
    input  logic [31:0] fit_hi,

    output logic        done,
    output logic [5:0]  vlock,
    output logic [5:0]  code,
    output logic [15:0] slope,
    output logic        oor_hi,
    output logic        oor_lo,
    output logic        fail
);
    // Each fit sum is 4347 times the window's count (seq.sv), so the parabola through the
    // three windows at vf codes 5, 30 and 55, with d = code - 30, reads
    //   1250 x fit(d) = 1250 fit_mid + 25 D d + A d^2,  D = hi - lo,  A = hi + lo - 2 mid.
    // The target count is 160 r / 4, so 5000 x fit(target) = 434700000 x 2^24 r / 2^23.
    localparam logic [31:0] TARGET_GAIN = 32'd434700000;    // 625 x 4347 x 160
    // code + 1 = 15.2 x (100 MHz/V / Kvco) x (r / 25) = 1057190 x 2^24 r / (2^24 x slope sum)
    localparam logic [22:0] PUMP_GAIN   = 23'd1057190;      // 0.19456 x 1250 x 4347

    typedef enum logic [3:0] {IDLE, TARGET, TRIAL, COMPARE, SLOPE, SETUP, DIVIDE, FINISH} state_t;
    state_t state;

    logic signed [33:0] diff, curve;
    logic signed [47:0] base;           // 5000 fit_mid
    logic        [37:0] target;         // floor(434700000 x 2^24 r / 2^23)
    logic               target_frac;    // remainder of that division not zero
    logic        [5:0]  found;
    logic        [2:0]  bit_index;
    logic signed [55:0] term_lin, term_sq;
    logic signed [47:0] den;
    logic        [71:0] remainder, divisor;
    logic        [6:0]  quotient;
    logic               hi_end, lo_end;

    // trial code k at half-code resolution: d' = 2k - 61 is 2 (k - 1/2 - 30)
    logic        [5:0]  trial;
    logic signed [7:0]  half;
    assign trial = found | (6'd1 << bit_index);
    assign half  = $signed({1'b0, trial, 1'b0}) - 8'sd61;

    // the target above the 0.85 V count, below the 0.35 V count
    logic signed [47:0] end_hi, end_lo;
    assign end_hi = 48'sd5000 * $signed({16'd0, fit_hi});
    assign end_lo = 48'sd5000 * $signed({16'd0, fit_lo});

    logic [60:0] target_full;
    logic [51:0] pump_num;
    assign target_full = TARGET_GAIN * ratio;
    assign pump_num    = PUMP_GAIN * ratio;

    logic signed [6:0] offset;
    assign offset = $signed({1'b0, found}) - 7'sd30;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            diff        <= '0;
            curve       <= '0;
            base        <= '0;
            target      <= '0;
            target_frac <= 1'b0;
            found       <= '0;
            bit_index   <= '0;
            term_lin    <= '0;
            term_sq     <= '0;
            den         <= '0;
            remainder   <= '0;
            divisor     <= '0;
            quotient    <= '0;
            hi_end      <= 1'b0;
            lo_end      <= 1'b0;
            done        <= 1'b0;
            vlock       <= '0;
            code        <= '0;
            slope       <= '0;
            oor_hi      <= 1'b0;
            oor_lo      <= 1'b0;
            fail        <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (go) state <= TARGET;

                // parabola coefficients and target
                TARGET: begin
                    diff        <= $signed({2'd0, fit_hi}) - $signed({2'd0, fit_lo});
                    curve       <= $signed({2'd0, fit_hi}) + $signed({2'd0, fit_lo})
                                   - $signed({1'd0, fit_mid, 1'b0});
                    base        <= 48'sd5000 * $signed({16'd0, fit_mid});
                    target      <= target_full[60:23];
                    target_frac <= target_full[22:0] != '0;
                    found       <= '0;
                    bit_index   <= 3'd5;
                    state       <= TRIAL;
                end

                // binary search: the largest k whose half-code point k - 1/2 is not above the target
                TRIAL: begin
                    term_lin <= 56'sd50 * diff * half;
                    term_sq  <= curve * (half * half);
                    state    <= COMPARE;
                end
                COMPARE: begin
                    if ($signed({{8{base[47]}}, base}) + term_lin + term_sq <= $signed({18'd0, target}))
                        found <= trial;
                    if (bit_index == 3'd0) state <= SLOPE;
                    else begin
                        bit_index <= bit_index - 3'd1;
                        state     <= TRIAL;
                    end
                end

                // local slope at the lock code, 1250 x d fit / d code
                SLOPE: begin
                    den    <= 48'sd25 * diff + 48'sd2 * curve * offset;
                    hi_end <= $signed({10'd0, target}) > end_hi
                              || ($signed({10'd0, target}) == end_hi && target_frac);
                    lo_end <= $signed({10'd0, target}) < end_lo;
                    state  <= SETUP;
                end

                // pump code: rounded quotient, (2 num + div) / (2 div), seven bits
                SETUP: begin
                    remainder <= {19'd0, pump_num, 1'b0} + {16'd0, den[31:0], 24'd0};
                    divisor   <= {15'd0, den[31:0], 25'd0};
                    quotient  <= '0;
                    bit_index <= 3'd6;
                    if (den <= 0 || den[47:32] != '0) state <= FINISH;
                    else                              state <= DIVIDE;
                end
                DIVIDE: begin
                    if (remainder >= (divisor << bit_index)) begin
                        remainder <= remainder - (divisor << bit_index);
                        quotient  <= quotient | (7'd1 << bit_index);
                    end
                    if (bit_index == 3'd0) state <= FINISH;
                    else                   bit_index <= bit_index - 3'd1;
                end

                FINISH: begin
                    vlock  <= found;
                    oor_hi <= (band == 5'd31 && hi_end) || found > 6'd55;
                    oor_lo <= (band == 5'd0 && lo_end) || found < 6'd5;
                    // a remainder still at or above the divisor means a quotient over 127
                    fail   <= den <= 0 || den[47:32] != '0 || remainder >= divisor
                              || quotient == 7'd0 || quotient > 7'd64;
                    code   <= 6'(quotient - 7'd1);
                    slope  <= (den <= 0) ? 16'd0 : (den[47:28] != '0) ? 16'hffff : den[27:12];
                    done   <= 1'b1;
                    state  <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule

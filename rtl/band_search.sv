// =============================================================================
// band_search.sv: binary band search and nearest-band decision
// =============================================================================
`timescale 1ns/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        go,
    input  logic [28:0] ratio,          // 2^24 x r
    output logic [4:0]  band,           // band under test, then the result
    output logic        done,

    output logic        meas_go,
    output logic        meas_settle,    // wait for the bank before the window
    output logic        meas_long,      // 64 cycles, else 32
    input  logic        meas_done,
    input  logic [10:0] meas_count
);
    typedef enum logic [2:0] {IDLE, ASK, WAIT, NEAREST, ASK_NEAR, WAIT_NEAR, DECIDE} state_t;
    state_t state;

    logic [4:0]  kept;                  // bits kept so far
    logic [2:0]  bit_index;
    logic        first;
    logic [4:0]  band_a, band_b;        // the two 64-cycle windows of the last steps
    logic [10:0] count_a, count_b;
    logic [10:0] count_lo, count_hi;    // counts at kept and kept + 1
    logic [4:0]  missing;

    // a band is not above the target when 4 x count x 2^24 <= W x 2^24 x r
    logic [39:0] scaled;
    logic        not_above;
    always_comb begin
        scaled    = meas_long ? {9'd0, meas_count, 20'd0} : {8'd0, meas_count, 21'd0};
        not_above = scaled <= {11'd0, ratio};
    end

    // stored 64-cycle counts
    logic        have_lo, have_hi;
    logic [10:0] found_lo, found_hi;
    always_comb begin
        have_lo  = 1'b1;
        found_lo = count_a;
        if (kept == band_a)      found_lo = count_a;
        else if (kept == band_b) found_lo = count_b;
        else                     have_lo = 1'b0;
        have_hi  = 1'b1;
        found_hi = count_a;
        if (kept + 5'd1 == band_a)      found_hi = count_a;
        else if (kept + 5'd1 == band_b) found_hi = count_b;
        else                            have_hi = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            kept        <= '0;
            bit_index   <= 3'd4;
            first       <= 1'b1;
            band        <= 5'd16;
            band_a      <= '1;
            band_b      <= '1;
            count_a     <= '0;
            count_b     <= '0;
            count_lo    <= '0;
            count_hi    <= '0;
            missing     <= '0;
            done        <= 1'b0;
            meas_go     <= 1'b0;
            meas_settle <= 1'b0;
            meas_long   <= 1'b0;
        end else begin
            done    <= 1'b0;
            meas_go <= 1'b0;
            case (state)
                IDLE: if (go) begin
                    kept      <= '0;
                    bit_index <= 3'd4;
                    first     <= 1'b1;
                    band      <= 5'd16;
                    band_a    <= '1;
                    band_b    <= '1;
                    state     <= ASK;
                end

                // binary steps from bit 4 down
                ASK: begin
                    meas_go     <= 1'b1;
                    meas_settle <= !first;
                    meas_long   <= bit_index <= 3'd1;
                    first       <= 1'b0;
                    state       <= WAIT;
                end
                WAIT: if (meas_done) begin
                    if (bit_index == 3'd1) begin
                        band_a  <= band;
                        count_a <= meas_count;
                    end
                    if (bit_index == 3'd0) begin
                        band_b  <= band;
                        count_b <= meas_count;
                    end
                    if (not_above) kept <= band;
                    if (bit_index == 3'd0) begin
                        state <= NEAREST;
                    end else begin
                        band      <= (not_above ? band : kept) | (5'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        state     <= ASK;
                    end
                end

                // nearest of kept and kept + 1, reusing the 64-cycle windows
                NEAREST: begin
                    count_lo <= found_lo;
                    count_hi <= found_hi;
                    if (kept == 5'd31) begin
                        band  <= kept;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (have_lo && have_hi) begin
                        state <= DECIDE;
                    end else begin
                        missing <= have_lo ? kept + 5'd1 : kept;
                        band    <= have_lo ? kept + 5'd1 : kept;
                        state   <= ASK_NEAR;
                    end
                end
                ASK_NEAR: begin
                    meas_go     <= 1'b1;
                    meas_settle <= 1'b1;
                    meas_long   <= 1'b1;
                    state       <= WAIT_NEAR;
                end
                WAIT_NEAR: if (meas_done) begin
                    if (missing == kept) count_lo <= meas_count;
                    else                 count_hi <= meas_count;
                    state <= DECIDE;
                end

                // kept + 1 when its count is nearer the target: (lo + hi) x 2^19 < 2^24 x r
                DECIDE: begin
                    band  <= ({9'd0, {1'b0, count_lo} + {1'b0, count_hi}, 19'd0} < {11'd0, ratio})
                             ? kept + 5'd1 : kept;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule

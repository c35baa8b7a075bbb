// =============================================================================
// seq.sv: cold start, aligned release and restart sequencer
// =============================================================================
`timescale 1ns/1ps

module seq (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        start,
    input  logic        restart_en,
    input  logic        band_ovr_en,
    input  logic        pump_ovr_en,
    input  logic [4:0]  band_ovr,
    input  logic [5:0]  pump_ovr,
    input  logic [6:0]  vforce,
    input  logic [24:0] channel,

    // oscillator, pump and force path
    input  logic [4:0]  pre_q,
    input  logic        fdiv,
    output logic        en,
    output logic        pre_en,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [5:0]  vf,
    output logic        force_en,
    output logic        bleed_en,
    output logic        pfd_rst,

    // band search
    output logic        search_go,
    input  logic [4:0]  search_band,
    input  logic        search_done,
    input  logic        search_meas_go,
    input  logic        search_meas_settle,
    input  logic        search_meas_long,
    output logic        meas_done,
    output logic [10:0] meas_count,

    // pump calibration
    output logic        cal_go,
    output logic [28:0] cal_ratio,
    output logic [31:0] fit_lo,
    output logic [31:0] fit_mid,
    output logic [31:0] fit_hi,
    input  logic        cal_done,
    input  logic [5:0]  cal_vlock,
    input  logic [5:0]  cal_code,
    input  logic [15:0] cal_slope,
    input  logic        cal_oor_hi,
    input  logic        cal_oor_lo,
    input  logic        cal_fail,

    // lock detector
    output logic        lock_en,
    input  logic        lock_seen,
    input  logic        lock_lost,

    // clk_div side: levels taken through synchronizers there
    output logic [24:0] chan_run,
    output logic        count_mode,
    output logic        walk_req,
    output logic        place_req,
    output logic        run_req,
    output logic [5:0]  place_count,

    // status
    output logic [3:0]  state_code,
    output logic        locked,
    output logic        lol,
    output logic        oor_hi,
    output logic        oor_lo,
    output logic        fail,
    output logic [5:0]  vlock,
    output logic [15:0] slope
);
    typedef enum logic [3:0] {
        IDLE   = 4'd0,  WAKE  = 4'd1,  SEARCH = 4'd2,  KVCO  = 4'd3,
        CALC   = 4'd4,  ARM   = 4'd5,  WALK   = 4'd6,  PLACE = 4'd7,
        RUN    = 4'd8,  RETUNE = 4'd9, FAULT  = 4'd10, HOLD  = 4'd11
    } state_t;
    state_t state;
    assign state_code = state;

    localparam logic [5:0] VF_LOW  = 6'd5;     // 0.35 V
    localparam logic [5:0] VF_MID  = 6'd30;    // 0.60 V
    localparam logic [5:0] VF_HIGH = 6'd55;    // 0.85 V
    localparam int WAKE_CYCLES   = 125;        // 1 us after force_en rises
    localparam int BANK_SETTLE   = 8;
    localparam int LEVEL_SETTLE  = 24;
    localparam int KVCO_WINDOW   = 160;        // 1.28 us, read by a line fit
    localparam int ARM_CYCLES    = 12;         // walk moduli reach the divider
    // Divider edges between the sampler's first 1 and the first MASH-driven count, beyond
    // the placement: the two-stage sampler, one clk_ref cycle to decide, then the clk_div
    // synchronizer, the walk register, the MASH's N_int stage and the modulus register
    // (7 more walk counts), and the MASH's latency after its reset (6 counts at N_int).
    localparam int WALK_AFTER    = 7;
    localparam int HOLD_AFTER    = 6;
    localparam int RELEASE_EXTRA = WALK_AFTER + HOLD_AFTER - 3;

    // -------------------------------------------------------------------------
    // prescaler counts
    // -------------------------------------------------------------------------
    // Each window keeps its count q and two running sums, T of q and U of T, so that the
    // least-squares slope of q against the cycle index is read without a multiplier: over
    // N cycles its count is 6 (N T - 2 U) / ((N + 1)(N + 2)). The fit averages the count's
    // quantization over the window, which a plain count leaves at one part in 1,700 (U9).
    logic [3:0]  pre_step;
    prescaler_read u_read (.clk, .rst_n, .pre_q, .step(pre_step));

    logic        meas_busy, meas_settling;
    logic [8:0]  meas_left;
    logic [8:0]  meas_len;
    logic [10:0] q_sum;
    logic [19:0] t_sum;
    logic [28:0] u_sum;
    logic        own_go;
    logic [4:0]  own_settle;
    logic        own_fit;
    logic        fit_ready;
    logic [31:0] fit_value;

    logic        any_go;
    logic [4:0]  settle_len;
    logic [8:0]  window_len;
    always_comb begin
        any_go     = own_go || search_meas_go;
        settle_len = own_go ? own_settle : (search_meas_settle ? 5'(BANK_SETTLE) : 5'd0);
        window_len = own_go ? 9'(KVCO_WINDOW) : (search_meas_long ? 9'd64 : 9'd32);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meas_busy     <= 1'b0;
            meas_settling <= 1'b0;
            meas_left     <= '0;
            meas_len      <= '0;
            q_sum         <= '0;
            t_sum         <= '0;
            u_sum         <= '0;
            meas_done     <= 1'b0;
            meas_count    <= '0;
            fit_ready     <= 1'b0;
            fit_value     <= '0;
        end else begin
            meas_done <= 1'b0;
            fit_ready <= 1'b0;
            if (any_go) begin
                meas_busy     <= 1'b1;
                meas_settling <= settle_len != '0;
                meas_left     <= settle_len != '0 ? {4'd0, settle_len} - 9'd1 : window_len - 9'd1;
                meas_len      <= window_len;
                q_sum         <= '0;
                t_sum         <= '0;
                u_sum         <= '0;
            end else if (meas_busy && meas_settling) begin
                if (meas_left == '0) begin
                    meas_settling <= 1'b0;
                    meas_left     <= meas_len - 9'd1;
                end else begin
                    meas_left <= meas_left - 9'd1;
                end
            end else if (meas_busy) begin
                q_sum <= q_sum + 11'(pre_step);
                t_sum <= t_sum + 20'(q_sum) + 20'(pre_step);
                u_sum <= u_sum + 29'(t_sum);
                if (meas_left == '0) begin
                    meas_busy  <= 1'b0;
                    meas_done  <= 1'b1;
                    meas_count <= q_sum + 11'(pre_step);
                end else begin
                    meas_left <= meas_left - 9'd1;
                end
            end
            // N T - 2 U for the 160-cycle windows
            if (meas_done && own_fit) begin
                fit_value <= 32'(t_sum) * 32'(KVCO_WINDOW) - {2'd0, u_sum, 1'b0};
                fit_ready <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // placement count from the channel
    // -------------------------------------------------------------------------
    // Counts of M = N_int + 2 that bring the divider edge from the sampler's first 1
    // (taken half a walk step ahead of the reference edge) past the 7 walk counts and the
    // 6 counts at N_int to Tref/4 behind it, rounded up. In VCO periods:
    //   P = ceil((r/4 + 7.5 (1 + x) + 6 x) / (2 - x)), here scaled by 4 x 2^24.
    logic signed [31:0] place_rest;
    logic        [28:0] place_step;
    logic               place_busy;
    logic        [28:0] run_ratio;
    assign run_ratio  = 29'(chan_run) + 29'd402653184;                   // 24 x 2^24
    assign place_step = 29'd134217728 - {3'd0, chan_run[23:0], 2'd0};    // 8 x 2^24 - 4 word

    // -------------------------------------------------------------------------
    // fdiv sampler and release schedule
    // -------------------------------------------------------------------------
    logic       sample_meta, sample;
    logic       armed;
    logic [6:0] wait_left;
    logic [1:0] kvco_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_meta <= 1'b0;
            sample      <= 1'b0;
        end else begin
            sample_meta <= fdiv;
            sample      <= sample_meta;
        end
    end

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------
    logic force_next, bleed_next, pfd_rst_next;
    logic retune_pending;
    logic [24:0] retune_channel;

    assign cal_ratio = retune_pending ? 29'(retune_channel) + 29'd402653184 : run_ratio;
    assign lock_en   = state == RUN || state == RETUNE;
    assign locked    = lock_en && lock_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            en             <= 1'b0;
            pre_en         <= 1'b0;
            band           <= '0;
            icp            <= '0;
            vf             <= '0;
            force_next     <= 1'b0;
            bleed_next     <= 1'b0;
            pfd_rst_next   <= 1'b1;
            search_go      <= 1'b0;
            cal_go         <= 1'b0;
            own_go         <= 1'b0;
            own_settle     <= '0;
            own_fit        <= 1'b0;
            fit_lo         <= '0;
            fit_mid        <= '0;
            fit_hi         <= '0;
            chan_run       <= 25'h100_0000;
            count_mode     <= 1'b1;
            walk_req       <= 1'b0;
            place_req      <= 1'b0;
            run_req        <= 1'b0;
            place_count    <= '0;
            place_rest     <= '0;
            place_busy     <= 1'b0;
            armed          <= 1'b0;
            wait_left      <= '0;
            kvco_step      <= '0;
            lol            <= 1'b0;
            oor_hi         <= 1'b0;
            oor_lo         <= 1'b0;
            fail           <= 1'b0;
            vlock          <= '0;
            slope          <= '0;
            retune_pending <= 1'b0;
            retune_channel <= '0;
        end else begin
            search_go <= 1'b0;
            cal_go    <= 1'b0;
            own_go    <= 1'b0;

            // placement count, during the wake-up wait
            if (place_busy) begin
                if (place_rest > 0) begin
                    place_rest  <= place_rest - $signed({3'd0, place_step});
                    place_count <= place_count + 6'd1;
                end else begin
                    place_busy <= 1'b0;
                end
            end

            if (start) begin
                // cold start
                state        <= WAKE;
                en           <= 1'b1;
                pre_en       <= 1'b1;
                vf           <= VF_MID;
                band         <= band_ovr_en ? band_ovr : 5'd16;
                force_next   <= 1'b1;
                bleed_next   <= 1'b0;
                pfd_rst_next <= 1'b1;
                chan_run     <= channel;
                count_mode   <= 1'b1;
                walk_req     <= 1'b0;
                place_req    <= 1'b0;
                run_req      <= 1'b0;
                wait_left    <= 7'(WAKE_CYCLES - 1);
                lol          <= 1'b0;
                oor_hi       <= 1'b0;
                oor_lo       <= 1'b0;
                fail         <= 1'b0;
                place_busy   <= 1'b0;
                retune_pending <= 1'b0;
            end else begin
                case (state)
                    IDLE: vf <= vforce[5:0];

                    // bias, oscillator and force buffer start
                    WAKE: begin
                        if (wait_left == 7'(WAKE_CYCLES - 1)) begin
                            place_rest  <= $signed({3'd0, run_ratio}) + 32'sd503316480
                                           + $signed(32'd54 * {8'd0, chan_run[23:0]});
                            place_count <= '0;
                            place_busy  <= 1'b1;
                        end
                        if (wait_left == '0) begin
                            if (band_ovr_en) begin
                                state     <= KVCO;
                                kvco_step <= '0;
                                vf        <= VF_LOW;
                                own_go    <= 1'b1;
                                own_settle <= 5'(LEVEL_SETTLE);
                                own_fit   <= 1'b1;
                            end else begin
                                state     <= SEARCH;
                                search_go <= 1'b1;
                            end
                        end else begin
                            wait_left <= wait_left - 7'd1;
                        end
                    end

                    // band search at 0.6 V
                    SEARCH: begin
                        band    <= search_band;
                        own_fit <= 1'b0;
                        if (search_done) begin
                            state      <= KVCO;
                            kvco_step  <= '0;
                            vf         <= VF_LOW;
                            own_go     <= 1'b1;
                            own_settle <= 5'(LEVEL_SETTLE);
                            own_fit    <= 1'b1;
                        end
                    end

                    // Kvco windows at 0.35, 0.85 and 0.6 V
                    KVCO: if (fit_ready) begin
                        case (kvco_step)
                            2'd0:    fit_lo  <= fit_value;
                            2'd1:    fit_hi  <= fit_value;
                            default: fit_mid <= fit_value;
                        endcase
                        if (kvco_step == 2'd2) begin
                            state  <= CALC;
                            cal_go <= 1'b1;
                        end else begin
                            kvco_step  <= kvco_step + 2'd1;
                            vf         <= kvco_step == 2'd0 ? VF_HIGH : VF_MID;
                            own_go     <= 1'b1;
                            own_settle <= 5'(LEVEL_SETTLE);
                        end
                    end

                    CALC: if (cal_done) begin
                        vlock  <= cal_vlock;
                        slope  <= cal_slope;
                        oor_hi <= cal_oor_hi;
                        oor_lo <= cal_oor_lo;
                        fail   <= cal_fail;
                        if (cal_oor_hi || cal_oor_lo || cal_fail) begin
                            state <= FAULT;
                            vf    <= VF_MID;
                        end else if (vforce[6]) begin
                            state      <= HOLD;
                            vf         <= vforce[5:0];
                        end else begin
                            state      <= ARM;
                            vf         <= cal_vlock;
                            icp        <= pump_ovr_en ? pump_ovr : cal_code;
                            count_mode <= 1'b0;
                            walk_req   <= 1'b1;
                            wait_left  <= 7'(ARM_CYCLES - 1);
                        end
                    end

                    // forced at the VFORCE code, open loop
                    HOLD: begin
                        vf <= vforce[5:0];
                        if (!vforce[6]) begin
                            state      <= ARM;
                            vf         <= vlock;
                            icp        <= pump_ovr_en ? pump_ovr : cal_code;
                            count_mode <= 1'b0;
                            walk_req   <= 1'b1;
                            wait_left  <= 7'(ARM_CYCLES - 1);
                        end
                    end

                    // preset and walk: M = N_int - 1 until the sampler's first 1 after a 0
                    ARM: begin
                        armed <= 1'b0;
                        if (wait_left == '0) state <= WALK;
                        else                 wait_left <= wait_left - 7'd1;
                    end
                    WALK: begin
                        if (!sample) armed <= 1'b1;
                        if (armed && sample) begin
                            state     <= PLACE;
                            place_req <= 1'b1;
                            run_req   <= 1'b1;
                            wait_left <= 7'(place_count) + 7'(RELEASE_EXTRA - 1);
                        end
                    end

                    // placement and the MASH's start run in clk_div; the release waits for them
                    PLACE: begin
                        if (wait_left == '0) begin
                            state        <= RUN;
                            force_next   <= 1'b0;
                            bleed_next   <= 1'b1;
                            pfd_rst_next <= 1'b0;
                        end else begin
                            wait_left <= wait_left - 7'd1;
                        end
                    end

                    // closed loop
                    RUN: begin
                        icp <= pump_ovr_en ? pump_ovr : cal_code;
                        if (lock_lost) begin
                            lol <= 1'b1;
                            if (restart_en) begin
                                state        <= WAKE;
                                vf           <= VF_MID;
                                band         <= band_ovr_en ? band_ovr : 5'd16;
                                force_next   <= 1'b1;
                                bleed_next   <= 1'b0;
                                pfd_rst_next <= 1'b1;
                                chan_run     <= channel;
                                count_mode   <= 1'b1;
                                walk_req     <= 1'b0;
                                place_req    <= 1'b0;
                                run_req      <= 1'b0;
                                wait_left    <= 7'(WAKE_CYCLES - 1);
                            end
                        end else if (channel != chan_run) begin
                            state          <= RETUNE;
                            retune_pending <= 1'b1;
                            retune_channel <= channel;
                            cal_go         <= 1'b1;
                        end
                    end

                    // new channel while closed: lock voltage from the stored windows
                    RETUNE: if (cal_done) begin
                        retune_pending <= 1'b0;
                        chan_run       <= retune_channel;
                        if (cal_oor_hi || cal_oor_lo || cal_fail) begin
                            state        <= WAKE;
                            vf           <= VF_MID;
                            band         <= band_ovr_en ? band_ovr : 5'd16;
                            force_next   <= 1'b1;
                            bleed_next   <= 1'b0;
                            pfd_rst_next <= 1'b1;
                            count_mode   <= 1'b1;
                            walk_req     <= 1'b0;
                            place_req    <= 1'b0;
                            run_req      <= 1'b0;
                            wait_left    <= 7'(WAKE_CYCLES - 1);
                        end else begin
                            state <= RUN;
                            vlock <= cal_vlock;
                            slope <= cal_slope;
                            icp   <= pump_ovr_en ? pump_ovr : cal_code;
                        end
                    end

                    // out of range or failed calibration: forced at 0.6 V until the next start
                    FAULT: vf <= VF_MID;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // force path, bleed and PFD reset change on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_en <= 1'b0;
            bleed_en <= 1'b0;
            pfd_rst  <= 1'b1;
        end else begin
            force_en <= force_next;
            bleed_en <= bleed_next;
            pfd_rst  <= pfd_rst_next;
        end
    end
endmodule

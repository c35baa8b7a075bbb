// =============================================================================
// epicycle_ctrl.sv: control logic top and its clock crossings
// =============================================================================
`timescale 1ns/1ps

module epicycle_ctrl (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    input  logic [4:0]  pre_q,
    output logic        pre_en,
    output logic        en,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [5:0]  vf,
    output logic        force_en,
    output logic        bleed_en,
    output logic        pfd_rst,
    output logic [5:0]  m,

    output logic        locked,
    output logic        lol,
    output logic        oor_hi,
    output logic        oor_lo,
    output logic        cal_fail
);
    // -------------------------------------------------------------------------
    // reset synchronizers
    // -------------------------------------------------------------------------
    logic ref_rst_meta, ref_rst_n;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
        else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};
    end

    logic div_rst_meta, div_rst_n;
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) {div_rst_n, div_rst_meta} <= 2'b00;
        else        {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};
    end

    // -------------------------------------------------------------------------
    // clk_ref blocks
    // -------------------------------------------------------------------------
    logic [24:0] channel, chan_run;
    logic        restart_en, band_ovr_en, pump_ovr_en;
    logic [4:0]  band_ovr;
    logic [5:0]  pump_ovr;
    logic [6:0]  vforce;
    logic        start;
    logic [3:0]  state_code;
    logic [5:0]  vlock;
    logic [15:0] slope;

    regs u_regs (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .channel, .restart_en, .band_ovr_en, .pump_ovr_en, .band_ovr, .pump_ovr, .vforce, .start,
        .locked, .lol, .oor_hi, .oor_lo, .cal_fail,
        .state(state_code), .band, .icp, .vlock, .slope
    );

    logic        search_go, search_done, search_meas_go, search_meas_settle, search_meas_long;
    logic [4:0]  search_band;
    logic        meas_done;
    logic [10:0] meas_count;
    logic        cal_go, cal_done, cal_oor_hi, cal_oor_lo, cal_fail_now;
    logic [28:0] cal_ratio;
    logic [31:0] fit_lo, fit_mid, fit_hi;
    logic [5:0]  cal_vlock, cal_code;
    logic [15:0] cal_slope;
    logic        lock_en, lock_seen, lock_lost;
    logic        count_mode, walk_req, place_req, run_req;
    logic [5:0]  place_count;
    logic [3:0]  div_gray;

    seq u_seq (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .start, .restart_en, .band_ovr_en, .pump_ovr_en,
        .band_ovr, .pump_ovr, .vforce, .channel,
        .pre_q, .fdiv(clk_div), .en, .pre_en, .band, .icp, .vf, .force_en, .bleed_en, .pfd_rst,
        .search_go, .search_band, .search_done, .search_meas_go, .search_meas_settle,
        .search_meas_long, .meas_done, .meas_count,
        .cal_go, .cal_ratio, .fit_lo, .fit_mid, .fit_hi, .cal_done, .cal_vlock, .cal_code,
        .cal_slope, .cal_oor_hi, .cal_oor_lo, .cal_fail(cal_fail_now),
        .lock_en, .lock_seen, .lock_lost,
        .chan_run, .count_mode, .walk_req, .place_req, .run_req, .place_count,
        .state_code, .locked, .lol, .oor_hi, .oor_lo, .fail(cal_fail), .vlock, .slope
    );

    band_search u_band_search (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .go(search_go), .ratio(29'(chan_run) + 29'd402653184), .band(search_band), .done(search_done),
        .meas_go(search_meas_go), .meas_settle(search_meas_settle), .meas_long(search_meas_long),
        .meas_done, .meas_count
    );

    pump_cal u_pump_cal (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .go(cal_go), .ratio(cal_ratio), .band, .fit_lo, .fit_mid, .fit_hi,
        .done(cal_done), .vlock(cal_vlock), .code(cal_code), .slope(cal_slope),
        .oor_hi(cal_oor_hi), .oor_lo(cal_oor_lo), .fail(cal_fail_now)
    );

    lock_det u_lock_det (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .enable(lock_en), .div_gray, .locked(lock_seen), .lost(lock_lost)
    );

    // -------------------------------------------------------------------------
    // channel to clk_div: toggle handshake carrying all 25 bits
    // -------------------------------------------------------------------------
    logic [24:0] chan_tx;
    logic        chan_req, chan_ack, ack_meta, ack_sync;
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            chan_tx  <= 25'h100_0000;
            chan_req <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= chan_ack;
            ack_sync <= ack_meta;
            if (chan_req == ack_sync && chan_tx != chan_run) begin
                chan_tx  <= chan_run;
                chan_req <= !chan_req;
            end
        end
    end

    // -------------------------------------------------------------------------
    // clk_div side
    // -------------------------------------------------------------------------
    logic [24:0] chan_div;
    logic        req_meta, req_sync;
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            chan_div <= 25'h100_0000;
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            chan_ack <= 1'b0;
        end else begin
            req_meta <= chan_req;
            req_sync <= req_meta;
            if (req_sync != chan_ack) begin
                chan_div <= chan_tx;
                chan_ack <= req_sync;
            end
        end
    end

    logic [3:0] level_meta, level_sync;
    logic       count_s, walk_s, place_s, run_s;
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            level_meta <= 4'b0001;
            level_sync <= 4'b0001;
        end else begin
            level_meta <= {run_req, place_req, walk_req, count_mode};
            level_sync <= level_meta;
        end
    end
    assign {run_s, place_s, walk_s, count_s} = level_sync;

    // walk and placement moduli, loaded into the MASH while it is held in reset
    typedef enum logic [1:0] {HOLD, WALK, PLACE, DONE} phase_t;
    phase_t      phase;
    logic [5:0]  place_left;
    logic [5:0]  nint_base, nint_ctl;
    logic [23:0] word_ctl;
    logic        mash_run;
    assign nint_base = count_s ? 6'd24 : 6'd24 + {5'd0, chan_div[24]};

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            phase      <= HOLD;
            place_left <= '0;
            nint_ctl   <= 6'd24;
            word_ctl   <= '0;
            mash_run   <= 1'b0;
        end else begin
            word_ctl <= chan_div[23:0];
            mash_run <= run_s && phase == DONE;
            if (!walk_s) begin
                phase    <= HOLD;
                nint_ctl <= nint_base;
            end else begin
                case (phase)
                    HOLD: begin
                        phase    <= WALK;
                        nint_ctl <= nint_base - 6'd1;
                    end
                    WALK: if (place_s) begin
                        phase      <= PLACE;
                        place_left <= place_count - 6'd1;
                        nint_ctl   <= nint_base + 6'd2;
                    end else begin
                        nint_ctl <= nint_base - 6'd1;
                    end
                    PLACE: if (place_left == '0) begin
                        phase    <= DONE;
                        nint_ctl <= nint_base;
                    end else begin
                        place_left <= place_left - 6'd1;
                        nint_ctl   <= nint_base + 6'd2;
                    end
                    default: nint_ctl <= nint_base;
                endcase
            end
        end
    end

    logic [3:0] y;
    logic [5:0] nint_out;
    mash211 u_mash (
        .clk(clk_div), .rst_n(mash_run), .word(word_ctl), .nint_in(nint_ctl),
        .y, .nint_out
    );
    modulus u_modulus (
        .clk(clk_div), .arst_n(div_rst_n), .rst_n(mash_run), .nint(nint_out), .y, .m
    );

    // divider edge count back to clk_ref, Gray-coded
    logic [3:0] div_count, div_next;
    assign div_next = div_count + 4'd1;
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_next;
            div_gray  <= div_next ^ (div_next >> 1);
        end
    end
endmodule

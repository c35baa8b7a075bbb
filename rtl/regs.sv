// =============================================================================
// regs.sv: register file with write refusal and status
// =============================================================================
`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic [24:0] channel,
    output logic        restart_en,
    output logic        band_ovr_en,
    output logic        pump_ovr_en,
    output logic [4:0]  band_ovr,
    output logic [5:0]  pump_ovr,
    output logic [6:0]  vforce,
    output logic        start,

    input  logic        locked,
    input  logic        lol,
    input  logic        oor_hi,
    input  logic        oor_lo,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic [5:0]  vlock,
    input  logic [15:0] slope
);
    localparam logic [3:0] CHANNEL  = 4'd0;
    localparam logic [3:0] CONTROL  = 4'd1;
    localparam logic [3:0] BAND_OVR = 4'd2;
    localparam logic [3:0] PUMP_OVR = 4'd3;
    localparam logic [3:0] VFORCE   = 4'd4;
    localparam logic [3:0] STATUS   = 4'd5;
    localparam logic [3:0] COUNTS   = 4'd6;

    localparam logic [24:0] CHANNEL_MIN   = 25'h080_0000;   // r = 24.5
    localparam logic [24:0] CHANNEL_MAX   = 25'h180_0000;   // r = 25.5
    localparam logic [24:0] CHANNEL_RESET = 25'h100_0000;   // r = 25.0

    logic       refused;
    logic [3:0] control;
    assign {pump_ovr_en, band_ovr_en, restart_en} = control[3:1];

    // write checks
    logic fits_channel, fits_control, fits_band, fits_pump, fits_vforce, fits_status;
    assign fits_channel = reg_wdata < 32'(CHANNEL_MAX) + 32'd1 && reg_wdata >= 32'(CHANNEL_MIN);
    assign fits_control = reg_wdata < 32'h10;
    assign fits_band    = reg_wdata < 32'h20;
    assign fits_pump    = reg_wdata < 32'h40;
    assign fits_vforce  = reg_wdata < 32'h80;
    assign fits_status  = (reg_wdata & ~32'h20) == '0;

    logic fits, accept;
    always_comb begin
        case (reg_addr)
            CHANNEL:  fits = fits_channel;
            CONTROL:  fits = fits_control;
            BAND_OVR: fits = fits_band;
            PUMP_OVR: fits = fits_pump;
            VFORCE:   fits = fits_vforce;
            STATUS:   fits = fits_status;
            default:  fits = 1'b0;
        endcase
        accept = reg_we && fits;
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            channel  <= CHANNEL_RESET;
            control  <= '0;
            band_ovr <= '0;
            pump_ovr <= '0;
            vforce   <= '0;
            refused  <= 1'b0;
            start    <= 1'b0;
        end else begin
            start <= accept && reg_addr == CONTROL && reg_wdata[0] && !control[0];
            if (accept) begin
                case (reg_addr)
                    CHANNEL:  channel  <= reg_wdata[24:0];
                    CONTROL:  control  <= reg_wdata[3:0];
                    BAND_OVR: band_ovr <= reg_wdata[4:0];
                    PUMP_OVR: pump_ovr <= reg_wdata[5:0];
                    VFORCE:   vforce   <= reg_wdata[6:0];
                    STATUS:   if (reg_wdata[5]) refused <= 1'b0;
                    default:  ;
                endcase
            end else if (reg_we) begin
                refused <= 1'b1;
            end
        end
    end

    // read port
    logic [31:0] status_word, counts_word;
    assign status_word = {9'd0, icp, band, state, 2'd0, refused, cal_fail, oor_lo, oor_hi, lol, locked};
    assign counts_word = {10'd0, slope, vlock};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CHANNEL:  reg_rdata <= {7'd0, channel};
                CONTROL:  reg_rdata <= {28'd0, control};
                BAND_OVR: reg_rdata <= {27'd0, band_ovr};
                PUMP_OVR: reg_rdata <= {26'd0, pump_ovr};
                VFORCE:   reg_rdata <= {25'd0, vforce};
                STATUS:   reg_rdata <= status_word;
                COUNTS:   reg_rdata <= counts_word;
                default:  reg_rdata <= '0;
            endcase
        end
    end
endmodule

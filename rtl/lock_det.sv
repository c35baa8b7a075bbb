// =============================================================================
// lock_det.sv: lock and loss of lock from divider edge counts
// =============================================================================
`timescale 1ns/1ps

module lock_det (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] div_gray,        // clk_div edge count, Gray code
    output logic       locked,
    output logic       lost             // one cycle at each loss of lock
);
    localparam int WINDOW = 256;

    // Gray count into clk_ref
    logic [3:0] gray_meta, gray_sync, count_now, count_prev;
    assign count_now = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

    logic       primed;
    logic [7:0] cycle;
    logic [9:0] edges;
    logic [2:0] good_run;
    logic [9:0] total;
    logic       good, bad;

    always_comb begin
        total = edges + 10'(4'(count_now - count_prev));
        good  = total >= 10'd255 && total <= 10'd257;
        bad   = total <= 10'd253 || total >= 10'd259;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            count_prev <= '0;
            primed     <= 1'b0;
            cycle      <= '0;
            edges      <= '0;
            good_run   <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            count_prev <= count_now;
            lost       <= 1'b0;
            if (!enable) begin
                primed   <= 1'b0;
                cycle    <= '0;
                edges    <= '0;
                good_run <= '0;
                locked   <= 1'b0;
            end else if (!primed) begin
                primed <= 1'b1;
            end else begin
                cycle <= cycle + 8'd1;
                if (cycle == 8'(WINDOW - 1)) begin
                    edges <= '0;
                    if (good) begin
                        if (good_run != 3'd4) good_run <= good_run + 3'd1;
                        if (good_run == 3'd3) locked <= 1'b1;
                    end else begin
                        good_run <= '0;
                    end
                    if (bad && locked) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end else begin
                    edges <= total;
                end
            end
        end
    end
endmodule

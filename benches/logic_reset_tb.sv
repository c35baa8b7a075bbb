// =============================================================================
// logic_reset_tb.sv: epicycle_ctrl outputs after reset, X and Z check
// =============================================================================
`timescale 1ns/1ps

module logic_reset_tb;
    localparam int RESET_CYCLES = 24;   // clk_ref cycles held in reset
    localparam int CHECK_FROM   = 8;    // first checked cycle of the reset
    localparam int AFTER_CYCLES = 256;  // clk_ref cycles checked after the release
    localparam int START_AT     = 8;    // cold start written this many cycles after release
    localparam realtime OSC_START = 400.0;  // ns from en to the divider's first edge

    logic        clk_ref = 1'b0, clk_div = 1'b0, rst_n;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = 32'd0;
    logic [4:0]  pre_q = 5'd0;
    logic [31:0] reg_rdata;
    logic        pre_en, en, force_en, bleed_en, pfd_rst, locked, lol, oor_hi, oor_lo, cal_fail;
    logic [4:0]  band;
    logic [5:0]  icp, vf, m;

    epicycle_ctrl dut (.*);

    // Reference clock
    always #4.0 clk_ref = !clk_ref;

    // Divider and prescaler stay still through reset and until the oscillator has started
    // after en, as on the chip: clk_div is the divider's output.
    logic osc_running = 1'b0;
    always @(posedge en) if (!osc_running) osc_running <= #(OSC_START) 1'b1;
    always begin
        wait (osc_running);
        #3.871 clk_div = !clk_div;
    end
    always begin
        wait (osc_running);
        #0.65 pre_q = {pre_q[3:0], !pre_q[4]};
    end

    // one report a port
    localparam int PORTS = 15;
    logic [PORTS-1:0] seen = '0;
    int checks = 0;
    string names [PORTS] = '{"reg_rdata", "pre_en", "en", "band", "icp", "vf", "force_en",
                             "bleed_en", "pfd_rst", "m", "locked", "lol", "oor_hi", "oor_lo",
                             "cal_fail"};
    logic checking = 1'b0;

    task automatic check();
        logic [PORTS-1:0] bad;
        bad = {$isunknown(cal_fail), $isunknown(oor_lo), $isunknown(oor_hi), $isunknown(lol),
               $isunknown(locked), $isunknown(m), $isunknown(pfd_rst), $isunknown(bleed_en),
               $isunknown(force_en), $isunknown(vf), $isunknown(icp), $isunknown(band),
               $isunknown(en), $isunknown(pre_en), $isunknown(reg_rdata)};
        checks++;
        for (int i = 0; i < PORTS; i++) begin
            if (bad[i] && !seen[i]) begin
                seen[i] = 1'b1;
                $display("logic_reset_tb: unknown %s at %0t ps", names[i], $time);
            end
        end
    endtask

    always @(clk_ref) if (checking) #0.001 check();
    always @(clk_div) if (checking) #0.001 check();

    // power-on reset: unknown, then asserted, so that the asynchronous resets see an edge
    initial #0.5 rst_n = 1'b0;

    initial begin
        repeat (CHECK_FROM) @(posedge clk_ref);
        checking = 1'b1;
        repeat (RESET_CYCLES - CHECK_FROM) @(posedge clk_ref);
        #1.3 rst_n = 1'b1;

        // a cold start, so the sequencer leaves idle inside the checked cycles
        repeat (START_AT) @(negedge clk_ref);
        reg_addr = 4'd1; reg_wdata = 32'd1; reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0; reg_addr = 4'd5; reg_wdata = 32'd0;
        repeat (AFTER_CYCLES - START_AT - 1) @(posedge clk_ref);

        $display("logic_reset_tb: %0d unknown outputs in %0d checks", $countones(seen), checks);
        $finish;
    end
endmodule

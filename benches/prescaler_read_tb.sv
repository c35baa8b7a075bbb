// =============================================================================
// prescaler_read_tb.sv: prescaler codes in, the read's steps out
// =============================================================================
`timescale 1ns/1ps

module prescaler_read_tb;
    logic       clk = 1'b0, rst_n;
    logic [7:0] code = '0;
    logic [7:0] step;

    // the ports' widths are the read's own: code is cut and step padded to them
    prescaler_read dut (.clk, .rst_n, .pre_q(code), .step);

    integer fin, fout, got, cycles;
    string stim, log;
    initial begin
        if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("log=%s", log)) begin
            $display("prescaler_read_tb: give +stim=FILE and +log=FILE");
            $fatal(1);
        end
        fin = $fopen(stim, "r");
        fout = $fopen(log, "w");
        if (fin == 0 || fout == 0) begin
            $display("prescaler_read_tb: cannot open %s or %s", stim, log);
            $fatal(1);
        end

        // reset, then one code a clk_ref edge: the code the prescaler shows at that edge
        #0.5 rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
        cycles = 0;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%h\n", code);
            if (got == 1) begin
                #2.0 clk = 1'b1;
                #1.0 $fwrite(fout, "%0h\n", step);
                #1.0 clk = 1'b0;
                #4.0;
                cycles = cycles + 1;
            end else if (!$feof(fin)) begin
                $display("prescaler_read_tb: unreadable code after cycle %0d", cycles);
                $fatal(1);
            end
        end
        $fclose(fout);
        $display("prescaler_read_tb: %0d cycles", cycles);
        $finish;
    end
endmodule

// Test bench of the logic bench (benches/logic.py): drives rtl/mash211.sv into
// rtl/modulus.sv, as the chip does, from a stimulus file and logs the outputs.
// Stimulus (+stim=FILE): one hex line per clk edge, {rst_n, nint[5:0], word[23:0]}.
// Log (+log=FILE): one hex line per edge, {y[3:0], nint_out[5:0], m[5:0]} read
// after the edge, in the order of the stimulus lines.
`timescale 1ns/1ps

module logic_tb;
    logic        clk = 1'b0;
    logic        rst_n;
    logic [23:0] word;
    logic [5:0]  nint, nint_out, m;
    logic [3:0]  y;

    mash211 dut (.clk(clk), .rst_n(rst_n), .word(word), .nint_in(nint),
                 .y(y), .nint_out(nint_out));
    modulus enc (.clk(clk), .arst_n(1'b1), .rst_n(rst_n), .nint(nint_out), .y(y), .m(m));

    integer fin, fout, got, edges;
    logic [30:0] line;
    string stim, log;
    initial begin
        if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("log=%s", log)) begin
            $display("logic_tb: give +stim=FILE and +log=FILE");
            $fatal(1);
        end
        fin = $fopen(stim, "r");
        fout = $fopen(log, "w");
        if (fin == 0 || fout == 0) begin
            $display("logic_tb: cannot open %s or %s", stim, log);
            $fatal(1);
        end
        edges = 0;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%h\n", line);
            if (got == 1) begin
                {rst_n, nint, word} = line;
                #2.5 clk = 1'b1;               // the edge samples the inputs
                #0.5 $fwrite(fout, "%1h %02h %02h\n", y, nint_out, m);
                #2.0 clk = 1'b0;               // 5 ns period, 5.0 ns as constrained
                edges = edges + 1;
            end else if (!$feof(fin)) begin
                $display("logic_tb: unreadable stimulus line after edge %0d", edges);
                $fatal(1);
            end
        end
        $fclose(fout);
        $display("logic_tb: %0d edges", edges);
        $finish;
    end
endmodule

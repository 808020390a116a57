// Sequencer and phase model, symbol-end points
`timescale 1ps / 1fs

module seq_points_tb;
    localparam time HALF_PERIOD = 2500;
    localparam time GUARD = 100;
    localparam int MAX_SYMBOLS = 256;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic dir = 1'b0;
    logic [1:0] sym = 2'b00;
    logic pol;
    real phase;
    real amplitude;

    logic [1:0] indices[MAX_SYMBOLS];
    string symbols;
    int clocks;
    int direction;
    int count;

    wadrota_seq sequencer (.clk(clk), .rst_n(rst_n), .en(en), .dir(dir), .sym(sym), .pol(pol));
    wadrota_adler model (.pol(pol), .dir(dir), .phase(phase), .amplitude(amplitude));

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        // read the run's settings
        if (!$value$plusargs("symbols=%s", symbols)) $fatal(1, "no +symbols= file given");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count= given");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks= given");
        if (!$value$plusargs("dir=%d", direction)) $fatal(1, "no +dir= given");
        if (count < 1 || count > MAX_SYMBOLS) $fatal(1, "+count=%0d is out of range", count);
        for (int k = 0; k < MAX_SYMBOLS; k++) indices[k] = 2'bxx;
        $readmemh(symbols, indices, 0, count - 1);
        for (int k = 0; k < count; k++) if ($isunknown(indices[k])) $fatal(1, "symbol %0d is not in %s", k, symbols);
    end

    initial begin
        #1;
        dir = direction[0];

        // reset, enable and settle at index 0
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (16) @(negedge clk);

        // each symbol for its clocks, sampled a guard before the next symbol starts
        for (int k = 0; k < count; k++) begin
            sym = indices[k] ^ (indices[k] >> 1);
            repeat (clocks - 1) @(negedge clk);
            #(HALF_PERIOD - GUARD);
            $display("point %0d %0d %.12e %.12e", k, indices[k], phase, amplitude);
            @(negedge clk);
        end
        $display("points done");
        $finish;
    end
endmodule

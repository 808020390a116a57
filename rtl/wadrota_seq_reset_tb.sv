// Sequencer reset test
`timescale 1ps / 1fs

module wadrota_seq_reset_tb;
    localparam time HALF_PERIOD = 2500;
    localparam int LANES = 4;

    logic clk = 1'b0;
    logic rst_n;
    logic [LANES-1:0] en;
    logic [LANES-1:0] dir = 4'b1010;
    logic [LANES-1:0][1:0] sym = {2'b10, 2'b01, 2'b11, 2'b10};
    logic [LANES-1:0] pol;

    int x_outputs = 0;
    int samples = 0;
    bit sampling = 1'b0;

    always #(HALF_PERIOD) clk = ~clk;

    // one sequencer for each way of holding en
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        wadrota_seq sequencer (
            .clk(clk), .rst_n(rst_n), .en(en[lane]), .dir(dir[lane]), .sym(sym[lane]), .pol(pol[lane])
        );
    end

    // sample every output just after each clock edge
    always @(clk) begin
        #1;
        if (sampling) begin
            for (int lane = 0; lane < LANES; lane++) begin
                samples++;
                if ($isunknown(pol[lane])) begin
                    x_outputs++;
                    $display("  lane %0d: pol is %b at %0t", lane, pol[lane], $time);
                end
            end
        end
    end

    initial begin
        // lanes 0 and 1 keep en low and high, lane 2 enables after reset, lane 3 before it
        en = 4'b0010;

        // assert reset with the clock running, and sample from the first rising edge on
        $display("reset asserted with the clock running, en low on lanes 0, 2 and 3, high on lane 1");
        #1000 rst_n = 1'b0;
        @(posedge clk);
        sampling = 1'b1;
        repeat (2) @(negedge clk);
        en[3] = 1'b1;
        repeat (2) @(negedge clk);

        $display("reset released");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        en[2] = 1'b1;
        repeat (8) @(negedge clk);

        // a second reset in the middle of a burst, between clock edges
        $display("reset again in the middle of a burst");
        sym = {2'b00, 2'b11, 2'b01, 2'b00};
        @(posedge clk);
        #700 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (8) @(negedge clk);

        $display("  %0d samples of %0d outputs", samples, LANES);
        if (samples == 0) $fatal(1, "no outputs were sampled");
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule

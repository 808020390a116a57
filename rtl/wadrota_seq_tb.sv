// Sequencer bench on the phase model
`timescale 1ps / 1fs

module wadrota_seq_lane #(
    parameter bit DIR = 1'b0
) (
    input logic       clk,
    input logic       rst_n,
    input logic       en,
    input logic [1:0] sym
);
    localparam real PI = 3.14159265358979323846;
    localparam real TOLERANCE_DEG = 45.0;

    logic pol;
    real phase;
    real amplitude;

    int failures = 0;
    int flips_checked = 0;
    int symbols_checked = 0;
    real worst_deg = 0.0;
    real static_deg = 0.0;

    int reference = 0;
    longint clock = 0;
    longint due[$];
    int toggles = 0;
    time rise_time = 0;
    time toggle_time = 0;
    bit armed = 1'b0;

    wadrota_seq sequencer (.clk(clk), .rst_n(rst_n), .en(en), .dir(DIR), .sym(sym), .pol(pol));
    wadrota_adler model (.pol(pol), .dir(DIR), .phase(phase), .amplitude(amplitude));

    function automatic int flip_count(int current, int target);
        return DIR ? (current - target + 4) % 4 : (target - current + 4) % 4;
    endfunction

    function automatic real wrap_deg(real angle);
        while (angle > 180.0) angle = angle - 360.0;
        while (angle <= -180.0) angle = angle + 360.0;
        return angle;
    endfunction

    // note every rising edge and every toggle of pol
    always @(posedge clk) begin
        clock = clock + 1;
        rise_time = $time;
    end

    always @(pol) begin
        toggles = toggles + 1;
        toggle_time = $time;
    end

    // start checking once reset is released
    always @(posedge rst_n) begin
        toggles = 0;
        armed = 1'b1;
    end

    // expect the flips of one stretch of a constant symbol, from its first rising edge on
    task automatic expect_flips(input int index, input int clocks, input bit enabled);
        int count;
        count = enabled ? flip_count(reference, index) : 0;
        if (count > clocks) count = clocks;
        for (int k = 0; k < count; k++) due.push_back(clock + 1 + k);
        reference = DIR ? (reference - count + 4) % 4 : (reference + count) % 4;
        if (!enabled) reference = 0;
    endtask

    // check the edge that has just passed against the expected flips
    always @(negedge clk) begin
        if (armed) begin
            bit expected;
            expected = due.size() > 0 && due[0] == clock;
            if (expected) void'(due.pop_front());
            if ($isunknown(pol)) begin
                failures++;
                $display("  dir %0d: pol unknown after clock %0d", DIR, clock);
            end else if (toggles != (expected ? 1 : 0)) begin
                failures++;
                $display("  dir %0d: clock %0d gave %0d flips, expected %0d", DIR, clock, toggles, expected);
            end else if (expected && toggle_time != rise_time) begin
                failures++;
                $display("  dir %0d: flip of clock %0d at %0t, not on its edge at %0t", DIR, clock, toggle_time, rise_time);
            end
            if (expected) flips_checked++;
            toggles = 0;
        end
    end

    // take the lock's own phase as the reference of index 0
    task automatic take_static_phase();
        static_deg = wrap_deg(phase * 180.0 / PI);
        $display("  dir %0d: static phase %.2f deg, amplitude %.3f", DIR, static_deg, amplitude);
    endtask

    // check the phase at the end of a symbol whose flips have all been issued
    task automatic check_symbol(input int index);
        real error;
        if (reference != index) begin
            failures++;
            $display("  dir %0d: symbol %0d ends with the reference at index %0d", DIR, index, reference);
        end else begin
            error = wrap_deg(phase * 180.0 / PI - static_deg - 90.0 * index);
            if ((error < 0.0 ? -error : error) > worst_deg) worst_deg = error < 0.0 ? -error : error;
            if (error > TOLERANCE_DEG || error < -TOLERANCE_DEG) begin
                failures++;
                $display("  dir %0d: symbol %0d ends %.1f deg off at %0t", DIR, index, error, $time);
            end
            symbols_checked++;
        end
    endtask

    // flips still due when the run stops
    task automatic finish();
        if (due.size() != 0) begin
            failures += due.size();
            $display("  dir %0d: %0d expected flips never came", DIR, due.size());
        end
        $display("  dir %0d: %0d flips and %0d symbol ends checked, worst phase error %.2f deg, %0d failures",
                 DIR, flips_checked, symbols_checked, worst_deg, failures);
    endtask
endmodule

module wadrota_seq_tb;
    localparam time HALF_PERIOD = 2500;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [1:0] sym = 2'b00;

    // every transition between indices once, then back to 0
    int transitions[] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};

    // symbol changes one and two clocks into a burst, each followed by a full symbol
    int changes[] = '{2, 3, 0, 3, 0, 1, 2, 3, 1, 0, 2, 1};
    int change_clocks[] = '{1, 8, 8, 2, 8, 2, 8, 1, 8, 2, 8, 8};

    wadrota_seq_lane #(.DIR(1'b0)) advance (.clk(clk), .rst_n(rst_n), .en(en), .sym(sym));
    wadrota_seq_lane #(.DIR(1'b1)) lag (.clk(clk), .rst_n(rst_n), .en(en), .sym(sym));

    always #(HALF_PERIOD) clk = ~clk;

    function automatic logic [1:0] gray(int index);
        logic [1:0] code;
        code = index[1:0];
        return code ^ (code >> 1);
    endfunction

    // hold one symbol for a number of clocks, changing it on a falling edge
    task automatic send(input int index, input int clocks, input bit check);
        sym = gray(index);
        advance.expect_flips(index, clocks, en);
        lag.expect_flips(index, clocks, en);
        repeat (clocks) @(negedge clk);
        if (check) begin
            advance.check_symbol(index);
            lag.check_symbol(index);
        end
    endtask

    initial begin
        int failures;

        // reset, then symbols while disabled
        $display("reset and a symbol while en is low");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        send(2, 4, 1'b0);

        // enable and let the model settle at index 0
        $display("enable, 16 clocks at index 0");
        en = 1'b1;
        send(0, 16, 1'b0);
        advance.take_static_phase();
        lag.take_static_phase();

        // every transition at 25 and at 50 Msym/s
        $display("every transition at 25 Msym/s, 8 clocks a symbol");
        foreach (transitions[k]) send(transitions[k], 8, 1'b1);
        $display("every transition at 50 Msym/s, 4 clocks a symbol");
        foreach (transitions[k]) send(transitions[k], 4, 1'b1);

        // new symbols in the middle of a burst
        $display("symbol changes in the middle of a burst");
        foreach (changes[k]) send(changes[k], change_clocks[k], change_clocks[k] >= 4);

        // let any flips still due arrive
        send(0, 8, 1'b1);
        advance.finish();
        lag.finish();
        failures = advance.failures + lag.failures;
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

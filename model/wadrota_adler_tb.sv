// Phase model driver
`timescale 1ps / 1fs

module wadrota_adler_tb #(
    parameter real F_OUT = 2.4e9,
    parameter real DETUNING0 = 0.0163,
    parameter real DETUNING1 = 0.0222,
    parameter real LOCK_RANGE0 = 0.0604,
    parameter real LOCK_RANGE1 = 0.0604,
    parameter real DELAY_PS = 200.0,
    parameter real TAU_PS = 550.0,
    parameter real SHARE = 0.12,
    parameter real SAMPLE_PS = 10.0
);
    logic pol = 1'b0;
    logic dir = 1'b0;
    real phase;
    real amplitude;
    real flip_ps;
    real stop_ps;
    integer flips;
    integer record;
    integer count;
    string flips_path;
    string record_path;

    wadrota_adler #(
        .F_OUT(F_OUT),
        .DETUNING0(DETUNING0),
        .DETUNING1(DETUNING1),
        .LOCK_RANGE0(LOCK_RANGE0),
        .LOCK_RANGE1(LOCK_RANGE1),
        .DELAY_PS(DELAY_PS),
        .TAU_PS(TAU_PS),
        .SHARE(SHARE)
    ) model (
        .pol(pol),
        .dir(dir),
        .phase(phase),
        .amplitude(amplitude)
    );

    // read the run's settings
    initial begin
        if (!$value$plusargs("dir=%d", dir)) $fatal(1, "no +dir");
        if (!$value$plusargs("stop_ps=%f", stop_ps)) $fatal(1, "no +stop_ps");
        if (!$value$plusargs("flips=%s", flips_path)) $fatal(1, "no +flips");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record");
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_path);
    end

    // toggle pol at each listed time
    initial begin
        #0;
        flips = $fopen(flips_path, "r");
        if (flips == 0) $fatal(1, "cannot read %s", flips_path);
        while ($fscanf(flips, "%f\n", flip_ps) == 1) begin
            if (flip_ps < $realtime) $fatal(1, "flip at %f ps is out of order", flip_ps);
            #(flip_ps - $realtime) pol = ~pol;
        end
        $fclose(flips);
    end

    // record phase and amplitude, then stop
    initial begin
        #0;
        while ($realtime <= stop_ps) begin
            $fdisplay(record, "%.3f %.9e %.9e", $realtime, phase, amplitude);
            #(SAMPLE_PS);
        end
        $fclose(record);
        $finish;
    end
endmodule

// Wadrota phase model
`timescale 1ps / 1fs

module wadrota_adler #(
    parameter real F_OUT = 2.4e9,
    parameter real DETUNING0 = 0.0163,
    parameter real DETUNING1 = 0.0222,
    parameter real LOCK_RANGE0 = 0.0604,
    parameter real LOCK_RANGE1 = 0.0604,
    parameter real DELAY_PS = 200.0,
    parameter real TAU_PS = 550.0,
    parameter real SHARE = 0.12,
    parameter real STEP_PS = 1.0
) (
    input logic pol,
    input logic dir,
    output real phase,
    output real amplitude
);
    localparam real PI = 3.14159265358979323846;

    real lock_point;
    real detuning;
    real lock_range;
    real adler;
    logic pol_late;
    logic pol_known = 1'b0;

    // injection path delay from pol to the tail
    assign #(DELAY_PS) pol_late = pol;

    // The direction offset switches part of the tank, and the flips of the two
    // directions settle as two different lock ranges, so each keeps its own.

    // start in the lock of the selected direction, and relock when dir changes
    function automatic void relock();
        detuning = dir ? -DETUNING1 : DETUNING0;
        lock_range = dir ? LOCK_RANGE1 : LOCK_RANGE0;
        phase = lock_point + 0.5 * $asin(detuning / lock_range);
        amplitude = 1.0 - SHARE + SHARE * $cos(2.0 * (phase - lock_point));
    endfunction

    initial begin
        lock_point = 0.0;
        relock();
    end

    always @(dir) relock();

    // each flip moves the injection's lock point by a quadrant
    always @(pol_late) begin
        if (pol_known) lock_point = lock_point + PI / 2.0;
        pol_known = !$isunknown(pol_late);
    end

    // Adler's equation for the divider, and the envelope's lag
    always #(STEP_PS) begin
        detuning = dir ? -DETUNING1 : DETUNING0;
        lock_range = dir ? LOCK_RANGE1 : LOCK_RANGE0;
        adler = 2.0 * (phase - lock_point);
        phase = phase + 2.0 * PI * F_OUT * STEP_PS * 1e-12 * (detuning - lock_range * $sin(adler));
        amplitude = amplitude + STEP_PS / TAU_PS * (1.0 - SHARE + SHARE * $cos(adler) - amplitude);
    end
endmodule

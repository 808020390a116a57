// Wadrota phase model
`timescale 1ps / 1fs

module wadrota_adler #(
    parameter real F_OUT = 2.4e9,
    parameter real DETUNING0 = 0.0163,
    parameter real DETUNING1 = 0.0222,
    parameter real LOCK_RANGE = 0.0604,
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
    real adler;
    logic pol_late;
    logic pol_held;

    // injection path delay from pol to the tail
    assign #(DELAY_PS) pol_late = pol;

    // start in the lock of the selected direction
    initial begin
        lock_point = 0.0;
        detuning = dir ? -DETUNING1 : DETUNING0;
        phase = 0.5 * $asin(detuning / LOCK_RANGE);
        amplitude = 1.0 - SHARE + SHARE * $cos(2.0 * phase);
    end

    // each flip moves the injection's lock point by a quadrant
    // Count only a change between two known levels, because pol_late starts unknown and
    // its first known level is the polarity the divider locked to, not a flip.
    always @(pol_late) begin
        if (!$isunknown(pol_late)) begin
            if (!$isunknown(pol_held) && pol_late != pol_held) lock_point = lock_point + PI / 2.0;
            pol_held = pol_late;
        end
    end

    // Adler's equation for the divider, and the envelope's lag
    always #(STEP_PS) begin
        detuning = dir ? -DETUNING1 : DETUNING0;
        adler = 2.0 * (phase - lock_point);
        phase = phase + 2.0 * PI * F_OUT * STEP_PS * 1e-12 * (detuning - LOCK_RANGE * $sin(adler));
        amplitude = amplitude + STEP_PS / TAU_PS * (1.0 - SHARE + SHARE * $cos(adler) - amplitude);
    end
endmodule

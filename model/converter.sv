// ----------------------------------------------------------------------------
// converter.sv  track and hold of the converter input
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module converter (
    input  real  in_v,
    input  logic sample,
    output real  held_v
);
    import model_params::*;

    real zero, step, slope, curvature;

    initial begin
        held_v = 0.0;
        wait (ready);
        zero      = get("zero_level");
        step      = get("converter_hold_step");
        slope     = get("converter_hold_slope");
        curvature = get("converter_hold_curvature");
    end

    always #(STEP_NS) if (ready && !sample) held_v = in_v;

    // switch charge onto the hold capacitor, the hold kTC and the summer's
    // own output noise
    always @(posedge sample) if (ready) begin
        real level;
        level  = in_v - zero;
        held_v = in_v + step + slope * level + curvature * level * level;
        if (noisy) held_v += gauss(ktc(get("converter_hold_capacitance"))) + draw("summer_noise");
    end
endmodule

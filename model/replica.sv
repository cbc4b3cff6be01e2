// ----------------------------------------------------------------------------
// replica.sv  dark replica pixel held at reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module replica (
    input  logic shutter,
    input  real  picture_drop_v,
    output real  memory_v
);
    import model_params::*;

    real dark, shift_ratio;

    initial begin
        memory_v = 0.0;
        wait (ready);
        dark          = get("replica_dark");
        shift_ratio   = get("replica_shift_ratio");
    end

    // The tails' turn-on at the freeze leaves a residue that grows with the
    // picture's mean photodiode drop.
    always #(STEP_NS) if (ready && shutter) memory_v = dark + shift_ratio * picture_drop_v;

    // nine storage units, so a ninth of the pixel's kTC power
    always @(negedge shutter) if (noisy) memory_v += gauss(ktc(9.0 * get("storage_capacitance")));
endmodule

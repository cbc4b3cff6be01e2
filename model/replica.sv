// ----------------------------------------------------------------------------
// replica.sv  dark replica pixel held at reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module replica (
    input  logic pix_rst_n,
    input  logic shutter,
    input  real  picture_drop_v,
    output real  memory_v
);
    import model_params::*;

    real dark, shift_ratio;
    real return_slew, return_time;
    real excess_v;
    real last_level;
    logic was_open;

    initial begin
        memory_v = 0.0;
        excess_v = 0.0;
        was_open = 1'b1;
        wait (ready);
        dark          = get("replica_dark");
        shift_ratio   = get("replica_shift_ratio");
    end

    // The tails' turn-on at the freeze leaves a residue that grows with the
    // picture's mean photodiode drop. Nine sinks pull nine storage units, so
    // the return runs at the pixel's rate.
    always #(STEP_NS) if (ready) begin
        real level;
        level = dark + shift_ratio * picture_drop_v;
        if (shutter) begin
            if (!was_open && pix_rst_n) begin
                return_slew = get("storage_return_slew");
                return_time = get("storage_return_time_constant");
                excess_v    = memory_v - level;
            end else if (!was_open) begin
                excess_v    = 0.0;
            end else if (excess_v != 0.0) begin
                excess_v    = storage_return(excess_v, last_level - level, return_slew, return_time);
            end
            memory_v = level + excess_v;
        end
        was_open   = shutter;
        last_level = level;
    end

    // nine storage units, so a ninth of the pixel's kTC power
    always @(negedge shutter) if (noisy) memory_v += gauss(ktc(9.0 * get("storage_capacitance")));
endmodule

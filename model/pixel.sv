// ----------------------------------------------------------------------------
// pixel.sv  global-shutter pixel with storage node
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module pixel (
    input  logic pix_rst_n,
    input  logic shutter,
    input  real  photocurrent_a,
    output real  photodiode_drop_v,
    output real  memory_v
);
    import model_params::*;

    real capacitance, gain, curvature, dark;
    real return_slew, return_time;
    real reset_noise;
    real excess_v;
    real last_level;
    logic was_open;

    initial begin
        photodiode_drop_v = 0.0;
        memory_v          = 0.0;
        excess_v          = 0.0;
        was_open          = 1'b1;
        wait (ready);
        capacitance   = get("photodiode_capacitance");
        gain          = get("follower_gain");
        curvature     = get("follower_curvature");
        dark          = get("pixel_dark");
        reset_noise   = 0.0;
    end

    // photo-charge on the photodiode capacitance, from reset release
    always #(STEP_NS) if (ready) begin
        if (!pix_rst_n) photodiode_drop_v = 0.0;
        else            photodiode_drop_v += photocurrent_a * STEP_S / capacitance;
    end

    // kTC sampled at reset release
    always @(posedge pix_rst_n) if (noisy) reset_noise = gauss(ktc(capacitance));

    // follower onto the storage node while the shutter is open
    // A shutter that opens out of reset (the CDS reopen) finds the node at
    // its held level, from which it returns as storage_return gives. The
    // normal mode opens the shutter only with the reset, so excess_v stays 0
    // and the return's parameters are read at the first reopen alone.
    always #(STEP_NS) if (ready) begin
        real drop, level;
        drop  = photodiode_drop_v + reset_noise;
        level = dark - gain * drop - curvature * drop * drop;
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

    // kTC sampled at shutter close
    always @(negedge shutter) if (noisy) memory_v += gauss(ktc(get("storage_capacitance")));
endmodule

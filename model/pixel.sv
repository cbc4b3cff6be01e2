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
    real reset_noise;

    initial begin
        photodiode_drop_v = 0.0;
        memory_v          = 0.0;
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
    always #(STEP_NS) if (ready) begin
        real drop;
        drop = photodiode_drop_v + reset_noise;
        if (shutter) memory_v = dark - gain * drop - curvature * drop * drop;
    end

    // kTC sampled at shutter close
    always @(negedge shutter) if (noisy) memory_v += gauss(ktc(get("storage_capacitance")));
endmodule

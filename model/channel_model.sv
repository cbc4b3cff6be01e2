// ----------------------------------------------------------------------------
// channel_model.sv  real-number model of the convolution channel
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module channel_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] t_int,
    input  logic [2:0]  n_slots,
    input  logic        cds,
    input  logic [3:0]  weight [9],
    input  logic        sign   [9],
    input  real         photocurrent_a [9],
    output logic        pix_rst_n,
    output logic        shutter,
    output logic        sink_en,
    output logic        col_en,
    output logic        sample,
    output logic        busy,
    output logic [2:0]  slot,
    output logic        reset_read,
    output real         out_v,
    output real         held_v,
    output real         memory_v [9],
    output real         replica_v
);
    import model_params::*;

    initial setup();

    // ---- sequencer ---------------------------------------------------------
    sequencer sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .t_int      (t_int),
        .n_slots    (n_slots),
        .cds        (cds),
        .pix_rst_n  (pix_rst_n),
        .shutter    (shutter),
        .sink_en    (sink_en),
        .col_en     (col_en),
        .sample     (sample),
        .slot       (slot),
        .busy       (busy),
        .reset_read (reset_read)
    );

    // ---- pixels and replica ------------------------------------------------
    real photodiode_drop_v [9];
    real picture_drop_v;
    real ia_a [9], ib_a [9], sink_a [9];
    real total_sink_a;

    for (genvar input_index = 0; input_index < 9; input_index++) begin : path
        pixel pixel (
            .pix_rst_n         (pix_rst_n),
            .shutter           (shutter),
            .photocurrent_a    (photocurrent_a[input_index]),
            .photodiode_drop_v (photodiode_drop_v[input_index]),
            .memory_v          (memory_v[input_index])
        );

        transconductor transconductor (
            .inp_v  (memory_v[input_index]),
            .inn_v  (replica_v),
            .col_en (col_en),
            .ia_a   (ia_a[input_index]),
            .ib_a   (ib_a[input_index])
        );

        multiplier multiplier (
            .ia_a   (ia_a[input_index]),
            .ib_a   (ib_a[input_index]),
            .weight (weight[input_index]),
            .sign   (sign[input_index]),
            .sink_a (sink_a[input_index])
        );
    end

    always_comb begin
        picture_drop_v = 0.0;
        total_sink_a   = 0.0;
        for (int index = 0; index < 9; index++) begin
            picture_drop_v += photodiode_drop_v[index] / 9.0;
            total_sink_a   += sink_a[index];
        end
    end

    replica replica (
        .pix_rst_n      (pix_rst_n),
        .shutter        (shutter),
        .picture_drop_v (picture_drop_v),
        .memory_v       (replica_v)
    );

    // ---- summer and converter ----------------------------------------------
    summer summer (
        .sink_a (total_sink_a),
        .out_v  (out_v)
    );

    converter converter (
        .in_v   (out_v),
        .sample (sample),
        .held_v (held_v)
    );
endmodule

// ----------------------------------------------------------------------------
// sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
// vlnggen orders ports its own way, so the wrapper has exactly one input and
// one output vector.
module sequencer_cosim (
    input  logic [13:0] stimulus,
    output logic [8:0]  lines
);
    sequencer core (
        .clk       (stimulus[0]),
        .rst_n     (stimulus[1]),
        .start     (stimulus[2]),
        .t_int     (stimulus[10:3]),
        .n_slots   (stimulus[13:11]),
        .pix_rst_n (lines[0]),
        .shutter   (lines[1]),
        .sink_en   (lines[2]),
        .col_en    (lines[3]),
        .sample    (lines[4]),
        .slot      (lines[7:5]),
        .busy      (lines[8])
    );
endmodule

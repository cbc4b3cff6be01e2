// ----------------------------------------------------------------------------
// sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
// vlnggen orders ports its own way, so the wrapper has exactly one input and
// one output vector. Shutter and sink enable leave inverted because the
// bridges hold every line low until the first evaluation, and the storage
// nodes must then stay on their followers. Kit inverters restore them.
module sequencer_cosim (
    input  logic [17:0] stimulus,
    output logic [9:0]  lines
);
    logic shutter, sink_en;

    sequencer core (
        .clk        (stimulus[0]),
        .rst_n      (stimulus[1]),
        .start      (stimulus[2]),
        .t_int      (stimulus[13:3]),
        .n_slots    (stimulus[16:14]),
        .cds        (stimulus[17]),
        .pix_rst_n  (lines[0]),
        .shutter    (shutter),
        .sink_en    (sink_en),
        .col_en     (lines[3]),
        .sample     (lines[4]),
        .slot       (lines[7:5]),
        .busy       (lines[8]),
        .reset_read (lines[9])
    );

    assign lines[1] = ~shutter;
    assign lines[2] = ~sink_en;
endmodule

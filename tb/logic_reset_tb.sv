// ----------------------------------------------------------------------------
// logic_reset_tb.sv  unknown sequencer outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// CPU time: under 1 s in Icarus (logic_reset bench in the local .ci/run of
// commit 6d893e4)
module logic_reset_tb;
    localparam int OUTPUT_BITS = 10;

    // Frame settings stay unknown until the first frame, because the
    // sequencer must not pass them to any output while it is idle.
    logic        clk = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [10:0] t_int = 'x;
    logic [2:0]  n_slots = 'x;
    logic        cds = 'x;
    logic        pix_rst_n, shutter, sink_en, col_en, sample, busy;
    logic [2:0]  slot;
    logic        reset_read;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     samples = 0;
    int                     reset_read_samples = 0;

    string names [OUTPUT_BITS] = '{"reset_read", "busy", "slot[2]", "slot[1]", "slot[0]", "sample",
                                   "col_en", "sink_en", "shutter", "pix_rst_n"};

    sequencer dut (.*);

    assign outputs = {reset_read, busy, slot, sample, col_en, sink_en, shutter, pix_rst_n};

    always #12.5 if (clock_running) clk = ~clk;

    // ---- output sampling ---------------------------------------------------
    task automatic look(input string when);
        samples++;
        if (reset_read === 1'b1) reset_read_samples++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if ((outputs[bit_index] !== 1'b0) && (outputs[bit_index] !== 1'b1) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN %s = %b %s at %0t", names[OUTPUT_BITS - 1 - bit_index], outputs[bit_index],
                         when, $time);
            end
        end
    endtask

    task automatic clocks(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            look(when);
        end
    endtask

    initial begin
        // ---- asynchronous reset, clock stopped -----------------------------
        #5 rst_n = 1'b0;
        #5 look("in reset before the first clock");

        // ---- reset held, clock running -------------------------------------
        clock_running = 1'b1;
        clocks(4, "in reset");

        // ---- idle after release --------------------------------------------
        rst_n = 1'b1;
        #1 look("at reset release");
        clocks(6, "idle after reset");

        // ---- one frame -----------------------------------------------------
        t_int   = 11'd1;
        n_slots = 3'd1;
        cds     = 1'b0;
        start   = 1'b1;
        clocks(1, "at start");
        start = 1'b0;
        clocks(60, "in the first frame");

        // ---- one CDS frame -------------------------------------------------
        cds   = 1'b1;
        start = 1'b1;
        clocks(1, "at the CDS start");
        start = 1'b0;
        cds   = 1'b0;
        clocks(80, "in the CDS frame");

        // ---- reset in the middle of a frame --------------------------------
        start = 1'b1;
        clocks(20, "in the second frame");
        rst_n = 1'b0;
        #1 look("at reset in a frame");
        clocks(2, "in reset from a frame");
        rst_n = 1'b1;
        start = 1'b0;
        clocks(4, "idle after the second reset");

        $display("samples = %0d", samples);
        $display("reset_read_samples = %0d", reset_read_samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule

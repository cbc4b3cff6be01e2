// ----------------------------------------------------------------------------
// line_trace_tb.sv  sequencer lines of one frame, clock by clock
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module line_trace_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] t_int = '0;
    logic [2:0]  n_slots = '0;
    logic        cds = 1'b0;
    logic        pix_rst_n, shutter, sink_en, col_en, sample, busy;
    logic [2:0]  slot;
    logic        reset_read;

    int code, last_slot, mode, limit;

    sequencer dut (.*);

    always #12.5 clk = ~clk;

    // Lines are registered on the rising edge, so they are printed 1 ns after it.
    always @(posedge clk) begin
        #1;
        $display("clock %.1f pix_rst_n %b shutter %b sink_en %b col_en %b sample %b busy %b reset_read %b slot %0d",
                 $realtime - 1.0, pix_rst_n, shutter, sink_en, col_en, sample, busy, reset_read, slot);
    end

    initial begin
        if (!$value$plusargs("t_int=%d", code) || !$value$plusargs("n_slots=%d", last_slot)
            || !$value$plusargs("cds=%d", mode)) begin
            $display("ERROR usage: +t_int=CODE +n_slots=N +cds=0|1");
            $fatal(1);
        end
        if (!$value$plusargs("limit=%d", limit)) limit = 2000;

        // ---- reset, then one frame -------------------------------------------
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        t_int   = 11'(code);
        n_slots = 3'(last_slot);
        cds     = 1'(mode);
        start   = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // inputs moved in the frame must change nothing
        repeat (3) @(negedge clk);
        t_int   = ~t_int;
        n_slots = ~n_slots;
        cds     = ~cds;

        repeat (limit) begin
            @(negedge clk);
            if (!busy) break;
        end
        if (busy) begin
            $display("ERROR frame longer than %0d clocks", limit);
            $fatal(1);
        end
        repeat (2) @(negedge clk);
        $finish;
    end
endmodule

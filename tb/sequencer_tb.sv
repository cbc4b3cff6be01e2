// ----------------------------------------------------------------------------
// sequencer_tb.sv  directed self-checking bench of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] t_int = 11'd1;
    logic [2:0]  n_slots = 3'd0;
    logic        cds = 1'b0;
    logic        pix_rst_n, shutter, sink_en, col_en, sample, busy;
    logic [2:0]  slot;
    logic        reset_read;

    int checks = 0;
    int failures = 0;

    localparam int FREEZE_CLOCKS = 8;

    sequencer dut (.*);

    always #12.5 clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // ---- one frame, counting clocks of each line ----------------------------
    function automatic int integration_clocks(input logic [10:0] code);
        return int'(code[7:0]) * (4 ** (int'(code[10:8]) + 1));
    endfunction

    task automatic frame(input logic [10:0] integration, input logic [2:0] code);
        int cycles, samples, col_rises, shutter_fall, col_rise, freeze_col_rise, reset_release;
        int sample_rises[$], slot_col_rises[$];
        logic last_col, last_sample, last_shutter, last_pix_rst_n;

        t_int = integration;
        n_slots = code;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        last_col = col_en;
        last_sample = sample;
        last_shutter = shutter;
        last_pix_rst_n = pix_rst_n;
        shutter_fall = -1;
        reset_release = -1;
        freeze_col_rise = -1;
        do begin
            @(negedge clk);
            cycles++;
            if (col_en && !last_col) begin
                if (freeze_col_rise < 0) freeze_col_rise = cycles;
                else slot_col_rises.push_back(cycles);
            end
            if (sample && !last_sample) sample_rises.push_back(cycles);
            if (!shutter && last_shutter) shutter_fall = cycles;
            if (pix_rst_n && !last_pix_rst_n) reset_release = cycles;
            check(!(col_en && sample && !busy), "strobe outside a frame");
            check(!reset_read, "reset_read high in the normal mode");
            last_col = col_en;
            last_sample = sample;
            last_shutter = shutter;
            last_pix_rst_n = pix_rst_n;
        end while (busy || cycles < 2);

        $display("integration t_int 0x%03h clocks %0d", integration, freeze_col_rise - reset_release);
        check(sample_rises.size() == code + 1, $sformatf("n_slots %0d gives %0d strobes", code, sample_rises.size()));
        check(slot_col_rises.size() == code + 1, $sformatf("n_slots %0d gives %0d slots", code, slot_col_rises.size()));
        check(shutter_fall - freeze_col_rise == FREEZE_CLOCKS,
              $sformatf("freeze of %0d clocks before the shutter falls", FREEZE_CLOCKS));
        foreach (sample_rises[index]) begin
            if (index < slot_col_rises.size())
                check(sample_rises[index] - slot_col_rises[index] == 8, "strobe 8 clocks after column enable");
        end
        check(cycles - 1 == 10 + integration_clocks(integration) + FREEZE_CLOCKS + 2 + 10 * (code + 1),
              $sformatf("frame of %0d clocks", cycles - 1));
    endtask

    initial begin
        repeat (3) @(negedge clk);
        check(pix_rst_n === 1'b0 && shutter === 1'b1 && sink_en === 1'b1 && col_en === 1'b0 && sample === 1'b0,
              "lines in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        frame(11'd1, 3'd0);
        frame(11'd1, 3'd7);
        frame(11'd4, 3'd3);
        frame({3'd1, 8'd3}, 3'd1);
        frame({3'd2, 8'd2}, 3'd0);
        frame({3'd3, 8'd5}, 3'd0);
        frame({3'd4, 8'd0}, 3'd0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

// ----------------------------------------------------------------------------
// kernel_bench.sv  model testbench driven by a timed event list
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module kernel_bench;
    localparam real CLOCK_NS = 25.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] t_int = '0;
    logic [2:0]  n_slots = '0;
    logic        cds = 1'b0;
    logic [3:0]  weight [9];
    logic        sign [9];
    real         photocurrent_a [9];
    logic        pix_rst_n, shutter, sink_en, col_en, sample, busy;
    logic [2:0]  slot;
    logic        reset_read;
    real         out_v, held_v, replica_v;
    real         memory_v [9];

    channel_model channel (.*);

    // ---- clock -------------------------------------------------------------
    // Starts low and first rises half a period in, as in the kernel deck.
    always #(CLOCK_NS / 2) clk = ~clk;

    // ---- events ------------------------------------------------------------
    // One "time_ns name index value" a line, in time order. The run ends at
    // the event named stop.
    initial begin
        string path, line, name;
        int    handle, count, index, number;
        real   moment, value;

        foreach (weight[index_init]) begin
            weight[index_init]         = '0;
            sign[index_init]           = 1'b0;
            photocurrent_a[index_init] = 0.0;
        end
        if (!$value$plusargs("events=%s", path)) $fatal(1, "kernel_bench: +events=FILE is required");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "kernel_bench: cannot open %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%f %s %d %f", moment, name, index, value);
            if (count != 4) $fatal(1, "kernel_bench: %s:%0d does not read as time name index value", path, number);
            if (moment < $realtime) $fatal(1, "kernel_bench: %s:%0d runs backwards in time", path, number);
            #(moment - $realtime);
            case (name)
                "rst_n":        rst_n = value != 0.0;
                "start":        start = value != 0.0;
                "t_int":        t_int = 11'(int'(value));
                "n_slots":      n_slots = 3'(int'(value));
                "cds":          cds = value != 0.0;
                "weight":       weight[index] = 4'(int'(value));
                "sign":         sign[index] = value != 0.0;
                "photocurrent": photocurrent_a[index] = value;
                "stop":         $finish;
                default:        $fatal(1, "kernel_bench: %s:%0d has unknown event %s", path, number, name);
            endcase
        end
        $fatal(1, "kernel_bench: %s has no stop event", path);
    end

    // ---- table -------------------------------------------------------------
    // The columns of the kernel deck's wrdata: time, shutter, sample, held and
    // the nine storage nodes. +reset_read=1 adds the sequencer's reset_read
    // line last, which pairs the reads of a CDS frame.
    initial begin
        string path;
        int    handle;
        real   period;
        bit    with_reset_read;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "kernel_bench: +table=FILE is required");
        if (!$value$plusargs("row_ns=%f", period)) period = 1.0;
        if (!$value$plusargs("reset_read=%d", with_reset_read)) with_reset_read = 1'b0;
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "kernel_bench: cannot write %s", path);
        $fwrite(handle, "time shutter sample held mem0 mem1 mem2 mem3 mem4 mem5 mem6 mem7 mem8%s\n",
                with_reset_read ? " reset_read" : "");
        forever begin
            #(period);
            $fwrite(handle, "%.6e %0d %0d %.9f", $realtime * 1e-9, shutter, sample, held_v);
            for (int index = 0; index < 9; index++) $fwrite(handle, " %.9f", memory_v[index]);
            if (with_reset_read) $fwrite(handle, " %0d", reset_read);
            $fwrite(handle, "\n");
        end
    end
endmodule

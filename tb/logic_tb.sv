// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking sequencer bench around the channel model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Built twice. The model steps every 0.25 ns and simulates about 25 us a
// second, which would make a 30 ms integration last 20 minutes. The model
// build runs the frames up to 12.8 us of integration, and the RTL_ONLY
// build runs the sequencer alone with the same line checks, followed by
// 30 ms and the longest code.
//
// CPU time: 1.4 min for both builds' runs and the characterisation at typ
// (wall time of `signoff sim signoff/conv.toml logic` on commit bcb417b),
// of which the RTL_ONLY run took 23 s and the model run 5 s, against 17 s
// and 2 s before the CDS frames
module logic_tb;

    // ---- sequencer timing in clocks --------------------------------------------
    localparam int  RESET_CLOCKS  = 10;
    localparam int  FREEZE_CLOCKS = 8;
    localparam int  SLOT_CLOCKS   = 10;
    localparam int  SAMPLE_CLOCK  = 8;
    localparam int  REOPEN_CLOCKS = 2;
    localparam real CLOCK_NS      = 25.0;

    // ---- frame settings ----------------------------------------------------------
    localparam logic [10:0] SHORTEST_CODE = 11'h001;
    localparam logic [10:0] MIDDLE_CODE   = {3'd3, 8'd2};
    localparam logic [10:0] THIRTY_MS     = {3'd6, 8'd74};
    localparam logic [10:0] LONGEST_CODE  = 11'h7ff;
    localparam logic [10:0] TOP_EXPONENT  = {3'd7, 8'd1};
    localparam int          IDLE_CLOCKS   = 20;

    // ---- channel -------------------------------------------------------------------
    localparam real FULL_SWING_C = 38.4e-15;
    localparam real ZERO_LEVEL_V = 1.2;
    localparam real WEIGHT_SCALE = 8.0;

    // The model's own static error against the exact kernel reaches 8.9 mV
    // on a window at typical (the converter's hold step alone is -3.5 mV),
    // so the held outputs are held to 20 mV, enough to catch a value
    // from the wrong slot or kernel. A sample one clock early moves a held
    // output by only 0.1 to 2.2 mV, which the static error hides, so it is
    // caught on the summer itself: its output at the rise of sample must be
    // within 1 mV of its output when col_en falls. At typical that gap is at
    // most 0.47 mV 200 ns after col_en, and up to 2.2 mV 175 ns after it.
    localparam real HELD_TOLERANCE_V    = 20.0e-3;
    localparam real SETTLED_TOLERANCE_V = 1.0e-3;

    // ---- test kernels, rows top to bottom ---------------------------------------------
    localparam int KERNEL_COUNT = 4;
    localparam int KERNELS [KERNEL_COUNT][9] = '{
        '{ 8,  0,  0,   0, -8,  0,   0,  0,  0},
        '{-1,  0,  1,  -2,  0,  2,  -1,  0,  1},
        '{ 1,  1,  1,   1, -8,  1,   1,  1,  1},
        '{ 1,  2,  1,   2,  4,  2,   1,  2,  1}
    };
    localparam string KERNEL_NAMES [KERNEL_COUNT] = '{"roberts", "sobel", "laplace", "lowpass"};

    // ---- device under test ------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] t_int = SHORTEST_CODE;
    logic [2:0]  n_slots = 3'd0;
    logic        cds = 1'b0;
    logic [3:0]  weight [9];
    logic        sign [9];
    real         photocurrent_a [9];
    logic        pix_rst_n, shutter, sink_en, col_en, sample, busy;
    logic [2:0]  slot;
    logic        reset_read;
    real         out_v, held_v, replica_v;
    real         memory_v [9];

`ifdef RTL_ONLY
    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .t_int     (t_int),
        .n_slots   (n_slots),
        .cds       (cds),
        .pix_rst_n (pix_rst_n),
        .shutter   (shutter),
        .sink_en   (sink_en),
        .col_en    (col_en),
        .sample    (sample),
        .slot      (slot),
        .busy      (busy),
        .reset_read (reset_read)
    );
`else
    channel_model model (.*);
`endif

    always #12.5 clk = ~clk;

    // ---- frame plans ----------------------------------------------------------------
    typedef struct {
        logic [10:0] code;
        logic [2:0]  last_slot;
        bit          cds;
        bit          dark;
        real         exposure [9];
        int          kernel [8];
    } plan_t;

    plan_t plans [$];

    // ---- results --------------------------------------------------------------------------
    int  checks = 0;
    int  failures = 0;
    int  frames_begun = 0;
    int  frames_checked = 0;
    int  cds_frames_checked = 0;
    real worst_held_error_v = 0.0;
    real worst_cds_error_v = 0.0;
    real worst_settling_v = 0.0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 50) $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    function automatic longint integration_clocks(input logic [10:0] code);
        return longint'(code[7:0]) * (longint'(1) << (2 * (int'(code[10:8]) + 1)));
    endfunction

    // In the CDS mode t_int runs from the reset read's shutter fall to the
    // signal read's freeze, and is never shorter than the reset read's close,
    // gap and slots and the reopen.
    function automatic longint shortest_cds_clocks(input logic [2:0] last_slot);
        return longint'(2 + REOPEN_CLOCKS) + longint'(SLOT_CLOCKS) * (longint'(last_slot) + 1);
    endfunction

    function automatic longint exposure_clocks(input plan_t frame);
        longint integration = integration_clocks(frame.code);
        if (!frame.cds) return integration;
        return integration > shortest_cds_clocks(frame.last_slot) ? integration : shortest_cds_clocks(frame.last_slot);
    endfunction

    function automatic longint frame_clocks(input plan_t frame);
        return longint'(RESET_CLOCKS + FREEZE_CLOCKS + 2) + exposure_clocks(frame)
               + longint'(SLOT_CLOCKS) * (longint'(frame.last_slot) + 1) + (frame.cds ? FREEZE_CLOCKS : 0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ---- monitor state ---------------------------------------------------------------------
    // Edges are logged in clocks, counted at every falling clock edge.
    longint cycle = 0;
    bit     in_frame = 1'b0;
    plan_t  plan;
    longint entry, release_clock, frame_end;
    longint col_rises [$], col_falls [$], sample_rises [$];
    longint shutter_falls [$], shutter_rises [$], sink_falls [$], sink_rises [$];
    longint reset_read_rises [$], reset_read_falls [$];
    int     slot_at_sample [$];
    bit     reset_read_at_sample [$];
    real    held_at_slot [$], strobe_at_slot [$], settled_at_slot [$];
    real    frozen [2][9];
    real    dark [logic [10:0]][9];
    real    strobe_v;
    int     slot_falls;
    int     shutter_without_sinks;
    logic   last_pix_rst_n, last_shutter, last_sink_en, last_col_en, last_sample, last_busy, last_reset_read;

    task automatic set_coefficients(input int kernel);
        for (int input_index = 0; input_index < 9; input_index++) begin
            sign[input_index]   = KERNELS[kernel][input_index] < 0;
            weight[input_index] = 4'(KERNELS[kernel][input_index] < 0 ? -KERNELS[kernel][input_index]
                                                                      : KERNELS[kernel][input_index]);
        end
    endtask

    // The photodiode integrates from the reset release to the last shutter
    // fall, which in the CDS mode includes the reset read's freeze.
    task automatic set_light(input plan_t frame);
        real current;
        longint clocks;
        clocks = exposure_clocks(frame) + FREEZE_CLOCKS * (frame.cds ? 2 : 1);
        current = FULL_SWING_C / (real'(clocks) * CLOCK_NS * 1.0e-9);
        for (int input_index = 0; input_index < 9; input_index++)
            photocurrent_a[input_index] = frame.dark ? 0.0 : frame.exposure[input_index] * current;
    endtask

    task automatic begin_frame();
        in_frame = 1'b1;
        entry = cycle;
        release_clock = -1;
        col_rises.delete();
        col_falls.delete();
        sample_rises.delete();
        shutter_falls.delete();
        shutter_rises.delete();
        sink_falls.delete();
        sink_rises.delete();
        reset_read_rises.delete();
        reset_read_falls.delete();
        slot_at_sample.delete();
        reset_read_at_sample.delete();
        held_at_slot.delete();
        strobe_at_slot.delete();
        settled_at_slot.delete();
        slot_falls = 0;
        shutter_without_sinks = 0;
        frames_begun++;
        if (plans.size() == 0) begin
            check(1'b0, "frame begun with no start planned");
            plan.code = t_int;
            plan.last_slot = n_slots;
            plan.cds = cds;
            plan.dark = 1'b1;
        end else begin
            plan = plans.pop_front();
        end
        set_light(plan);
    endtask

    // ---- summer output at the strobe and at the end of the slot -------------------
    // col_en falls on the clock edge, before the model has stepped, so the
    // summer output read then is the one of the slot's full 225 ns.
    always @(posedge sample) strobe_v = out_v;

    always @(negedge col_en) begin
        if (in_frame && sample) begin
            strobe_at_slot.push_back(strobe_v);
            settled_at_slot.push_back(out_v);
        end
    end

    // ---- line monitor ----------------------------------------------------------------------
    always @(negedge clk) begin
        cycle++;

        if (!rst_n) begin
            in_frame = 1'b0;
        end else begin
            if (busy && !last_busy) begin_frame();

            if (in_frame) begin
                if (pix_rst_n && !last_pix_rst_n) release_clock = cycle;
                if (!sink_en && last_sink_en) sink_falls.push_back(cycle);
                if (sink_en && !last_sink_en) sink_rises.push_back(cycle);
                if (shutter && !sink_en) shutter_without_sinks++;
                if (reset_read && !last_reset_read) reset_read_rises.push_back(cycle);
                if (!reset_read && last_reset_read) reset_read_falls.push_back(cycle);
                if (sample && !last_sample) begin
                    sample_rises.push_back(cycle);
                    slot_at_sample.push_back(int'(slot));
                    reset_read_at_sample.push_back(reset_read);
                end
                if (col_en && !last_col_en) col_rises.push_back(cycle);
                if (shutter && !last_shutter) shutter_rises.push_back(cycle);
                if (!shutter && last_shutter) begin
                    shutter_falls.push_back(cycle);
                    if (shutter_falls.size() <= 2)
                        for (int input_index = 0; input_index < 9; input_index++)
                            frozen[shutter_falls.size() - 1][input_index] = memory_v[input_index];
                end

                // The converter holds from the rise of sample, so the held
                // value is read in clock 9, just before the coefficients move.
                // A fall one clock after the shutter's ends a freeze, and the
                // next slot of either read is then slot 0.
                if (!col_en && last_col_en) begin
                    col_falls.push_back(cycle);
                    if (shutter_falls.size() > 0 && cycle == shutter_falls[$] + 1) begin
                        set_coefficients(plan.kernel[0]);
                    end else begin
                        held_at_slot.push_back(held_v);
                        slot_falls++;
                        set_coefficients(plan.kernel[slot_falls % (int'(plan.last_slot) + 1)]);
                    end
                end
            end

            if (!busy && last_busy && in_frame) begin
                frame_end = cycle;
                in_frame = 1'b0;
                finish_frame();
            end

            if (!busy && !in_frame) idle_lines("idle");
        end

        last_pix_rst_n  = pix_rst_n;
        last_shutter    = shutter;
        last_sink_en    = sink_en;
        last_col_en     = col_en;
        last_sample     = sample;
        last_busy       = busy;
        last_reset_read = reset_read;
    end

    task automatic idle_lines(input string when);
        check(pix_rst_n === 1'b0 && shutter === 1'b1 && sink_en === 1'b1 && col_en === 1'b0 &&
              sample === 1'b0 && busy === 1'b0 && reset_read === 1'b0,
              $sformatf("%s lines: pix_rst_n %b shutter %b sink_en %b col_en %b sample %b busy %b reset_read %b",
                        when, pix_rst_n, shutter, sink_en, col_en, sample, busy, reset_read));
    endtask

    function automatic string mode_name(input bit cds_mode);
        if (cds_mode) return "CDS";
        return "normal";
    endfunction

    // ---- frame checks -------------------------------------------------------------------------
    task automatic finish_frame();
        int     slots, reads;
        longint exposure, freeze_rise, reopen;
        string  name;

        frames_checked++;
        if (plan.cds) cds_frames_checked++;
        slots = int'(plan.last_slot) + 1;
        reads = plan.cds ? 2 : 1;
        exposure = exposure_clocks(plan);
        name = $sformatf("frame %0d (%s, t_int 0x%03h, n_slots %0d)", frames_begun, mode_name(plan.cds),
                         plan.code, plan.last_slot);

        // edge counts
        check(shutter_falls.size() == reads && sink_falls.size() == reads,
              $sformatf("%s: %0d shutter and %0d sink falls", name, shutter_falls.size(), sink_falls.size()));
        check(col_rises.size() == reads * (slots + 1) && col_falls.size() == reads * (slots + 1),
              $sformatf("%s: %0d column enables", name, col_rises.size()));
        check(sample_rises.size() == reads * slots, $sformatf("%s: %0d strobes", name, sample_rises.size()));
        if (shutter_falls.size() != reads || sink_falls.size() != reads || col_rises.size() != reads * (slots + 1)
            || col_falls.size() != reads * (slots + 1) || sample_rises.size() != reads * slots) return;

        // reset and integration
        freeze_rise = col_rises[(reads - 1) * (slots + 1)];
        check(release_clock - entry == RESET_CLOCKS, $sformatf("%s: reset of %0d clocks", name, release_clock - entry));
        if (plan.cds) begin
            check(col_rises[0] == release_clock, $sformatf("%s: reset read's freeze starts %0d clocks after the release",
                                                            name, col_rises[0] - release_clock));
            check(freeze_rise - shutter_falls[0] == exposure,
                  $sformatf("%s: signal freeze %0d clocks after the reset read's shutter fall", name,
                            freeze_rise - shutter_falls[0]));
            check(shutter_falls[1] - shutter_falls[0] == exposure + FREEZE_CLOCKS,
                  $sformatf("%s: exposure of %0d clocks", name, shutter_falls[1] - shutter_falls[0]));
            $display("cds integration t_int 0x%03h n_slots %0d clocks %0d", plan.code, plan.last_slot,
                     freeze_rise - shutter_falls[0]);
        end else begin
            check(freeze_rise - release_clock == integration_clocks(plan.code),
                  $sformatf("%s: integration of %0d clocks", name, freeze_rise - release_clock));
            $display("integration t_int 0x%03h clocks %0d", plan.code, freeze_rise - release_clock);
        end
        check(frame_end - entry == frame_clocks(plan), $sformatf("%s: frame of %0d clocks", name, frame_end - entry));

        // reads
        for (int read = 0; read < reads; read++) read_timing(name, read, slots);

        // reopen and reset_read
        if (plan.cds) begin
            reopen = col_rises[slots] + SLOT_CLOCKS;
            check(shutter_rises.size() == 2 && shutter_rises[0] == reopen,
                  $sformatf("%s: shutter reopens as the last reset-read slot ends", name));
            check(freeze_rise - reopen == REOPEN_CLOCKS + exposure - shortest_cds_clocks(plan.last_slot),
                  $sformatf("%s: signal freeze %0d clocks after the reopen", name, freeze_rise - reopen));
            if (integration_clocks(plan.code) <= shortest_cds_clocks(plan.last_slot))
                check(freeze_rise - reopen == REOPEN_CLOCKS,
                      $sformatf("%s: below the shortest CDS t_int the freeze follows the reopen by %0d clocks",
                                name, freeze_rise - reopen));
            check(reset_read_rises.size() == 1 && reset_read_falls.size() == 1 && reset_read_rises[0] == col_rises[1]
                  && reset_read_falls[0] == reopen,
                  $sformatf("%s: reset_read rises %0d times and falls %0d times", name, reset_read_rises.size(),
                            reset_read_falls.size()));
        end else begin
            check(shutter_rises.size() == 1, $sformatf("%s: shutter opens %0d times", name, shutter_rises.size()));
            check(reset_read_rises.size() == 0, $sformatf("%s: reset_read rises in the normal mode", name));
        end

        // sinks with the shutter
        check(shutter_without_sinks == 0,
              $sformatf("%s: shutter open with the sinks off for %0d clocks", name, shutter_without_sinks));
        check(sink_rises == shutter_rises, $sformatf("%s: sinks and shutter rise apart", name));

`ifndef RTL_ONLY
        // held outputs
        check(held_at_slot.size() == reads * slots && settled_at_slot.size() == reads * slots,
              $sformatf("%s: %0d held outputs", name, held_at_slot.size()));
        if (held_at_slot.size() != reads * slots || settled_at_slot.size() != reads * slots) return;
        for (int index = 0; index < reads * slots; index++) settled_strobe(name, index, plan.kernel[index % slots]);
        if (plan.cds) begin
            for (int index = 0; index < slots; index++) cds_result(name, index, slots, plan.kernel[index]);
        end else if (plan.dark) begin
            dark[plan.code] = frozen[0];
        end else if (!dark.exists(plan.code)) begin
            check(1'b0, $sformatf("%s: no dark frame at this t_int", name));
        end else begin
            for (int index = 0; index < slots; index++)
                held_output(name, index, plan.kernel[index], dark[plan.code]);
        end
`endif
    endtask

    task automatic read_timing(input string name, input int read, input int slots);
        int     first, strobe;
        longint close;
        string  what;

        first = read * (slots + 1);
        close = shutter_falls[read];
        if (!plan.cds)      what = "read";
        else if (read == 0) what = "reset read";
        else                what = "signal read";
        check(close - col_rises[first] == FREEZE_CLOCKS,
              $sformatf("%s: %s col_en rises %0d clocks before the shutter falls", name, what, close - col_rises[first]));
        check(col_falls[first] - close == 1, $sformatf("%s: %s col_en falls one clock after the shutter", name, what));
        check(sink_falls[read] - close == 1, $sformatf("%s: %s sink_en falls one clock after the shutter", name, what));
        for (int index = 0; index < slots; index++) begin
            strobe = read * slots + index;
            check(col_rises[first + 1 + index] - close == 2 + SLOT_CLOCKS * index,
                  $sformatf("%s: %s slot %0d starts %0d clocks after the shutter falls", name, what, index,
                            col_rises[first + 1 + index] - close));
            check(sample_rises[strobe] - col_rises[first + 1 + index] == SAMPLE_CLOCK,
                  $sformatf("%s: %s slot %0d sample rises %0d clocks after col_en", name, what, index,
                            sample_rises[strobe] - col_rises[first + 1 + index]));
            check(col_falls[first + 1 + index] - col_rises[first + 1 + index] == SAMPLE_CLOCK + 1,
                  $sformatf("%s: %s slot %0d col_en high for clocks 0 to 8", name, what, index));
            check(slot_at_sample[strobe] == index,
                  $sformatf("%s: %s slot %0d reads %0d", name, what, index, slot_at_sample[strobe]));
            check(reset_read_at_sample[strobe] == (plan.cds && read == 0),
                  $sformatf("%s: %s slot %0d with reset_read %b", name, what, index, reset_read_at_sample[strobe]));
        end
    endtask

    task automatic held_output(input string name, input int index, input int kernel, input real reference [9]);
        real expected, error;

        expected = ZERO_LEVEL_V;
        for (int input_index = 0; input_index < 9; input_index++)
            expected += KERNELS[kernel][input_index] * (reference[input_index] - frozen[0][input_index]) / WEIGHT_SCALE;
        error = held_at_slot[index] - expected;
        if (magnitude(error) > worst_held_error_v) worst_held_error_v = magnitude(error);
        check(magnitude(error) <= HELD_TOLERANCE_V,
              $sformatf("%s: slot %0d %s holds %.4f V against %.4f V", name, index, KERNEL_NAMES[kernel],
                        held_at_slot[index], expected));
    endtask

    // The CDS result is the signal read's held output less the reset read's
    // in the same slot, against the kernel of the storage nodes' fall between
    // the two shutter falls.
    task automatic cds_result(input string name, input int index, input int slots, input int kernel);
        real expected, result, error;

        expected = 0.0;
        for (int input_index = 0; input_index < 9; input_index++)
            expected += KERNELS[kernel][input_index] * (frozen[0][input_index] - frozen[1][input_index]) / WEIGHT_SCALE;
        result = held_at_slot[slots + index] - held_at_slot[index];
        error = result - expected;
        if (magnitude(error) > worst_cds_error_v) worst_cds_error_v = magnitude(error);
        check(magnitude(error) <= HELD_TOLERANCE_V,
              $sformatf("%s: slot %0d %s CDS result %.4f V against %.4f V", name, index, KERNEL_NAMES[kernel],
                        result, expected));
    endtask

    task automatic settled_strobe(input string name, input int index, input int kernel);
        real settling;

        settling = strobe_at_slot[index] - settled_at_slot[index];
        if (magnitude(settling) > worst_settling_v) worst_settling_v = magnitude(settling);
        check(magnitude(settling) <= SETTLED_TOLERANCE_V,
              $sformatf("%s: strobe %0d %s sampled %.2f mV from its settled output", name, index,
                        KERNEL_NAMES[kernel], 1.0e3 * settling));
    endtask

    // ---- stimulus ---------------------------------------------------------------------------------
    // Patterns: a bright right column, a ramp, and full white with a dark
    // centre. Each frame rotates the four kernels through its slots.
    function automatic plan_t frame_plan(input logic [10:0] code, input logic [2:0] last_slot, input int pattern);
        plan_t frame;
        frame.code = code;
        frame.last_slot = last_slot;
        frame.cds = 1'b0;
        frame.dark = pattern < 0;
        for (int input_index = 0; input_index < 9; input_index++) begin
            case (pattern)
                0:       frame.exposure[input_index] = input_index % 3 == 2 ? 1.0 : 0.2;
                1:       frame.exposure[input_index] = 0.1 * real'(input_index);
                2:       frame.exposure[input_index] = input_index == 4 ? 0.0 : 1.0;
                default: frame.exposure[input_index] = 0.0;
            endcase
        end
        for (int index = 0; index < 8; index++) frame.kernel[index] = (index + pattern + 4) % KERNEL_COUNT;
        if (last_slot == 3'd0) frame.kernel[0] = 3;
        return frame;
    endfunction

    function automatic plan_t cds_plan(input logic [10:0] code, input logic [2:0] last_slot, input int pattern);
        plan_t frame = frame_plan(code, last_slot, pattern);
        frame.cds = 1'b1;
        return frame;
    endfunction

    task automatic clocks(input longint count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_frames(input int count, input longint limit);
        longint waited = 0;
        while (frames_begun < count && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        check(frames_begun >= count, $sformatf("frame %0d begun within %0d clocks", count, limit));
    endtask

    task automatic wait_idle(input longint limit);
        longint waited = 0;
        while ((busy || in_frame) && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        check(!busy, $sformatf("frame ended within %0d clocks", limit));
    endtask

    task automatic pulse_start(input plan_t frame);
        int started = frames_begun;
        plans.push_back(frame);
        t_int = frame.code;
        n_slots = frame.last_slot;
        cds = frame.cds;
        start = 1'b1;
        clocks(1);
        start = 1'b0;
        wait_frames(started + 1, 4);
    endtask

    // The mode is turned over three clocks into every pulsed frame, which
    // must not notice.
    task automatic pulsed_frame(input plan_t frame);
        pulse_start(frame);
        clocks(3);
        cds = ~cds;
        wait_idle(frame_clocks(frame) + 4);
        clocks(IDLE_CLOCKS);
    endtask

    // Reset is asynchronous, so the lines must be idle 1 ns after it.
    task automatic reset_pulse(input string when);
        rst_n = 1'b0;
        #1 idle_lines(when);
        clocks(2);
        idle_lines($sformatf("%s, held", when));
        rst_n = 1'b1;
        clocks(2);
    endtask

    initial begin
        int started;

        $timeformat(-9, 1, " ns", 0);
        for (int input_index = 0; input_index < 9; input_index++) photocurrent_a[input_index] = 0.0;
        set_coefficients(3);
        clocks(3);
        idle_lines("in reset");
        rst_n = 1'b1;
        clocks(IDLE_CLOCKS);

        // ---- start held high, eight slots ------------------------------------------
        t_int = SHORTEST_CODE;
        n_slots = 3'd7;
        plans.push_back(frame_plan(SHORTEST_CODE, 3'd7, -1));
        for (int pattern = 0; pattern < 3; pattern++) plans.push_back(frame_plan(SHORTEST_CODE, 3'd7, pattern));
        started = frames_begun;
        start = 1'b1;
        wait_frames(started + 4, 4 * frame_clocks(plans[0]) + 8);
        start = 1'b0;
        wait_idle(frame_clocks(plan) + 4);
        clocks(IDLE_CLOCKS);

        // ---- start pulsed, one slot ------------------------------------------------
        pulsed_frame(frame_plan(SHORTEST_CODE, 3'd0, -1));
        pulsed_frame(frame_plan(SHORTEST_CODE, 3'd0, 2));

        // ---- reset in a slot and in the integration ---------------------------------------
        pulse_start(frame_plan(SHORTEST_CODE, 3'd7, 1));
        wait (slot == 3'd3 && sample);
        @(negedge clk);
        reset_pulse("reset in slot 3");
        clocks(IDLE_CLOCKS);
        pulsed_frame(frame_plan(SHORTEST_CODE, 3'd7, 1));

        pulse_start(frame_plan(MIDDLE_CODE, 3'd0, 0));
        wait (pix_rst_n);
        clocks(20);
        reset_pulse("reset in the integration");
        clocks(IDLE_CLOCKS);

        // ---- prescaler, 12.8 us --------------------------------------------------------------
        pulsed_frame(frame_plan(MIDDLE_CODE, 3'd2, -1));
        pulsed_frame(frame_plan(MIDDLE_CODE, 3'd2, 2));

        // ---- CDS, around the shortest t_int ---------------------------------------------------
        // With one slot the shortest CDS t_int is 14 clocks, so codes 0x000
        // and 0x003 fall below it and 0x004 ends two clocks after the
        // reopen. With eight slots it is 84 clocks, code 0x015.
        pulsed_frame(cds_plan(11'h000, 3'd0, 2));
        pulsed_frame(cds_plan(11'h003, 3'd0, 0));
        pulsed_frame(cds_plan(11'h004, 3'd0, 1));
        pulsed_frame(cds_plan(SHORTEST_CODE, 3'd7, 2));
        pulsed_frame(cds_plan(11'h014, 3'd7, 0));
        pulsed_frame(cds_plan(11'h015, 3'd7, 1));
        pulsed_frame(cds_plan(MIDDLE_CODE, 3'd7, 2));

        // ---- mode changed in each frame, start held high ------------------------------------
        // Every frame's settings go onto the pins twelve clocks into the
        // frame before it: CDS, normal, CDS.
        plans.push_back(cds_plan(SHORTEST_CODE, 3'd1, 0));
        plans.push_back(frame_plan(SHORTEST_CODE, 3'd1, 1));
        plans.push_back(cds_plan(SHORTEST_CODE, 3'd1, 2));
        started = frames_begun;
        t_int = SHORTEST_CODE;
        n_slots = 3'd1;
        cds = 1'b1;
        start = 1'b1;
        for (int frame = 1; frame <= 3; frame++) begin
            wait_frames(started + frame, 200);
            clocks(12);
            cds = frame == 2;
        end
        start = 1'b0;
        wait_idle(200);
        clocks(IDLE_CLOCKS);

        // ---- reset in the reset read and in the reopen ----------------------------------------
        pulse_start(cds_plan(SHORTEST_CODE, 3'd7, 1));
        wait (reset_read && slot == 3'd3 && sample);
        @(negedge clk);
        reset_pulse("reset in reset-read slot 3");
        clocks(IDLE_CLOCKS);

        pulse_start(cds_plan(SHORTEST_CODE, 3'd0, 1));
        wait (reset_read);
        wait (!reset_read);
        @(negedge clk);
        reset_pulse("reset in the reopen");
        clocks(IDLE_CLOCKS);
        pulsed_frame(cds_plan(SHORTEST_CODE, 3'd0, 0));

`ifdef RTL_ONLY
        // ---- 30 ms and the longest integration ---------------------------------------------
        pulsed_frame(frame_plan(THIRTY_MS, 3'd7, 0));
        pulsed_frame(frame_plan(LONGEST_CODE, 3'd0, 0));
        pulsed_frame(cds_plan(THIRTY_MS, 3'd7, 0));
        pulsed_frame(cds_plan(TOP_EXPONENT, 3'd0, 0));
`endif

        check(plans.size() == 0, $sformatf("%0d planned frames never begun", plans.size()));
        $display("frames = %0d", frames_checked);
        $display("cds_frames = %0d", cds_frames_checked);
`ifndef RTL_ONLY
        $display("worst_held_error_mv = %.3f", 1.0e3 * worst_held_error_v);
        $display("worst_cds_error_mv = %.3f", 1.0e3 * worst_cds_error_v);
        $display("worst_settling_mv = %.3f", 1.0e3 * worst_settling_v);
`endif
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

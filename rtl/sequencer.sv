// ----------------------------------------------------------------------------
// sequencer.sv  frame sequencer of the convolution channel
// ----------------------------------------------------------------------------
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] t_int,     // {exponent[2:0], mantissa[7:0]}, mantissa x 4^(exponent+1) clocks
    input  logic [2:0]  n_slots,   // number of slots less one
    input  logic        cds,       // read reset levels before the signals
    output logic        pix_rst_n,
    output logic        shutter,
    output logic        sink_en,
    output logic        col_en,
    output logic        sample,
    output logic [2:0]  slot,
    output logic        busy,
    output logic        reset_read
);

    // ---- phase lengths in clocks -------------------------------------------
    // The freeze runs 8 clocks, because the tails turn on at its start and
    // the replica's storage node needs about 6 clocks at fast_hot to settle
    // from the charge they push through the pairs' gates.
    localparam logic [9:0] RESET_CLOCKS  = 10'd10;
    localparam logic [9:0] FREEZE_CLOCKS = 10'd8;
    localparam logic [9:0] SLOT_CLOCKS   = 10'd10;
    localparam logic [9:0] SAMPLE_CLOCK  = 10'd8;
    localparam logic [9:0] REOPEN_CLOCKS = 10'd2;

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        INTEGRATE,
        FREEZE,
        CLOSE,
        GAP,
        CONVERT,
        REOPEN
    } phase_t;

    phase_t      phase;
    logic [9:0]  count;
    logic [15:0] prescale;
    logic [10:0] t_int_held;
    logic [2:0]  last_slot;
    logic [2:0]  slot_index;
    logic        reading_reset;
    logic [7:0]  exposure_count;
    logic        exposure_done;

    // ---- integration prescaler ---------------------------------------------
    // The prescaler wraps every 4^(exponent+1) clocks, and exposure_count
    // counts its wraps up to the mantissa. In the CDS mode the count starts
    // at the reset read's shutter fall and runs through its slots, so a
    // t_int shorter than the reset read ends with the reopen.
    logic [7:0]  mantissa;
    logic [2:0]  exponent;
    logic [15:0] prescale_last;
    logic        exposing;
    logic        exposure_last;
    logic        exposure_over;

    assign mantissa      = t_int_held[7:0];
    assign exponent      = t_int_held[10:8];
    assign prescale_last = 16'hffff >> {3'd7 - exponent, 1'b0};
    assign exposing      = !exposure_done && (phase == INTEGRATE || phase == REOPEN
                           || (reading_reset && (phase == CLOSE || phase == GAP || phase == CONVERT)));
    assign exposure_last = prescale == prescale_last && exposure_count == mantissa - 8'd1;
    assign exposure_over = exposure_done || exposure_last || mantissa == 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prescale       <= '0;
            exposure_count <= '0;
            exposure_done  <= 1'b0;
        end else if (phase == RESET) begin
            prescale       <= '0;
            exposure_count <= '0;
            exposure_done  <= 1'b0;
        end else if (exposing) begin
            if (exposure_last) exposure_done <= 1'b1;
            if (prescale == prescale_last) begin
                prescale       <= '0;
                exposure_count <= exposure_count + 1'b1;
            end else begin
                prescale <= prescale + 1'b1;
            end
        end
    end

    // ---- phase sequence ----------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            count         <= '0;
            slot_index    <= '0;
            t_int_held    <= '0;
            last_slot     <= '0;
            reading_reset <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase         <= RESET;
                        count         <= '0;
                        slot_index    <= '0;
                        t_int_held    <= t_int;
                        last_slot     <= n_slots;
                        reading_reset <= cds;
                    end
                end

                RESET: begin
                    if (count == RESET_CLOCKS - 1) begin
                        count <= '0;
                        if (reading_reset || mantissa == 8'd0) phase <= FREEZE;
                        else                                   phase <= INTEGRATE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                INTEGRATE: begin
                    if (exposure_over) begin
                        count <= '0;
                        phase <= FREEZE;
                    end
                end

                FREEZE: begin
                    if (count == FREEZE_CLOCKS - 1) begin
                        count <= '0;
                        phase <= CLOSE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CLOSE: phase <= GAP;

                GAP: begin
                    count <= '0;
                    phase <= CONVERT;
                end

                CONVERT: begin
                    if (count == SLOT_CLOCKS - 1) begin
                        count <= '0;
                        if (slot_index == last_slot) begin
                            if (reading_reset) phase <= REOPEN;
                            else               phase <= IDLE;
                            slot_index    <= '0;
                            reading_reset <= 1'b0;
                        end else begin
                            slot_index <= slot_index + 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The signal read's freeze follows two clocks of tracking at
                // the earliest, with the sinks on to pull every storage node
                // back down from its frozen reset level.
                REOPEN: begin
                    if (count == REOPEN_CLOCKS - 1) begin
                        count <= '0;
                        if (exposure_over) phase <= FREEZE;
                        else               phase <= INTEGRATE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // ---- line decode -------------------------------------------------------
    // Every line is decoded from the phase and registered once more, so all of
    // them lag the phase by exactly one clock and reach the level shifters
    // without glitches. Between frames the pixels are held at reset with the
    // shutter open and the sinks on, so that no storage node floats.
    logic decoded_pix_rst_n, decoded_shutter, decoded_sink_en;
    logic decoded_col_en, decoded_sample, decoded_busy, decoded_reset_read;

    always_comb begin
        decoded_pix_rst_n  = 1'b1;
        decoded_shutter    = 1'b0;
        decoded_sink_en    = 1'b0;
        decoded_col_en     = 1'b0;
        decoded_sample     = 1'b0;
        decoded_busy       = 1'b1;
        decoded_reset_read = 1'b0;
        case (phase)
            IDLE: begin
                decoded_pix_rst_n  = 1'b0;
                decoded_shutter    = 1'b1;
                decoded_sink_en    = 1'b1;
                decoded_busy       = 1'b0;
            end
            RESET: begin
                decoded_pix_rst_n  = 1'b0;
                decoded_shutter    = 1'b1;
                decoded_sink_en    = 1'b1;
            end
            INTEGRATE: begin
                decoded_shutter    = 1'b1;
                decoded_sink_en    = 1'b1;
            end
            FREEZE: begin
                decoded_shutter    = 1'b1;
                decoded_sink_en    = 1'b1;
                decoded_col_en     = 1'b1;
            end
            CLOSE: begin
                decoded_sink_en    = 1'b1;
                decoded_col_en     = 1'b1;
            end
            GAP: ;
            CONVERT: begin
                decoded_col_en     = (count <= SAMPLE_CLOCK);
                decoded_sample     = (count >= SAMPLE_CLOCK);
                decoded_reset_read = reading_reset;
            end
            REOPEN: begin
                decoded_shutter    = 1'b1;
                decoded_sink_en    = 1'b1;
            end
            default: decoded_busy = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pix_rst_n  <= 1'b0;
            shutter    <= 1'b1;
            sink_en    <= 1'b1;
            col_en     <= 1'b0;
            sample     <= 1'b0;
            busy       <= 1'b0;
            slot       <= '0;
            reset_read <= 1'b0;
        end else begin
            pix_rst_n  <= decoded_pix_rst_n;
            shutter    <= decoded_shutter;
            sink_en    <= decoded_sink_en;
            col_en     <= decoded_col_en;
            sample     <= decoded_sample;
            busy       <= decoded_busy;
            slot       <= slot_index;
            reset_read <= decoded_reset_read;
        end
    end
endmodule

// ----------------------------------------------------------------------------
// summer.sv  Miller summing amplifier with rppd feedback
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module summer (
    input  real sink_a,
    output real out_v
);
    import model_params::*;

    real zero, feedback, gain, offset, high, low, frequency, damping, slew;

    initial begin
        out_v = 0.0;
        slew  = 0.0;
        wait (ready);
        zero      = get("zero_level");
        feedback  = get("summer_feedback_resistance");
        gain      = get("summer_open_loop_gain");
        offset    = get("summer_offset") + draw("summer_offset_sigma");
        high      = get("summer_output_high");
        low       = get("summer_output_low");
        frequency = get("summer_natural_frequency");
        damping   = get("summer_damping");
        out_v     = zero + offset;
    end

    // ---- closed-loop transfer ----------------------------------------------
    // The current that the copies draw from SUM flows through R_F, and the
    // finite open-loop gain leaves SUM short of the zero level.
    function automatic real target();
        real level;
        level = zero + offset + feedback * sink_a * gain / (1.0 + gain);
        if (level > high) level = high;
        if (level < low)  level = low;
        return level;
    endfunction

    // ---- settling within the slot ------------------------------------------
    always #(STEP_NS) if (ready) begin
        slew  += (frequency * frequency * (target() - out_v) - 2.0 * damping * frequency * slew) * STEP_S;
        out_v += slew * STEP_S;
    end
endmodule

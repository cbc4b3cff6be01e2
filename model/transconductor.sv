// ----------------------------------------------------------------------------
// transconductor.sv  degenerated PMOS pair with gated tails
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module transconductor (
    input  real  inp_v,
    input  real  inn_v,
    input  logic col_en,
    output real  ia_a,
    output real  ib_a
);
    import model_params::*;

    real resistance, tail, tail_slope, slope, offset, keepalive;
    real input_offset, resistance_error, noise;

    initial begin
        ia_a  = 0.0;
        ib_a  = 0.0;
        noise = 0.0;
        wait (ready);
        resistance       = get("transconductor_source_resistance");
        tail             = get("transconductor_tail");
        tail_slope       = get("transconductor_tail_slope");
        slope            = get("transconductor_pair_slope");
        offset           = get("transconductor_offset");
        keepalive        = get("transconductor_keepalive");
        input_offset     = draw("transconductor_offset_sigma");
        resistance_error = draw("transconductor_resistance_sigma");
    end

    // ---- large-signal pair -------------------------------------------------
    // Half the difference current, the i that solves
    // x = i R_S + slope ln((I_T + i) / (I_T - i)), so that R_eff = R_S + 2/gm
    // with 2/gm = 2 slope / I_T, compressing as the pair steers.
    function automatic real pair_current(input real x, input real source, input real tails);
        real low, high, middle, value;
        low  = -0.999999 * tails;
        high =  0.999999 * tails;
        for (int count = 0; count < 60; count++) begin
            middle = 0.5 * (low + high);
            value  = middle * source + slope * $ln((tails + middle) / (tails - middle)) - x;
            if (value > 0.0) high = middle;
            else             low  = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // input-referred noise, drawn once a slot
    always @(posedge col_en) if (ready) noise = draw("transconductor_noise");

    // ---- tails gated by column enable --------------------------------------
    always #(STEP_NS) if (ready) begin
        real x, tails, half;
        if (col_en) begin
            x     = inn_v - inp_v + input_offset + noise;
            tails = tail + tail_slope * x;
            half  = pair_current(x, resistance * (1.0 + resistance_error), tails) + 0.5 * offset;
            ia_a  = keepalive + tails + half;
            ib_a  = keepalive + tails - half;
        end else begin
            ia_a  = keepalive;
            ib_a  = keepalive;
        end
    end
endmodule

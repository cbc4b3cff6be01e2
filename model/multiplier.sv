// ----------------------------------------------------------------------------
// multiplier.sv  4-bit signed current-mirror multiplier
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module multiplier (
    input  real        ia_a,
    input  real        ib_a,
    input  logic [3:0] weight,
    input  logic       sign,
    output real        sink_a
);
    import model_params::*;

    real direct_ratio [2][4];
    real return_ratio [2][4];
    real residue      [2][4];
    real idle_residue [2];
    real frequency, damping, slew;

    initial begin
        string side;
        sink_a = 0.0;
        slew   = 0.0;
        wait (ready);
        foreach (idle_residue[s]) begin
            side = (s != 0) ? "neg" : "pos";
            idle_residue[s] = get({"multiplier_residue_", side});
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                direct_ratio[s][bit_index] = get($sformatf("multiplier_direct_ratio_b%0d_%s", bit_index, side))
                                             * (1.0 + draw($sformatf("multiplier_ratio_sigma_b%0d", bit_index)));
                return_ratio[s][bit_index] = get($sformatf("multiplier_return_ratio_b%0d_%s", bit_index, side))
                                             * (1.0 + draw($sformatf("multiplier_ratio_sigma_b%0d", bit_index)));
                residue[s][bit_index]      = get($sformatf("multiplier_residue_b%0d_%s", bit_index, side));
            end
        end
        frequency = get("multiplier_natural_frequency");
        damping   = get("multiplier_damping");
    end

    // ---- static transfer ---------------------------------------------------
    // The sign swaps the inputs of the two diodes. Each selected bit copies
    // the direct diode into SUM and the return diode through the PMOS
    // mirror out of it.
    function automatic real target();
        real direct, returned, total;
        direct   = sign ? ib_a : ia_a;
        returned = sign ? ia_a : ib_a;
        total    = idle_residue[sign];
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (weight[bit_index])
                total += direct_ratio[sign][bit_index] * direct
                       - return_ratio[sign][bit_index] * returned
                       + residue[sign][bit_index];
        return total;
    endfunction

    // ---- diode node settling -----------------------------------------------
    always #(STEP_NS) if (ready) begin
        slew   += (frequency * frequency * (target() - sink_a) - 2.0 * damping * frequency * slew) * STEP_S;
        sink_a += slew * STEP_S;
    end
endmodule

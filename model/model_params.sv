// ----------------------------------------------------------------------------
// model_params.sv  block parameters and random draws of the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

package model_params;

    // ---- time step ---------------------------------------------------------
    localparam real STEP_NS = 0.25;
    localparam real STEP_S  = STEP_NS * 1e-9;
    localparam real BOLTZMANN = 1.380649e-23;

    real   values [string];
    bit    ready;
    bit    noisy;
    longint unsigned state = 64'h9e3779b97f4a7c15;

    // ---- parameter file ----------------------------------------------------
    // One "name value unit" a line; # starts a comment. A line that does not
    // parse stops the run, so a garbled file never leaves a zero behind.
    task automatic load(input string path);
        int    handle, count, number;
        string line, name, unit;
        real   value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_params: cannot open %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%s %f %s", name, value, unit);
            if (count != 3) $fatal(1, "model_params: %s:%0d does not read as name value unit", path, number);
            values[name] = value;
        end
        $fclose(handle);
    endtask

    function automatic real get(input string name);
        if (!values.exists(name)) $fatal(1, "model_params: no parameter %s", name);
        return values[name];
    endfunction

    // ---- plusargs ----------------------------------------------------------
    task automatic setup();
        string path;
        int    seed;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model_params: +params=FILE is required");
        load(path);
        if (!$value$plusargs("noisy=%d", noisy)) noisy = 0;
        if ($value$plusargs("seed=%d", seed)) state = 64'h9e3779b97f4a7c15 ^ (longint'(seed) * 64'hbf58476d1ce4e5b9);
        ready = 1;
    endtask

    // ---- random draws ------------------------------------------------------
    // xorshift64*, so that a seed gives the same draws on every simulator
    function automatic real uniform();
        longint unsigned mixed;
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        mixed = state * 64'h2545f4914f6cdd1d;
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input real sigma);
        if (!noisy || sigma == 0.0) return 0.0;
        return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // a mismatch or noise draw of the named sigma, zero unless noisy
    function automatic real draw(input string name);
        return noisy ? gauss(get(name)) : 0.0;
    endfunction

    function automatic real ktc(input real capacitance);
        return $sqrt(BOLTZMANN * get("temperature") / capacitance);
    endfunction

    // ---- storage-node return -----------------------------------------------
    // One step of a storage node's excess over its follower level. Above it
    // the sink pulls the node down at the slew rate, less the step's own fall
    // of the level, until settling is the slower. Below it the follower
    // pulls up and the node settles.
    function automatic real storage_return(input real excess, input real level_fall,
                                           input real slew, input real time_constant);
        real settled, slewed_fall;
        settled     = excess * $exp(-STEP_S / time_constant);
        slewed_fall = slew * STEP_S - level_fall;
        if (excess <= 0.0) return settled;
        return excess - ((slewed_fall < excess - settled) ? slewed_fall : excess - settled);
    endfunction

endpackage

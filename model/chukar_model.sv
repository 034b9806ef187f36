// -----------------------------------------------------------------------------
// chukar_model.sv    real-number model of the chukar comparator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The ports are those of the chukar cell, in its order. Voltages are real
// volts and ibias is the real current in amperes drawn by the pin.
module chukar_model #(
    parameter int SEED = 1
) (
    input  real        vdd,
    input  real        vss,
    input  real        inp,
    input  real        inn,
    input  real        vcal,
    input  real        ibias,
    input  logic       clk,
    input  logic       trim0,
    input  logic       trim1,
    input  logic       trim2,
    input  logic       trim3,
    input  logic       trim4,
    input  logic       trim5,
    input  logic       cal,
    output logic       out,
    output logic       outb
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Rounded typical-corner values, with the offset and the noise at zero.
    // A bench loads a corner's or a die's own set with read_parameters, or
    // sets them by name.
    real offset          = 0.0;       // V, threshold at mid-scale, latch included
    real gain_ratio      = 0.113;     // A'/A
    real aux_step        = -10.0e-3;  // V a code at the aux gates, 2 R Iu
    real deviation [64];              // V at the aux gates, off the straight line
    real cal_shift       = 0.486;     // codes, half unit steered while cal is high
    real delay_t0        = 0.714;     // ns
    real delay_tau       = 0.069;     // ns
    real switch_level    = 0.9;       // V, Vsw
    real preamp_gain     = 8.26;      // A
    real noise_rms       = 0.0;       // V, input-referred; 0 is noise off
    real supply_odd      = 5.4e-3;    // V a volt of supply, odd decisions
    real supply_even     = 7.0e-3;    // V a volt of supply, even decisions
    real vdd_nominal     = 1.8;       // V
    real supply_min      = 1.7;       // V, vdd - vss
    real supply_max      = 1.9;       // V
    real bias_min        = 4.5e-6;    // A, ibias
    real bias_max        = 5.5e-6;    // A
    int  seed            = SEED;      // noise draws, one sequence per instance

    real code_centre     = 31.25;     // aux currents balance here in operation

    // -------------------------------------------------------------------------
    // Transfer
    // -------------------------------------------------------------------------

    // Vaux(code) = 2 R Iu (code - 31.25) + deviation(code)
    function automatic real aux(input int code, input bit calibrating);
        return aux_step * (code - code_centre - (calibrating ? cal_shift : 0.0)) + deviation[code];
    endfunction

    // Vth(code) = Vos - (A'/A) Vaux(code)
    function automatic real threshold(input int code, input bit calibrating);
        return offset - gain_ratio * aux(code, calibrating);
    endfunction

    // one input-referred trim step
    function automatic real step();
        return -gain_ratio * aux_step;
    endfunction

    // t0 + tau ln(Vsw / (A |Vod|)), never below t0
    function automatic real decision_delay(input real overdrive);
        real magnitude;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude < 1e-9)
            magnitude = 1e-9;
        if (preamp_gain * magnitude >= switch_level)
            return delay_t0;
        return delay_t0 + delay_tau * $ln(switch_level / (preamp_gain * magnitude));
    endfunction

    // seeded Gaussian, 1e-6 of a sigma resolution
    function automatic real noise();
        if (noise_rms <= 0.0)
            return 0.0;
        return noise_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // Lines of 'name value', and comments from '#'. A name that the model
    // does not carry, or a line that does not read as one, stops the
    // simulation.
    task automatic read_parameters(input string path);
        int    file;
        int    index;
        string line;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "chukar_model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "chukar_model: %s: unreadable line '%s'", path, line);
            if ($sscanf(name, "deviation_%d", index) == 1) begin
                if (index < 0 || index > 63)
                    $fatal(1, "chukar_model: %s: no code %0d", path, index);
                deviation[index] = value;
            end
            else if (name == "offset")       offset       = value;
            else if (name == "gain_ratio")   gain_ratio   = value;
            else if (name == "aux_step")     aux_step     = value;
            else if (name == "cal_shift")    cal_shift    = value;
            else if (name == "delay_t0")     delay_t0     = value;
            else if (name == "delay_tau")    delay_tau    = value;
            else if (name == "switch_level") switch_level = value;
            else if (name == "preamp_gain")  preamp_gain  = value;
            else if (name == "noise_rms")    noise_rms    = value;
            else if (name == "supply_odd")   supply_odd   = value;
            else if (name == "supply_even")  supply_even  = value;
            else if (name == "vdd_nominal")  vdd_nominal  = value;
            else if (name == "supply_min")   supply_min   = value;
            else if (name == "supply_max")   supply_max   = value;
            else if (name == "bias_min")     bias_min     = value;
            else if (name == "bias_max")     bias_max     = value;
            else
                $fatal(1, "chukar_model: %s: no parameter %s", path, name);
        end
        $fclose(file);
    endtask

    initial
        for (int code = 0; code < 64; code++)
            deviation[code] = 0.0;

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------

    // Both inputs sit on vcal while cal is high. The SR latch
    // holds each decision until the next one has resolved. The parameters
    // hold only inside the supply range and about the 5 uA bench bias, so a
    // decision outside them, or on an unknown control, is unknown.
    int         decisions = 0;
    real        last_threshold;
    real        last_overdrive;
    logic [5:0] trim;

    assign trim = {trim5, trim4, trim3, trim2, trim1, trim0};
    assign outb = ~out;

    initial out = 1'b0;

    function automatic bit in_range();
        return vdd - vss >= supply_min - 1e-9 && vdd - vss <= supply_max + 1e-9
            && ibias >= bias_min && ibias <= bias_max;
    endfunction

    always @(posedge clk) begin : decide
        real differential;
        real shift;

        if ($isunknown(trim) || $isunknown(cal) || !in_range()) begin
            out <= #(delay_t0) 1'bx;
            disable decide;
        end

        differential   = cal ? 0.0 : inp - inn;
        shift          = (decisions % 2 ? supply_odd : supply_even) * (vdd - vss - vdd_nominal);
        last_threshold = threshold(trim, cal) + shift;
        last_overdrive = differential - last_threshold + noise();
        decisions      = decisions + 1;
        out <= #(decision_delay(last_overdrive)) (last_overdrive > 0.0);
    end

endmodule

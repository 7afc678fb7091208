// ============================================================================
// stage_model.sv  real-number model of the 2.5-bit front stage
// ============================================================================

module stage_model #(parameter string PARAMS = "", parameter int SEED = 1);

    // ------------------------------------------------------------------------
    // Parameters, SI units
    // ------------------------------------------------------------------------

    // references and capacitors
    real vref          = 0.3;        // VREFP - VREFN
    real unit_cap      = 240e-15;    // Cu
    real temperature   = 300.15;     // K, for the kT/C estimate
    real input_gain    = 4.0;        // residue per volt of sampled input
    real dac_gain      = 1.0;        // residue per unit of D Vref
    real offset        = 0.0;        // residue offset, mostly switch charge
    real output_cubic  = 0.0;        // 1/V^2, residue change with its cube

    // amplifier
    real dc_gain       = 10000.0;    // OTA, 80 dB
    real beta          = 0.2;        // Cu / (4 Cu + Cp)
    real tau           = 1.0e-9;     // 1 / (beta wu)
    real pole2         = 440e6;      // Hz, 70 deg of phase margin
    real slew          = 1.0e9;      // V/s, differential output
    real doublet_share = 0.0;        // booster doublet, share of the step
    real doublet_tau   = 2.0e-9;
    real start_share   = 0.0;        // previous residue seen at the PH2 rise
    real feed_share    = 0.0;        // new residue fed through at the PH2 rise
    real start_delay   = 0.0;        // PH2 rise to the start of amplification
    real read_time     = 12.7e-9;    // PH2 rise to the end of amplification
    real time_step     = 2e-12;

    // flash
    real threshold [1:6];
    real skew          = 0.0;        // flash instant minus the MDAC's

    // noise, input-referred rms
    real amplifier_noise = 110e-6;   // OTA and PH2 switches, noise bench at ss_hot
    real noise_on        = 1.0;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    int  undecided = 0;
    real offset_sigma = 0.0;

    real offsets [1:6];
    real previous = 0.0;
    int  noise_seed;
    int  offset_seed;
    bit  loaded = 0;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Icarus compares strings in a case statement by width, so names are
    // matched one by one.
    task automatic set_parameter(input string name, input real value);
        if (name == "vref")                      vref = value;
        else if (name == "unit_cap")             unit_cap = value;
        else if (name == "temperature")          temperature = value;
        else if (name == "input_gain")           input_gain = value;
        else if (name == "dac_gain")             dac_gain = value;
        else if (name == "offset")               offset = value;
        else if (name == "output_cubic")         output_cubic = value;
        else if (name == "dc_gain")              dc_gain = value;
        else if (name == "beta")                 beta = value;
        else if (name == "tau")                  tau = value;
        else if (name == "pole2")                pole2 = value;
        else if (name == "slew")                 slew = value;
        else if (name == "doublet_share")        doublet_share = value;
        else if (name == "doublet_tau")          doublet_tau = value;
        else if (name == "start_share")          start_share = value;
        else if (name == "feed_share")           feed_share = value;
        else if (name == "start_delay")          start_delay = value;
        else if (name == "read_time")            read_time = value;
        else if (name == "time_step")            time_step = value;
        else if (name == "threshold_1")          threshold[1] = value;
        else if (name == "threshold_2")          threshold[2] = value;
        else if (name == "threshold_3")          threshold[3] = value;
        else if (name == "threshold_4")          threshold[4] = value;
        else if (name == "threshold_5")          threshold[5] = value;
        else if (name == "threshold_6")          threshold[6] = value;
        else if (name == "skew")                 skew = value;
        else if (name == "amplifier_noise")      amplifier_noise = value;
        else if (name == "noise_on")             noise_on = value;
        else if (name == "offset_sigma")         offset_sigma = value;
        else
            $fatal(1, "stage_model: unknown parameter %s", name);
    endtask

    task automatic read_parameters(input string path);
        int    file;
        int    number;
        string line;
        string name;
        string rest;
        real   value;
        int    count;
        int    cut;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "stage_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (cut < 0 && line[i] == "#")
                    cut = i;
            if (cut >= 0)
                line = line.substr(0, cut - 1);
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 && name == "")
                continue;
            if (count != 2)
                $fatal(1, "stage_model: %s line %0d is no 'name value' pair: %s", path, number, line);
            set_parameter(name, value);
        end
        $fclose(file);
    endtask

    task automatic load();
        string path;
        for (int k = 1; k <= 3; k++) begin
            threshold[k]     = -(7 - 2 * k) * vref / 8.0;
            threshold[7 - k] =  (7 - 2 * k) * vref / 8.0;
        end
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);
        else if (PARAMS != "")
            read_parameters(PARAMS);
        noise_seed  = SEED;
        offset_seed = SEED * 7919 + 1;
        loaded = 1;
        redraw();
    endtask

    initial
        if (!loaded)
            load();

    // ------------------------------------------------------------------------
    // Random draws
    // ------------------------------------------------------------------------

    // Box-Muller on the seed's own $random stream
    task automatic gaussian(inout int seed, output real value);
        int unsigned first;
        int unsigned second;
        first  = $random(seed);
        second = $random(seed);
        value = $sqrt(-2.0 * $ln((real'(first) + 1.0) / 4294967297.0))
              * $cos(6.283185307179586 * real'(second) / 4294967296.0);
    endtask

    task automatic redraw();
        real draw;
        for (int k = 1; k <= 6; k++) begin
            gaussian(offset_seed, draw);
            offsets[k] = offset_sigma * draw;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stage
    // ------------------------------------------------------------------------

    // kT/C estimate of the sampled input: 2kT(4Cu + Cp)/(4Cu)^2, Cp from beta
    function automatic real sampled_noise();
        real total;
        total = unit_cap / beta;
        return $sqrt(2.0 * 1.380649e-23 * temperature * total) / (4.0 * unit_cap);
    endfunction

    function automatic real skew_s();
        return skew;
    endfunction

    function automatic real full_scale();
        return vref;
    endfunction

    // Slew-limited loop with a second pole, tracking a target that carries
    // the booster doublet's slow share, from the PH2 rise to the read.
    function automatic real amplify(input real start, input real target);
        real output_v;
        real rate;
        real wanted;
        real aim;
        real time_s;
        real lag;
        int  steps;

        output_v = start;
        rate = 0.0;
        lag = 1.0 - $exp(-6.283185307179586 * pole2 * time_step);
        steps = $rtoi((read_time - start_delay) / time_step + 0.5);
        for (int n = 0; n < steps; n++) begin
            time_s = n * time_step;
            aim = target - doublet_share * (target - start) * $exp(-time_s / doublet_tau);
            wanted = (aim - output_v) / tau;
            if (wanted > slew)
                wanted = slew;
            else if (wanted < -slew)
                wanted = -slew;
            rate = rate + (wanted - rate) * lag;
            output_v = output_v + rate * time_step;
        end
        return output_v;
    endfunction

    task automatic convert(input real vin_mdac, input real vin_flash,
                           output int code, output real residue);
        real sampled;
        real target;
        real draw;
        int  level;

        if (!loaded)
            load();

        // sampling
        sampled = vin_mdac;
        if (noise_on != 0.0) begin
            gaussian(noise_seed, draw);
            sampled = sampled + sampled_noise() * draw;
        end

        // flash, an undecided comparator gives neither UP nor DN
        level = 0;
        for (int k = 4; k <= 6; k++)
            if (k != undecided && vin_flash > threshold[k] + offsets[k])
                level++;
        for (int k = 1; k <= 3; k++)
            if (k != undecided && vin_flash < threshold[k] + offsets[k])
                level--;
        code = 3 + level;

        // DAC and amplification
        target = input_gain * sampled - dac_gain * level * vref + offset;
        target = target + output_cubic * target * target * target;
        if (noise_on != 0.0) begin
            gaussian(noise_seed, draw);
            target = target + input_gain * amplifier_noise * draw;
        end
        target = target / (1.0 + 1.0 / (dc_gain * beta));
        residue = amplify(start_share * previous + feed_share * target, target);
        previous = residue;
    endtask

endmodule

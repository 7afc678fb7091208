// ============================================================================
// correction_tb.sv  correction logic around the stage model
// ============================================================================

`timescale 1ns / 1ps

module correction_tb;

    localparam int  LATENCY      = 4;
    localparam int  PERIOD       = 25;
    localparam int  SAMPLES      = 8000;
    localparam int  WORDS        = 4000;
    localparam int  INPUTS       = 500;
    localparam int  RAMP         = 512;
    localparam int  NEAR         = 100;
    localparam int  REPORTED     = 10;
    localparam int  RECORD       = 1024;
    localparam int  CYCLES       = 509;
    localparam int  SINE         = 256;
    localparam real RATE         = 40.0e6;
    localparam real PI           = 3.14159265358979323846;

    // Words from the model may differ from the ideal 10-bit quantiser of the
    // MDAC's input by 1 LSB, where the model's finite gain moves a backend
    // decision next to a code edge. The model's noise is turned off. Words
    // from exact arithmetic must match exactly.
    localparam int  TOLERANCE    = 1;

    // Threshold errors: 25 mV worst case of the threshold row taken as
    // 3 sigma, so every draw lies well inside the Vref/8 correction range
    localparam real OFFSET_SIGMA = 0.025 / 3.0;

    // Aperture skew row limit and the slope of a full-scale sine at Nyquist
    localparam real SKEW_LIMIT   = 0.3e-9;
    localparam real SLOPE        = 37.5e6;

    logic       ph2b = 1'b0;
    logic       reset_n = 1'b0;
    logic [2:0] code = '0;
    logic [7:0] backend = '0;
    logic [9:0] word;

    int    code_of   [SAMPLES];
    int    backend_of[SAMPLES];
    int    exact_of  [SAMPLES];
    int    ideal_of  [SAMPLES];
    int    allowed_of[SAMPLES];
    string case_of   [SAMPLES];
    int    count = 0;
    int    failures = 0;
    int    worst_deviation = 0;
    int    seed = 7;
    real   vref;
    bit    ready = 1'b0;

    correction #(.LATENCY(LATENCY)) dut (
        .ph2b    (ph2b),
        .reset_n (reset_n),
        .code    (code),
        .backend (backend),
        .word    (word)
    );

    // The model runs at design values with a 100 ps integration step in
    // place of its 2 ps, which moves no residue by more than 2 nV and takes
    // 50 times fewer steps in Icarus.
    stage_model #(.PARAMS("tests/cases/logic_model.params"), .SEED(5)) model();

    // PH2B rises at the end of PH2, 24 ns into the period
    initial begin
        #24;
        forever begin
            ph2b = 1'b1;
            #12;
            ph2b = 1'b0;
            #(PERIOD - 12);
        end
    end

    initial begin
        wait (ready);
        #(PERIOD * (count + 20));
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

    // ------------------------------------------------------------------------
    // Ideal backend and quantiser
    // ------------------------------------------------------------------------

    // The backend saturates at 0 and 255, so a residue of exactly +Vref
    // does not wrap.
    function automatic int backend_word(real residue);
        real level = $floor((residue + vref) / (2.0 * vref) * 256.0);
        if (level < 0.0)   return 0;
        if (level > 255.0) return 255;
        return $rtoi(level);
    endfunction

    function automatic int ideal_word(real x);
        real level = $floor((x + vref) / (2.0 * vref) * 1024.0);
        if (level < 0.0)    return 0;
        if (level > 1023.0) return 1023;
        return $rtoi(level);
    endfunction

    function automatic int merged(int d, int b);
        return (128 * d + b > 1023) ? 1023 : 128 * d + b;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * $unsigned($random(seed)) / 4294967295.0;
    endfunction

    // ------------------------------------------------------------------------
    // Case records
    // ------------------------------------------------------------------------

    task automatic add(int d, int b, int ideal, int allowed, string name);
        if (count >= SAMPLES) begin
            $display("more than %0d samples", SAMPLES);
            $fatal(1);
        end
        code_of[count]    = d;
        backend_of[count] = b;
        exact_of[count]   = merged(d, b);
        ideal_of[count]   = ideal;
        allowed_of[count] = allowed;
        case_of[count]    = name;
        count++;
    endtask

    task automatic add_word(int d, int b, string name);
        add(d, b, merged(d, b), 0, name);
    endtask

    // The flash takes its input at its own instant; the word is judged
    // against the input that the MDAC sampled.
    task automatic add_input(real x_mdac, real x_flash, int allowed, string name);
        int  d;
        real residue;
        model.convert(x_mdac, x_flash, d, residue);
        add(d, backend_word(residue), ideal_word(x_mdac), allowed, name);
    endtask

    task automatic add_static(real x, string name);
        add_input(x, x, TOLERANCE, name);
    endtask

    task automatic add_sine(real skew, string name);
        real amplitude = 0.999 * vref;
        real shift = skew * RATE;
        for (int n = 0; n < SINE; n++)
            add_input(amplitude * $sin(2.0 * PI * CYCLES * n / RECORD),
                      amplitude * $sin(2.0 * PI * CYCLES * (n + shift) / RECORD),
                      TOLERANCE, name);
    endtask

    task automatic add_ramp(real skew, string name);
        real x;
        for (int n = 0; n < NEAR; n++) begin
            x = uniform(-vref, vref);
            add_input(x, x + SLOPE * skew, TOLERANCE, {name, " rising"});
            x = uniform(-vref, vref);
            add_input(x, x - SLOPE * skew, TOLERANCE, {name, " falling"});
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int  boundary[6];
        real threshold, x;

        // The model reads its parameters at time 0
        #1;
        vref = model.full_scale();
        model.noise_on = 0.0;
        boundary = '{0, 1, 127, 128, 254, 255};

        // Exact words, where code 7 is never produced by the encoder and must clamp
        for (int c = 0; c <= 7; c++)
            foreach (boundary[i])
                add_word(c, boundary[i], $sformatf("code %0d", c));

        for (int n = 0; n < WORDS; n++)
            add_word($unsigned($random(seed)) % 7, $unsigned($random(seed)) % 256, "random word");

        // Full scale and beyond (design review R10)
        repeat (4) begin
            add_static(-vref, "-FS");
            add_static(vref, "+FS");
            add_input(-1.05 * vref, -1.05 * vref, 0, "-1.05 FS");
            add_input(1.05 * vref, 1.05 * vref, 0, "+1.05 FS");
        end

        // Model at design values
        for (int n = 0; n <= RAMP; n++)
            add_static(-1.05 * vref + 2.1 * vref * n / RAMP, "ramp");

        for (int n = 0; n < INPUTS; n++)
            add_static(uniform(-1.05 * vref, 1.05 * vref), "random input");

        // Seeded threshold offsets
        model.offset_sigma = OFFSET_SIGMA;
        for (int draw = 0; draw < 3; draw++) begin
            model.redraw();
            for (int n = 0; n < 2 * NEAR; n++)
                add_static(uniform(-vref, vref), $sformatf("threshold offsets %0d", draw));
        end
        model.offset_sigma = 0.0;
        model.redraw();

        // Each comparator undecided near its threshold (design review R4)
        for (int k = 1; k <= 6; k++) begin
            model.undecided = k;
            threshold = (2 * k - 7) * vref / 8.0;
            for (int n = 0; n < NEAR; n++)
                add_static(threshold + uniform(-0.9, 0.9) * vref / 8.0,
                           $sformatf("comparator %0d undecided", k));
        end
        model.undecided = 0;

        // Flash sampling after the MDAC (design review T13)
        add_sine(model.skew_s(), "Nyquist sine, model skew");
        add_sine(SKEW_LIMIT, "Nyquist sine, 0.3 ns skew");
        add_ramp(model.skew_s(), "37.5 mV/ns, model skew");
        add_ramp(SKEW_LIMIT, "37.5 mV/ns, 0.3 ns skew");

        if (ideal_word(vref) != 1023 || ideal_word(-vref) != 0 ||
            ideal_word(1.05 * vref) != 1023 || ideal_word(-1.05 * vref) != 0) begin
            $display("ideal quantiser misses 0 and 1023 at +-FS");
            failures++;
        end
        ready = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stream
    // ------------------------------------------------------------------------

    // Sample n's code is captured at edge n and its backend word arrives
    // LATENCY edges later, when the merged word is registered.
    initial begin
        int n, deviation;

        wait (ready);
        reset_n = 1'b0;
        #2;
        reset_n = 1'b1;

        for (int edge_number = 0; edge_number < count + LATENCY; edge_number++) begin
            code    = (edge_number < count) ? code_of[edge_number][2:0] : 3'd0;
            backend = (edge_number >= LATENCY) ? backend_of[edge_number - LATENCY][7:0] : 8'd0;
            @(posedge ph2b);
            #1;
            if (edge_number >= LATENCY) begin
                n = edge_number - LATENCY;
                deviation = (^word === 1'bx) ? 1024 : word - ideal_of[n];
                if (deviation < 0) deviation = -deviation;
                if (deviation > worst_deviation && allowed_of[n] > 0) worst_deviation = deviation;
                if (word !== exact_of[n][9:0] || deviation > allowed_of[n]) begin
                    failures++;
                    if (failures <= REPORTED)
                        $display("%s: code %0d, backend %0d gives %0d, expected %0d (ideal %0d)",
                                 case_of[n], code_of[n], backend_of[n], word, exact_of[n], ideal_of[n]);
                end
            end
        end

        $display("samples = %0d", count);
        $display("ideal_deviation_lsb = %0d", worst_deviation);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

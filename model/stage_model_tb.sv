// ============================================================================
// stage_model_tb.sv  self-check of the model with design values
// ============================================================================

module stage_model_tb;

    stage_model #(.SEED(5)) model();

    int  failures = 0;
    int  cases = 0;
    int  code;
    int  ideal;
    real residue;
    real vref;
    real vin;

    function automatic int ideal_code(input real level, input real reference);
        int result;
        result = 3;
        for (int k = 1; k <= 3; k++) begin
            if (level > (2 * k - 1) * reference / 8.0)
                result++;
            if (level < -(2 * k - 1) * reference / 8.0)
                result--;
        end
        return result;
    endfunction

    initial begin
        #1;
        model.noise_on = 0.0;
        vref = model.full_scale();

        // Each comparator held undecided in turn (design review R4). The code
        // may then be a neighbour of the ideal one, and the residue must be
        // that of the code, so code and DAC agree.
        model.time_step = 20e-12;
        for (int held = 0; held <= 6; held++) begin
            model.undecided = held;
            for (int step = -24; step <= 24; step++) begin
                vin = step * vref / 24.0 + 0.001;
                model.convert(vin, vin, code, residue);
                ideal = ideal_code(vin, vref);
                cases++;
                if (code < 0 || code > 6 || (held == 0 && code != ideal) || code - ideal > 1 || ideal - code > 1)
                    failures++;
                else if ($abs(residue - (4.0 * vin - (code - 3) * vref)) > 0.5e-3)
                    failures++;
            end
        end
        model.undecided = 0;

        // skew and offsets
        if (model.skew_s() != 0.0)
            failures++;
        model.offset_sigma = 5e-3;
        model.redraw();
        for (int k = 1; k <= 6; k++)
            if (model.offsets[k] == 0.0 || $abs(model.offsets[k]) > 30e-3)
                failures++;
        cases += 7;

        $display("stage_model_tb: %0d cases, %0d failures", cases, failures);
        $finish;
    end

endmodule

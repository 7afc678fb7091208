// ============================================================================
// agreement_tb.sv  model on the stage run's full-scale step
// ============================================================================

module agreement_tb;

    stage_model model();

    int  warmup;
    int  code;
    real residue;
    real levels [2];

    initial begin
        #1;
        model.noise_on = 0.0;
        if (!$value$plusargs("warmup=%d", warmup))
            warmup = 1;
        levels[0] = -model.full_scale();
        levels[1] = model.full_scale();

        // warm-up at zero input, as the stage run
        repeat (warmup)
            model.convert(0.0, 0.0, code, residue);

        foreach (levels[n]) begin
            model.convert(levels[n], levels[n], code, residue);
            $display("model_row %0d %.6f %0d %.9f", n + 1, levels[n], code, residue);
        end
        $finish;
    end

endmodule

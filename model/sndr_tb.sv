// ============================================================================
// sndr_tb.sv  coherent sine through the stage model
// ============================================================================

`timescale 1ns / 1ps

module sndr_tb;

    localparam int  LENGTH         = 1024;
    localparam int  WARMUP         = 4;
    localparam real RATE           = 40.0e6;
    localparam real AMPLITUDE_DBFS = -0.5;
    localparam real PI             = 3.14159265358979323846;

    stage_model #(.SEED(3)) model();

    int  cycles;

    // Ideal 8-bit backend, saturating at both ends
    function automatic int backend_word(real residue, real vref);
        real level = $floor((residue + vref) / (2.0 * vref) * 256.0);
        if (level < 0.0)   return 0;
        if (level > 255.0) return 255;
        return $rtoi(level);
    endfunction

    function automatic real sine(real amplitude, real n);
        return amplitude * $sin(2.0 * PI * cycles * n / LENGTH);
    endfunction

    initial begin
        real vref, amplitude, skew_samples, residue;
        int  code;

        if (!$value$plusargs("sndr_cycles=%d", cycles)) begin
            $display("sndr_tb: no +sndr_cycles");
            $fatal(1);
        end

        // The model reads its parameters at time 0
        #1;
        vref = model.full_scale();
        amplitude = vref * 10.0 ** (AMPLITUDE_DBFS / 20.0);
        skew_samples = model.skew_s() * RATE;

        // The flash sees the sine skew_s() after the MDAC, which matters near
        // Nyquist where the input moves by up to 37.5 mV/ns at full scale.
        for (int n = -WARMUP; n < 0; n++)
            model.convert(sine(amplitude, n), sine(amplitude, n + skew_samples), code, residue);

        $display("sndr_cycles %0d", cycles);
        for (int n = 0; n < LENGTH; n++) begin
            model.convert(sine(amplitude, n), sine(amplitude, n + skew_samples), code, residue);
            $display("sndr_code %0d %0d %0d", n, code, backend_word(residue, vref));
        end
        $finish;
    end

endmodule

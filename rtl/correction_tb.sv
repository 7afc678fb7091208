// ============================================================================
// correction_tb.sv  self-checking testbench of the correction logic
// ============================================================================

`timescale 1ns / 1ps

module correction_tb;

    localparam int LATENCY  = 4;
    localparam int PERIOD   = 25;
    localparam int SAMPLES  = 20000;
    localparam int RANDOM   = 4000;
    localparam int REPORTED = 10;

    // Input in units of Vref / 2**14, so full scale is +-16384
    localparam int FS = 16384;

    logic       ph2b = 1'b0;
    logic       reset_n = 1'b0;
    logic [2:0] code = '0;
    logic [7:0] backend = '0;
    logic [9:0] word;

    int code_of   [SAMPLES];
    int backend_of[SAMPLES];
    int expect_of [SAMPLES];
    string case_of [SAMPLES];
    int count = 0;
    int failures = 0;
    int seed = 7;
    int offset[6] = '{0, 0, 0, 0, 0, 0};

    correction #(.LATENCY(LATENCY)) dut (
        .ph2b    (ph2b),
        .reset_n (reset_n),
        .code    (code),
        .backend (backend),
        .word    (word)
    );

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
        #(PERIOD * (SAMPLES + 20));
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

    // ------------------------------------------------------------------------
    // Ideal stage and backend
    // ------------------------------------------------------------------------

    // Thresholds at k Vref / 8, each moved by its own offset
    function automatic int stage_code(int x);
        int result = 0;
        for (int k = 0; k < 6; k++)
            if (x >= (2 * k - 5) * FS / 8 + offset[k]) result++;
        return result;
    endfunction

    // The backend saturates at 0 and 255, so a residue of exactly +Vref
    // does not wrap.
    function automatic int backend_word(int x);
        int residue = 4 * x - (stage_code(x) - 3) * FS;
        int result = (residue + FS) >>> 7;
        if (result < 0)   result = 0;
        if (result > 255) result = 255;
        return result;
    endfunction

    function automatic int ideal_word(int x);
        int result = (x + FS) >>> 5;
        if (result < 0)    result = 0;
        if (result > 1023) result = 1023;
        return result;
    endfunction

    function automatic int merged(int d, int b);
        return (128 * d + b > 1023) ? 1023 : 128 * d + b;
    endfunction

    task automatic add(int d, int b, int expected, string name);
        code_of[count]    = d;
        backend_of[count] = b;
        expect_of[count]  = expected;
        case_of[count]    = name;
        count++;
    endtask

    task automatic add_input(int x, string name);
        add(stage_code(x), backend_word(x), ideal_word(x), name);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int boundary[6];
        int x, d, b;

        boundary = '{0, 1, 127, 128, 254, 255};

        // Code 7 is never produced by the encoder and must clamp
        for (int c = 0; c <= 7; c++)
            foreach (boundary[i])
                add(c, boundary[i], merged(c, boundary[i]), $sformatf("code %0d", c));

        add_input(-FS, "-FS");
        add_input(FS, "+FS");
        add_input(-FS * 105 / 100, "-1.05 FS");
        add_input(FS * 105 / 100, "+1.05 FS");

        for (x = -FS * 105 / 100; x <= FS * 105 / 100; x += 5)
            add_input(x, "ramp");

        for (int n = 0; n < RANDOM; n++) begin
            d = $unsigned($random(seed)) % 7;
            b = $unsigned($random(seed)) % 256;
            add(d, b, merged(d, b), "random word");
        end

        for (int n = 0; n < RANDOM; n++) begin
            x = $unsigned($random(seed)) % (2 * FS * 105 / 100 + 1) - FS * 105 / 100;
            add_input(x, "random input");
        end

        // Threshold errors just inside the correction range of Vref / 8
        for (int draw = 0; draw < 3; draw++) begin
            foreach (offset[k])
                case (draw)
                    0:       offset[k] = FS / 8 - 1;
                    1:       offset[k] = 1 - FS / 8;
                    default: offset[k] = $random(seed) % (FS / 8);
                endcase
            for (int n = 0; n < 1000; n++) begin
                x = $unsigned($random(seed)) % (2 * FS + 1) - FS;
                add_input(x, $sformatf("threshold errors %0d", draw));
            end
        end

        if (ideal_word(FS) != 1023 || ideal_word(-FS) != 0 ||
            ideal_word(FS * 105 / 100) != 1023 || ideal_word(-FS * 105 / 100) != 0) begin
            $display("ideal converter misses 0 and 1023 at +-FS");
            failures++;
        end
    end

    // ------------------------------------------------------------------------
    // Stream
    // ------------------------------------------------------------------------

    // Sample n's code is captured at edge n and its backend word arrives
    // LATENCY edges later, when the merged word is registered.
    initial begin
        int n;

        #1;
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
                if (word !== expect_of[n][9:0]) begin
                    failures++;
                    if (failures <= REPORTED)
                        $display("%s: code %0d, backend %0d gives %0d, expected %0d",
                                 case_of[n], code_of[n], backend_of[n], word, expect_of[n]);
                end
            end
        end

        $display("samples = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

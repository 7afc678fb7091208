// ============================================================================
// correction_reset_tb.sv  unknown output bits after reset
// ============================================================================

`timescale 1ns / 1ps

module correction_reset_tb;

    localparam int LATENCY = 4;
    localparam int PERIOD  = 25;

    logic       ph2b = 1'b0;
    logic       reset_n = 1'bx;
    logic [2:0] code = 'x;
    logic [7:0] backend = 'x;
    logic [9:0] word;
    int unknowns = 0;
    bit clock_on = 1'b0;

    correction #(.LATENCY(LATENCY)) dut (
        .ph2b    (ph2b),
        .reset_n (reset_n),
        .code    (code),
        .backend (backend),
        .word    (word)
    );

    always begin
        #(PERIOD - 12);
        if (clock_on) ph2b = 1'b1;
        #12;
        ph2b = 1'b0;
    end

    task automatic count_unknowns(string when);
        int found = 0;
        for (int i = 0; i < 10; i++)
            if (word[i] === 1'bx || word[i] === 1'bz) found++;
        if (found > 0) $display("%s: %0d unknown bits (%b)", when, found, word);
        unknowns += found;
    endtask

    initial begin
        // Asserted with the clock stopped and every input unknown
        #5;
        reset_n = 1'b0;
        #5;
        count_unknowns("reset, no clock");

        // Held through clock edges
        clock_on = 1'b1;
        repeat (LATENCY + 2) @(posedge ph2b);
        #1;
        count_unknowns("reset, clock running");

        // Released with known inputs
        code    = 3'd3;
        backend = 8'd128;
        @(negedge ph2b);
        reset_n = 1'b1;
        for (int n = 0; n <= LATENCY + 1; n++) begin
            @(posedge ph2b);
            #1;
            count_unknowns($sformatf("edge %0d after release", n));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

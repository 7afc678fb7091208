// ============================================================================
// sndr_short.sv  SNDR record that stops after ten samples
// ============================================================================

module sndr_short;
    initial begin
        $display("sndr_cycles 509");
        for (int n = 0; n < 10; n++)
            $display("sndr_code %0d 3 128", n);
        $finish;
    end
endmodule

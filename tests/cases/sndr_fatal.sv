// ============================================================================
// sndr_fatal.sv  SNDR record cut by a fatal error
// ============================================================================

module sndr_fatal;
    initial begin
        $display("sndr_cycles 509");
        $display("sndr_code 0 3 128");
        $fatal(1, "parameter file unreadable");
    end
endmodule

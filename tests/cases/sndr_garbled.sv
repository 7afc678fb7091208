// ============================================================================
// sndr_garbled.sv  source that Icarus must refuse
// ============================================================================

module sndr_garbled;
    initial begin
        $display("sndr_cycles %0d", cycles)
    end
endmodule

// ============================================================================
// correction.sv  time alignment and one-bit overlap correction
// ============================================================================

module correction #(
    parameter int LATENCY = 4
) (
    input  logic       ph2b,
    input  logic       reset_n,
    input  logic [2:0] code,
    input  logic [7:0] backend,
    output logic [9:0] word
);

    // Every register is clocked by PH2B, the buffered complement of PH2, so
    // the code is captured on a rising edge at the end of PH2. The kit's cells
    // have no falling-edge flop, and a negedge PH2 register would put an
    // inverter ahead of every clock pin.

    logic [2:0]  delayed [LATENCY];
    logic [10:0] sum;

    // Code delay line
    always_ff @(posedge ph2b or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < LATENCY; i++) delayed[i] <= '0;
        end else begin
            delayed[0] <= code;
            for (int i = 1; i < LATENCY; i++) delayed[i] <= delayed[i - 1];
        end
    end

    // Overlap and clamp
    assign sum = {1'b0, delayed[LATENCY - 1], 7'b0} + {3'b0, backend};

    always_ff @(posedge ph2b or negedge reset_n) begin
        if (!reset_n)       word <= '0;
        else if (sum[10])   word <= 10'd1023;
        else                word <= sum[9:0];
    end

endmodule

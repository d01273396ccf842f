// Digital correction: stage code and backend code to the output word
//
// The stage's D + 3 (the count of comparators that decided high) is taken on
// each conversion clock edge and delayed until the backend's code for the
// same sample arrives, BACKEND_LATENCY edges later. The word is
// 128 * (D + 3) + B, which spans 0 to 1023 exactly, so the redundancy of the
// 2.5-bit stage needs no clipping.
module correction #(
    parameter int BACKEND_LATENCY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] stage_code,
    input  logic [7:0] backend_code,
    output logic [2:0] code,
    output logic [9:0] word
);

    logic [2:0] delayed [BACKEND_LATENCY];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BACKEND_LATENCY; i++) delayed[i] <= '0;
            word <= '0;
        end else begin
            delayed[0] <= stage_code;
            for (int i = 1; i < BACKEND_LATENCY; i++) delayed[i] <= delayed[i - 1];
            word <= {delayed[BACKEND_LATENCY - 1], 7'b0} + {2'b0, backend_code};
        end
    end

    assign code = delayed[0];

endmodule

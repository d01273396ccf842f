// SICARD stage logic
//
// The decoder drives the DAC lines combinationally from the comparators,
// gated by ready. On each conversion clock edge (the falling edge of p2,
// while the comparators still hold their decisions) the stage code is
// registered, and the correction joins it with the backend's code into the
// 10-bit word.
module stage_logic #(
    parameter int BACKEND_LATENCY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       p2,
    input  logic       late,
    input  logic [5:0] t,
    input  logic [5:0] ready_in,
    input  logic [7:0] backend_code,
    output logic [5:0] up,
    output logic [5:0] dn,
    output logic       ready,
    output logic [2:0] code,
    output logic [9:0] word
);

    logic [5:0] decided;
    logic [2:0] count;

    subadc_decoder decoder (
        .rst_n, .p2, .late, .t, .ready_in, .up, .dn, .decided, .ready
    );

    always_comb begin
        count = '0;
        for (int i = 0; i < 6; i++) count = count + {2'b0, decided[i]};
    end

    correction #(.BACKEND_LATENCY(BACKEND_LATENCY)) correct (
        .clk, .rst_n, .stage_code(count), .backend_code, .code, .word
    );

endmodule

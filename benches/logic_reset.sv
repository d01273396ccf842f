// Reset test of stage_logic: no output may be x or z after reset
module logic_reset;

    localparam int VECTORS = 8;
    localparam int BITS = 26;

    logic       clk;
    logic       rst_n;
    logic       p2;
    logic       late;
    logic [5:0] t;
    logic [5:0] ready_in;
    logic [7:0] backend_code;
    logic [5:0] up;
    logic [5:0] dn;
    logic       ready;
    logic [2:0] code;
    logic [9:0] word;

    stage_logic dut (
        .clk, .rst_n, .p2, .late, .t, .ready_in, .backend_code, .up, .dn, .ready, .code, .word
    );

    // {clk, p2, late, t, ready_in, backend_code}
    logic [22:0] vectors [VECTORS];
    initial begin
        vectors[0] = {1'b0, 1'b0, 1'b0, 6'b000000, 6'b000000, 8'h00};
        vectors[1] = {1'b1, 1'b1, 1'b1, 6'b111111, 6'b111111, 8'hff};
        vectors[2] = {1'b0, 1'b1, 1'b0, 6'b000111, 6'b111111, 8'h5a};
        vectors[3] = {1'b1, 1'b1, 1'b1, 6'b011111, 6'b101111, 8'ha5};
        vectors[4] = {1'b0, 1'b1, 1'b1, 6'b111111, 6'b000000, 8'h01};
        vectors[5] = {1'b1, 1'b0, 1'b1, 6'b101010, 6'b010101, 8'h80};
        vectors[6] = {1'b0, 1'b1, 1'b0, 6'b110011, 6'b011110, 8'h7f};
        vectors[7] = {1'b1, 1'b0, 1'b0, 6'b111000, 6'b111111, 8'h3c};
    end

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] ever_unknown;
    assign outputs = {word, code, ready, dn, up};

    function automatic string bit_name(int index);
        if (index < 6) return $sformatf("up[%0d]", index);
        if (index < 12) return $sformatf("dn[%0d]", index - 6);
        if (index == 12) return "ready";
        if (index < 16) return $sformatf("code[%0d]", index - 13);
        return $sformatf("word[%0d]", index - 16);
    endfunction

    task automatic check(int vector, string phase);
        int unknown;
        string names;
        unknown = 0;
        names = "";
        for (int i = 0; i < BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                ever_unknown[i] = 1'b1;
                names = {names, " ", bit_name(i)};
            end
        end
        $display("logic_reset: check %0d %s unknown %0d%s", vector, phase, unknown, names);
    endtask

    // Each vector starts from a state made unknown on purpose: x inputs are
    // clocked into the registers and the latch is opened on x.
    initial begin
        int total;
        ever_unknown = '0;
        $display("logic_reset: plan checks %0d", 2 * VECTORS);
        for (int k = 0; k < VECTORS; k++) begin
            rst_n = 1'b1;
            {clk, p2, late, t, ready_in, backend_code} = 'x;
            #1 late = 1'b0;
            clk = 1'b0;
            #1 clk = 1'b1;
            #1 late = 1'bx;
            clk = 1'bx;

            #1 {clk, p2, late, t, ready_in, backend_code} = vectors[k];
            rst_n = 1'b0;
            #1 check(k, "asserted");
            rst_n = 1'b1;
            #1 check(k, "released");
        end
        total = 0;
        for (int i = 0; i < BITS; i++) total += ever_unknown[i] ? 1 : 0;
        $display("logic_reset: end outputs %0d unknown %0d", BITS, total);
        $finish;
    end

endmodule

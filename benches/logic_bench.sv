// Self-checking testbench of stage_logic around the stage model and the backend
module logic_bench;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 50.0;
    localparam real P1_FALL = 24.0;
    localparam real P2_RISE = 25.0;
    localparam real P2_FALL = 49.0;
    localparam real LINE_CHECK = 48.5;
    localparam real READ_BACK = 0.5;
    // The next stage launches its code this long after the clock edge.
    localparam real LAUNCH = 0.3;
    localparam real VREF = 0.5;
    // The model carries its noise, gain error and the comparators' trip
    // points at the corner, so a word may stray a few LSB from the ideal of
    // its input. A slip in D or in the pairing of codes is 128 LSB or more.
    localparam int  IDEAL_TOLERANCE = 4;
    localparam int  PRINTED_FAILS = 10;

    logic       p1 = 1'b0;
    logic       p2 = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [5:0] hold = '0;

    logic [5:0] t;
    logic [5:0] model_ready;
    logic [5:0] ready_in;
    logic       late;
    real        residue;
    logic [7:0] backend_sampled;
    logic [7:0] backend_code = '0;
    // clk may rise later than p2 falls (+clock_skew_ps=N), as the clock tree
    // of the chip will let it
    real        clock_skew = 0.0;
    logic [5:0] up;
    logic [5:0] dn;
    logic       ready;
    logic [2:0] code;
    logic [9:0] word;

    stage_model stage (
        .p1, .p2, .vin, .up, .dn, .t, .ready(model_ready), .late, .residue
    );

    backend back (
        .p2, .residue, .code(backend_sampled)
    );

    always @(posedge clk) #(LAUNCH) backend_code = backend_sampled;

    // A held comparator stands for one that decides after the timeout.
    assign ready_in = model_ready & ~hold;

    stage_logic dut (
        .clk, .rst_n, .p2, .late, .t, .ready_in, .backend_code, .up, .dn, .ready, .code, .word
    );

    // stage ready by the specification: p2 and every comparator, or the timeout
    logic ready_ref;
    assign ready_ref = p2 && ((ready_in == 6'b111111) || late);

    // plan
    real levels[$];
    int  held[$];
    real release_ns[$];
    real thresholds[6];

    function automatic void add(real level, int comparator = -1, real after = -1.0);
        levels.push_back(level);
        held.push_back(comparator);
        release_ns.push_back(after);
    endfunction

    function automatic void make_plan();
        int unsigned seed = 32'd20261221;
        for (int i = 0; i < 6; i++) thresholds[i] = (2 * i - 5) / 8.0 * VREF;

        // full scale and beyond
        add(0.0);
        add(-0.5);
        add(0.5);
        add(-0.4995);
        add(0.4995);
        add(-0.52);
        add(0.52);

        // both sides of every threshold, and on it
        foreach (thresholds[i]) begin
            add(thresholds[i] - 0.06);
            add(thresholds[i] - 0.03);
            add(thresholds[i] - 0.005);
            add(thresholds[i] - 0.0005);
            add(thresholds[i]);
            add(thresholds[i] + 0.0005);
            add(thresholds[i] + 0.005);
            add(thresholds[i] + 0.03);
            add(thresholds[i] + 0.06);
        end
        for (int d = -3; d <= 3; d++) add(d / 8.0);

        // one comparator late: inside the timeout, after it, never
        foreach (thresholds[i]) begin
            add(thresholds[i] + 0.02, i, 1.0);
            add(thresholds[i] + 0.02, i, 6.0);
            add(thresholds[i] + 0.02, i);
            add(thresholds[i] - 0.02, i, 6.0);
            add(thresholds[i] - 0.02, i);
        end

        // ramp over the whole range in 1 mV steps
        for (int k = 0; k <= 1040; k++) add(-0.52 + 0.001 * k);

        // fixed-seed levels
        for (int k = 0; k < 300; k++) begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            add(-0.55 + 1.1 * (seed >> 8) / 16777216.0);
        end
        add(0.0);
    endfunction

    // mid-run resets: cycle and time in it of the assertion and the release
    localparam int  RESET1_CYCLE = 600;
    localparam real RESET1_ASSERT = 30.0;
    localparam real RESET1_RELEASE = 10.0;
    localparam int  RESET2_CYCLE = 1300;
    localparam real RESET2_ASSERT = 12.0;
    localparam real RESET2_RELEASE = 37.0;

    // bookkeeping
    typedef enum int {
        LINES_EXCLUSIVE, LINES_GATED, READY_OUTPUT, LINES_COMPLETE, STAGE_READY, LINES_DECISIONS,
        LINES_FROZEN, BACKEND_CODE, STAGE_CODE, WORD_EXACT, WORD_IDEAL, RESET_CLEARS, CHECKS
    } check_t;
    string check_names[CHECKS] = '{"lines_exclusive", "lines_gated", "ready_output", "lines_complete",
        "stage_ready", "lines_decisions", "lines_frozen", "backend_code", "stage_code", "word_exact",
        "word_ideal", "reset_clears"};
    int evaluated[CHECKS];
    int failed[CHECKS];

    function automatic void judge(check_t check, bit pass, string detail);
        evaluated[check]++;
        if (!pass) begin
            failed[check]++;
            if (failed[check] <= PRINTED_FAILS)
                $display("logic_bench: fail %0.3f %s %s", $realtime, check_names[check], detail);
        end
    endfunction

    // reached: D from -3 to 3, both ends, both sides of each threshold, timeouts, resets
    localparam int WORD_ZERO = 7;
    localparam int WORD_FULL = 8;
    localparam int BELOW = 9;
    localparam int ABOVE = 10;
    localparam int TIMEOUT = 21;
    localparam int TIMEOUT_LATE_HIGH = 22;
    localparam int TIMEOUT_HELD = 23;
    localparam int RESET_RECOVERED = 24;
    localparam int REACHES = 25;
    string reach_names[REACHES] = '{"d-3", "d-2", "d-1", "d0", "d1", "d2", "d3", "word_zero", "word_full",
        "below0", "above0", "below1", "above1", "below2", "above2", "below3", "above3",
        "below4", "above4", "below5", "above5", "timeout", "timeout_late_high",
        "timeout_held_all_phase", "reset_recovered"};
    int reached[REACHES];

    function automatic int ones(logic [5:0] bits);
        int count = 0;
        for (int i = 0; i < 6; i++) count += bits[i] ? 1 : 0;
        return count;
    endfunction

    function automatic int clamp(real level, int top);
        real whole = $floor(level);
        if (whole < 0.0) return 0;
        if (whole > top) return top;
        return $rtoi(whole);
    endfunction

    // state of the cycle
    int         cycle = -1;
    real        cycle_start = 0.0;
    bit         ready_seen;
    real        ready_rise;
    logic [5:0] ready_mask;
    logic [11:0] lines_at_rise;
    int         line_changes;
    bit         reset_seen = 1'b1;
    bit         reset_pending = 1'b0;

    int         expected_word[$];
    bit         edge_in_reset[$];

    // checks on every settled change of the lines and ready
    task automatic settled_checks();
        #0.001;
        judge(LINES_EXCLUSIVE, (up & dn) == '0, $sformatf("up %b dn %b", up, dn));
        judge(LINES_GATED, ready_ref || ((up | dn) == '0),
            $sformatf("up %b dn %b before ready (ready_in %b late %b)", up, dn, ready_in, late));
        judge(LINES_GATED, ready || ((up | dn) == '0), $sformatf("up %b dn %b with ready low", up, dn));
        judge(READY_OUTPUT, ready === ready_ref,
            $sformatf("ready %b, expected %b (p2 %b ready_in %b late %b)", ready, ready_ref, p2, ready_in, late));
        judge(LINES_COMPLETE, !ready_ref || ((up | dn) == 6'b111111),
            $sformatf("up %b dn %b leave a half unit floating", up, dn));
    endtask

    initial forever begin
        @(up, dn, ready, ready_ref);
        settled_checks();
    end

    initial forever begin
        @(posedge ready_ref);
        ready_seen = 1'b1;
        ready_rise = $realtime;
        ready_mask = ready_in;
        if (ready_in != 6'b111111) reached[TIMEOUT]++;
        #0.001 lines_at_rise = {up, dn};
    end

    always @(up, dn) begin
        if (ready_seen && $realtime > ready_rise + 0.0015 && $realtime < cycle_start + LINE_CHECK)
            line_changes++;
    end

    initial forever begin
        @(negedge rst_n);
        reset_seen = 1'b1;
        if ($realtime > 0.0) reset_pending = 1'b1;
        #0.1 judge(RESET_CLEARS, word == '0 && code == '0,
            $sformatf("word %0d code %0d just after reset", word, code));
    end

    // mid-p2: the lines against the model's decisions
    task automatic check_lines(output logic [5:0] decided);
        decided = ready_mask & t;
        judge(STAGE_READY, ready_seen, "ready never rose in p2");
        judge(LINES_DECISIONS, up === decided && dn === ~decided,
            $sformatf("up %b dn %b, decisions %b (ready at %b, t %b)", up, dn, decided, ready_mask, t));
        judge(LINES_FROZEN, line_changes == 0 && {up, dn} === lines_at_rise,
            $sformatf("%0d changes after ready, up %b dn %b, at ready %b %b", line_changes, up, dn,
                lines_at_rise[11:6], lines_at_rise[5:0]));
        if (ready_mask != 6'b111111 && model_ready != ready_in) reached[TIMEOUT_HELD]++;
        if ((ready_mask & ~ready_in) == '0 && (ready_in & ~ready_mask & t) != '0) reached[TIMEOUT_LATE_HIGH]++;
    endtask

    // after the conversion edge: backend, register and word
    task automatic close_cycle(int n, logic [5:0] decided, real judged);
        int d = ones(decided) - 3;
        int b = clamp((judged + 0.5) * 256.0, 255);
        bit in_reset = !rst_n;
        bit clean = !reset_seen && !in_reset;

        judge(BACKEND_CODE, backend_sampled == 8'(b),
            $sformatf("backend %0d, expected %0d from residue %f", backend_sampled, b, judged));
        expected_word.push_back(128 * (d + 3) + b);
        edge_in_reset.push_back(in_reset);

        if (in_reset) begin
            judge(RESET_CLEARS, word == '0 && code == '0,
                $sformatf("word %0d code %0d in reset", word, code));
        end else begin
            judge(STAGE_CODE, code == 3'(d + 3), $sformatf("code %0d, expected %0d", code, d + 3));
            reached[d + 3]++;
        end

        if (n > 0 && clean && !edge_in_reset[n - 1]) begin
            int ideal = clamp((levels[n - 1] + 0.5) * 1024.0, 1023);
            int error = int'(word) - ideal;
            judge(WORD_EXACT, word == 10'(expected_word[n - 1]),
                $sformatf("word %0d, expected %0d for sample %0d", word, expected_word[n - 1], n - 1));
            judge(WORD_IDEAL, error >= -IDEAL_TOLERANCE && error <= IDEAL_TOLERANCE,
                $sformatf("word %0d, %0d from the input %f", word, error, levels[n - 1]));
            if (word == '0) reached[WORD_ZERO]++;
            if (word == 10'd1023) reached[WORD_FULL]++;
            foreach (thresholds[i]) begin
                real offset = levels[n - 1] - thresholds[i];
                if (offset < 0.0 && offset >= -0.005) reached[BELOW + 2 * i]++;
                if (offset > 0.0 && offset <= 0.005) reached[ABOVE + 2 * i]++;
            end
            if (reset_pending) begin
                reached[RESET_RECOVERED]++;
                reset_pending = 1'b0;
            end
        end
        reset_seen = in_reset;
    endtask

    // resets
    initial begin
        #5.0 judge(RESET_CLEARS, word == '0 && code == '0,
            $sformatf("word %0d code %0d in the first reset", word, code));
        #5.0 rst_n = 1'b1;
        #(RESET1_CYCLE * PERIOD + RESET1_ASSERT - $realtime) rst_n = 1'b0;
        #((RESET1_CYCLE + 2) * PERIOD + RESET1_RELEASE - $realtime) rst_n = 1'b1;
        #(RESET2_CYCLE * PERIOD + RESET2_ASSERT - $realtime) rst_n = 1'b0;
        #((RESET2_CYCLE + 1) * PERIOD + RESET2_RELEASE - $realtime) rst_n = 1'b1;
    end

    // released holds
    initial forever begin
        @(posedge p2);
        if (release_ns[cycle] >= 0.0) #(release_ns[cycle]) hold = '0;
    end

    // phases, stimulus and checks
    initial begin
        logic [5:0] decided;
        real judged;

        int skew_ps;
        if ($value$plusargs("clock_skew_ps=%d", skew_ps)) clock_skew = skew_ps / 1000.0;
        make_plan();
        $display("logic_bench: plan cycles %0d", levels.size());

        for (int n = 0; n < levels.size(); n++) begin
            cycle = n;
            cycle_start = n * PERIOD;
            ready_seen = 1'b0;
            line_changes = 0;
            vin = levels[n];
            hold = held[n] >= 0 ? 6'b1 << held[n] : '0;
            p1 = 1'b1;
            #(P1_FALL) begin
                judge(LINES_GATED, !ready && (up | dn) == '0,
                    $sformatf("up %b dn %b ready %b in p1", up, dn, ready));
                p1 = 1'b0;
            end
            #(P2_RISE - P1_FALL) begin
                p2 = 1'b1;
                clk = 1'b0;
            end
            #(LINE_CHECK - P2_RISE) check_lines(decided);
            #(P2_FALL - LINE_CHECK) begin
                judged = residue;
                p2 = 1'b0;
                if (clock_skew == 0.0) clk = 1'b1;
            end
            if (clock_skew > 0.0) #(clock_skew) clk = 1'b1;
            #(READ_BACK - clock_skew) close_cycle(n, decided, judged);
            #(PERIOD - P2_FALL - READ_BACK);
        end

        for (int k = 0; k < CHECKS; k++)
            $display("logic_bench: check %s %0d %0d", check_names[k], evaluated[k], failed[k]);
        for (int k = 0; k < REACHES; k++) $display("logic_bench: reached %s %0d", reach_names[k], reached[k]);
        $display("logic_bench: end cycles %0d", levels.size());
        $finish;
    end

endmodule

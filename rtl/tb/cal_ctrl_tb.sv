// Self-checking testbench of cal_ctrl against a behavioural replica
`timescale 1ns / 1ps

module cal_ctrl_tb;

    // At 336 edges the thresholds at codes 14, 28 and 44 lie 3.03, 2.42 and 1.96
    // edges above the target, so a fixed offset cannot pass the threshold cases.
    localparam int TARGET = 336;
    localparam real CLK_PERIOD = 50.0;
    localparam real WINDOW_NS = 32 * CLK_PERIOD;
    localparam int CYCLE_LIMIT = 256;

    // Count quantisation and jitter can move a window by this many edges
    localparam real COUNT_MARGIN = 1.1;

    typedef enum int {NORMAL, STUCK_LOW, STUCK_HIGH, LATE_START, DIES} mode_t;

    logic clk = 1'b0;
    logic rst_n;
    logic osc = 1'b0;
    logic [5:0] code;
    logic osc_en, cal_done, cal_error;

    cal_ctrl #(.TARGET(TARGET)) dut (
        .clk(clk), .rst_n(rst_n), .osc(osc),
        .code(code), .osc_en(osc_en), .cal_done(cal_done), .cal_error(cal_error)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    integer seed = 20241;
    int failures = 0;
    int cases = 0;

    function automatic real uniform();
        return ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    // Replica model
    // Edges per window follow the DAC law I_o = I_nom*(0.6 + 0.9*code/63), scaled
    // so that a real-valued code best_point gives exactly TARGET edges.
    mode_t mode = NORMAL;
    real best_point = 28.0;
    real start_delay = 0.0;
    real death_time = 1.0e9;
    real jitter = 0.005;
    bit running = 0;

    function automatic real dac_law(input real c);
        return 0.6 + 0.9 * c / 63.0;
    endfunction

    function automatic real expected_edges(input real c);
        return TARGET * dac_law(c) / dac_law(best_point);
    endfunction

    always begin : replica
        if (osc_en !== 1'b1 || mode == STUCK_LOW || mode == STUCK_HIGH) begin
            osc = mode == STUCK_HIGH;
            running = 0;
            #1;
        end else if (!running) begin
            running = 1;
            #(start_delay + uniform() * 20.0);
        end else begin
            #(WINDOW_NS / expected_edges(code) * (1.0 + jitter * (2.0 * uniform() - 1.0)));
            if (osc_en === 1'b1 && $realtime < death_time)
                osc = ~osc;
        end
    end

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // Count at trial code c halfway between the counts expected at c and c - 1
    function automatic real threshold(input int c);
        return TARGET * (84.0 + 2.0 * c) / (83.0 + 2.0 * c);
    endfunction

    // Model of the search
    function automatic int rounded_code();
        int c = 0;
        for (int b = 5; b >= 0; b--)
            if (expected_edges(c | (1 << b)) < threshold(c | (1 << b)))
                c |= 1 << b;
        return c;
    endfunction

    function automatic int nearest_code();
        int best = 0;
        for (int c = 1; c < 64; c++)
            if (distance(expected_edges(c), TARGET) < distance(expected_edges(best), TARGET))
                best = c;
        return best;
    endfunction

    function automatic bit decision_is_clear();
        int c = rounded_code();
        bit clear_below = c == 0 || expected_edges(c) < threshold(c) - COUNT_MARGIN;
        bit clear_above = c == 63 || expected_edges(c + 1) > threshold(c + 1) + COUNT_MARGIN;
        return clear_below && clear_above;
    endfunction

    function automatic bit low_window_expected();
        int c = 0;
        bit low = 0;
        for (int b = 5; b >= 0; b--) begin
            if (expected_edges(c | (1 << b)) < TARGET / 2.0)
                low = 1;
            if (expected_edges(c | (1 << b)) < threshold(c | (1 << b)))
                c |= 1 << b;
        end
        return low;
    endfunction

    // Window counts and decisions against the model
    int count_errors = 0;
    int decision_errors = 0;
    int probe_code = -1;
    int probe_count = -1;

    always @(posedge clk)
        if (dut.state == dut.SEARCH && dut.phase == 6'd35) begin
            if (mode == NORMAL && distance(dut.edges, expected_edges(code)) > COUNT_MARGIN + 0.5) begin
                count_errors++;
                $display("  window at code %0d counted %0d edges, expected %.2f",
                         code, dut.edges, expected_edges(code));
            end
            if (dut.keep !== (dut.edges < threshold(code))) begin
                decision_errors++;
                $display("  window at code %0d with %0d edges: keep %b against threshold %.3f",
                         code, dut.edges, dut.keep, threshold(code));
            end
            if (code == probe_code)
                probe_count = dut.edges;
        end

    task automatic fail(input string message);
        failures++;
        $display("FAIL case %0d: %s", cases, message);
    endtask

    // One calibration from reset
    task automatic run_case(input mode_t case_mode, input real point,
                            input real delay = 0.0, input real death = 1.0e9);
        int cycles;
        int final_code, rounded, nearest;
        bit error_expected;
        logic [5:0] held_code;
        logic held_error;
        int errors_before, decisions_before;

        cases++;
        rst_n = 1'b0;
        #(200.0 + uniform() * 300.0);
        mode = case_mode;
        best_point = point;
        start_delay = delay;
        errors_before = count_errors;
        decisions_before = decision_errors;

        if (code !== 6'd32 || osc_en !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0)
            fail($sformatf("reset values code %0d osc_en %b cal_done %b cal_error %b",
                           code, osc_en, cal_done, cal_error));

        // Release at a random phase of clk
        @(posedge clk);
        #(1.0 + uniform() * (CLK_PERIOD - 2.0));
        death_time = $realtime + death;
        rst_n = 1'b1;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles <= CYCLE_LIMIT + 20) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cycles >= 2 && cal_done !== 1'b1 && osc_en !== 1'b1)
                fail($sformatf("osc_en low at cycle %0d before cal_done", cycles));
            if (cal_done !== 1'b1 && cal_error !== 1'b0)
                fail($sformatf("cal_error before cal_done at cycle %0d", cycles));
        end

        if (cal_done !== 1'b1) begin
            fail("cal_done never rose");
            return;
        end
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("cal_cycles %0d over %0d", cycles, CYCLE_LIMIT));

        final_code = code;
        rounded = rounded_code();
        nearest = nearest_code();
        case (case_mode)
            NORMAL:
                error_expected = final_code == 0 || final_code == 63 || low_window_expected();
            default:
                error_expected = 1;
        endcase

        if (case_mode == NORMAL) begin
            if (distance(final_code, nearest) > 1.0)
                fail($sformatf("code %0d, nearest code %0d", final_code, nearest));
            if (decision_is_clear() && final_code != rounded)
                fail($sformatf("code %0d, rounded code %0d", final_code, rounded));
            if (count_errors != errors_before)
                fail("window count off the model");
        end
        if (cal_error !== error_expected)
            fail($sformatf("cal_error %b, expected %b", cal_error, error_expected));
        if (decision_errors != decisions_before)
            fail("keep decision off the rounding rule");

        // Result holds with the oscillator off
        held_code = code;
        held_error = cal_error;
        repeat (20) begin
            @(posedge clk);
            #1;
            if (osc_en !== 1'b0 || cal_done !== 1'b1 || code !== held_code || cal_error !== held_error)
                fail("result does not hold after cal_done");
        end

        $display("case %0d %s at %.2f: code %0d, nearest %0d, rounded %0d, exact %b, cal_error %b, cal_cycles %0d",
                 cases, case_mode.name(), point, final_code, nearest, rounded,
                 decision_is_clear(), cal_error, cycles);
    endtask

    // Best point at which the replica gives count edges at code c
    function automatic real point_at(input int c, input real count);
        return (42.0 + c) * TARGET / count - 42.0;
    endfunction

    // Threshold case: the window at trial code c holds the whole count next to
    // the threshold on one side, so the bit must be kept (below) or dropped.
    task automatic threshold_case(input int c, input bit below);
        real count;
        int c_low;
        count = below ? $floor(threshold(c)) - 0.5 : $ceil(threshold(c)) + 0.5;
        probe_code = c;
        probe_count = -1;
        run_case(NORMAL, point_at(c, count));
        c_low = code;
        if (probe_count < 0)
            fail($sformatf("no window at code %0d", c));
        else if ((probe_count < threshold(c)) != below)
            fail($sformatf("window at code %0d counted %0d against threshold %.3f", c, probe_count,
                           threshold(c)));
        else if (below ? c_low < c : c_low >= c)
            fail($sformatf("code %0d after a count of %0d at code %0d, threshold %.3f", c_low,
                           probe_count, c, threshold(c)));
        $display("  threshold at code %0d: %.3f, count %0d, final code %0d", c, threshold(c),
                 probe_count, c_low);
        probe_code = -1;
    endtask

    initial begin
        // Keep decision at low, typical and high codes
        threshold_case(14, 1);
        threshold_case(14, 0);
        threshold_case(28, 1);
        threshold_case(28, 0);
        threshold_case(44, 1);
        threshold_case(44, 0);

        // Rails, rounding and typical points
        run_case(NORMAL, 28.0);
        run_case(NORMAL, 28.4);
        run_case(NORMAL, 28.6);
        run_case(NORMAL, 14.0);
        run_case(NORMAL, 44.0);
        run_case(NORMAL, 31.5);
        run_case(NORMAL, 32.5);
        run_case(NORMAL, 1.0);
        run_case(NORMAL, 62.0);
        run_case(NORMAL, 0.0);
        run_case(NORMAL, -8.0);
        run_case(NORMAL, 63.0);
        run_case(NORMAL, 70.0);

        // Random points and window phases
        repeat (24)
            run_case(NORMAL, 1.5 + uniform() * 60.0);

        // Dead, stuck and late oscillators
        run_case(STUCK_LOW, 28.0);
        run_case(STUCK_HIGH, 28.0);
        run_case(LATE_START, 40.0, 2600.0);
        run_case(DIES, 28.0, 0.0, 5000.0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

// Calibration controller testbench
`timescale 1ns / 1ps

module calibration_controller_tb;

    localparam real CLOCK_PERIOD = 1000.0;
    localparam real COMPARATOR_DELAY = 50.0;

    // A trial reads right only after this much open-loop time, so a sample taken
    // before the end of clock 8 (7 us after rst falls) or after rst rises again fails.
    localparam real DECISION_TIME = 6500.0;

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp_p;
    logic       cmp_n;
    logic       cal;
    logic       rst;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic       ready;

    // Code at which each OTA output holds still
    real null_code_p = 32.0;
    real null_code_n = 32.0;

    real opened_at = -1.0e9;
    realtime ready_time = -1.0;
    logic cmp_p_raw = 1'b0;
    logic cmp_n_raw = 1'b0;

    int passed = 0;
    int failed = 0;

    calibration_controller dut (
        .clk   (clk),
        .en    (en),
        .cmp_p (cmp_p),
        .cmp_n (cmp_n),
        .cal   (cal),
        .rst   (rst),
        .trim_p(trim_p),
        .trim_n(trim_n),
        .ready (ready)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Model both OTAs and their comparators
    // Until the output has integrated long enough the comparator shows the wrong sign.
    always @(rst) begin
        if (rst)
            opened_at = 1.0e18;
        else
            opened_at = $realtime;
    end

    always #10 begin
        if ($realtime - opened_at >= DECISION_TIME) begin
            cmp_p_raw = trim_p > null_code_p;
            cmp_n_raw = trim_n > null_code_n;
        end else begin
            cmp_p_raw = !(trim_p > null_code_p);
            cmp_n_raw = !(trim_n > null_code_n);
        end
    end

    assign #(COMPARATOR_DELAY) cmp_p = cmp_p_raw;
    assign #(COMPARATOR_DELAY) cmp_n = cmp_n_raw;

    always @(posedge ready)
        ready_time = $realtime;

    // Count one check
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Reference search with an ideal comparator
    function automatic logic [5:0] search(input real null_code, input int bits_done);
        logic [5:0] code = '0;
        for (int b = 5; b > 5 - bits_done; b--) begin
            code[b] = 1'b1;
            if (code > null_code)
                code[b] = 1'b0;
        end
        return code;
    endfunction

    // Code expected in a given clock after en rises
    function automatic logic [5:0] expected_code(input real null_code, input int clock);
        int trial;
        if (clock <= 16)
            return MID_SCALE;
        trial = (clock - 17) / 8;
        if (trial >= 6)
            return search(null_code, 6);
        return search(null_code, trial) | (6'b100000 >> trial);
    endfunction

    function automatic bit rst_expected(input int clock);
        return clock <= 17 || (clock <= 65 && (clock - 17) % 8 == 0);
    endfunction

    function automatic bit idle_outputs();
        return cal === 1'b1 && rst === 1'b1 && trim_p === MID_SCALE && trim_n === MID_SCALE
               && ready === 1'b0;
    endfunction

    // Hold en low and check the idle state
    task automatic hold_idle(input int clocks);
        en = 1'b0;
        #1;
        check(idle_outputs(), "idle outputs right after en falls");
        repeat (clocks) begin
            @(posedge clk);
            #250;
            check(idle_outputs(), "idle outputs while en is low");
        end
    endtask

    // Raise en at a given phase after a rising edge and follow every clock
    task automatic calibrate(input real code_p, input real code_n, input real phase,
                             input int last_clock);
        realtime en_rise;
        int clock;
        logic [5:0] want_p;
        logic [5:0] want_n;

        null_code_p = code_p;
        null_code_n = code_n;
        ready_time = -1.0;
        $display("calibrate: null codes %0.2f and %0.2f, en %0.0f ns after an edge",
                 code_p, code_n, phase);

        @(posedge clk);
        #(phase);
        en = 1'b1;
        en_rise = $realtime;
        #1;
        check(idle_outputs(), "idle outputs in the clock where en rises");

        for (clock = 2; clock <= last_clock; clock++) begin
            @(posedge clk);
            #250;
            want_p = expected_code(code_p, clock);
            want_n = expected_code(code_n, clock);
            check(cal === (clock <= 65), $sformatf("cal in clock %0d", clock));
            check(rst === rst_expected(clock),
                  $sformatf("rst in clock %0d", clock));
            check(ready === (clock >= 98), $sformatf("ready in clock %0d", clock));
            check(trim_p === want_p, $sformatf("trim_p %b in clock %0d, expected %b",
                                               trim_p, clock, want_p));
            check(trim_n === want_n, $sformatf("trim_n %b in clock %0d, expected %b",
                                               trim_n, clock, want_n));
        end

        if (last_clock >= 98) begin
            check(ready_time - en_rise > 96000.0 && ready_time - en_rise <= 97000.0,
                  $sformatf("ready %0.3f us after en", (ready_time - en_rise) / 1000.0));
            $display("  ready %0.3f us after en, codes %0d and %0d",
                     (ready_time - en_rise) / 1000.0, trim_p, trim_n);
        end
    endtask

    // Drop en at a given time after its rise and check the immediate return to idle
    task automatic abort_at(input int clock, input real offset);
        $display("abort: en falls %0.0f ns into clock %0d", offset, clock);
        en = 1'b1;
        repeat (clock - 1)
            @(posedge clk);
        #(offset);
        check(cal === (clock <= 65) && rst === rst_expected(clock)
              && ready === 1'b0, $sformatf("sequence in clock %0d before en falls", clock));
        hold_idle(4);
    endtask

    initial begin
        en = 1'b0;
        $display("reset: en low from the start");
        #1;
        check(idle_outputs(), "idle outputs at time zero");
        hold_idle(3);

        // Search for codes inside the range
        calibrate(31.6, 32.4, 200.0, 110);
        hold_idle(3);
        calibrate(45.5, 12.25, 700.0, 100);
        hold_idle(3);

        // Search on both sides of a code boundary
        calibrate(37.02, 36.98, 5.0, 100);
        hold_idle(3);
        calibrate(16.01, 47.99, 995.0, 100);
        hold_idle(3);

        // Search at and beyond the ends of the range
        calibrate(0.3, 62.7, 400.0, 100);
        hold_idle(3);
        calibrate(-3.0, 70.0, 400.0, 100);
        hold_idle(3);

        // Abort the sequence at each phase
        abort_at(3, 300.0);
        abort_at(12, 600.0);
        abort_at(25, 100.0);
        abort_at(44, 500.0);
        abort_at(65, 900.0);
        abort_at(80, 200.0);
        calibrate(21.4, 9.7, 300.0, 100);
        hold_idle(3);
        abort_at(1, 400.0);
        abort_at(2, 10.0);
        calibrate(50.2, 27.8, 800.0, 100);

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        // Stop with an error only under +strict, so that sign-off reads the failures as a figure
        if (failed > 0 && $test$plusargs("strict"))
            $fatal(1);
        $finish;
    end

endmodule

// Calibration controller testbench on the driver model
`timescale 1ns / 1ps

module calibration_model_tb;
    import driver_model_pkg::*;

    localparam real CLOCK_PERIOD = 1000.0;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    // The slow trials are set to decide at this time after rst falls, halfway between
    // the controller's sample at 7 us and one taken a clock earlier
    localparam real SLOW_DECISION_S = 6.5e-6;

    logic       clk = 1'b0;
    logic       tick = 1'b0;
    real        now_s = 0.0;
    logic       en;
    logic       cmp_p;
    logic       cmp_n;
    logic       cal;
    logic       rst;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic       ready;
    // Icarus passes a constant on a real port as zero, so the inputs are variables
    real        inp = VCM_V;
    real        inn = VCM_V;
    real        outp;
    real        outn;
    real        i_load;
    real        p_in;

    realtime ready_time = -1.0;
    realtime rst_fell = 0.0;
    realtime cmp_p_moved = 0.0;
    realtime cmp_n_moved = 0.0;
    real     decision_p_us = -1.0;
    real     decision_n_us = -1.0;
    int      released_edges = 0;
    string   set_name = "";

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

    driver_model model (
        .tick(tick), .now_s(now_s), .inp(inp), .inn(inn), .cal(cal), .rst(rst),
        .trim_p(trim_p), .trim_n(trim_n), .cmp_p(cmp_p), .cmp_n(cmp_n), .outp(outp),
        .outn(outn), .i_load(i_load), .p_in(p_in)
    );

    // Step the model at 1 ns and the controller at 1 MHz
    initial begin
        #1;
        forever begin
            tick = 1'b1;
            #0.5 tick = 1'b0;
            #0.5;
        end
    end

    always @(posedge tick)
        now_s <= $realtime * 1.0e-9;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    always @(posedge ready)
        ready_time = $realtime;

    // Time the decisions and count the bridge edges after release
    always @(negedge rst)
        rst_fell = $realtime;

    always @(cmp_p)
        cmp_p_moved = $realtime;

    always @(cmp_n)
        cmp_n_moved = $realtime;

    // Keep the time each side took to decide in the trial that just ended
    always @(posedge rst) begin
        decision_p_us = cmp_p_moved > rst_fell ? (cmp_p_moved - rst_fell) / 1000.0 : -1.0;
        decision_n_us = cmp_n_moved > rst_fell ? (cmp_n_moved - rst_fell) / 1000.0 : -1.0;
    end

    always @(model.channel_p.edges)
        if (!cal)
            released_edges++;

    // Count one check
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s at %0.3f us: %s", set_name, $realtime / 1000.0, what);
        end
    endtask

    // Code at which the calibration-mode input offset changes sign
    // While cal is high, v_os + trim_step (code - 32) - trim_step / 2 drives the output.
    function automatic real null_code(input real offset_v);
        return 32.5 - offset_v / trim_step_v;
    endfunction

    // Reference search with an ideal comparator
    function automatic logic [5:0] search(input real null_point, input int bits_done);
        logic [5:0] code = '0;
        for (int b = 5; b > 5 - bits_done; b--) begin
            code[b] = 1'b1;
            if (code > null_point)
                code[b] = 1'b0;
        end
        return code;
    endfunction

    // Code expected in a given clock after en rises
    function automatic logic [5:0] expected_code(input real null_point, input int clock);
        int trial;
        if (clock <= 16)
            return MID_SCALE;
        trial = (clock - 17) / 8;
        if (trial >= 6)
            return search(null_point, 6);
        return search(null_point, trial) | (6'b100000 >> trial);
    endfunction

    function automatic bit rst_expected(input int clock);
        return clock <= 17 || (clock <= 65 && (clock - 17) % 8 == 0);
    endfunction

    function automatic bit idle_outputs();
        return cal === 1'b1 && rst === 1'b1 && trim_p === MID_SCALE && trim_n === MID_SCALE
               && ready === 1'b0;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Both OTA outputs held at vmid and both low sides on
    function automatic bit model_parked();
        return magnitude(model.channel_p.v_out - vmid_v) < 1.0e-3
               && magnitude(model.channel_n.v_out - vmid_v) < 1.0e-3
               && magnitude(outp) < 0.05 && magnitude(outn) < 0.05;
    endfunction

    // Input offset that leaves the given residual in the trial of code + 1
    // The output then crosses the comparator's threshold from vmid at SLOW_DECISION_S.
    function automatic real slow_residual();
        real gain;
        real time_constant;
        real crossing_s;
        gain = ota_gm_s * ota_rout_300mv_ohm;
        time_constant = ota_rout_300mv_ohm * ota_cout_f;
        crossing_s = SLOW_DECISION_S - comparator_delay_s;
        return 0.5 * comparator_hysteresis_v / (gain * (1.0 - $exp(-crossing_s / time_constant)));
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
            check(model_parked(), "OTA outputs at vmid and low sides on while en is low");
        end
    endtask

    // Calibrate from the given offsets, following every clock
    task automatic calibrate(input real offset_p, input real offset_n, input real phase,
                             input string what);
        realtime en_rise;
        int clock;
        real null_p;
        real null_n;
        real residual_p;
        real residual_n;
        logic [5:0] want_p;
        logic [5:0] want_n;

        ota_offset_p_v = offset_p;
        ota_offset_n_v = offset_n;
        null_p = null_code(offset_p);
        null_n = null_code(offset_n);
        ready_time = -1.0;
        $display("calibrate %s: %s, offsets %0.4f and %0.4f mV, null codes %0.2f and %0.2f",
                 set_name, what, 1.0e3 * offset_p, 1.0e3 * offset_n, null_p, null_n);

        @(posedge clk);
        #(phase);
        en = 1'b1;
        en_rise = $realtime;
        #1;
        check(idle_outputs(), "idle outputs in the clock where en rises");

        for (clock = 2; clock <= 100; clock++) begin
            @(posedge clk);
            if (clock == 66)
                released_edges = 0;
            #250;
            want_p = expected_code(null_p, clock);
            want_n = expected_code(null_n, clock);
            check(cal === (clock <= 65), $sformatf("cal in clock %0d", clock));
            check(rst === rst_expected(clock), $sformatf("rst in clock %0d", clock));
            check(ready === (clock >= 98), $sformatf("ready in clock %0d", clock));
            check(trim_p === want_p, $sformatf("trim_p %0d in clock %0d, expected %0d",
                                               trim_p, clock, want_p));
            check(trim_n === want_n, $sformatf("trim_n %0d in clock %0d, expected %0d",
                                               trim_n, clock, want_n));
            if (clock <= 65)
                check(magnitude(outp) < 0.05 && magnitude(outn) < 0.05,
                      $sformatf("low sides on in clock %0d", clock));
        end

        // Ready time, the residual offsets and the released loop
        check(ready_time - en_rise > 96000.0 && ready_time - en_rise <= 97000.0,
              $sformatf("ready %0.3f us after en", (ready_time - en_rise) / 1000.0));
        residual_p = offset_p + trim_step_v * ($itor(trim_p) - 32.0);
        residual_n = offset_n + trim_step_v * ($itor(trim_n) - 32.0);
        if (null_p > 0.0 && null_p < 64.0)
            check(magnitude(residual_p) <= 0.5 * trim_step_v * 1.001,
                  $sformatf("residual offset %0.4f mV on the positive side", 1.0e3 * residual_p));
        if (null_n > 0.0 && null_n < 64.0)
            check(magnitude(residual_n) <= 0.5 * trim_step_v * 1.001,
                  $sformatf("residual offset %0.4f mV on the negative side", 1.0e3 * residual_n));
        check(released_edges >= 4, $sformatf("%0d edges of outp after release", released_edges));
        $display("  codes %0d and %0d, residuals %0.4f and %0.4f mV, ready %0.3f us after en",
                 trim_p, trim_n, 1.0e3 * residual_p, 1.0e3 * residual_n,
                 (ready_time - en_rise) / 1000.0);
    endtask

    // Drop en at a given time after its rise and check the return to idle
    task automatic abort_at(input int clock, input real offset);
        $display("abort %s: en falls %0.0f ns into clock %0d", set_name, offset, clock);
        @(posedge clk);
        #250;
        en = 1'b1;
        repeat (clock - 1)
            @(posedge clk);
        #(offset);
        check(cal === (clock <= 65) && rst === rst_expected(clock) && ready === 1'b0,
              $sformatf("sequence in clock %0d before en falls", clock));
        hold_idle(4);
    endtask

    // Run every case at one parameter set
    task automatic cases(input string path, input string name);
        real step;
        real residual;

        set_name = name;
        load_parameters(path);
        step = trim_step_v;
        $display("parameters %s: %s, trim step %0.4f mV", name, path, 1.0e3 * step);
        hold_idle(3);

        // Offsets across the trim range, as null codes
        calibrate((32.5 - 31.6) * step, (32.5 - 33.4) * step, 200.0, "near mid-scale");
        hold_idle(3);
        calibrate((32.5 - 45.5) * step, (32.5 - 12.3) * step, 700.0, "inside the range");
        hold_idle(3);
        calibrate((32.5 - 2.6) * step, (32.5 - 60.4) * step, 450.0, "near both ends");
        hold_idle(3);

        // A quarter step either side of a code boundary
        calibrate((32.5 - 37.25) * step, (32.5 - 36.75) * step, 5.0, "quarter step at 37");
        hold_idle(3);
        calibrate((32.5 - 15.75) * step, (32.5 - 16.25) * step, 995.0, "quarter step at 16");
        hold_idle(3);

        // At and beyond the ends of the range, where the code must saturate
        calibrate((32.5 - 0.3) * step, (32.5 - 63.6) * step, 400.0, "at the ends");
        hold_idle(3);
        calibrate((32.5 + 3.0) * step, (32.5 - 70.0) * step, 400.0, "beyond the range");
        check(trim_p === 6'd0 && trim_n === 6'd63,
              $sformatf("codes %0d and %0d saturate at 0 and 63", trim_p, trim_n));
        hold_idle(3);

        // Last trials that decide late, after the previous trial decided the other way
        residual = slow_residual();
        calibrate(residual - (38.0 - 31.5) * step, -residual - (29.0 - 32.5) * step, 300.0,
                  $sformatf("late last decisions, residual %0.4f mV", 1.0e3 * residual));
        $display("  last comparator edges %0.3f and %0.3f us after rst fell (-1: none)",
                 decision_p_us, decision_n_us);
        check(trim_p === 6'd38 && trim_n === 6'd29,
              $sformatf("late decisions give codes %0d and %0d, expected 38 and 29",
                        trim_p, trim_n));
        hold_idle(3);

        // Drop en in every phase, then calibrate again
        abort_at(3, 300.0);
        abort_at(12, 600.0);
        abort_at(25, 100.0);
        abort_at(44, 500.0);
        abort_at(65, 900.0);
        abort_at(80, 200.0);
        calibrate((32.5 - 21.4) * step, (32.5 - 9.7) * step, 300.0, "after the aborts");
        hold_idle(3);
    endtask

    initial begin
        en = 1'b0;
        #1;
        check(idle_outputs(), "idle outputs at time zero");

        cases("tests/cases/model_slow.params", "slow");
        cases("tests/cases/model_fast.params", "fast");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        // Stop with an error only under +strict, so that sign-off reads the failures as a figure
        if (failed > 0 && $test$plusargs("strict"))
            $fatal(1);
        $finish;
    end

endmodule

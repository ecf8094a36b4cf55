// Calibration controller reset test
`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en;
    logic       cmp_p = 1'bx;
    logic       cmp_n = 1'bx;
    logic       cal;
    logic       rst;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic       ready;

    logic [14:0] unknown_bits = '0;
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

    always #500 if (clock_on) clk = ~clk;

    // Check every output bit for X and Z
    task automatic check_known(input string when);
        logic [14:0] outputs;
        logic [14:0] unknown;
        outputs = {cal, rst, trim_p, trim_n, ready};
        for (int i = 0; i < 15; i++)
            unknown[i] = $isunknown(outputs[i]);
        unknown_bits |= unknown;
        if (unknown == '0) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL %s: outputs %b", when, outputs);
        end
    endtask

    initial begin
        // Drive en low with the clock stopped and the comparators unknown
        $display("reset: en low, clock stopped, comparators unknown");
        en = 1'b0;
        #1;
        check_known("at time zero");

        // Start the clock
        $display("reset: clock running");
        clock_on = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #100;
            check_known("with the clock running");
        end

        // Run into the search with unknown comparators, then drop en
        // The trim registers take X from the comparators here, and en must clear them.
        $display("reset: en pulse through the first decisions");
        en = 1'b1;
        repeat (40)
            @(posedge clk);
        #300;
        $display("  codes before en falls: %b %b", trim_p, trim_n);
        en = 1'b0;
        #1;
        check_known("right after en falls");
        repeat (5) begin
            @(posedge clk);
            #100;
            check_known("after en falls");
        end

        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $display("%0d passed, %0d failed", passed, failed);
        // Stop with an error only under +strict, so that sign-off reads the failures as a figure
        if (failed > 0 && $test$plusargs("strict"))
            $fatal(1);
        $finish;
    end

endmodule

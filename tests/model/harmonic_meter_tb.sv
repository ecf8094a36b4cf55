// Harmonic meter testbench
`timescale 1ns / 1ps

module harmonic_meter_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real SAMPLE_S = 100.0e-9;

    logic tick = 1'b0;
    real  now_s = 0.0;
    real  sample = 0.0;
    real  frequency_hz = 2000.0;
    real  start_s = 0.25e-3;

    // Waveform: mean + a1 sin(w t + p1) + a3 sin(3 w t + p3) + a11 sin(11 w t)
    real mean_a = 0.0;
    real a1 = 0.0;
    real p1 = 0.0;
    real a3 = 0.0;
    real p3 = 0.0;
    real a11 = 0.0;

    int passed = 0;
    int failed = 0;

    harmonic_meter meter (
        .tick(tick), .now_s(now_s), .sample(sample), .frequency_hz(frequency_hz),
        .start_s(start_s)
    );

    function automatic real waveform(input real at_s);
        real omega;
        omega = 2.0 * PI * frequency_hz;
        return mean_a + a1 * $sin(omega * at_s + p1 * PI / 180.0)
               + a3 * $sin(3.0 * omega * at_s + p3 * PI / 180.0) + a11 * $sin(11.0 * omega * at_s);
    endfunction

    // Report one check
    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    function automatic bit near(input real value, input real want, input real tolerance);
        return value >= want - tolerance && value <= want + tolerance;
    endfunction

    // Feed the waveform to the meter from zero up to stop_s
    task automatic feed(input real stop_s);
        int steps;
        steps = int'($ceil(stop_s / SAMPLE_S));
        now_s = 0.0;
        sample = waveform(0.0);
        meter.restart();
        for (int step = 0; step <= steps; step++) begin
            #1 tick = 1'b1;
            #1 tick = 1'b0;
            now_s = (step + 1) * SAMPLE_S;
            sample = waveform(now_s);
        end
    endtask

    initial begin
        // Fundamental with a known third harmonic, a mean and an 11th outside the sum
        mean_a = 1.0e-3;
        a1 = 5.0e-3;
        p1 = 0.0;
        a3 = 0.2e-3;
        p3 = 30.0;
        a11 = 0.5e-3;
        feed(0.76e-3);
        check("meter_complete", meter.complete(), "window 0.25 to 0.75 ms covered");
        check("meter_thd", near(meter.thd_pct(), 4.0, 0.01),
              $sformatf("thd %.5f %%, expected 4", meter.thd_pct()));
        check("meter_fundamental", near(meter.magnitude(1), 5.0e-3, 5.0e-7),
              $sformatf("%.6g A, expected 5e-3", meter.magnitude(1)));
        check("meter_third", near(meter.magnitude(3), 0.2e-3, 2.0e-7),
              $sformatf("%.6g A, expected 2e-4", meter.magnitude(3)));
        check("meter_third_phase", near(meter.phase_deg(3), 30.0, 0.1),
              $sformatf("%.3f degrees, expected 30", meter.phase_deg(3)));
        check("meter_mean", near(meter.magnitude(0), 1.0e-3, 1.0e-7),
              $sformatf("%.6g A, expected 1e-3", meter.magnitude(0)));
        check("meter_mean_square",
              near(meter.mean_square(), 1.0e-6 + 12.5e-6 + 0.02e-6 + 0.125e-6, 1.0e-9),
              $sformatf("%.6g A2, expected 1.3645e-5", meter.mean_square()));

        // Inverted fundamental and a third in cosine phase
        p1 = 180.0;
        p3 = 90.0;
        a11 = 0.0;
        feed(0.76e-3);
        check("meter_inverted_phase", near(meter.phase_deg(1), 180.0, 0.1)
              || near(meter.phase_deg(1), -180.0, 0.1),
              $sformatf("%.3f degrees, expected 180", meter.phase_deg(1)));
        check("meter_cosine_phase", near(meter.phase_deg(3), 90.0, 0.1),
              $sformatf("%.3f degrees, expected 90", meter.phase_deg(3)));
        check("meter_thd_inverted", near(meter.thd_pct(), 4.0, 0.01),
              $sformatf("thd %.5f %%, expected 4", meter.thd_pct()));

        // A period that does not fall on the sample grid
        frequency_hz = 1700.0;
        p1 = 0.0;
        a3 = 0.1e-3;
        feed(0.25e-3 + 1.0 / 1700.0 + 1.0e-6);
        check("meter_off_grid", near(meter.thd_pct(), 2.0, 0.01),
              $sformatf("thd %.5f %% at 1.7 kHz, expected 2", meter.thd_pct()));

        // A run that stops inside the window
        frequency_hz = 2000.0;
        feed(0.7e-3);
        check("meter_short_run", !meter.complete(), "a run that stops at 0.7 ms is incomplete");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

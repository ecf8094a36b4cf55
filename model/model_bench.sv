// Audio bench of the driver model
`timescale 1ns / 1ps

module model_bench;
    import driver_model_pkg::*;

    localparam real PI = 3.14159265358979323846;
    localparam real DEFAULT_START_S = 0.25e-3;
    localparam real RELEASE_S = 10.0e-6;
    localparam real ENABLE_S = 1.0e-6;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       tick = 1'b0;
    logic       clk = 1'b0;
    real        now_s = 0.0;
    real        inp = VCM_V;
    real        inn = VCM_V;
    real        i_load;
    real        p_in;
    real        outp;
    real        outn;
    logic       cal;
    logic       rst;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic       cmp_p;
    logic       cmp_n;

    logic       pinned = 1'b1;
    logic       calibrating = 1'b0;
    logic       en = 1'b0;
    logic       controller_cal;
    logic       controller_rst;
    logic [5:0] controller_trim_p;
    logic [5:0] controller_trim_n;
    logic       ready;
    real        ready_s = -1.0;

    real   depth = 0.7;
    real   frequency_hz = 2000.0;
    real   stop_s = -1.0;
    real   window_start_s = DEFAULT_START_S;
    string mode = "audio";
    string parameter_file;
    real   window_end_s;
    real   amplitude_v;
    real   load_power_w;
    real   input_power_w;
    real   gain_db;
    real   impedance_ohm;

    driver_model dut (
        .tick(tick), .now_s(now_s), .inp(inp), .inn(inn), .cal(cal), .rst(rst),
        .trim_p(trim_p), .trim_n(trim_n), .cmp_p(cmp_p), .cmp_n(cmp_n), .outp(outp),
        .outn(outn), .i_load(i_load), .p_in(p_in)
    );

    calibration_controller controller (
        .clk(clk), .en(en), .cmp_p(cmp_p), .cmp_n(cmp_n), .cal(controller_cal),
        .rst(controller_rst), .trim_p(controller_trim_p), .trim_n(controller_trim_n),
        .ready(ready)
    );

    harmonic_meter current_meter (
        .tick(tick), .now_s(now_s), .sample(i_load), .frequency_hz(frequency_hz),
        .start_s(window_start_s)
    );

    harmonic_meter #(.HARMONICS(0)) power_meter (
        .tick(tick), .now_s(now_s), .sample(p_in), .frequency_hz(frequency_hz),
        .start_s(window_start_s)
    );

    harmonic_meter #(.HARMONICS(0)) outp_meter (
        .tick(tick), .now_s(now_s), .sample(outp), .frequency_hz(frequency_hz),
        .start_s(window_start_s)
    );

    harmonic_meter #(.HARMONICS(0)) outn_meter (
        .tick(tick), .now_s(now_s), .sample(outn), .frequency_hz(frequency_hz),
        .start_s(window_start_s)
    );

    // Codes pinned at mid-scale, or the controller's search
    assign cal = calibrating ? controller_cal : pinned;
    assign rst = calibrating ? controller_rst : pinned;
    assign trim_p = calibrating ? controller_trim_p : MID_SCALE;
    assign trim_n = calibrating ? controller_trim_n : MID_SCALE;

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

    always #500 clk = ~clk;

    // Differential tone of peak depth x vdd around vcm
    always @(posedge tick) begin
        inp <= VCM_V + 0.5 * amplitude_v * $sin(2.0 * PI * frequency_hz * (now_s + STEP_S));
        inn <= VCM_V - 0.5 * amplitude_v * $sin(2.0 * PI * frequency_hz * (now_s + STEP_S));
    end

    always @(posedge ready)
        ready_s = $realtime * 1.0e-9;

    // Read one numeric run-time setting
    function automatic real setting(input string name, input real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        if (!is_number(text))
            $fatal(1, "model: setting %s is not a number: '%s'", name, text);
        return text.atoreal();
    endfunction

    initial begin
        // Read the parameters and the settings
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "model: no parameter file, give +params=PATH");
        load_parameters(parameter_file);
        depth = setting("depth", 0.7);
        frequency_hz = setting("frequency_hz", 2000.0);
        stop_s = setting("stop_s", -1.0);
        window_start_s = setting("start_s", DEFAULT_START_S);
        void'($value$plusargs("mode=%s", mode));
        if (mode != "audio" && mode != "calibration")
            $fatal(1, "model: mode must be audio or calibration, not '%s'", mode);
        if (frequency_hz <= 0.0)
            $fatal(1, "model: frequency_hz must be positive");
        if (window_start_s <= RELEASE_S)
            $fatal(1, "model: start_s = %g s must come after the release at %g s", window_start_s,
                   RELEASE_S);
        // The measured period: one signal period from start_s
        window_end_s = window_start_s + 1.0 / frequency_hz;
        if (stop_s < 0.0)
            stop_s = window_end_s > 0.75e-3 ? window_end_s : 0.75e-3;
        if (stop_s < window_end_s)
            $fatal(1, "model: stop_s = %g s ends before the measured period (%g s)", stop_s,
                   window_end_s);
        amplitude_v = depth * vdd_v;
        $display("model: %s, depth %g, %g Hz, %g s, parameters %s", mode, depth,
                 frequency_hz, stop_s, parameter_file);

        // Release the pinned codes, or enable the controller
        calibrating = mode == "calibration";
        if (calibrating) begin
            #(ENABLE_S * 1.0e9);
            en = 1'b1;
        end else begin
            #(RELEASE_S * 1.0e9);
            pinned = 1'b0;
        end

        while (now_s < stop_s)
            @(posedge tick);
        @(posedge tick);

        // Take the figures over the measured period
        if (!current_meter.complete() || !power_meter.complete())
            $fatal(1, "model: the measured period was not covered");
        if (calibrating && (ready_s < 0.0 || ready_s > window_start_s))
            $fatal(1, "model: ready did not rise before the measured period");
        impedance_ohm = $sqrt(load_r_ohm * load_r_ohm
                              + (2.0 * PI * frequency_hz * load_l_h)
                                * (2.0 * PI * frequency_hz * load_l_h));
        gain_db = 20.0 * $log10(current_meter.magnitude(1) * impedance_ohm / amplitude_v);
        load_power_w = load_r_ohm * current_meter.mean_square();
        input_power_w = power_meter.magnitude(0);

        $display("model: pin means %.4f V (outp) and %.4f V (outn)", outp_meter.magnitude(0),
                 outn_meter.magnitude(0));
        $display("thd_pct = %.6g", current_meter.thd_pct());
        $display("gain_db = %.6g", gain_db);
        $display("efficiency_pct = %.6g", 100.0 * load_power_w / input_power_w);
        $display("load_power_mw = %.6g", 1.0e3 * load_power_w);
        $display("input_power_mw = %.6g", 1.0e3 * input_power_w);
        if (calibrating) begin
            $display("trim_p_code = %0d", trim_p);
            $display("trim_n_code = %0d", trim_n);
            $display("ready_us = %.6g", 1.0e6 * ready_s);
        end
        $finish;
    end
endmodule

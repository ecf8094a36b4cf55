// Harmonic meter over one period
`timescale 1ns / 1ps

module harmonic_meter #(
    parameter int HARMONICS = 10
) (
    input logic tick,
    input real  now_s,
    input real  sample,
    input real  frequency_hz,
    input real  start_s
);
    localparam real PI = 3.14159265358979323846;

    real cosine_sum[HARMONICS + 1];
    real sine_sum[HARMONICS + 1];
    real square_sum;
    real covered_s;
    real last_s;
    real last_sample;
    bit  started;

    // Integrate one straight piece of the waveform by the trapezoid rule
    task automatic accumulate(input real from_s, input real from_value, input real to_s,
                              input real to_value);
        real width;
        real omega;
        width = to_s - from_s;
        omega = 2.0 * PI * frequency_hz;
        for (int k = 0; k <= HARMONICS; k++) begin
            cosine_sum[k] += 0.5 * width * (from_value * $cos(k * omega * from_s)
                                            + to_value * $cos(k * omega * to_s));
            sine_sum[k] += 0.5 * width * (from_value * $sin(k * omega * from_s)
                                          + to_value * $sin(k * omega * to_s));
        end
        square_sum += 0.5 * width * (from_value * from_value + to_value * to_value);
        covered_s += width;
    endtask

    // Forget every sample taken so far
    task automatic restart();
        for (int k = 0; k <= HARMONICS; k++) begin
            cosine_sum[k] = 0.0;
            sine_sum[k] = 0.0;
        end
        square_sum = 0.0;
        covered_s = 0.0;
        started = 1'b0;
    endtask

    initial
        restart();

    always @(posedge tick) begin
        real window_end_s;
        real from_s;
        real to_s;
        window_end_s = start_s + 1.0 / frequency_hz;

        // Clip each sample interval to the window, interpolating at its ends
        if (started && now_s > start_s && last_s < window_end_s && now_s > last_s) begin
            from_s = last_s < start_s ? start_s : last_s;
            to_s = now_s > window_end_s ? window_end_s : now_s;
            accumulate(from_s, interpolate(from_s), to_s, interpolate(to_s));
        end
        last_s = now_s;
        last_sample = sample;
        started = 1'b1;
    end

    function automatic real interpolate(input real at_s);
        return last_sample + (sample - last_sample) * (at_s - last_s) / (now_s - last_s);
    endfunction

    function automatic real period_s();
        return 1.0 / frequency_hz;
    endfunction

    // The window has been covered to within one part in a million
    function automatic bit complete();
        return frequency_hz > 0.0 && covered_s > period_s() * (1.0 - 1.0e-6);
    endfunction

    // Peak amplitude of harmonic k, the mean for k = 0
    function automatic real magnitude(input int k);
        if (k == 0)
            return cosine_sum[0] / period_s();
        return 2.0 / period_s() * $sqrt(cosine_sum[k] * cosine_sum[k] + sine_sum[k] * sine_sum[k]);
    endfunction

    // Phase of harmonic k against sin(2 pi k f t), in degrees
    function automatic real phase_deg(input int k);
        return $atan2(cosine_sum[k], sine_sum[k]) * 180.0 / PI;
    endfunction

    function automatic real mean_square();
        return square_sum / period_s();
    endfunction

    // THD of harmonics 2 to HARMONICS against the fundamental
    function automatic real thd_pct();
        real sum;
        sum = 0.0;
        for (int k = 2; k <= HARMONICS; k++)
            sum += magnitude(k) * magnitude(k);
        return 100.0 * $sqrt(sum) / magnitude(1);
    endfunction
endmodule

`timescale 1ns / 1ps

// Frequency runs of the ladder model, with the parameters of +ladder_parameters=FILE:
//   +mode=edge +f_low=HZ +f_high=HZ    band edge, 3 dB below the 100 kHz gain, by bisection inside the bracket
//   +mode=sweep +freqs=FILE            transresistance and phase at each frequency of the file
//   +mode=thd +freq=HZ +amplitude=A    harmonics of vout and the THD
module model_tb;

    localparam int HARMONICS = 9;
    localparam real PI = 3.14159265358979;
    localparam real F_REF = 100e3;
    localparam real SMALL = 1e-6;
    localparam real SETTLE_US = 10.0;
    localparam int  BISECTIONS = 14;

    real        iin = 0.0;
    logic [6:0] sel = '0;
    logic       level = 1'b0;
    logic       active = 1'b0;
    real        vout;
    real        ipad;

    real harmonic_mag [1:HARMONICS];
    real harmonic_phase [1:HARMONICS];

    ladder dut (.iin(iin), .sel(sel), .level(level), .active(active), .vout(vout), .ipad(ipad));

    // a sine from rest, then vout correlated with each harmonic over whole periods; the bench samples between
    // the model's steps, and iin holds its mid-step value over each step
    task automatic tone(input real freq, input real amplitude, input int periods);
        real h;
        real t;
        real y;
        real sum_sin [1:HARMONICS];
        real sum_cos [1:HARMONICS];
        real norm_sin [1:HARMONICS];
        real norm_cos [1:HARMONICS];
        int  settle_steps;
        int  window_steps;
        h = dut.step_ns * 1e-9;
        settle_steps = $rtoi(SETTLE_US * 1e-6 / h);
        window_steps = $rtoi(periods / freq / h + 0.5);
        for (int m = 1; m <= HARMONICS; m++) begin
            sum_sin[m] = 0.0;
            sum_cos[m] = 0.0;
            norm_sin[m] = 0.0;
            norm_cos[m] = 0.0;
        end
        dut.reset();
        for (int n = 0; n < settle_steps + window_steps; n++) begin
            t = (n + 0.5) * h;
            iin = amplitude * $sin(2.0 * PI * freq * t);
            #(dut.step_ns);
            if (n >= settle_steps) begin
                y = vout - dut.vout_rest;
                for (int m = 1; m <= HARMONICS; m++) begin
                    sum_sin[m] += y * $sin(2.0 * PI * m * freq * (t + 0.5 * h));
                    sum_cos[m] += y * $cos(2.0 * PI * m * freq * (t + 0.5 * h));
                    norm_sin[m] += $sin(2.0 * PI * m * freq * (t + 0.5 * h)) ** 2;
                    norm_cos[m] += $cos(2.0 * PI * m * freq * (t + 0.5 * h)) ** 2;
                end
            end
        end
        iin = 0.0;
        for (int m = 1; m <= HARMONICS; m++) begin
            harmonic_mag[m] = $sqrt((sum_sin[m] / norm_sin[m]) ** 2 + (sum_cos[m] / norm_cos[m]) ** 2);
            harmonic_phase[m] = 180.0 / PI * $atan2(sum_cos[m] / norm_cos[m], sum_sin[m] / norm_sin[m]);
        end
    endtask

    function automatic int periods_for(input real freq);
        return freq < 1e6 ? 1 : 12;
    endfunction

    task automatic gain_at(input real freq, output real gain);
        tone(freq, SMALL, periods_for(freq));
        gain = harmonic_mag[1] / SMALL;
    endtask

    task automatic run_edge();
        real f_low;
        real f_high;
        real f_mid;
        real reference;
        real target;
        real gain;
        if (!$value$plusargs("f_low=%f", f_low) || !$value$plusargs("f_high=%f", f_high))
            $fatal(1, "model_tb: edge needs +f_low and +f_high");
        gain_at(F_REF, reference);
        target = reference * 10.0 ** (-3.0 / 20.0);
        gain_at(f_low, gain);
        if (gain <= target)
            $fatal(1, "model_tb: the gain at f_low (%g Ohm) is already below the edge level (%g Ohm)", gain, target);
        gain_at(f_high, gain);
        if (gain >= target)
            $fatal(1, "model_tb: the gain at f_high (%g Ohm) is still above the edge level (%g Ohm)", gain, target);
        for (int i = 0; i < BISECTIONS; i++) begin
            f_mid = 0.5 * (f_low + f_high);
            gain_at(f_mid, gain);
            if (gain > target)
                f_low = f_mid;
            else
                f_high = f_mid;
        end
        $display("model_rt_ohm = %.6g", reference);
        $display("model_edge_hz = %.9g", 0.5 * (f_low + f_high));
    endtask

    task automatic run_sweep();
        string path;
        int    fd;
        real   freq;
        real   gain;
        if (!$value$plusargs("freqs=%s", path))
            $fatal(1, "model_tb: sweep needs +freqs");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        while ($fscanf(fd, "%f", freq) == 1) begin
            gain_at(freq, gain);
            $display("sweep %.9g %.9g %.6g", freq, gain, harmonic_phase[1]);
        end
        $fclose(fd);
    endtask

    task automatic run_thd();
        real freq;
        real amplitude;
        real distortion;
        if (!$value$plusargs("freq=%f", freq) || !$value$plusargs("amplitude=%f", amplitude))
            $fatal(1, "model_tb: thd needs +freq and +amplitude");
        tone(freq, amplitude, 8);
        distortion = 0.0;
        for (int m = 2; m <= HARMONICS; m++) begin
            distortion += harmonic_mag[m] ** 2;
            $display("harmonic %0d %.6g", m, harmonic_mag[m]);
        end
        $display("fundamental_v = %.6g", harmonic_mag[1]);
        $display("thd_pct = %.6g", 100.0 * $sqrt(distortion) / harmonic_mag[1]);
    endtask

    initial begin
        string mode;
        wait (dut.ready);
        #(0.5 * dut.step_ns);
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode");
        if (mode == "edge")
            run_edge();
        else if (mode == "sweep")
            run_sweep();
        else if (mode == "thd")
            run_thd();
        else
            $fatal(1, "model_tb: unknown mode %s", mode);
        $finish;
    end

endmodule

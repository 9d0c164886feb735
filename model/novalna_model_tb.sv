// novalna model testbench

`timescale 1ps/1fs

module novalna_model_tb;
    import novalna_complex::*;

    localparam real PI = 3.14159265358979;
    localparam integer TWO_TONE_SAMPLES = 32;
    localparam real SMALL_EMF = 1.0e-6;

    logic clk = 1'b0;
    real carrier_hz = 0.0;
    real emf_i = 0.0;
    real emf_q = 0.0;
    real out_i, out_q;
    logic [5:0] code = 6'd0;

    novalna_model #(.NOISE(0)) dut (
        .clk(clk), .carrier_hz(carrier_hz), .code(code),
        .emf_i(emf_i), .emf_q(emf_q), .out_i(out_i), .out_q(out_q)
    );

    string mode, job_path, out_path;
    integer job, out, count, line_count;
    integer job_code, label, n, k;
    real f, pin_dbm, amplitude, a3_override;
    real sum_re [0:3];
    real sum_im [0:3];
    real fund_dbm, im3_dbm;

    task automatic tick;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    function automatic real db20(real value);
        return 20.0 * $log10(value);
    endfunction

    // Peak EMF of one tone of the given available power into 50 ohm
    function automatic real emf_from_dbm(real dbm);
        return $sqrt(8.0 * 50.0 * 1.0e-3 * $pow(10.0, dbm / 10.0));
    endfunction

    // Output level in dBm into the mixer's resistance
    function automatic real out_dbm(real re_part, real im_part);
        return 10.0 * $log10((re_part * re_part + im_part * im_part) / (2.0 * dut.r_mixer) / 1.0e-3);
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "novalna_model_tb: no +mode=tones|two_tone");
        if (!$value$plusargs("job=%s", job_path))
            $fatal(1, "novalna_model_tb: no +job=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "novalna_model_tb: no +out=FILE");
        #1;
        if ($value$plusargs("a3_ratio=%g", a3_override)) begin
            dut.a3_ratio = a3_override;
            $display("novalna_model_tb: a3/a1 set to %g per V^2", a3_override);
        end
        $display("novalna_model_tb: model at %g C and %g V, %0d points from %g to %g Hz",
            dut.temperature_c, dut.supply_v, dut.points, dut.freq[0], dut.freq[dut.points-1]);

        job = $fopen(job_path, "r");
        if (job == 0)
            $fatal(1, "novalna_model_tb: cannot open %s", job_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "novalna_model_tb: cannot write %s", out_path);
        line_count = 0;

        // Tones: "code frequency" a line, gain and v_be gain in dB a line
        if (mode == "tones") begin
            while (!$feof(job)) begin
                count = $fscanf(job, "%d %g\n", job_code, f);
                if (count == -1)
                    break;
                if (count != 2)
                    $fatal(1, "novalna_model_tb: garbled line %0d in %s", line_count + 1, job_path);
                code = job_code;
                carrier_hz = f;
                emf_i = SMALL_EMF;
                emf_q = 0.0;
                tick();
                $fwrite(out, "%0d %.10e %.8f %.8f %.8f\n", job_code, f,
                    db20($sqrt(out_i * out_i + out_q * out_q) / SMALL_EMF),
                    db20($sqrt(mag2(dut.vbe_gain))), 10.0 * $log10(dut.noise_factor));
                line_count = line_count + 1;
            end

        // Two tones: "label code centre pin_dbm" a line
        // The tones sit at +/- one bin of a 32-sample window about the centre,
        // so the envelope is 2 A cos(2 pi m / 32), and the upper third-order
        // product falls on bin 3. The window holds whole periods of both.
        end else if (mode == "two_tone") begin
            while (!$feof(job)) begin
                count = $fscanf(job, "%d %d %g %g\n", label, job_code, f, pin_dbm);
                if (count == -1)
                    break;
                if (count != 4)
                    $fatal(1, "novalna_model_tb: garbled line %0d in %s", line_count + 1, job_path);
                code = job_code;
                carrier_hz = f;
                amplitude = emf_from_dbm(pin_dbm);
                for (k = 0; k < 4; k = k + 1) begin
                    sum_re[k] = 0.0;
                    sum_im[k] = 0.0;
                end
                for (n = 0; n < TWO_TONE_SAMPLES; n = n + 1) begin
                    emf_i = 2.0 * amplitude * $cos(2.0 * PI * n / TWO_TONE_SAMPLES);
                    emf_q = 0.0;
                    tick();
                    for (k = 0; k < 4; k = k + 1) begin
                        sum_re[k] = sum_re[k] + out_i * $cos(2.0 * PI * k * n / TWO_TONE_SAMPLES)
                                              + out_q * $sin(2.0 * PI * k * n / TWO_TONE_SAMPLES);
                        sum_im[k] = sum_im[k] + out_q * $cos(2.0 * PI * k * n / TWO_TONE_SAMPLES)
                                              - out_i * $sin(2.0 * PI * k * n / TWO_TONE_SAMPLES);
                    end
                end
                fund_dbm = out_dbm(sum_re[1] / TWO_TONE_SAMPLES, sum_im[1] / TWO_TONE_SAMPLES);
                im3_dbm = out_dbm(sum_re[3] / TWO_TONE_SAMPLES, sum_im[3] / TWO_TONE_SAMPLES);
                $fwrite(out, "%0d %0d %.10e %.4f %.8f %.8f\n", label, job_code, f, pin_dbm, fund_dbm, im3_dbm);
                line_count = line_count + 1;
            end
        end else begin
            $fatal(1, "novalna_model_tb: unknown mode %s", mode);
        end

        $fclose(job);
        $fclose(out);
        if (line_count == 0)
            $fatal(1, "novalna_model_tb: %s holds no job", job_path);
        $display("novalna_model_tb: %0d %s lines written to %s", line_count, mode, out_path);
        $finish;
    end
endmodule

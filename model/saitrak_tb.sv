`timescale 1ns / 1ns

module saitrak_tb;

    localparam real STEP = 1e-6;
    localparam real PI = 3.14159265358979323846;
    localparam real AMPLITUDE = 1e-3;
    localparam real BAND_LOW = 200.0;
    localparam real BAND_HIGH = 10e3;

    logic clock;
    logic reset = 1'b1;
    logic noise_enable = 1'b0;
    logic ready;
    real in = 0.0;
    real out;

    saitrak #(.STEP(STEP)) dut (
        .clock(clock),
        .reset(reset),
        .noise_enable(noise_enable),
        .in(in),
        .out(out),
        .ready(ready)
    );

    initial begin
        clock = 1'b0;
        forever #(STEP * 1e9 / 2.0) clock = ~clock;
    end

    int failures = 0;
    real settle_floor;

    // closed-form response of the model's node equations, at the frequency
    // that the trapezoidal rule maps onto this one (bilinear transform)

    function automatic real response(real frequency);
        real w = 2.0 / STEP * $tan(PI * frequency * STEP);
        real g = 1.0 / dut.r_chain;
        real cf = dut.c2_eff;
        real ci = dut.c_in;
        // numerator j w c1 (yf - gm), yf = g + j w cf
        real nr = -w * dut.c1 * w * cf;
        real ni = w * dut.c1 * (g - dut.gm);
        // (gout + j w cl)(g + j w (ci + cf)) + (g + j w cf)(gm + j w ci)
        real cl = dut.c_out_total;
        real d1r = dut.gout * g - w * cl * w * (ci + cf);
        real d1i = dut.gout * w * (ci + cf) + w * cl * g;
        real d2r = g * dut.gm - w * cf * w * ci;
        real d2i = g * w * ci + w * cf * dut.gm;
        return $sqrt((nr * nr + ni * ni) / ((d1r + d2r) ** 2 + (d1i + d2i) ** 2));
    endfunction

    // input-referred density: the ota's noise times (c_in + yf/jw)/c1, the
    // chain's current over w c1
    function automatic real input_density(real frequency);
        real w = 2.0 * PI * frequency;
        real gain_square = ((dut.c_in + dut.c2_eff) ** 2 + 1.0 / (w * dut.r_chain) ** 2) / dut.c1 ** 2;
        real ota = dut.vn_white ** 2 * (1.0 + dut.f_flicker / frequency);
        return gain_square * ota + (dut.in_chain / (w * dut.c1)) ** 2;
    endfunction

    // one tone, reset first, the model's output against its input over whole periods
    task automatic tone(input real frequency, input bit closed_form, output real gain);
        real phase, period, settle, cosine, sine;
        real in_re, in_im, out_re, out_im;
        int settle_steps, measure_steps;
        if (closed_form) begin
            gain = response(frequency);
            return;
        end
        period = 1.0 / frequency;
        settle = (3.0 * period > settle_floor) ? 3.0 * period : settle_floor;
        settle_steps = int'(settle / STEP);
        // whole periods over at least 2 ms, so that a fraction of a step left
        // over at the window's end stays small against the window
        measure_steps = int'($ceil((2e-3 > 4.0 * period ? 2e-3 : 4.0 * period) / period) * period / STEP);

        reset = 1'b1;
        in = 0.0;
        @(posedge clock);
        #1 reset = 1'b0;
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        for (int n = 1; n <= settle_steps + measure_steps; n++) begin
            phase = 2.0 * PI * frequency * n * STEP;
            in = AMPLITUDE * $sin(phase);
            @(posedge clock);
            #1;
            if (n > settle_steps) begin
                cosine = $cos(phase);
                sine = $sin(phase);
                in_re += in * cosine;
                in_im += in * sine;
                out_re += out * cosine;
                out_im += out * sine;
            end
        end
        in = 0.0;
        gain = $sqrt((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2));
    endtask

    function automatic real decibels(real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // golden-section search for the peak on a log frequency axis
    task automatic find_peak(input bit closed_form, output real peak_frequency, output real peak);
        real low = $ln(BAND_LOW);
        real high = $ln(30e3);
        real ratio = ($sqrt(5.0) - 1.0) / 2.0;
        real left = high - ratio * (high - low);
        real right = low + ratio * (high - low);
        real gain_left, gain_right;
        tone($exp(left), closed_form, gain_left);
        tone($exp(right), closed_form, gain_right);
        for (int k = 0; k < 24; k++) begin
            if (gain_left > gain_right) begin
                high = right;
                right = left;
                gain_right = gain_left;
                left = high - ratio * (high - low);
                tone($exp(left), closed_form, gain_left);
            end else begin
                low = left;
                left = right;
                gain_left = gain_right;
                right = low + ratio * (high - low);
                tone($exp(right), closed_form, gain_right);
            end
        end
        peak_frequency = $exp((low + high) / 2.0);
        peak = gain_left > gain_right ? gain_left : gain_right;
    endtask

    // 3 dB under the peak, as the transistor ac bench takes it: step out from
    // the peak by octaves, then bisect in log frequency
    task automatic find_corner(input bit closed_form, input real peak_frequency, input real peak,
                               input real direction, output real corner);
        real threshold = peak * $pow(10.0, -3.0 / 20.0);
        real inner = $ln(peak_frequency);
        real outer = inner;
        real gain;
        int octaves = 0;
        do begin
            inner = outer;
            outer = outer + direction * $ln(2.0);
            tone($exp(outer), closed_form, gain);
            octaves++;
            if (octaves > 12) $fatal(1, "saitrak_tb: no -3 dB corner within 12 octaves of the peak");
        end while (gain > threshold);
        for (int k = 0; k < 16; k++) begin
            real middle = (inner + outer) / 2.0;
            tone($exp(middle), closed_form, gain);
            if (gain > threshold) inner = middle;
            else outer = middle;
        end
        corner = $exp((inner + outer) / 2.0);
    endtask

    // in-place radix-2 transform, size a power of two
    task automatic transform(ref real re[], ref real im[]);
        int size = re.size();
        int j = 0;
        for (int i = 1; i < size; i++) begin
            int bit_value = size >> 1;
            while ((j & bit_value) != 0) begin
                j ^= bit_value;
                bit_value >>= 1;
            end
            j |= bit_value;
            if (i < j) begin
                real swap;
                swap = re[i]; re[i] = re[j]; re[j] = swap;
                swap = im[i]; im[i] = im[j]; im[j] = swap;
            end
        end
        for (int length = 2; length <= size; length <<= 1) begin
            real angle = -2.0 * PI / length;
            for (int start = 0; start < size; start += length) begin
                for (int k = 0; k < length / 2; k++) begin
                    real wr = $cos(angle * k);
                    real wi = $sin(angle * k);
                    int a = start + k;
                    int b = start + k + length / 2;
                    real tr = re[b] * wr - im[b] * wi;
                    real ti = re[b] * wi + im[b] * wr;
                    re[b] = re[a] - tr;
                    im[b] = im[a] - ti;
                    re[a] += tr;
                    im[a] += ti;
                end
            end
        end
    endtask

    // Welch estimate of the output density, Hann window, V^2/Hz one-sided
    task automatic output_density(input int segments, input int log2_size, ref real density[]);
        int size = 1 << log2_size;
        real re[], im[];
        real window_power = 0.0;
        re = new[size];
        im = new[size];
        density = new[size / 2];
        foreach (density[k]) density[k] = 0.0;

        reset = 1'b1;
        in = 0.0;
        noise_enable = 1'b1;
        @(posedge clock);
        #1 reset = 1'b0;
        repeat (int'(settle_floor / STEP)) @(posedge clock);
        for (int segment = 0; segment < segments; segment++) begin
            for (int n = 0; n < size; n++) begin
                @(posedge clock);
                #1;
                re[n] = out;
                im[n] = 0.0;
            end
            window_power = 0.0;
            for (int n = 0; n < size; n++) begin
                real window = 0.5 - 0.5 * $cos(2.0 * PI * n / size);
                re[n] *= window;
                window_power += window * window;
            end
            transform(re, im);
            for (int k = 1; k < size / 2; k++)
                density[k] += 2.0 * STEP * (re[k] ** 2 + im[k] ** 2) / window_power / segments;
        end
        noise_enable = 1'b0;
    endtask

    // the measured response shape between the corners, anchored at 1 kHz
    function automatic real shape(real frequency, real f_hp, real f_lp);
        real x = frequency / f_hp;
        return x / $sqrt(1.0 + x * x) / $sqrt(1.0 + (frequency / f_lp) ** 2);
    endfunction

    function automatic void compare(string name, real measured, real expected, real tolerance);
        real error = (measured - expected) / expected;
        if (error > tolerance || error < -tolerance) begin
            $display("saitrak_tb: %s measured %g against %g from the equations", name, measured, expected);
            failures++;
        end
    endfunction

    initial begin
        string mode, spectrum_path;
        real gain_1k, peak_frequency, peak, f_hp, f_lp;
        real expected_gain, expected_peak_frequency, expected_peak, expected_hp, expected_lp;
        real density[];
        real noise_square, expected_square, bin, frequency, gain;
        int segments, log2_size;

        if (!$value$plusargs("measure=%s", mode)) mode = "all";
        if (mode != "all" && mode != "hp") $fatal(1, "saitrak_tb: +measure must be all or hp");
        wait (ready);
        settle_floor = 12.0 / (2.0 * PI * dut.f_hp);
        if (settle_floor < 2e-3) settle_floor = 2e-3;

        $display("model_first_order_gain_db = %.6g", decibels(dut.gain_mid));
        $display("model_first_order_f_hp_hz = %.6g", dut.f_hp);
        $display("model_first_order_f_lp_hz = %.6g", dut.f_lp);

        find_peak(1'b0, peak_frequency, peak);
        find_peak(1'b1, expected_peak_frequency, expected_peak);
        find_corner(1'b0, peak_frequency, peak, -1.0, f_hp);
        find_corner(1'b1, expected_peak_frequency, expected_peak, -1.0, expected_hp);
        $display("model_peak_db = %.6g", decibels(peak));
        $display("model_f_hp_hz = %.6g", f_hp);
        compare("f_hp", f_hp, expected_hp, 1e-3);

        if (mode == "all") begin
            tone(1e3, 1'b0, gain_1k);
            expected_gain = response(1e3);
            $display("model_gain_1k_db = %.6g", decibels(gain_1k));
            compare("gain at 1 kHz", gain_1k, expected_gain, 1e-3);

            find_corner(1'b0, peak_frequency, peak, 1.0, f_lp);
            find_corner(1'b1, expected_peak_frequency, expected_peak, 1.0, expected_lp);
            $display("model_f_lp_hz = %.6g", f_lp);
            compare("f_lp", f_lp, expected_lp, 1e-3);

            // two records of 2^17 steps, referred to the input bin by bin
            output_density(2, 17, density);
            bin = 1.0 / (STEP * (1 << 17));
            noise_square = 0.0;
            expected_square = 0.0;
            for (int k = 1; k < density.size(); k++) begin
                frequency = k * bin;
                if (frequency < BAND_LOW || frequency > BAND_HIGH) continue;
                gain = gain_1k * shape(frequency, f_hp, f_lp) / shape(1e3, f_hp, f_lp);
                noise_square += density[k] / (gain * gain) * bin;
                expected_square += input_density(frequency) * bin;
            end
            $display("model_noise_uvrms = %.6g", $sqrt(noise_square) * 1e6);
            $display("model_noise_expected_uvrms = %.6g", $sqrt(expected_square) * 1e6);
            compare("noise", $sqrt(noise_square), $sqrt(expected_square), 0.1);
        end

        if ($value$plusargs("spectrum=%s", spectrum_path)) begin
            int handle;
            real band_low, band_high, sum;
            int count;
            if (!$value$plusargs("segments=%d", segments)) segments = 4;
            if (!$value$plusargs("segment_log2=%d", log2_size)) log2_size = 21;
            tone(1e3, 1'b0, gain_1k);
            output_density(segments, log2_size, density);
            bin = 1.0 / (STEP * (1 << log2_size));
            handle = $fopen(spectrum_path, "w");
            if (handle == 0) $fatal(1, "saitrak_tb: cannot write %s", spectrum_path);
            $fdisplay(handle, "# written by model/saitrak_tb.sv: input-referred density of the model, Welch average");
            $fdisplay(handle, "# of %0d Hann segments of %0d steps of %g s", segments, 1 << log2_size, STEP);
            $fdisplay(handle, "# frequency_hz density_v_rthz expected_v_rthz");
            // twenty bands a decade, each holding every bin within it. The last
            // band lies at 22.4 kHz so that 20 kHz can be read between two bands.
            for (int band = 0; band <= 87; band++) begin
                band_low = $pow(10.0, (band - 0.5) / 20.0);
                band_high = $pow(10.0, (band + 0.5) / 20.0);
                frequency = $pow(10.0, band / 20.0);
                sum = 0.0;
                count = 0;
                for (int k = 1; k < density.size(); k++) begin
                    if (k * bin < band_low || k * bin >= band_high) continue;
                    gain = response(k * bin) * gain_1k / response(1e3);
                    sum += density[k] / (gain * gain);
                    count++;
                end
                if (count == 0) continue;
                $fdisplay(handle, "%g %g %g", frequency, $sqrt(sum / count), $sqrt(input_density(frequency)));
            end
            $fclose(handle);
            noise_square = 0.0;
            for (int k = 1; k < density.size(); k++) begin
                frequency = k * bin;
                if (frequency < BAND_LOW || frequency > BAND_HIGH) continue;
                gain = response(frequency) * gain_1k / response(1e3);
                noise_square += density[k] / (gain * gain) * bin;
            end
            $display("model_record_noise_uvrms = %.6g", $sqrt(noise_square) * 1e6);
        end

        if (failures > 0) $fatal(1, "saitrak_tb: %0d figures disagree with the model's equations", failures);
        $display("saitrak_tb: every figure agrees with the model's equations");
        $finish;
    end

endmodule

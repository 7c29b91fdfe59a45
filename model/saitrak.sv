`timescale 1ns / 1ns

module saitrak #(
    parameter real STEP = 1e-6
) (
    input logic clock,
    input logic reset,
    input logic noise_enable,
    // pin signals around their operating points, volts
    input real in,
    output real out,
    output logic ready
);

    // parameters from the block runs, SI units
    real c1, c2, c_bridge, c_x, c_out, c_load;
    real r_chain, gm, gout;
    real vn_white, f_flicker, in_chain;

    // feedback capacitance with what the chain and wiring add to c2
    real c2_eff, c_in, c_out_total, conductance;

    // first-order figures
    real beta, a0, gain_mid, f_hp, f_lp;

    // node equations M dv/dt = -K v + q, trapezoidal: (M/h + K/2) v' = (M/h - K/2) v + ...
    real m11, m12, m21, m22, k11, k12, k21, k22;
    real a11, a12, a21, a22, b11, b12, b21, b22, inverse11, inverse12, inverse21, inverse22;

    real v_x, v_out, last_in, last_qx, last_qout;

    // noise sources
    localparam int FLICKER_POLES = 16;
    real white_sigma, chain_sigma;
    real flicker_a [FLICKER_POLES];
    real flicker_b [FLICKER_POLES];
    real flicker_y [FLICKER_POLES];
    int flicker_count;
    longint unsigned generator;
    real spare;
    logic have_spare;

    localparam real PI = 3.14159265358979323846;

    // generator: 64-bit LCG (Knuth's MMIX constants), top 53 bits
    function automatic real uniform();
        generator = generator * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(generator >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, both values used
    function automatic real gaussian();
        real radius, angle;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        have_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // plain decimal or exponent notation, nothing after it
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    function automatic real lookup(string path, real values[string], string key);
        if (!values.exists(key)) $fatal(1, "saitrak: %s: no value for %s", path, key);
        return values[key];
    endfunction

    task automatic read_parameters();
        string path, line, name, text, extra;
        real values[string];
        int handle, fields, number;
        if (!$value$plusargs("saitrak_parameters=%s", path))
            $fatal(1, "saitrak: no parameter file, give +saitrak_parameters=PATH");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "saitrak: cannot open %s", path);
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            name = "";
            text = "";
            extra = "";
            fields = $sscanf(line, "%s %s", name, text);
            if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;

            // a third word that is not a comment makes the line garbled
            void'($sscanf(line, "%s %s %s", name, text, extra));
            if (extra.len() > 0 && extra[0] != "#") fields = 3;
            if (fields != 2 || !is_number(text))
                $fatal(1, "saitrak: %s line %0d: expected 'name value': %s", path, number, line);
            if (values.exists(name)) $fatal(1, "saitrak: %s: %s given twice", path, name);
            values[name] = text.atoreal();
        end
        $fclose(handle);

        c1 = lookup(path, values, "c1");
        c2 = lookup(path, values, "c2");
        c_bridge = lookup(path, values, "c_bridge");
        c_x = lookup(path, values, "c_x");
        c_out = lookup(path, values, "c_out");
        c_load = lookup(path, values, "c_load");
        r_chain = lookup(path, values, "r_chain");
        gm = lookup(path, values, "gm");
        gout = lookup(path, values, "gout");
        vn_white = lookup(path, values, "vn_white");
        f_flicker = lookup(path, values, "f_flicker");
        in_chain = lookup(path, values, "in_chain");
        if (values.size() != 12) $fatal(1, "saitrak: %s: %0d names where 12 are known", path, values.size());

        if (c1 <= 0 || c2 <= 0 || c2 + c_bridge <= 0 || c_x < 0 || c_out < 0 || c_load < 0)
            $fatal(1, "saitrak: %s: capacitances out of range", path);
        if (r_chain <= 0 || gm <= 0 || gout <= 0)
            $fatal(1, "saitrak: %s: r_chain, gm and gout must be positive", path);
        if (vn_white < 0 || f_flicker < 0 || in_chain < 0)
            $fatal(1, "saitrak: %s: noise densities must not be negative", path);
    endtask

    // equal-variance first-order sections, two a decade from 0.1 Hz, sum to
    // vn_white^2 f_flicker / f between the first and last corner
    task automatic set_flicker();
        real spacing = $ln(10.0) / 2.0;
        real variance = vn_white * vn_white * f_flicker * spacing;
        real corner;
        flicker_count = 0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            corner = 0.1 * $pow(10.0, k / 2.0);
            if (corner > 0.1 / STEP) break;
            flicker_a[k] = $exp(-2.0 * PI * corner * STEP);
            flicker_b[k] = $sqrt(variance * (1.0 - flicker_a[k] * flicker_a[k]));
            flicker_y[k] = $sqrt(variance) * gaussian();
            flicker_count++;
        end
    endtask

    function automatic real flicker_step();
        real sum = 0.0;
        for (int k = 0; k < flicker_count; k++) begin
            flicker_y[k] = flicker_a[k] * flicker_y[k] + flicker_b[k] * gaussian();
            sum += flicker_y[k];
        end
        return sum;
    endfunction

    initial begin
        int seed;
        real determinant;
        ready = 1'b0;
        out = 0.0;
        read_parameters();

        if (!$value$plusargs("saitrak_seed=%d", seed)) seed = 1;
        generator = 64'(seed) * 64'd2862933555777941757 + 64'd3037000493;
        have_spare = 1'b0;

        c2_eff = c2 + c_bridge;
        c_in = c1 + c_x;
        c_out_total = c_load + c_out;
        conductance = 1.0 / r_chain;

        beta = c2_eff / (c_in + c2_eff);
        a0 = gm / gout;
        gain_mid = c1 / c2_eff * a0 * beta / (1.0 + a0 * beta);
        f_hp = 1.0 / (2.0 * PI * r_chain * c2_eff);
        f_lp = beta * gm / (2.0 * PI * (c_out_total + c2_eff * (1.0 - beta)));

        // x: c1 (in - x), c2_eff and the chain to out, c_x to ground
        // out: gm (v_noise - x), gout and c_out_total to ground
        m11 = c_in + c2_eff;
        m12 = -c2_eff;
        m21 = -c2_eff;
        m22 = c2_eff + c_out_total;
        k11 = conductance;
        k12 = -conductance;
        k21 = gm - conductance;
        k22 = gout + conductance;

        a11 = m11 / STEP + k11 / 2.0;
        a12 = m12 / STEP + k12 / 2.0;
        a21 = m21 / STEP + k21 / 2.0;
        a22 = m22 / STEP + k22 / 2.0;
        b11 = m11 / STEP - k11 / 2.0;
        b12 = m12 / STEP - k12 / 2.0;
        b21 = m21 / STEP - k21 / 2.0;
        b22 = m22 / STEP - k22 / 2.0;
        determinant = a11 * a22 - a12 * a21;
        inverse11 = a22 / determinant;
        inverse12 = -a12 / determinant;
        inverse21 = -a21 / determinant;
        inverse22 = a11 / determinant;

        // one-sided densities, band-limited to half the step rate
        white_sigma = vn_white / $sqrt(2.0 * STEP);
        chain_sigma = in_chain / $sqrt(2.0 * STEP);
        set_flicker();

        v_x = 0.0;
        v_out = 0.0;
        last_in = 0.0;
        last_qx = 0.0;
        last_qout = 0.0;
        ready = 1'b1;
    end

    always @(posedge clock) begin
        real v_noise, i_noise, qx, qout, right_x, right_out, next_x, next_out;
        if (reset) begin
            v_x <= 0.0;
            v_out <= 0.0;
            last_in <= in;
            last_qx <= 0.0;
            last_qout <= 0.0;
            out <= 0.0;
        end else begin
            v_noise = 0.0;
            i_noise = 0.0;
            if (noise_enable) begin
                v_noise = white_sigma * gaussian() + flicker_step();
                i_noise = chain_sigma * gaussian();
            end

            // ota noise at its + input, chain noise across the chain
            qx = i_noise;
            qout = gm * v_noise - i_noise;

            right_x = b11 * v_x + b12 * v_out + c1 * (in - last_in) / STEP + 0.5 * (qx + last_qx);
            right_out = b21 * v_x + b22 * v_out + 0.5 * (qout + last_qout);
            next_x = inverse11 * right_x + inverse12 * right_out;
            next_out = inverse21 * right_x + inverse22 * right_out;
            v_x <= next_x;
            v_out <= next_out;
            last_in <= in;
            last_qx <= qx;
            last_qout <= qout;
            out <= next_out;
        end
    end

endmodule

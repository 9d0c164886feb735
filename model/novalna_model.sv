// novalna real-number model
//
// The model works on the complex envelope of the RF signal about a carrier
// that the chip simulation sets on carrier_hz, one envelope sample a rising
// edge of clk. A passband model would need some 30 samples a nanosecond and a
// fitted filter for the tank, and Icarus would take minutes for a sweep of 64
// codes. On the envelope, a tone is one constant sample, so a sweep of tones
// is one evaluation a point, and a two-tone test is a few dozen samples a
// power. The linear response is evaluated exactly at the carrier from the
// equations below; across a 20 to 40 MHz channel the gain changes by less than
// 0.01 dB (closed-loop Q about 3), which the envelope model leaves out.
//
// emf_i + j*emf_q is the peak EMF of the 50 ohm source, not the pin voltage.
// out_i + j*out_q is the peak voltage at the mixer input.

`timescale 1ps/1fs

package novalna_complex;
    typedef logic [127:0] complex_t;

    function automatic real re(complex_t a);
        return $bitstoreal(a[127:64]);
    endfunction

    function automatic real im(complex_t a);
        return $bitstoreal(a[63:0]);
    endfunction

    function automatic complex_t cx(real r, real i);
        return {$realtobits(r), $realtobits(i)};
    endfunction

    function automatic complex_t add(complex_t a, complex_t b);
        return cx(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t sub(complex_t a, complex_t b);
        return cx(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic complex_t mul(complex_t a, complex_t b);
        return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t scale(complex_t a, real s);
        return cx(s * re(a), s * im(a));
    endfunction

    function automatic complex_t inv(complex_t a);
        real m;
        m = re(a) * re(a) + im(a) * im(a);
        return cx(re(a) / m, -im(a) / m);
    endfunction

    function automatic complex_t div(complex_t a, complex_t b);
        return mul(a, inv(b));
    endfunction

    function automatic real mag2(complex_t a);
        return re(a) * re(a) + im(a) * im(a);
    endfunction

    // Admittance of jwC, impedance of jwL
    function automatic complex_t jw(real w, real value);
        return cx(0.0, w * value);
    endfunction
endpackage

module novalna_model #(
    parameter real    SAMPLE_RATE = 1.0e9,
    parameter integer SEED = 1,
    parameter integer NOISE = 1
) (
    input  logic       clk,
    input  real        carrier_hz,
    input  logic [5:0] code,
    input  real        emf_i,
    input  real        emf_q,
    output real        out_i,
    output real        out_q
);
    import novalna_complex::*;

    localparam integer MAX_POINTS = 1024;
    localparam integer COLUMNS = 27;
    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real T0 = 290.0;

    // Lumped inductor rules, as in the circuit's inductor model
    localparam real R_PER_HENRY = 0.5e9;     // Rdc, 0.5 ohm per nH
    localparam real Q_INDUCTOR = 10.0;       // Rp sets Q at 5.5 GHz
    localparam real F_Q = 5.5e9;
    localparam real C_PER_HENRY = 5.0e-6;    // 5 fF per nH at each end

    // Scalars of the parameter file
    real temperature_c, supply_v, collector_a;
    real r_source, c_block, r_mixer;
    real l_tank, l_loop, l_choke;
    real a3_ratio;

    // Tables over the band, from the block runs
    integer points = 0;
    real step;
    real freq [0:MAX_POINTS-1];
    real columns [0:COLUMNS-2][0:MAX_POINTS-1];

    // Response at the present carrier and code
    complex_t gain;          // out / emf
    complex_t vbe_gain;      // v_be / emf
    real noise_sigma;        // input-referred EMF noise, V rms per component and sample
    real noise_factor;

    integer seed = SEED;

    // Read the parameter file
    // A missing, garbled or truncated file stops the simulation.
    task automatic read_parameters;
        string path;
        logic [8*24-1:0] name;
        logic [8*256-1:0] rest;
        integer fd, count, i, j, seen;
        real value;
        real row [0:COLUMNS-1];
        if (!$value$plusargs("novalna_parameters=%s", path))
            $fatal(1, "novalna_model: no +novalna_parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "novalna_model: cannot open %s", path);
        seen = 0;
        forever begin
            count = $fscanf(fd, "%s", name);
            if (count != 1)
                $fatal(1, "novalna_model: %s ends before its table", path);
            if (name == "#") begin
                count = $fgets(rest, fd);
                continue;
            end
            count = $fscanf(fd, "%g\n", value);
            if (count != 1)
                $fatal(1, "novalna_model: garbled value of %0s in %s", name, path);
            if (value != value || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "novalna_model: %0s in %s is not a finite number", name, path);
            case (name)
                "temperature_c":   begin temperature_c = value; seen = seen | 1; end
                "supply_v":        begin supply_v = value; seen = seen | 2; end
                "collector_a":     begin collector_a = value; seen = seen | 4; end
                "r_source":        begin r_source = value; seen = seen | 8; end
                "c_block":         begin c_block = value; seen = seen | 16; end
                "r_mixer":         begin r_mixer = value; seen = seen | 32; end
                "l_tank":          begin l_tank = value; seen = seen | 64; end
                "l_loop":          begin l_loop = value; seen = seen | 128; end
                "l_choke":         begin l_choke = value; seen = seen | 256; end
                "a3_ratio":        begin a3_ratio = value; seen = seen | 512; end
                "points":          points = $rtoi(value);
                default: $fatal(1, "novalna_model: unknown parameter %0s in %s", name, path);
            endcase
            if (name == "points")
                break;
        end
        if (seen != 1023)
            $fatal(1, "novalna_model: %s lacks a scalar parameter", path);
        if (points < 3 || points > MAX_POINTS)
            $fatal(1, "novalna_model: %s has %0d points", path, points);
        for (i = 0; i < points; i = i + 1) begin
            count = $fscanf(fd, "%g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g\n",
                row[0], row[1], row[2], row[3], row[4], row[5], row[6], row[7], row[8], row[9],
                row[10], row[11], row[12], row[13], row[14], row[15], row[16], row[17], row[18], row[19],
                row[20], row[21], row[22], row[23], row[24], row[25], row[26]);
            if (count != COLUMNS)
                $fatal(1, "novalna_model: row %0d of %s has %0d values", i, path, count);
            for (j = 0; j < COLUMNS; j = j + 1)
                if (row[j] != row[j] || row[j] > 1.0e300 || row[j] < -1.0e300)
                    $fatal(1, "novalna_model: row %0d of %s holds a value that is not finite", i, path);
            freq[i] = row[0];
            for (j = 1; j < COLUMNS; j = j + 1)
                columns[j-1][i] = row[j];
            if (i > 1 && (freq[i] - freq[i-1] - step > 1.0e-6 * step || freq[i] - freq[i-1] - step < -1.0e-6 * step))
                $fatal(1, "novalna_model: frequencies of %s are not evenly spaced at row %0d", path, i);
            if (i == 1)
                step = freq[1] - freq[0];
            if (i == 1 && !(step > 0.0))
                $fatal(1, "novalna_model: frequencies of %s do not rise", path);
        end
        count = $fscanf(fd, "%s", name);
        if (count != 1 || name != "end")
            $fatal(1, "novalna_model: %s does not end after its %0d rows", path, points);
        $fclose(fd);
        if (l_tank <= 0.0 || l_choke <= 0.0 || r_source <= 0.0 || c_block <= 0.0 || r_mixer <= 0.0)
            $fatal(1, "novalna_model: %s holds a non-positive element value", path);
    endtask

    // Linear interpolation of one table column
    function automatic complex_t sample(integer column, real f);
        integer i;
        real t;
        i = $rtoi((f - freq[0]) / step);
        if (i > points - 2)
            i = points - 2;
        t = (f - freq[i]) / step;
        return cx(columns[column][i] + t * (columns[column][i+1] - columns[column][i]),
                  columns[column+1][i] + t * (columns[column+1][i+1] - columns[column+1][i]));
    endfunction

    // Lumped inductor with its Rdc and the Rp that sets its Q
    function automatic complex_t inductor_series(real w, real l);
        real rdc, xl, rp;
        rdc = R_PER_HENRY * l;
        xl = 2.0 * PI * F_Q * l;
        rp = xl / (1.0 / Q_INDUCTOR - rdc / xl);
        return inv(add(inv(cx(rdc, w * l)), cx(1.0 / rp, 0.0)));
    endfunction

    // Evaluate the response at a carrier and code
    task automatic respond(real f, logic [5:0] bits);
        real w, t_circuit, kt, g_mixer, s_source, s_out, s_total;
        complex_t ye, gm, k, n, y_fixed, z_vdd, y_esd, y_bank;
        complex_t y_end, z_return, y_node, y_tank_l, y_load, z_load;
        complex_t y_choke, y_shunt, z_source, z_in, v_e, v_c, det;
        complex_t a11, a12, a21, a22, t_emitter, t_collector;
        integer b;

        if (f == 0.0) begin
            gain = cx(0.0, 0.0);
            vbe_gain = cx(0.0, 0.0);
            noise_sigma = 0.0;
            return;
        end
        if (f < freq[0] || f > freq[points-1])
            $fatal(1, "novalna_model: carrier %g Hz lies outside the model's %g to %g Hz", f, freq[0], freq[points-1]);
        w = 2.0 * PI * f;

        // Device and divider at this corner
        // ye and gm are the input and forward admittances of the core with the
        // other port shorted, k the base-to-collector feedback ratio, and n the
        // coupling from the tank to the mixer input.
        ye = sample(0, f);
        gm = sample(2, f);
        k = sample(4, f);
        n = sample(6, f);

        // Tank: the fixed admittance at code 0 and each bit that is on
        y_fixed = sample(8, f);
        z_vdd = sample(10, f);
        y_esd = sample(12, f);
        y_bank = cx(0.0, 0.0);
        for (b = 0; b < 6; b = b + 1)
            if (bits[b])
                y_bank = add(y_bank, sample(14 + 2 * b, f));

        // Lt with its end capacitances, returned through the supply decoupling
        // and reached through the drawn loop
        y_end = jw(w, C_PER_HENRY * l_tank);
        z_return = inv(add(inv(z_vdd), y_end));
        y_node = add(y_end, inv(add(inductor_series(w, l_tank), z_return)));
        y_tank_l = inv(add(jw(w, l_loop), inv(y_node)));
        y_load = add(add(y_fixed, y_bank), y_tank_l);
        z_load = inv(y_load);

        // Input network: board DC block, ESD pair and emitter choke
        y_choke = add(inv(inductor_series(w, l_choke)), jw(w, C_PER_HENRY * l_choke));
        y_shunt = add(y_choke, y_esd);
        z_source = add(cx(r_source, 0.0), inv(jw(w, c_block)));

        // Zin = 1/ye + (gm/ye) k Zload, which is 1/gm + k Zload when ye = gm
        z_in = div(add(cx(1.0, 0.0), mul(mul(gm, k), z_load)), ye);

        // Gv = n gm Zload / (1 + gm k Zload) * v_e / emf, with the source
        // loaded by the shunt network and Zin
        v_e = inv(add(cx(1.0, 0.0), mul(z_source, add(y_shunt, inv(z_in)))));
        v_c = mul(div(mul(gm, z_load), add(cx(1.0, 0.0), mul(mul(gm, k), z_load))), v_e);
        gain = mul(n, v_c);
        vbe_gain = sub(mul(k, v_c), v_e);

        // Noise factor from the same network, solved by node
        // Emitter and collector nodes: a11 v_e + a12 v_c = i_e, a21 v_e + a22 v_c = i_c.
        a11 = add(add(ye, inv(z_source)), y_shunt);
        a12 = cx(-re(mul(ye, k)), -im(mul(ye, k)));
        a21 = cx(-re(gm), -im(gm));
        a22 = add(y_load, mul(gm, k));
        det = sub(mul(a11, a22), mul(a12, a21));
        t_emitter = div(gm, det);         // v_c per current into the emitter node
        t_collector = div(a11, det);      // v_c per current into the collector node
        t_circuit = temperature_c + 273.15;
        kt = BOLTZMANN * t_circuit;
        g_mixer = mag2(n) / r_mixer;      // the mixer's own noise is not the LNA's
        s_source = 4.0 * BOLTZMANN * T0 * re(z_source) * mag2(div(t_emitter, z_source));
        s_out = 4.0 * kt * re(y_shunt) * mag2(t_emitter)
              + 4.0 * kt * (re(y_load) - g_mixer) * mag2(t_collector)
              + 2.0 * CHARGE * collector_a * mag2(sub(t_emitter, t_collector));
        s_total = s_source + s_out;
        noise_factor = s_total / s_source;
        if (noise_factor < 1.0)
            $fatal(1, "novalna_model: noise factor %g below 1 at %g Hz", noise_factor, f);
        noise_sigma = $sqrt(4.0 * BOLTZMANN * T0 * r_source * (noise_factor - 1.0) * SAMPLE_RATE);
    endtask

    // Box-Muller Gaussian from the seeded generator
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // The carrier is 0 until the simulation sets it, and the output stays 0
    initial begin
        out_i = 0.0;
        out_q = 0.0;
        read_parameters();
        respond(carrier_hz, code);
    end

    always @(carrier_hz or code)
        if (points > 0)
            respond(carrier_hz, code);

    // Cubic term on v_be
    // v_be (1 + 3/4 a3/a1 |v_be|^2) is the cubic's first zone on the envelope.
    // Past the amplitude where its slope reaches zero the output is held, so a
    // large input saturates instead of folding back.
    always @(posedge clk) begin : sample_step
        complex_t emf, vbe;
        real c3, amplitude2, held2, factor;
        emf = cx(emf_i, emf_q);
        if (NOISE != 0)
            emf = add(emf, cx(noise_sigma * gaussian(), noise_sigma * gaussian()));
        vbe = mul(vbe_gain, emf);
        amplitude2 = mag2(vbe);
        c3 = 0.75 * a3_ratio;
        factor = 1.0 + c3 * amplitude2;
        if (c3 != 0.0) begin
            held2 = 1.0 / (3.0 * (c3 < 0.0 ? -c3 : c3));
            if (amplitude2 > held2)
                factor = (1.0 + c3 * held2) * $sqrt(held2 / amplitude2);
        end
        out_i <= re(mul(gain, emf)) * factor;
        out_q <= im(mul(gain, emf)) * factor;
    end
endmodule

// =============================================================================
// galux_rnm.sv                GALUX real-number model
// =============================================================================
`timescale 1ns / 1ps

module galux_rnm #(
    parameter real STEP_NS = 1.0,
    parameter real C_STORE = 47e-12,
    parameter real C_MCU   = 9.4e-12,
    parameter real R_MCU   = 100e3
) (
    input  real  pin_dbm,
    input  logic rf_on,
    input  logic sw_on,
    input  logic check,
    output real  vdd,
    output real  vmcu,
    output logic pgood
);

    localparam int  MAX_KNOTS = 32;
    localparam real PI        = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Fitted parameters, read from +params=FILE
    // -------------------------------------------------------------------------
    real f0, rsource, q_coil, lmatch, cshunt, rload_fit;
    real clamp_knee, clamp_ohm, clamp_idle, detect_idle;
    real pg_rise, pg_fall, pg_check, switch_ohm;
    real knot_a [MAX_KNOTS], knot_vth [MAX_KNOTS], knot_rs [MAX_KNOTS];
    real knot_leak [MAX_KNOTS], knot_kappa [MAX_KNOTS], knot_cin [MAX_KNOTS];
    int  knots = 0;
    bit  loaded = 0;
    string corner = "";

    // $finish(1) leaves vvp's exit status at 0, so a bad file stops the
    // caller through $fatal
    task automatic fail(input string message);
        $display("model error: %s", message);
        $fatal(1, "model error");
    endtask

    task automatic load_parameters;
        string path, line, name, word;
        int    file, count, seen;
        real   value, a, vth, rs, leak, kappa, cin;
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0) fail({"cannot open ", path});
        seen = 0;
        while (!$feof(file)) begin
            line = "";
            word = "";
            void'($fgets(line, file));
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
            if (word == "knot") begin
                count = $sscanf(line, "%s %f %f %f %f %f %f", word, a, vth, rs, leak, kappa, cin);
                if (count != 7 || knots == MAX_KNOTS) fail({"garbled knot: ", line});
                knot_a[knots] = a; knot_vth[knots] = vth; knot_rs[knots] = rs;
                knot_leak[knots] = leak; knot_kappa[knots] = kappa; knot_cin[knots] = cin;
                knots++;
            end else if (word == "corner") begin
                void'($sscanf(line, "%s %s", word, corner));
            end else begin
                if ($sscanf(line, "%s %f", name, value) != 2) fail({"garbled line: ", line});
                seen++;
                if      (name == "f0_hz")         f0          = value;
                else if (name == "rsource_ohm")   rsource     = value;
                else if (name == "q_coil")        q_coil      = value;
                else if (name == "lmatch_h")      lmatch      = value;
                else if (name == "cshunt_f")      cshunt      = value;
                else if (name == "rload_ohm")     rload_fit   = value;
                else if (name == "clamp_knee_v")  clamp_knee  = value;
                else if (name == "clamp_ohm")     clamp_ohm   = value;
                else if (name == "clamp_idle_a")  clamp_idle  = value;
                else if (name == "pg_rise_v")     pg_rise     = value;
                else if (name == "pg_fall_v")     pg_fall     = value;
                else if (name == "pg_check_v")    pg_check    = value;
                else if (name == "detect_idle_a") detect_idle = value;
                else if (name == "switch_ohm")    switch_ohm  = value;
                else fail({"unknown parameter: ", name});
            end
        end
        $fclose(file);
        if (seen != 14) fail($sformatf("%0d of 14 scalar parameters read from %s", seen, path));
        if (knots < 2) fail($sformatf("%0d knots read from %s, 2 needed", knots, path));
        for (int k = 1; k < knots; k++)
            if (knot_a[k] <= knot_a[k-1]) fail("knot amplitudes do not rise");
        loaded = 1;
    endtask

    initial load_parameters;

    // -------------------------------------------------------------------------
    // Rectifier, an amplitude-dependent source
    // -------------------------------------------------------------------------
    //   forward current  If = (A - Vth - V)/Rs, at least 0
    //   rail current     If - Ileak
    //   pin power        P  = kappa*A*If
    // Between knots the open-circuit rail Voc = A - Vth - Rs*Ileak and the
    // load-free pin power P0 = kappa*A*Ileak are interpolated linearly in A,
    // with Rs, kappa and Cin, and Vth and Ileak are taken back from them. Vth
    // and Ileak alone are ill-conditioned where the pin power hardly moves
    // with the load, while Voc and P0 are what the runs measure. Beyond the
    // last knot its values hold. Below the first, the leakage falls as A
    // squared so that it vanishes without RF.
    real vth, rs, leak, kappa, cin;

    function automatic real knot_voc(input int k);
        return knot_a[k] - knot_vth[k] - knot_rs[k] * knot_leak[k];
    endfunction

    function automatic real knot_p0(input int k);
        return knot_kappa[k] * knot_a[k] * knot_leak[k];
    endfunction

    function automatic void knot_at(input real a);
        int  k;
        real share, voc, p0;
        if (a <= knot_a[0]) begin
            vth = knot_vth[0]; rs = knot_rs[0]; kappa = knot_kappa[0]; cin = knot_cin[0];
            leak = knot_leak[0] * (a / knot_a[0]) ** 2;
        end else if (a >= knot_a[knots-1]) begin
            vth = knot_vth[knots-1]; rs = knot_rs[knots-1]; leak = knot_leak[knots-1];
            kappa = knot_kappa[knots-1]; cin = knot_cin[knots-1];
        end else begin
            k = 1;
            while (a > knot_a[k]) k++;
            share = (a - knot_a[k-1]) / (knot_a[k] - knot_a[k-1]);
            rs    = knot_rs[k-1]    + share * (knot_rs[k]    - knot_rs[k-1]);
            kappa = knot_kappa[k-1] + share * (knot_kappa[k] - knot_kappa[k-1]);
            cin   = knot_cin[k-1]   + share * (knot_cin[k]   - knot_cin[k-1]);
            voc   = knot_voc(k-1)   + share * (knot_voc(k)   - knot_voc(k-1));
            p0    = knot_p0(k-1)    + share * (knot_p0(k)    - knot_p0(k-1));
            leak  = p0 / (kappa * a);
            vth   = a - voc - rs * leak;
        end
    endfunction

    function automatic real forward_current(input real a, input real v);
        knot_at(a);
        return (a - vth - v > 0.0) ? (a - vth - v) / rs : 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Matching network, a linear two-port at f0
    // -------------------------------------------------------------------------
    // Source EMF Es through Zs = Rsrc + 2(Rcoil + jwL) into Cshunt parallel
    // with the rectifier's admittance G + jwCin, where G = 2P/A^2. The pin
    // amplitude is the A that gives back A = Es/|1 + Zs*Yp|.
    function automatic real network_amplitude(input real a, input real es, input real if_of_a_v,
                                              input bit steady, input real rload);
        real w, zs_re, zs_im, current, g, y_im, d_re, d_im, v;
        w     = 2.0 * PI * f0;
        zs_re = rsource + 2.0 * w * lmatch / q_coil;
        zs_im = 2.0 * w * lmatch;
        if (steady) begin
            v       = steady_rail(a, rload);
            current = v / rload + leak;
            if (v <= 0.0) current = 0.0;
        end else begin
            current = forward_current(a, if_of_a_v);
        end
        knot_at(a);
        g    = 2.0 * kappa * current / a;
        y_im = w * (cin + cshunt);
        d_re = 1.0 + zs_re * g - zs_im * y_im;
        d_im = zs_im * g + zs_re * y_im;
        return es / $sqrt(d_re * d_re + d_im * d_im);
    endfunction

    // Secant steps on Es/|1 + Zs*Yp| - A from the last amplitude, which
    // settle within a few steps almost everywhere. Where they leave the
    // positive amplitudes or have not settled after 20 steps, the root is
    // bracketed and bisected instead.
    function automatic real pin_amplitude(input real dbm, input real if_of_a_v, input bit steady,
                                          input real rload, input real a_start);
        real es, a, a_last, h, h_last, a_next, low, high;
        es     = $sqrt(8.0 * rsource * 1e-3 * 10.0 ** (dbm / 10.0));
        a_last = (a_start > 0.0) ? a_start : 0.5 * es;
        h_last = network_amplitude(a_last, es, if_of_a_v, steady, rload) - a_last;
        if (h_last < 1e-7 && -h_last < 1e-7) return a_last + h_last;
        a = a_last + 0.3 * h_last;
        for (int iteration = 0; iteration < 20 && a > 0.0; iteration++) begin
            h = network_amplitude(a, es, if_of_a_v, steady, rload) - a;
            if (h < 1e-7 && -h < 1e-7) return a + h;
            if (h == h_last) break;
            a_next = a - h * (a - a_last) / (h - h_last);
            a_last = a;
            h_last = h;
            a      = a_next;
        end

        // The network gives back more than A at A -> 0 and less at a large A
        low  = 1e-9 * es;
        high = es;
        for (int iteration = 0; iteration < 60 && network_amplitude(high, es, if_of_a_v, steady, rload) > high;
             iteration++)
            high = 2.0 * high;
        while (high - low > 1e-7) begin
            a = 0.5 * (low + high);
            if (network_amplitude(a, es, if_of_a_v, steady, rload) > a) low = a;
            else                                                     high = a;
        end
        a = 0.5 * (low + high);
        knot_at(a);
        return a;
    endfunction

    // Rail of the source into rload alone, from V = A - Vth - Rs(V/R + Ileak)
    function automatic real steady_rail(input real a, input real rload);
        real v;
        knot_at(a);
        v = (a - vth - rs * leak) / (1.0 + rs / rload);
        return (v > 0.0) ? v : 0.0;
    endfunction

    // Steady state into rload at an available input power, for sweeps
    task automatic steady_state(input real dbm, input real rload, output real v, output real p_pins,
                                output real a, output bit in_range);
        a        = pin_amplitude(dbm, 0.0, 1'b1, rload, 0.0);
        v        = steady_rail(a, rload);
        p_pins   = (v > 0.0) ? kappa * a * (v / rload + leak) : 0.0;
        in_range = a >= knot_a[0] && a <= knot_a[knots-1];
    endtask

    // -------------------------------------------------------------------------
    // Rail in time
    // -------------------------------------------------------------------------
    // Storage and MCU capacitors by backward Euler. The closed switch couples
    // them through a few hundred ohms, which is solved implicitly. Rectifier,
    // clamp and detector currents are taken from the last step.
    real amplitude = 0.0;

    initial begin
        vdd   = 0.0;
        vmcu  = 0.0;
        pgood = 1'b0;
        wait (loaded);
        forever begin
            real i_rect, i_clamp, g_switch, a11, a12, a22, b1, b2, det, dt;
            dt = STEP_NS * 1e-9;
            if (rf_on) amplitude = pin_amplitude(pin_dbm, vdd, 1'b0, 0.0, amplitude);
            else       amplitude = 0.0;
            i_rect  = (amplitude > 0.0) ? forward_current(amplitude, vdd) - leak : 0.0;
            i_clamp = (vdd > clamp_knee) ? (vdd - clamp_knee) / clamp_ohm : 0.0;
            // Idle currents were measured at 1.5 V and scale with the rail
            if (vdd > 0.0) i_clamp += (clamp_idle + detect_idle) * vdd / 1.5;
            g_switch = sw_on ? 1.0 / switch_ohm : 0.0;
            a11 = C_STORE / dt + g_switch;
            a12 = -g_switch;
            a22 = C_MCU / dt + g_switch + 1.0 / R_MCU;
            b1  = C_STORE / dt * vdd + i_rect - i_clamp;
            b2  = C_MCU / dt * vmcu;
            det = a11 * a22 - a12 * a12;
            vdd  = (b1 * a22 - a12 * b2) / det;
            vmcu = (a11 * b2 - a12 * b1) / det;
            if (vdd < 0.0) vdd = 0.0;

            // Detector with hysteresis, narrowed to the check level by check
            if (!pgood && vdd >= pg_rise)                           pgood = 1'b1;
            else if (pgood && vdd <= (check ? pg_check : pg_fall)) pgood = 1'b0;
            #(STEP_NS);
        end
    end

endmodule

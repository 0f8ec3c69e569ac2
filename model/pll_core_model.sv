// ---------------------------------------------------------------------------
// pll_core_model.sv   real-number model of the PLL analog core
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ref is a SystemVerilog keyword, so the reference port is the escaped
// identifier \ref (connect it by position or as .\ref (signal)).
module pll_core_model (
    input  logic       en,
    input  logic       run,
    input  logic       \ref ,
    input  logic       charge,
    input  logic [4:0] band,
    input  logic [4:0] trim,
    input  logic [3:0] nsel,
    input  logic       preset,
    input  logic [1:0] psel,
    output logic       fout,
    output logic       divclk,
    output logic       ready
);

    // =======================================================================
    // Fitted quantities (SI inside, fit-file units in the names)
    // =======================================================================

    // supply and preset ladder
    real supply;
    real ladder_mid, ladder_low, ladder_high;

    // detector
    real    detector_delay;
    real    detector_reset;
    integer detector_points;
    real    detector_error  [0:63];
    real    detector_charge [0:63];

    // pump
    real pump_current [0:31];
    real pump_mismatch;
    real pump_leakage;

    // filter
    real filter_r, filter_c1, filter_c2;

    // preset buffer
    real preset_slew, preset_linear, preset_switch;

    // transconductor, ifine in uA
    integer gm_points;
    real    gm_vctrl_min, gm_vctrl_step;
    real    gm_current [0:31];
    real    gm_pole;

    // oscillator, frequency in Hz against ifine in uA
    real osc_f0 [0:31];
    real osc_f1 [0:31];
    real osc_f2 [0:31];

    // band DAC gate and bias start
    real bias_start;
    real dac_gate_tau;
    real dac_charge_tau;
    real dac_charge_slew;

    // divider
    real    divider_delay;
    real    divider_limit;
    integer divider_high [16:24];

    // names a fit file must give, because their defaults were never measured
    bit fitted_charge_slew   = 0;
    bit fitted_divider_delay = 0;
    bit fitted_divider_high [16:24];

    // bench controls
    real freq_scale   = 1.0;
    real drift_per_us = 0.0;

    // =======================================================================
    // State
    // =======================================================================

    real vctrl, vc1;
    real ifine_ua;
    real gate;
    real phase;
    real time_last;
    real frequency_hz, frequency_slope;
    real pump_net;
    real phase_error_ns;

    bit         loaded = 0;
    bit         bias_on = 0;
    bit         divider_overrun = 0;

    // inputs as held since the last event
    bit         en_held, charge_held, preset_held;
    logic [4:0] band_held, trim_held;
    logic [1:0] psel_held;

    // detector flip-flops
    bit  up, dn, resetting;
    real up_time, dn_time;
    real detector_correction;

    // divider
    integer divider_count;
    integer divider_modulus;
    bit     divider_state;
    bit     divider_output;

    event reschedule;
    event detector_reset_start;
    event divider_toggle;

    localparam real two_pi       = 6.283185307179586;
    localparam real stopped_hz   = 10e6;
    localparam real poll_time    = 20e-9;
    localparam real ready_supply = 1.5;

    // bias running and the supply above the ready threshold
    assign ready = bias_on && supply >= ready_supply;

    // =======================================================================
    // Defaults
    // =======================================================================

    task automatic set_defaults();
        supply            = 1.8;
        detector_delay    = 300e-12;
        detector_reset    = 130e-12;
        detector_points   = 0;
        pump_mismatch     = 0.0;
        pump_leakage      = 0.0;
        filter_r          = 26.5e3;
        filter_c1         = 14.5e-12;
        filter_c2         = 0.29e-12;
        preset_slew       = 40e-6;
        preset_linear     = 50e-3;
        preset_switch     = 2e-9;
        gm_points         = 15;
        gm_vctrl_min      = 0.5;
        gm_vctrl_step     = 0.05;
        gm_pole           = 40e6;
        bias_start        = 300e-9;
        dac_gate_tau      = 8e-6;
        dac_charge_tau    = 100e-9;
        dac_charge_slew   = 2e6;
        divider_delay     = 700e-12;
        divider_limit     = 3.0e9;

        for (int code = 0; code < 32; code++)
            pump_current[code] = (code + 4) * 2.5e-6;

        // 25 uA/V from 0.5 V, 17.5 uA (3.5 units) at 1.2 V
        for (int i = 0; i < 32; i++)
            gm_current[i] = 25.0 * gm_vctrl_step * i;

        // 34 MHz a band, 6 MHz/uA (150 MHz/V), band 0 at 0.62 GHz at Vmid
        for (int b = 0; b < 32; b++) begin
            osc_f0[b] = 0.5675e9 + 34e6 * b;
            osc_f1[b] = 6e6;
            osc_f2[b] = 0.0;
        end

        for (int n = 16; n <= 24; n++)
            divider_high[n] = 8;
    endtask

    // =======================================================================
    // Fit file
    // =======================================================================

    task automatic set_value(input string name, input real value);
        string  base;
        integer index;
        integer cut;
        bit     indexed;

        // split name_index
        cut     = -1;
        indexed = 0;
        for (int k = name.len() - 1; k > 0; k--) begin
            if (name[k] == "_") begin
                cut = k;
                break;
            end
            if (name[k] < "0" || name[k] > "9") break;
        end
        if (cut > 0 && cut < name.len() - 1) begin
            string digits;
            digits  = name.substr(cut + 1, name.len() - 1);
            base    = name.substr(0, cut - 1);
            index   = digits.atoi();
            indexed = 1;
        end else begin
            base  = name;
            index = 0;
        end

        if (!indexed) begin
            if      (base == "supply_v")               supply          = value;
            else if (base == "detector_delay_ps")      detector_delay  = value * 1e-12;
            else if (base == "detector_reset_ps")      detector_reset  = value * 1e-12;
            else if (base == "detector_points")        detector_points = $rtoi(value);
            else if (base == "pump_mismatch")          pump_mismatch   = value;
            else if (base == "pump_leakage_na")        pump_leakage    = value * 1e-9;
            else if (base == "filter_r_ohm")           filter_r        = value;
            else if (base == "filter_c1_pf")           filter_c1       = value * 1e-12;
            else if (base == "filter_c2_pf")           filter_c2       = value * 1e-12;
            else if (base == "preset_slew_ua")         preset_slew     = value * 1e-6;
            else if (base == "preset_linear_mv")       preset_linear   = value * 1e-3;
            else if (base == "preset_switch_ns")       preset_switch   = value * 1e-9;
            else if (base == "gm_points")              gm_points       = $rtoi(value);
            else if (base == "gm_vctrl_min_v")         gm_vctrl_min    = value;
            else if (base == "gm_vctrl_step_v")        gm_vctrl_step   = value;
            else if (base == "gm_pole_mhz")            gm_pole         = value * 1e6;
            else if (base == "bias_start_ns")          bias_start      = value * 1e-9;
            else if (base == "dac_gate_tau_ns")        dac_gate_tau    = value * 1e-9;
            else if (base == "dac_charge_tau_ns")      dac_charge_tau  = value * 1e-9;
            else if (base == "dac_charge_slew_per_us") dac_charge_slew = value * 1e6;
            else if (base == "divider_delay_ps")       divider_delay   = value * 1e-12;
            else if (base == "divider_limit_hz")       divider_limit   = value;
            else $fatal(1, "pll_core_model: unknown fit name %s", name);
        end else begin
            if      (base == "pump_current_ua"     && index < 32) pump_current[index]    = value * 1e-6;
            else if (base == "gm_current_ua"       && index < 32) gm_current[index]      = value;
            else if (base == "osc_f0_hz"           && index < 32) osc_f0[index]          = value;
            else if (base == "osc_f1_hz_per_ua"    && index < 32) osc_f1[index]          = value;
            else if (base == "osc_f2_hz_per_ua2"   && index < 32) osc_f2[index]          = value;
            else if (base == "detector_error_ns"   && index < 64) detector_error[index]  = value;
            else if (base == "detector_charge_ns"  && index < 64) detector_charge[index] = value;
            else if (base == "divider_high_cycles" && index >= 16 && index <= 24)
                divider_high[index] = $rtoi(value + 0.5);
            else $fatal(1, "pll_core_model: unknown fit name %s", name);
        end

        // required names
        if      (name == "dac_charge_slew_per_us")  fitted_charge_slew         = 1;
        else if (name == "divider_delay_ps")        fitted_divider_delay       = 1;
        else if (base == "divider_high_cycles")     fitted_divider_high[index] = 1;
    endtask

    task automatic load_fit(input string path);
        integer file, fields, count;
        string  line, name;
        real    value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pll_core_model: cannot open fit file %s", path);

        count = 0;
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (fields != 2) $fatal(1, "pll_core_model: malformed fit line: %s", line);
            set_value(name, value);
            count++;
        end
        $fclose(file);
        $display("pll_core_model: %0d values from %s", count, path);

        if (!fitted_charge_slew)
            $fatal(1, "pll_core_model: fit file %s lacks dac_charge_slew_per_us", path);
        if (!fitted_divider_delay)
            $fatal(1, "pll_core_model: fit file %s lacks divider_delay_ps", path);
        for (int n = 16; n <= 24; n++)
            if (!fitted_divider_high[n])
                $fatal(1, "pll_core_model: fit file %s lacks divider_high_cycles_%0d", path, n);
    endtask

    task automatic check_fit();
        if (filter_r <= 0 || filter_c1 <= 0 || filter_c2 <= 0)
            $fatal(1, "pll_core_model: filter values must be positive");
        if (gm_points < 2 || gm_points > 32 || gm_vctrl_step <= 0)
            $fatal(1, "pll_core_model: gm table needs 2 to 32 points on a rising grid");
        if (detector_points < 0 || detector_points == 1 || detector_points > 64)
            $fatal(1, "pll_core_model: detector table needs 0 or 2 to 64 points");
        for (int k = 1; k < detector_points; k++)
            if (detector_error[k] <= detector_error[k - 1])
                $fatal(1, "pll_core_model: detector_error_ns must rise");
        for (int n = 16; n <= 24; n++)
            if (divider_high[n] < 1 || divider_high[n] >= n)
                $fatal(1, "pll_core_model: divider_high_cycles_%0d out of range", n);
        if (gm_pole <= 0 || dac_gate_tau <= 0 || dac_charge_tau <= 0 || dac_charge_slew <= 0 || preset_slew <= 0
            || preset_linear <= 0 || preset_switch <= 0 || detector_reset <= 0)
            $fatal(1, "pll_core_model: time constants and slew must be positive");
    endtask

    // =======================================================================
    // Block equations
    // =======================================================================

    // gm: ifine in uA and its slope in uA/V at vctrl
    task automatic transconductor(input real v, output real current, output real slope);
        real    position;
        integer k;

        position = (v - gm_vctrl_min) / gm_vctrl_step;
        if (position <= 0) begin
            current = gm_current[0];
            slope   = 0.0;
        end else if (position >= gm_points - 1) begin
            current = gm_current[gm_points - 1];
            slope   = 0.0;
        end else begin
            k       = $rtoi(position);
            slope   = (gm_current[k + 1] - gm_current[k]) / gm_vctrl_step;
            current = gm_current[k] + slope * (v - gm_vctrl_min - k * gm_vctrl_step);
        end
    endtask

    // oscillator: f = scale (1 + drift t) (gate f0 + f1 i + f2 i^2)
    task automatic oscillator(input real t, input real i, input real di,
                              input real g, input real dg,
                              output real f, output real df);
        real scale, core, dcore;
        integer b;

        if (!en_held || $isunknown(band_held)) begin
            f  = 0.0;
            df = 0.0;
            return;
        end
        b     = band_held;
        scale = freq_scale * (1.0 + drift_per_us * t * 1e6);
        core  = g * osc_f0[b] + osc_f1[b] * i + osc_f2[b] * i * i;
        dcore = dg * osc_f0[b] + (osc_f1[b] + 2.0 * osc_f2[b] * i) * di;
        if (core <= 0.0) begin
            f  = 0.0;
            df = 0.0;
            return;
        end
        f  = scale * core;
        df = scale * dcore + freq_scale * drift_per_us * 1e6 * core;
    endtask

    // Band DAC gate as a share g of its final current. With charge held
    // dg/dt = min(slew, (target - g) / tau), otherwise (target - g) / tau
    // with the filter's time constant.
    function automatic real gate_target();
        return bias_on ? 1.0 : 0.0;
    endfunction

    function automatic real gate_rate();
        real distance, knee;
        distance = gate_target() - gate;
        if (!charge_held) return distance / dac_gate_tau;
        knee = dac_charge_slew * dac_charge_tau;
        if (distance > knee)  return dac_charge_slew;
        if (distance < -knee) return -dac_charge_slew;
        return distance / dac_charge_tau;
    endfunction

    function automatic real preset_level();
        case (psel_held)
            2'b01:   return supply * ladder_low;
            2'b10:   return supply * ladder_high;
            default: return supply * ladder_mid;
        endcase
    endfunction

    // present frequency and slope from the state
    task automatic evaluate(input real t);
        real target, slope, di, dg;
        transconductor(vctrl, target, slope);
        if (!en_held) target = 0.0;
        di = (target - ifine_ua) * two_pi * gm_pole;
        dg = gate_rate();
        oscillator(t, ifine_ua, di, gate, dg, frequency_hz, frequency_slope);
    endtask

    // =======================================================================
    // Exact integration over one interval of constant inputs
    // =======================================================================

    // Filter with a constant pump current. The charge c1 vc1 + c2 vctrl
    // ramps, and vctrl - vc1 relaxes with tau = R c1 c2 / (c1 + c2).
    task automatic filter_step(input real h, input real current,
                               output real ramp, output real swing, output real tau);
        real total, difference, settled, decay, charge_now;

        total      = filter_c1 + filter_c2;
        tau        = filter_r * filter_c1 * filter_c2 / total;
        difference = vctrl - vc1;
        settled    = current * filter_r * filter_c1 / total;
        decay      = $exp(-h / tau);
        charge_now = filter_c1 * vc1 + filter_c2 * vctrl + current * h;

        ramp       = current / total;
        swing      = filter_c1 * (difference - settled) / total;

        difference = settled + (difference - settled) * decay;
        vctrl      = (charge_now + filter_c1 * difference) / total;
        vc1        = (charge_now - filter_c2 * difference) / total;

        // The pump's sources leave saturation at the rails, so a loop that
        // cannot lock parks vctrl at a rail rather than beyond it.
        vctrl = rail(vctrl);
        vc1   = rail(vc1);
    endtask

    // Gate: with charge held it slews until within slew tau of the target,
    // then settles with tau.
    task automatic gate_step(input real h);
        real target, distance, knee, reach, span;

        target = gate_target();
        span   = h;
        if (charge_held) begin
            distance = target - gate;
            knee     = dac_charge_slew * dac_charge_tau;
            if (distance > knee || distance < -knee) begin
                reach = ((distance > 0 ? distance : -distance) - knee) / dac_charge_slew;
                if (reach >= span) begin
                    gate = gate + (distance > 0 ? dac_charge_slew : -dac_charge_slew) * span;
                    span = 0.0;
                end else begin
                    gate = target - (distance > 0 ? knee : -knee);
                    span = span - reach;
                end
            end
            if (span > 0.0) gate = target + (gate - target) * $exp(-span / dac_charge_tau);
        end else begin
            gate = target + (gate - target) * $exp(-span / dac_gate_tau);
        end
    endtask

    function automatic real rail(input real volts);
        rail = volts < 0.0 ? 0.0 : (volts > supply ? supply : volts);
    endfunction

    // Preset: the buffer slews the common level at preset_slew until it is
    // within preset_linear of the tap, then settles exponentially. The
    // switches collapse vctrl - vc1 with preset_switch.
    task automatic preset_step(input real h, input real current);
        real total, level, common, difference, error, rate, reach, settled, tau_buffer, span;

        total      = filter_c1 + filter_c2;
        level      = preset_level();
        common     = (filter_c1 * vc1 + filter_c2 * vctrl) / total;
        difference = (vctrl - vc1) * $exp(-h / preset_switch);
        span       = h;

        // slew
        error = level - common;
        if (error > preset_linear || error < -preset_linear) begin
            rate = (error > 0 ? preset_slew : -preset_slew) + current;
            if (rate * error > 0) begin
                reach = ((error > 0 ? error : -error) - preset_linear) * total
                        / (rate > 0 ? rate : -rate);
                if (reach >= span) begin
                    common = common + rate / total * span;
                    span   = 0.0;
                end else begin
                    common = common + rate / total * reach;
                    span   = span - reach;
                end
            end else begin
                common = common + rate / total * span;
                span   = 0.0;
            end
        end

        // linear settling
        if (span > 0.0) begin
            tau_buffer = preset_linear * total / preset_slew;
            settled    = level + current * preset_linear / preset_slew;
            common     = settled + (common - settled) * $exp(-span / tau_buffer);
        end

        vctrl = common + filter_c1 * difference / total;
        vc1   = common - filter_c2 * difference / total;
    endtask

    // gm pole driven by a linearised table: u(t) = A + B t + E exp(-t/tau_v)
    task automatic gm_step(input real h, input real v_start, input real ramp,
                           input real swing, input real tau_v);
        real tau_g, level, slope, a, b, e, k, decay_v, decay_g;

        tau_g = 1.0 / (two_pi * gm_pole);
        transconductor(v_start, level, slope);
        if (!en_held) begin
            level = 0.0;
            slope = 0.0;
        end

        a = level - slope * swing;
        b = slope * ramp;
        e = slope * swing;

        if (tau_v > 0.0 && e != 0.0) begin
            real ratio;
            ratio = 1.0 - tau_g / tau_v;
            if (ratio < 1e-3 && ratio > -1e-3) ratio = 1e-3;
            k       = e / ratio;
            decay_v = $exp(-h / tau_v);
        end else begin
            k       = 0.0;
            decay_v = 0.0;
        end
        decay_g  = $exp(-h / tau_g);
        ifine_ua = a + b * (h - tau_g) + k * decay_v
                 + (ifine_ua - a + b * tau_g - k) * decay_g;
    endtask

    task automatic integrate(input real h);
        real t_start, f_start, df_start, v_start, ramp, swing, tau_v;

        t_start  = time_last;
        f_start  = frequency_hz;
        df_start = frequency_slope;
        v_start  = vctrl;

        // filter
        if (preset_held) begin
            preset_step(h, pump_net);
            ramp  = (vctrl - v_start) / h;
            swing = 0.0;
            tau_v = 0.0;
        end else begin
            filter_step(h, pump_net, ramp, swing, tau_v);
        end

        // transconductor
        gm_step(h, v_start, ramp, swing, tau_v);

        // band DAC gate
        gate_step(h);

        // phase, trapezoid with end-slope correction
        evaluate(t_start + h);
        phase = phase + h * (f_start + frequency_hz) / 2.0
                      + h * h * (df_start - frequency_slope) / 12.0;
    endtask

    task automatic advance();
        real now, h;
        now = $realtime * 1e-9;
        h   = now - time_last;
        if (h > 0.0) begin
            integrate(h);
            time_last = now;
        end
    endtask

    // =======================================================================
    // Pump
    // =======================================================================

    function automatic real pump_up_current();
        return pump_current[trim_held] * (1.0 + pump_mismatch / 2.0);
    endfunction

    function automatic real pump_down_current();
        return pump_current[trim_held] * (1.0 - pump_mismatch / 2.0);
    endfunction

    // The pump's sources are enabled by en and switched off during preset.
    task automatic update_pump();
        real current;
        current = pump_leakage;
        if (en_held && !preset_held && !$isunknown(trim_held))
            current = current + (up ? pump_up_current() : 0.0)
                              - (dn ? pump_down_current() : 0.0)
                              + detector_correction;
        pump_net = current;
    endtask

    // =======================================================================
    // Detector
    // =======================================================================

    // Net charge per cycle from the measured characteristic, in seconds of Icp
    task automatic detector_table(input real error_ns, output bit found, output real charge_ns);
        found     = 0;
        charge_ns = 0.0;
        if (detector_points < 2) return;
        if (error_ns < detector_error[0] || error_ns > detector_error[detector_points - 1])
            return;
        for (int k = 1; k < detector_points; k++)
            if (error_ns <= detector_error[k]) begin
                charge_ns = detector_charge[k - 1]
                          + (detector_charge[k] - detector_charge[k - 1])
                          * (error_ns - detector_error[k - 1])
                          / (detector_error[k] - detector_error[k - 1]);
                found = 1;
                return;
            end
    endtask

    // With a measured characteristic, the charge that the ideal pulses miss is
    // added as a flat current during the reset pulse, so each cycle delivers
    // exactly the table charge.
    task automatic start_reset();
        real error, wanted_ns, delivered;
        bit  found;

        resetting      = 1;
        error          = dn_time - up_time;
        phase_error_ns = error * 1e9;

        detector_correction = 0.0;
        detector_table(error * 1e9, found, wanted_ns);
        if (found && !$isunknown(trim_held)) begin
            delivered = (error > 0 ? pump_up_current() * error : pump_down_current() * error)
                      + (pump_up_current() - pump_down_current()) * detector_reset;
            detector_correction = (pump_current[trim_held] * wanted_ns * 1e-9 - delivered)
                                / detector_reset;
        end
        -> detector_reset_start;
    endtask

    task automatic detector_set(input bit reference);
        advance();
        if (resetting || run !== 1'b1) return;
        if (reference && !up) begin
            up      = 1;
            up_time = $realtime * 1e-9;
        end
        if (!reference && !dn) begin
            dn      = 1;
            dn_time = $realtime * 1e-9;
        end
        if (up && dn) start_reset();
        update_pump();
        -> reschedule;
    endtask

    always @(posedge \ref ) begin
        wait (loaded);
        if (run === 1'b1) begin
            #(detector_delay * 1e9);
            detector_set(1);
        end
    end

    always @(posedge divclk) begin
        if (run === 1'b1) begin
            #(detector_delay * 1e9);
            detector_set(0);
        end
    end

    always @(detector_reset_start) begin
        #(detector_reset * 1e9);
        advance();
        up                  = 0;
        dn                  = 0;
        resetting           = 0;
        detector_correction = 0.0;
        update_pump();
        -> reschedule;
    end

    // =======================================================================
    // Divider
    // =======================================================================

    task automatic divider_edge();
        if (run !== 1'b1) return;

        if (frequency_hz > divider_limit && !divider_overrun) begin
            divider_overrun = 1;
            $display("ERROR pll_core_model: divider input %.4f GHz above its limit %.4f GHz at %.3f ns",
                     frequency_hz * 1e-9, divider_limit * 1e-9, $realtime);
            $fatal(1, "pll_core_model: divider limit exceeded, a real divider would drop edges");
        end

        divider_count++;
        if (divider_count == divider_modulus) begin
            divider_count   = 0;
            divider_modulus = 16 + (($isunknown(nsel) || nsel > 8) ? 0 : nsel);
            divider_state   = 1;
            -> divider_toggle;
        end else if (divider_count == divider_high[divider_modulus] && divider_state) begin
            divider_state = 0;
            -> divider_toggle;
        end
    endtask

    // The first divided edge comes N output cycles after release.
    always @(run) begin
        wait (loaded);
        advance();
        divider_count   = 0;
        divider_modulus = 16 + (($isunknown(nsel) || nsel > 8) ? 0 : nsel);
        divider_state   = 0;
        divider_output  = 0;
        if (run !== 1'b1) begin
            up                  = 0;
            dn                  = 0;
            detector_correction = 0.0;
            update_pump();
            -> reschedule;
        end
    end

    always @(divider_toggle) divider_output <= #(divider_delay * 1e9) divider_state;

    assign divclk = divider_output && (run === 1'b1);

    // =======================================================================
    // Oscillator edges
    // =======================================================================

    // Time to the next rising edge from f t + f' t^2 / 2 = remaining phase
    function automatic real time_to_phase(input real remaining);
        real root;
        if (remaining <= 0.0) return 0.0;
        root = frequency_hz * frequency_hz + 2.0 * frequency_slope * remaining;
        if (root <= 0.0) return -1.0;
        return 2.0 * remaining / (frequency_hz + $sqrt(root));
    endfunction

    always begin : oscillator_timer
        real wait_time, half_time;
        bit  edge_due;

        wait (loaded);
        advance();

        edge_due  = 0;
        wait_time = poll_time;
        if (frequency_hz > stopped_hz) begin
            real to_edge;
            to_edge = time_to_phase(1.0 - phase);
            if (to_edge < 0.0) begin
                wait_time = 0.25 / frequency_hz;
            end else if (to_edge < poll_time) begin
                wait_time = to_edge;
                edge_due  = 1;
            end
        end

        #(wait_time * 1e9);
        advance();

        if (edge_due && en_held) begin
            phase = phase - 1.0;
            fout  = 1;
            half_time = time_to_phase(0.5 - phase);
            if (half_time < 0.0) half_time = 0.5 / frequency_hz;
            fout <= #(half_time * 1e9) 1'b0;
            divider_edge();
        end
    end

    always @(reschedule) disable oscillator_timer;

    // =======================================================================
    // Inputs
    // =======================================================================

    task automatic hold_inputs();
        en_held     = (en === 1'b1);
        charge_held = (charge === 1'b1);
        preset_held = (preset === 1'b1);
        band_held   = band;
        trim_held   = trim;
        psel_held   = psel;
    endtask

    always @(en or charge or preset or psel or band or trim) begin
        wait (loaded);
        advance();
        hold_inputs();
        if (!en_held) begin
            fout  = 0;
            phase = 0.0;
        end
        update_pump();
        evaluate(time_last);
        -> reschedule;
    end

    initial begin
        wait (loaded);
        #(bias_start * 1e9);
        set_bias(1);
    end

    // Bench control. A brown-out stops the bias, so ready falls and the band
    // DAC gate discharges until the bias is set running again.
    task automatic set_bias(input bit on);
        advance();
        bias_on = on;
        evaluate(time_last);
        -> reschedule;
    endtask

    // =======================================================================
    // Range checks
    // =======================================================================

    // Icarus 13 reports every concatenation as unknown in $isunknown, so the
    // codes are checked through a reduction instead.
    always @(band or trim or psel or en or charge or preset) begin
        if (en === 1'b1 && (^{band, trim, psel, charge, preset} === 1'bx))
            $display("ERROR pll_core_model: unknown code with en high (band %b trim %b psel %b) at %.3f ns",
                     band, trim, psel, $realtime);
    end

    always @(nsel or run) begin
        if (run === 1'b1 && ($isunknown(nsel) || nsel > 8))
            $display("ERROR pll_core_model: nsel %b gives N outside 16 to 24 at %.3f ns",
                     nsel, $realtime);
    end

    always @(psel or preset) begin
        if (preset === 1'b1 && psel === 2'b11)
            $display("ERROR pll_core_model: psel 11 is not a preset level at %.3f ns", $realtime);
    end

    // =======================================================================
    // Start
    // =======================================================================

    initial begin
        string path;

        ladder_low  = 11.0 / 36.0;
        ladder_mid  = 17.0 / 36.0;
        ladder_high = 23.0 / 36.0;

        set_defaults();
        if ($value$plusargs("fit=%s", path)) load_fit(path);
        void'($value$plusargs("freq_scale=%f", freq_scale));
        void'($value$plusargs("drift_per_us=%f", drift_per_us));
        check_fit();

        // the filter starts at the Vmid tap, the gate uncharged
        vctrl               = supply * ladder_mid;
        vc1                 = vctrl;
        ifine_ua            = 0.0;
        gate                = 0.0;
        phase               = 0.0;
        time_last           = $realtime * 1e-9;
        up                  = 0;
        dn                  = 0;
        resetting           = 0;
        detector_correction = 0.0;
        phase_error_ns      = 0.0;
        divider_count       = 0;
        divider_modulus     = 16;
        divider_state       = 0;
        divider_output      = 0;
        fout                = 0;
        hold_inputs();
        update_pump();
        evaluate(time_last);
        loaded = 1;
    end

endmodule

//------------------------------------------------------------------------------
// semra_analog_model.sv  real-number DCO, TDC, divider and output select
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module semra_analog_model #(
    parameter string FIT_FILE    = "tests/cases/semra_fit_tt.txt",
    parameter int    NOISE_SEED  = 32'h5E3A_0001,
    parameter real   UPDATE_PS   = 100.0,
    parameter real   M_SETUP     = 1.0
) (
    input  logic       clk_ref,
    input  logic [5:0] band,
    input  logic [9:0] fine,
    input  logic [4:0] m,
    input  logic       mmd_rst,
    input  logic       bias_en,
    input  logic       dco_en,
    input  logic       byp_sel,
    output logic       fdiv,
    output logic [7:0] ph_q,
    output logic [2:0] cnt_a,
    output logic [2:0] cnt_b,
    output logic       early,
    output logic       late,
    output logic       clk_out
);

    localparam int  BANDS         = 64;
    localparam int  FLICKER_POLES = 10;
    localparam real TWO_PI        = 6.283185307179586;

    //==========================================================================
    // Fit
    //==========================================================================
    real   band_a [0:BANDS-1];
    real   band_b [0:BANDS-1];
    real   band_c [0:BANDS-1];
    real   threshold [0:7];
    string fit_corner;
    real   fit_fref_hz, fit_temp_c;
    real   temp_coeff;
    real   dco_tau_ps;
    real   start_ps, start_drift, start_tau_ps;
    real   bias_settle_ps;
    real   tdc_out_ps;
    real   mmd_delay_ps, ckv_phase, counter_phase;
    real   white_hz2, flicker_hz2;
    int    noise_placeholder;

    //==========================================================================
    // Knobs
    //==========================================================================
    // Every knob is a plain variable, so a testbench may also set it
    // hierarchically after time 0. The plusargs give the defaults.
    real   kdco_scale          = 1.0;
    real   temp_offset_c       = 0.0;
    real   temp_ramp_c_per_us  = 0.0;
    real   ref_step_ps         = 0.0;
    real   ref_step_at_ps      = -1.0;
    real   tone_hz [0:15];
    real   tone_ps [0:15];
    int    tones               = 0;
    real   tone_at_ps          = 0.0;
    real   white_scale         = 1.0;
    real   flicker_scale       = 1.0;
    bit    noise_on            = 1'b1;
    bit    clk_out_on          = 1'b1;

    //==========================================================================
    // Fit file
    //==========================================================================
    function automatic void fit_error(input string text);
        $fatal(1, "semra_analog_model: %s", text);
    endfunction

    localparam int KEYS = 16;

    // Icarus cannot switch on a string, so the keys are compared in turn.
    function automatic int key_index(input string key);
        string names [KEYS];
        names[0]  = "format";
        names[1]  = "fref_hz";
        names[2]  = "temp_c";
        names[3]  = "dco_temp_coeff";
        names[4]  = "dco_tau_ps";
        names[5]  = "dco_start_ps";
        names[6]  = "dco_start_drift";
        names[7]  = "dco_start_tau_ps";
        names[8]  = "bias_settle_ps";
        names[9]  = "tdc_out_ps";
        names[10] = "mmd_delay_ps";
        names[11] = "mmd_ckv_phase";
        names[12] = "noise_white_hz2";
        names[13] = "noise_flicker_hz2";
        names[14] = "noise_placeholder";
        names[15] = "tdc_counter_phase";
        for (int i = 0; i < KEYS; i++)
            if (key == names[i]) return i;
        return -1;
    endfunction

    task automatic read_fit(input string path);
        int    fd, code, index, bands_read, thresholds_read, key_number;
        string key, rest;
        real   value, a, b, c;
        real   values [0:KEYS-1];
        bit    seen [0:KEYS-1];
        bit    ended, named;

        fd = $fopen(path, "r");
        if (fd == 0) fit_error($sformatf("cannot open fit file %s", path));
        bands_read      = 0;
        thresholds_read = 0;
        ended           = 1'b0;
        named           = 1'b0;
        for (int i = 0; i < KEYS; i++) seen[i] = 1'b0;
        while (!$feof(fd)) begin
            code = $fscanf(fd, "%s", key);
            if (code != 1) break;
            if (key == "#") begin
                code = $fgets(rest, fd);
            end else if (key == "end") begin
                ended = 1'b1;
                break;
            end else if (key == "corner") begin
                code = $fscanf(fd, "%s", fit_corner);
                if (code != 1) fit_error("corner has no name");
                named = 1'b1;
            end else if (key == "dco_band") begin
                code = $fscanf(fd, "%d %f %f %f", index, a, b, c);
                if (code != 4 || index < 0 || index >= BANDS)
                    fit_error($sformatf("bad dco_band row after %0d rows", bands_read));
                band_a[index] = a;
                band_b[index] = b;
                band_c[index] = c;
                bands_read++;
            end else if (key == "tdc_threshold") begin
                code = $fscanf(fd, "%d %f", index, value);
                if (code != 2 || index < 0 || index > 7) fit_error("bad tdc_threshold row");
                threshold[index] = value;
                thresholds_read++;
            end else begin
                key_number = key_index(key);
                if (key_number < 0) fit_error($sformatf("unknown key %s", key));
                code = $fscanf(fd, "%f", value);
                if (code != 1) fit_error($sformatf("%s has no number", key));
                if (seen[key_number]) fit_error($sformatf("%s is given twice", key));
                seen[key_number]   = 1'b1;
                values[key_number] = value;
            end
        end
        $fclose(fd);

        if (!ended) fit_error("no end line, the file is cut short");
        if (!named) fit_error("no corner line");
        for (int i = 0; i < KEYS; i++)
            if (!seen[i]) fit_error($sformatf("key number %0d of the format is missing", i));
        if (int'(values[0]) != 1) fit_error("this model reads format 1");
        if (bands_read != BANDS) fit_error($sformatf("%0d dco_band rows, %0d needed", bands_read, BANDS));
        if (thresholds_read != 8) fit_error($sformatf("%0d tdc_threshold rows, 8 needed", thresholds_read));

        fit_fref_hz       = values[1];
        fit_temp_c        = values[2];
        temp_coeff        = values[3];
        dco_tau_ps        = values[4];
        start_ps          = values[5];
        start_drift       = values[6];
        start_tau_ps      = values[7];
        bias_settle_ps    = values[8];
        tdc_out_ps        = values[9];
        mmd_delay_ps      = values[10];
        ckv_phase         = values[11];
        white_hz2         = values[12];
        flicker_hz2       = values[13];
        noise_placeholder = int'(values[14]);
        counter_phase     = values[15];

        for (int i = 1; i < 8; i++)
            if (threshold[i] <= threshold[i - 1])
                fit_error("tdc thresholds must rise within one period");
        if (threshold[7] - threshold[0] >= 8.0) fit_error("tdc thresholds must rise within one period");
        if (white_hz2 < 0.0 || flicker_hz2 < 0.0) fit_error("negative noise");
        if (counter_phase < 0.0 || counter_phase >= 1.0) fit_error("tdc_counter_phase must lie in 0 to 1");
        if (start_tau_ps <= 0.0 || dco_tau_ps < 0.0 || tdc_out_ps <= 0.0 || tdc_out_ps > 4000.0)
            fit_error("start time constant, DAC time constant or TDC output delay out of range");
    endtask

    task automatic read_knobs();
        real   value;
        string text;
        if ($value$plusargs("kdco_scale=%f", value))         kdco_scale         = value;
        if ($value$plusargs("temp_offset_c=%f", value))      temp_offset_c      = value;
        if ($value$plusargs("temp_ramp_c_per_us=%f", value)) temp_ramp_c_per_us = value;
        if ($value$plusargs("ref_step_ps=%f", value))        ref_step_ps        = value;
        if ($value$plusargs("ref_step_at_ps=%f", value))     ref_step_at_ps     = value;
        if ($value$plusargs("white_scale=%f", value))        white_scale        = value;
        if ($value$plusargs("flicker_scale=%f", value))      flicker_scale      = value;
        if ($value$plusargs("noise_on=%f", value))           noise_on           = value != 0.0;
        if ($value$plusargs("clk_out_on=%f", value))         clk_out_on         = value != 0.0;
        if ($value$plusargs("tone_at_ps=%f", value))         tone_at_ps         = value;
        if ($value$plusargs("tones=%s", text))               read_tones(text);
    endtask

    task automatic read_tones(input string path);
        int  fd, code;
        real frequency, amplitude;
        fd = $fopen(path, "r");
        if (fd == 0) fit_error($sformatf("cannot open tone file %s", path));
        tones = 0;
        while (!$feof(fd)) begin
            code = $fscanf(fd, "%f %f", frequency, amplitude);
            if (code != 2) break;
            if (tones == 16) fit_error("more than 16 tones");
            tone_hz[tones] = frequency;
            tone_ps[tones] = amplitude;
            tones++;
        end
        $fclose(fd);
        if (tones == 0) fit_error($sformatf("no tones in %s", path));
    endtask

    //==========================================================================
    // Random source
    //==========================================================================
    // A local xorshift keeps Icarus and Verilator on the same sequence.
    int unsigned random_state;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(TWO_PI * uniform());
    endfunction

    //==========================================================================
    // DCO
    //==========================================================================
    // Phase is in DCO periods, with ph0 rising at every integer. Between
    // updates the frequency moves from its last value towards the target
    // with time constant dco_tau_ps, plus a noise term held for the cycle.
    real phase_base    = 0.0;
    real time_base     = 0.0;
    real freq_base     = 0.0;      // lagging part at time_base, Hz
    real freq_target   = 0.0;      // Hz
    real freq_noise    = 0.0;      // Hz
    bit  running       = 1'b0;

    // previous segment, for a TDC sample taken before time_base
    real old_phase_base, old_time_base, old_freq_base, old_freq_target, old_freq_noise;
    bit  old_running   = 1'b0;

    real start_time    = 0.0;
    bit  start_pending = 1'b0;
    real bias_on_time  = -1.0;
    real last_update   = 0.0;
    real next_update   = 0.0;
    real ref_period_ps = 20000.0;
    real flicker_state [0:FLICKER_POLES-1];

    function automatic real segment_phase(input real base_phase, input real base_time,
                                          input real base_freq, input real target,
                                          input real noise, input bit on, input real at);
        real dt, lag;
        if (!on || at <= base_time) return base_phase;
        dt = at - base_time;
        lag = (dco_tau_ps > 0.0) ? (base_freq - target) * dco_tau_ps * (1.0 - $exp(-dt / dco_tau_ps))
                                 : 0.0;
        return base_phase + ((target + noise) * dt + lag) * 1.0e-12;
    endfunction

    function automatic real phase_at(input real at);
        if (at < time_base)
            return segment_phase(old_phase_base, old_time_base, old_freq_base, old_freq_target,
                                 old_freq_noise, old_running, at);
        return segment_phase(phase_base, time_base, freq_base, freq_target, freq_noise, running, at);
    endfunction

    function automatic real frequency_at(input real at);
        real dt;
        if (!running) return 0.0;
        dt = (at > time_base) ? at - time_base : 0.0;
        if (dco_tau_ps <= 0.0) return freq_target + freq_noise;
        return freq_target + freq_noise + (freq_base - freq_target) * $exp(-dt / dco_tau_ps);
    endfunction

    // time at which the phase reaches `target`, or a negative value if never
    function automatic real time_of(input real target);
        real at, error, rate;
        if (!running) return -1.0;
        if (target <= phase_base) return time_base;
        rate = freq_target + freq_noise;
        if (rate <= 0.0) return -1.0;
        at = time_base + (target - phase_base) / rate * 1.0e12;
        for (int i = 0; i < 40; i++) begin
            error = phase_at(at) - target;
            rate  = frequency_at(at);
            if (rate <= 0.0) return -1.0;
            at = at - error / rate * 1.0e12;
            if (error < 1.0e-12 && error > -1.0e-12) break;
        end
        return at;
    endfunction

    // The table holds the period, a + b x + c x^2 seconds at fine code x.
    function automatic real band_frequency(input int band_code, input int fine_code);
        real x, f, f_mid;
        x     = real'(fine_code);
        f     = 1.0 / (band_a[band_code] + x * (band_b[band_code] + x * band_c[band_code]));
        f_mid = 1.0 / (band_a[band_code] + 512.0 * (band_b[band_code] + 512.0 * band_c[band_code]));
        return f_mid + kdco_scale * (f - f_mid);
    endfunction

    function automatic real temperature_now();
        return fit_temp_c + temp_offset_c + temp_ramp_c_per_us * $realtime * 1.0e-6;
    endfunction

    // f(T) = f(T0) (1 + drift (T - T0)), with the drift fitted between the
    // corner's temperature T0 and one 20 C from it. The law is linear, a
    // first cut, and holds every band to the one fitted coefficient.
    function automatic real at_temperature(input real f_t0);
        real t, t0, drift;
        t     = temperature_now();
        t0    = fit_temp_c;
        drift = temp_coeff;
        return f_t0 * (1.0 + drift * (t - t0));
    endfunction

    function automatic real target_frequency();
        real f;
        f = at_temperature(band_frequency(band, fine));
        if ($realtime < start_time + 20.0 * start_tau_ps)
            f = f * (1.0 + start_drift * $exp(-($realtime - start_time) / start_tau_ps));
        return f;
    endfunction

    function automatic real noise_sample(input real interval_ps);
        real seconds, white, flicker, pole, sigma;
        seconds = interval_ps * 1.0e-12;
        white   = gaussian() * $sqrt(white_hz2 / (2.0 * seconds)) * white_scale;
        // Flicker FM from first-order sections, two a decade from 1 kHz, each
        // with variance h ln(10) / 2, which sums to h / f between the poles.
        sigma   = $sqrt(flicker_hz2 * 1.1512925465);
        flicker = 0.0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            pole = $exp(-TWO_PI * 1.0e3 * (10.0 ** (0.5 * real'(k))) * seconds);
            flicker_state[k] = pole * flicker_state[k] + $sqrt(1.0 - pole * pole) * sigma * gaussian();
            flicker += flicker_state[k];
        end
        return noise_on ? white + flicker * flicker_scale : 0.0;
    endfunction

    function automatic bit bias_ready();
        return bias_en === 1'b1 && bias_on_time >= 0.0 && $realtime - bias_on_time >= bias_settle_ps;
    endfunction

    event dco_updated;

    task automatic rebase(input real noise, input bit keep_noise);
        old_phase_base  = phase_base;
        old_time_base   = time_base;
        old_freq_base   = freq_base;
        old_freq_target = freq_target;
        old_freq_noise  = freq_noise;
        old_running     = running;
        phase_base      = phase_at($realtime);
        freq_base       = running ? frequency_at($realtime) - freq_noise : 0.0;
        time_base       = $realtime;
        if (!keep_noise) freq_noise = noise;
    endtask

    // one update a REF cycle, UPDATE_PS after the edge, as the DAC follows fine
    task automatic update(input bit new_noise);
        bit want;
        real noise;
        want  = (dco_en === 1'b1) && bias_ready();
        noise = (running && new_noise) ? noise_sample($realtime - last_update) : freq_noise;
        rebase(noise, !new_noise);
        if (want && !running && !start_pending) begin
            start_pending = 1'b1;
            fork
                begin
                    #(start_ps);
                    rebase(0.0, 1'b0);
                    if ((dco_en === 1'b1) && bias_ready()) begin
                        start_time  = $realtime;
                        running     = 1'b1;
                        freq_target = target_frequency();
                        freq_base   = freq_target;
                    end
                    start_pending = 1'b0;
                    -> dco_updated;
                end
            join_none
        end else if (!want && running) begin
            running    = 1'b0;
            freq_noise = 0.0;
            freq_base  = 0.0;
        end
        if (running) freq_target = target_frequency();
        if (new_noise) last_update = $realtime;
        -> dco_updated;
    endtask

    always @(posedge bias_en) bias_on_time = $realtime;
    always @(negedge bias_en) bias_on_time = -1.0;

    real last_ref_edge = -1.0;

    always @(posedge clk_ref) begin
        if (last_ref_edge >= 0.0) ref_period_ps = $realtime - last_ref_edge;
        last_ref_edge = $realtime;
        next_update   = $realtime + UPDATE_PS;
        #(UPDATE_PS);
        check_inputs();
        update(1'b1);
        next_update = $realtime + ref_period_ps;
    end

    function automatic void check_inputs();
        if ((^{band, fine, dco_en, bias_en}) === 1'bx)
            $error("semra_analog_model: unknown DCO control at %0t (band %b fine %b)", $realtime, band, fine);
    endfunction

    //--------------------------------------------------------------------------
    // Waiting for a phase
    //--------------------------------------------------------------------------
    // A wait never runs past the next update, which may change the frequency,
    // so the wake-up lands 1 fs after it and the time is computed again.
    task automatic wait_phase(input real target);
        real at, horizon;
        forever begin
            at = time_of(target);
            horizon = (next_update > $realtime) ? next_update + 0.001 : $realtime + ref_period_ps;
            if (at >= 0.0 && at <= horizon) begin
                if (at > $realtime) #(at - $realtime);
                return;
            end
            #(horizon - $realtime);
        end
    endtask

    //==========================================================================
    // Divider
    //==========================================================================
    // Launch edges sit on CKV edges, at phase n + ckv_phase. After mmd_rst
    // falls the first launch is CKV edge m + 3, and each interval is the m
    // found one CKV period before the edge that starts it. fdiv follows a
    // launch by mmd_delay_ps, and the code's zero (the counter's clear) falls
    // on the edge of the counter's clock, at phase n + counter_phase, that
    // lies nearest to the fdiv arrival.
    //
    // The nearest edge, not the next one: cells/tdc.spice samples fdiv on ck0
    // and its code counts from the ph0 edge ahead of that, so the schematic's
    // zero lies 0.38 period before to 0.05 period after the arrival (fit runs
    // at tt, ss_hot and ff_cold). The next edge put it one period late.
    real    launch_phase  = 0.0;
    real    origin [0:7];
    int     origins       = 0;
    int     interval      = 0;
    bit     divider_on    = 1'b0;
    real    next_origin   = -1.0;

    function automatic int legal_m();
        if ((^m) === 1'bx) begin
            $error("semra_analog_model: unknown modulus at %0t", $realtime);
            return 16;
        end
        return (m < 5'd4) ? 4 : int'(m);
    endfunction

    function automatic real origin_of(input real launch);
        real arrival;
        arrival = launch + mmd_delay_ps * 1.0e-12 * frequency_at($realtime) - counter_phase;
        return $floor(arrival + 0.5) + counter_phase;
    endfunction

    real release_time  = 0.0;
    int  releases      = 0;
    int  run_release   = 0;
    logic fdiv_launch  = 1'b0;

    always @(posedge mmd_rst) begin
        divider_on  = 1'b0;
        next_origin = -1.0;
        fdiv_launch = 1'b0;
    end

    always @(negedge mmd_rst) begin
        if (mmd_rst === 1'b0) begin
            release_time = $realtime;
            divider_on   = 1'b1;
            releases++;
        end
    end

    assign fdiv = fdiv_launch && (mmd_rst === 1'b0);

    function automatic bit divider_current();
        return releases == run_release && mmd_rst === 1'b0;
    endfunction

    always begin : divider
        real first_ckv;
        wait (releases != run_release && mmd_rst === 1'b0);
        run_release = releases;
        while (!running && divider_current()) @(dco_updated);
        if (divider_current()) begin
            first_ckv    = $floor(phase_at(release_time) - ckv_phase) + 1.0 + ckv_phase;
            launch_phase = first_ckv + real'(legal_m() + 2);
            while (divider_current()) begin
                wait_phase(launch_phase - M_SETUP);
                if (!divider_current()) break;
                interval    = legal_m();
                next_origin = origin_of(launch_phase);
                wait_phase(launch_phase);
                if (!divider_current()) break;
                launch();
                launch_phase = launch_phase + real'(interval);
            end
        end
    end

    task automatic launch();
        real period;
        origin[origins % 8] = next_origin;
        origins++;
        period = 1.0e12 / frequency_at($realtime);
        fdiv_launch <= #(mmd_delay_ps) 1'b1;
        fdiv_launch <= #(mmd_delay_ps + 2.0 * period) 1'b0;
    endtask

    //==========================================================================
    // TDC
    //==========================================================================
    // Sampler i reads 1 from threshold i to threshold i + 4 of each period,
    // and its complement is phase i + 4. The 3-bit counter counts its clock's
    // edges after the clear and saturates at 7. Capture B takes the counter
    // on the first ph6 after REF, capture A the ph4 shadow on the first ph2.
    real tdc_phase    = 0.0;       // phase at the last sample
    real tdc_tau      = 0.0;       // steps from the last clear to the sample
    int  tdc_code     = 0;         // ideal code, floor of tdc_tau, for checks
    int  clears_seen  = 0;
    real ref_offset   = 0.0;       // ps, reference phase shift seen by the TDC

    function automatic real reference_offset(input real at);
        real offset;
        offset = (ref_step_at_ps >= 0.0 && at >= ref_step_at_ps) ? ref_step_ps : 0.0;
        if (at >= tone_at_ps)
            for (int i = 0; i < tones; i++)
                offset += tone_ps[i] * $sin(TWO_PI * tone_hz[i] * (at - tone_at_ps) * 1.0e-12);
        return offset;
    endfunction

    // the last clear at or before `phase`, or a large negative number
    function automatic real clear_before(input real at_phase);
        real best;
        best = -1.0e30;
        for (int i = 0; i < 8 && i < origins; i++)
            if (origin[(origins - 1 - i) % 8] <= at_phase && origin[(origins - 1 - i) % 8] > best)
                best = origin[(origins - 1 - i) % 8];
        if (divider_on && next_origin >= 0.0 && next_origin <= at_phase && next_origin > best)
            best = next_origin;
        return best;
    endfunction

    function automatic int clears_between(input real after, input real upto);
        int count;
        count = 0;
        for (int i = 0; i < 8 && i < origins; i++)
            if (origin[(origins - 1 - i) % 8] > after && origin[(origins - 1 - i) % 8] <= upto)
                count++;
        if (divider_on && next_origin > after && next_origin <= upto
            && (origins == 0 || next_origin != origin[(origins - 1) % 8]))
            count++;
        return count;
    endfunction

    function automatic logic [2:0] counter_at(input real at_phase);
        real clear, periods;
        clear = clear_before(at_phase);
        if (clear < -1.0e29) return 3'd7;
        periods = $floor(at_phase - clear + 1.0e-9);
        return (periods >= 7.0) ? 3'd7 : 3'(int'(periods));
    endfunction

    function automatic logic [7:0] sampled_phases(input real at_phase);
        real sub, low, high;
        logic [7:0] bits;
        sub = 8.0 * (at_phase - $floor(at_phase));
        for (int i = 0; i < 4; i++) begin
            low  = threshold[i];
            high = threshold[i + 4];
            bits[i] = (sub >= low && sub < high) || (sub + 8.0 >= low && sub + 8.0 < high)
                   || (sub - 8.0 >= low && sub - 8.0 < high);
            bits[i + 4] = !bits[i];
        end
        return bits;
    endfunction

    always @(posedge clk_ref) begin : tdc
        real at, sampled, strobe_a, strobe_b, last_phase, clear;
        logic [7:0] phases;
        logic [2:0] count_a, count_b;
        int  clears;
        ref_offset = reference_offset($realtime);
        at = $realtime + ref_offset;
        if (ref_offset > 0.0) #(ref_offset);
        sampled  = phase_at(at);
        // the strobes come from the counter's clock domain, so they move with it
        strobe_b = $floor(sampled - counter_phase - 0.75) + 1.75 + counter_phase;
        strobe_a = $floor(sampled - counter_phase - 0.25) + 1.25 + counter_phase;
        phases   = sampled_phases(sampled);
        count_b  = counter_at(strobe_b);
        count_a  = counter_at(strobe_a - 0.75);
        last_phase = tdc_phase;
        clears   = clears_between(last_phase, sampled);
        clear    = clear_before(sampled);
        tdc_phase = sampled;
        tdc_tau  = (clear < -1.0e29) ? 1.0e6 : 8.0 * (sampled - clear);
        tdc_code = (tdc_tau > 1.0e5) ? 999 : int'($floor(tdc_tau));
        clears_seen = clears;
        ph_q  <= #(tdc_out_ps) phases;
        cnt_a <= #(tdc_out_ps) count_a;
        cnt_b <= #(tdc_out_ps) count_b;
        early <= #(tdc_out_ps) (clears >= 2);
        late  <= #(tdc_out_ps) (clears == 0);
    end

    //==========================================================================
    // Output select
    //==========================================================================
    // The DCO clock is the ph0/ph4 buffer output. Each side of the switch
    // enables itself on its own falling edge once the other side is off, so
    // neither clock is cut short.
    logic dco_clk = 1'b0;
    logic dco_side = 1'b0, ref_side = 1'b0;

    real clock_next = -1.0;

    // Edges follow from the last one, because a wake-up rounded to 1 fs may
    // land a hair before the phase it waited for.
    always begin : dco_clock
        if (!(running && clk_out_on)) begin
            dco_clk    = 1'b0;
            clock_next = -1.0;
            @(dco_updated);
        end else begin
            if (clock_next < phase_at($realtime) - 0.5)
                clock_next = $floor(phase_at($realtime) * 2.0) / 2.0 + 0.5;
            wait_phase(clock_next);
            if (running && clk_out_on) dco_clk = ($floor(clock_next) == clock_next);
            clock_next = clock_next + 0.5;
        end
    end

    always @(negedge dco_clk) dco_side <= (byp_sel === 1'b0) && !ref_side;
    always @(negedge clk_ref) ref_side <= (byp_sel !== 1'b0) && !dco_side;

    assign clk_out = (dco_clk & dco_side) | (clk_ref & ref_side);

    //==========================================================================
    // Start
    //==========================================================================
    initial begin
        string path;
        int    seed;
        path = FIT_FILE;
        if ($value$plusargs("semra_fit=%s", path)) ;
        read_fit(path);
        random_state = NOISE_SEED;
        if ($value$plusargs("noise_seed=%d", seed)) random_state = seed;
        if (random_state == 0) random_state = 1;
        for (int k = 0; k < FLICKER_POLES; k++) flicker_state[k] = 0.0;
        read_knobs();
        ph_q  = 8'h0F;
        cnt_a = 3'd0;
        cnt_b = 3'd0;
        early = 1'b0;
        late  = 1'b0;
    end

endmodule

//------------------------------------------------------------------------------
// tb_logic.sv  self-checking logic bench around the behavioural model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_logic;

    import semra_pkg::*;

    parameter int MMD_LATENCY = 1;
    parameter int HOLD_CYCLES = 2500;           // REF cycles in Hold, 50 us

    localparam real T_REF_PS = 20000.0;
    localparam real F_REF_HZ = 50.0e6;
    localparam real KDCO_LSB = 50.0e6 / 131072.0;   // Hz a count of KDCO.kdco
    localparam int  HALF_STEP = 1 << (ERROR_FRACTION - 1);

    //--------------------------------------------------------------------------
    // Logic and model
    //--------------------------------------------------------------------------
    `include "loop_harness.svh"

    //--------------------------------------------------------------------------
    // Model corners and knobs
    //--------------------------------------------------------------------------
    // The typical fit is the model package's. The outer corners are stand-ins
    // written by tb/logic_fits.py with the dco bench's schematic ranges: 0.17
    // to 0.97 GHz at ss_hot and 0.28 to 1.18 GHz at ff_cold.
    task automatic set_corner(input string corner);
`ifdef SEMRA_TB_ANALOG
        model.kdco_scale     = 1.0;
        model.temperature    = 25.0;
        model.ramp_per_cycle = 0.0;
        model.offset_hz      = 0.0;
        model.clock_output   = 1'b0;
        if (corner == "ss_hot") begin
            model.f_top = 0.915e9; model.band_step = 0.0644; model.span = 0.13;
        end else if (corner == "ff_cold") begin
            model.f_top = 1.093e9; model.band_step = 0.0411; model.span = 0.16;
        end else if (corner == "slow") begin
            model.f_top = 0.448e9; model.band_step = 0.0537; model.span = 0.15;
        end else if (corner == "fast") begin
            model.f_top = 2.985e9; model.band_step = 0.0537; model.span = 0.15;
        end else begin
            model.f_top = 0.995e9; model.band_step = 0.0537; model.span = 0.15;
        end
`else
        if (corner == "tt") model.read_fit("tests/cases/semra_fit_tt.txt");
        else                model.read_fit({"tests/cases/logic_fit_", corner, ".txt"});
        model.kdco_scale         = 1.0;
        model.temp_offset_c      = 0.0;
        model.temp_ramp_c_per_us = 0.0;
        model.ref_step_ps        = 0.0;
        model.ref_step_at_ps     = -1.0;
        model.clk_out_on         = 1'b0;
`endif
    endtask

    task automatic set_kdco_scale(input real scale);
        model.kdco_scale = scale;
    endtask

    function automatic real temperature_now();
`ifdef SEMRA_TB_ANALOG
        return model.temperature;
`else
        return model.temperature_now();
`endif
    endfunction

    task automatic set_temperature(input real degrees);
`ifdef SEMRA_TB_ANALOG
        model.ramp_per_cycle = 0.0;
        model.temperature    = degrees;
`else
        model.temp_ramp_c_per_us = 0.0;
        model.temp_offset_c      = degrees - model.fit_temp_c;
`endif
    endtask

    // a linear ramp to `degrees` over `cycles` REF cycles from now
    task automatic start_ramp(input real degrees, input int cycles);
        real start, rate;
        start = temperature_now();
`ifdef SEMRA_TB_ANALOG
        model.ramp_end       = degrees;
        model.ramp_per_cycle = (degrees - start) / real'(cycles);
`else
        rate = (degrees - start) / (real'(cycles) * T_REF_PS * 1.0e-6);
        model.temp_ramp_c_per_us = rate;
        model.temp_offset_c      = start - model.fit_temp_c - rate * $realtime * 1.0e-6;
`endif
    endtask

    // the DCO one fine code slower at its present codes
    task automatic slow_by_one_code();
`ifdef SEMRA_TB_ANALOG
        model.offset_hz = model.offset_hz - kdco_of(band);
`else
        model.temp_offset_c = model.temp_offset_c
                            - kdco_of(band) / frequency_of(band, real'(fine)) / model.temp_coeff;
`endif
    endtask

    // one divider interval that misses its REF edge: eight extra CKV periods,
    // or one TDC sample taken three DCO periods before the divider edge
    task automatic force_late();
`ifdef SEMRA_TB_ANALOG
        model.interval_glitch = 8;
`else
        @(negedge clk_ref);
        model.ref_step_ps    = -(real'(dut.code) / 8.0 + 3.0) * 1.0e12 / frequency_of(band, real'(fine));
        model.ref_step_at_ps = $realtime;
        @(negedge clk_ref);
        model.ref_step_ps    = 0.0;
        model.ref_step_at_ps = -1.0;
`endif
    endtask

    task automatic clock_output(input bit on);
`ifdef SEMRA_TB_ANALOG
        model.clock_output = on;
`else
        model.clk_out_on = on;
`endif
    endtask

    // the model's frequency of band b at a fine code, now
    function automatic real frequency_of(input int band_code, input real fine_code);
`ifdef SEMRA_TB_ANALOG
        return model.frequency_of(band_code, fine_code);
`else
        real f, f_mid;
        f     = 1.0 / (model.band_a[band_code] + fine_code * (model.band_b[band_code]
                       + fine_code * model.band_c[band_code]));
        f_mid = 1.0 / (model.band_a[band_code] + 512.0 * (model.band_b[band_code]
                       + 512.0 * model.band_c[band_code]));
        f     = f_mid + model.kdco_scale * (f - f_mid);
        return f * (1.0 + model.temp_coeff * (model.temperature_now() - model.fit_temp_c));
`endif
    endfunction

    // fine code at which a band gives f, by bisection on the model's law
    function automatic real code_for(input int band_code, input real f);
        real low, high, middle;
        bit  rising;
        low    = 0.0;
        high   = 1023.0;
        rising = frequency_of(band_code, 1023.0) > frequency_of(band_code, 0.0);
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if ((frequency_of(band_code, middle) < f) == rising) low = middle;
            else                                                   high = middle;
        end
        if (f < frequency_of(band_code, 0.0) && rising)     return -1.0;
        if (f > frequency_of(band_code, 1023.0) && rising)  return 1024.0;
        return 0.5 * (low + high);
    endfunction

    function automatic real kdco_of(input int band_code);
        return (frequency_of(band_code, 768.0) - frequency_of(band_code, 256.0)) / 512.0;
    endfunction

    function automatic int nearest_band(input real f);
        int  best;
        real best_distance, distance;
        best          = 0;
        best_distance = 1.0e9;
        for (int b = 0; b < 64; b++) begin
            distance = code_for(b, f) - 512.0;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best          = b;
            end
        end
        return best;
    endfunction

    //--------------------------------------------------------------------------
    // Monitors
    //--------------------------------------------------------------------------
    function automatic real error_steps_now();
        return real'(dut.error) / real'(1 << ERROR_FRACTION);
    endfunction

    // Samples are taken where tick() takes them.
    int  cycle_count     = 0;
    int  searches        = 0;
    int  closes          = 0;
    int  slips_active    = 0;
    int  lol_events      = 0;
    int  bypass_clear    = 0;   // cycles with CLK_OUT on the DCO during calibration
    int  search_cycles   = 0;
    int  gain_cycles     = 0;
    int  locked_cycles   = 0;
    int  error_zero      = 0;
    int  error_off_half  = 0;
    int  code_min        = 99;
    int  code_max        = -1;
    bit  code_31, code_32;
    real fine_sum        = 0.0;
    real error_max       = 0.0;
    bit  collect         = 1'b0;
    logic [3:0] state_last = STATE_OFF;

    always @(negedge clk_ref) begin
        #1;
        cycle_count++;
        if (dut.state == STATE_BAND_SEARCH && state_last != STATE_BAND_SEARCH) searches++;
        if (dut.state == STATE_LOOP_CLOSE && state_last != STATE_LOOP_CLOSE)   closes++;
        if (dut.state == STATE_BAND_SEARCH) search_cycles++;
        if (dut.state == STATE_GAIN_CAL)    gain_cycles++;
        if (dut.calibrating && !byp_sel)    bypass_clear++;
        if (dut.loop_active && (dut.early_q || dut.late_q)) slips_active++;
        if (dut.lol_event) lol_events++;
        state_last = dut.state;
        if (collect && lock && dut.sample_valid) begin
            real error_steps;
            error_steps = error_steps_now();
            locked_cycles++;
            fine_sum += real'(fine);
            if (dut.error == 0) error_zero++;
            if (dut.error != HALF_STEP && dut.error != -HALF_STEP) error_off_half++;
            if (error_steps > error_max)  error_max = error_steps;
            if (-error_steps > error_max) error_max = -error_steps;
            if (int'(dut.code) < code_min) code_min = dut.code;
            if (int'(dut.code) > code_max) code_max = dut.code;
            if (dut.code == 6'd31) code_31 = 1'b1;
            if (dut.code == 6'd32) code_32 = 1'b1;
        end
    end

    task automatic clear_counts();
        searches       = 0;
        closes         = 0;
        slips_active   = 0;
        lol_events     = 0;
        bypass_clear   = 0;
        search_cycles  = 0;
        gain_cycles    = 0;
        clear_statistics();
    endtask

    task automatic clear_statistics();
        locked_cycles  = 0;
        error_zero     = 0;
        error_off_half = 0;
        code_min       = 99;
        code_max       = -1;
        code_31        = 1'b0;
        code_32        = 1'b0;
        fine_sum       = 0.0;
        error_max      = 0.0;
    endtask

    function automatic real fine_mean();
        return locked_cycles > 0 ? fine_sum / real'(locked_cycles) : -1.0;
    endfunction

    // CLK_OUT periods, from the first edge after arm_periods
    real period_min  = 1.0e9;
    real last_rise   = -1.0;
    bit  period_armed = 1'b0;

    always @(posedge clk_out) begin
        if (period_armed && last_rise > 0.0 && $realtime - last_rise < period_min)
            period_min = $realtime - last_rise;
        last_rise = $realtime;
    end

    task automatic arm_periods();
        period_min   = 1.0e9;
        last_rise    = -1.0;
        period_armed = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // Register access and waits
    //--------------------------------------------------------------------------
    task automatic write_register(input logic [4:0] address, input logic [31:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = ADDR_DEBUG;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [31:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        #1 data  = reg_rdata;
        reg_addr = ADDR_DEBUG;
    endtask

    function automatic logic [31:0] ctrl_word(input logic [1:0] mode, input bit apply, input bit step);
        return {27'd0, step, apply, mode, 1'b1};
    endfunction

    function automatic logic [31:0] freq_word(input int n, input real f);
        return {11'd0, 5'(n), 16'($rtoi(f * 65536.0 + 0.5))};
    endfunction

    function automatic logic [31:0] preset_word(input int band_code, input int fine_code,
                                                input int step, input int offset, input bit skip);
        return {7'd0, skip, 4'(offset), 4'(step), 10'(fine_code), 6'(band_code)};
    endfunction

    // Every check samples 1 ps after the falling REF edge. The logic's
    // flip-flops have settled by then, and the TDC word captured on that edge
    // is the one the loop uses on the next rising edge, so both simulators
    // read the same values.
    task automatic tick();
        @(negedge clk_ref);
        #1;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) tick();
    endtask

    // REF cycles until the condition, or -1 after limit
    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            tick();
            if (lock) begin
                taken = cycle;
                break;
            end
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int taken);
        taken = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            tick();
            if (dut.state == wanted) begin
                taken = cycle;
                break;
            end
        end
    endtask

    // locked statistics over a window
    task automatic observe(input int cycles);
        clear_statistics();
        collect = 1'b1;
        wait_cycles(cycles);
        collect = 1'b0;
    endtask

    real release_time = 0.0;

    task automatic reset_logic();
        @(negedge clk_ref);
        rst_n = 1'b0;
        wait_cycles(3);
        @(negedge clk_ref);
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    // cold start: reset, FREQ, then CTRL with the mode
    task automatic cold_start(input int n, input real f, input logic [1:0] mode);
        warm_start = 1'b0;
        reset_logic();
        wait_cycles(3);
        write_register(ADDR_FREQ, freq_word(n, f));
        write_register(ADDR_CTRL, ctrl_word(mode, 1'b0, 1'b0));
    endtask

    // a start from PRESET codes near the target, without calibration
    task automatic preset_start(input int n, input real f, input logic [1:0] mode);
        int  b;
        real target;
        target = (real'(n) + f) * F_REF_HZ;
        b      = nearest_band(target);
        warm_start = 1'b0;
        reset_logic();
        wait_cycles(3);
        write_register(ADDR_FREQ, freq_word(n, f));
        write_register(ADDR_PRESET, preset_word(b, $rtoi(code_for(b, target) + 0.5), 0, 0, 1'b1));
        write_register(ADDR_CTRL, ctrl_word(mode, 1'b0, 1'b0));
    endtask

    //--------------------------------------------------------------------------
    // Reporting
    //--------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s (latency %0d): %s", ok ? "PASS" : "FAIL", name, MMD_LATENCY, detail);
    endtask

    function automatic real us_since(input real start);
        return ($realtime - start) / 1.0e6;
    endfunction

    //--------------------------------------------------------------------------
    // Warm start (review D16)
    //--------------------------------------------------------------------------
    // A cold start locks at 0.8 GHz, and a reset with warm_start high then
    // carries that band and the locked fine code in the straps. The DCO runs
    // on through the reset, as a saved ring state would, so it sits on the
    // phase at which the loop locked, and the first sample that the loop uses
    // must read the set point, or two periods low with warm_offset = +2.
    task automatic warm_restart(input int offset, output int enables_dropped, output bit presets_held);
        int taken;
        set_corner("tt");
        cold_start(16, 0.0, MODE_INTEGER);
        wait_lock(1500, taken);
        observe(64);
        warm_band   = band;
        warm_fine   = 10'($rtoi(fine_mean() + 0.5));
        warm_offset = 4'(offset);
        warm_start  = 1'b1;
        @(negedge clk_ref);
        rst_n = 1'b0;
        wait_cycles(3);
        enables_dropped = (!bias_en || !dco_en) ? 1 : 0;
        presets_held    = (band == warm_band) && (fine == warm_fine);
        @(negedge clk_ref);
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    task automatic case_warm_start(input int offset);
        int  code_first, enables_dropped, gear_seen, calibrated, cycles_to_first;
        real error_first;
        bit  first_seen, presets_held;
        warm_restart(offset, enables_dropped, presets_held);
        first_seen      = 1'b0;
        gear_seen       = 0;
        calibrated      = 0;
        code_first      = -1;
        error_first     = 0.0;
        cycles_to_first = 0;
        for (int cycle = 0; cycle < 40; cycle++) begin
            tick();
            if (!bias_en || !dco_en) enables_dropped++;
            if (dut.acquire) gear_seen++;
            if (dut.calibrating) calibrated++;
            if (!first_seen && !dut.loop_active && (band != warm_band || fine != warm_fine))
                presets_held = 1'b0;
            if (!first_seen && dut.loop_active) begin
                first_seen      = 1'b1;
                code_first      = dut.code;
                error_first     = error_steps_now();
                cycles_to_first = cycle + 1;
            end
        end
        if (offset == 0)
            report("warm_start", first_seen && (code_first == 31 || code_first == 32)
                   && error_first >= -1.0 && error_first <= 1.0 && enables_dropped == 0
                   && presets_held && gear_seen == 0 && calibrated == 0
                   && dut.n_active == 5'd16 && !dut.frac_mode_active,
                   $sformatf("first used sample %0d REF cycles after reset, code %0d, e %.2f steps, enables dropped %0d, presets held %b, gear cycles %0d, calibration cycles %0d",
                             cycles_to_first, code_first, error_first, enables_dropped, presets_held,
                             gear_seen, calibrated));
        else
            report($sformatf("warm_start_offset_%0d", offset),
                   first_seen && (code_first == 31 - 8 * offset || code_first == 32 - 8 * offset)
                   && error_first <= -8.0 * real'(offset) + 1.0 && error_first >= -8.0 * real'(offset) - 1.0
                   && enables_dropped == 0 && presets_held && gear_seen == 0 && calibrated == 0,
                   $sformatf("first used sample %0d REF cycles after reset, code %0d, e %.2f steps (%0d periods asked)",
                             cycles_to_first, code_first, error_first, offset));
        warm_start = 1'b0;
    endtask

    //--------------------------------------------------------------------------
    // Phase steps of +2 and -2 periods after a warm start
    //--------------------------------------------------------------------------
    // A longer interval lowers the code by 16 steps, e goes negative and the
    // DCO must speed up, so fine rises. The reverse for -2.
    task automatic case_phase_steps();
        int    taken, fine_before, fine_after, code_before, code_low, code_high, dropped;
        real   error_low, error_high;
        bit    ok, held;
        string step_name;
        warm_restart(0, dropped, held);
        wait_lock(400, taken);
        warm_start = 1'b0;
        for (int direction = 0; direction < 2; direction++) begin
            int step_periods;
            step_periods = direction == 0 ? 2 : -2;
            write_register(ADDR_PRESET, preset_word(warm_band, warm_fine, step_periods, 0, 1'b1));
            wait_cycles(8);
            fine_before = fine;
            code_before = dut.code;
            error_low   = 0.0;
            error_high  = 0.0;
            code_low    = 99;
            code_high   = -1;
            fine_after  = fine_before;
            clear_counts();
            write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b0, 1'b1) | 32'h20);
            for (int cycle = 0; cycle < 12; cycle++) begin
                tick();
                if (error_steps_now() < error_low)  error_low  = error_steps_now();
                if (error_steps_now() > error_high) error_high = error_steps_now();
                if (int'(dut.code) < code_low)  code_low  = dut.code;
                if (int'(dut.code) > code_high) code_high = dut.code;
                if (direction == 0 && int'(fine) > fine_after) fine_after = fine;
                if (direction == 1 && int'(fine) < fine_after) fine_after = fine;
            end
            wait_lock(400, taken);
            if (direction == 0)
                ok = error_low < -13.0 && error_low > -19.0 && code_before - code_low >= 13
                     && fine_after > fine_before + 5;
            else
                ok = error_high > 13.0 && error_high < 19.0 && code_high - code_before >= 13
                     && fine_after < fine_before - 5;
            if (direction == 0) step_name = "phase_step_plus2";
            else                step_name = "phase_step_minus2";
            report(step_name, ok && taken >= 0 && lol_events == 0,
                   $sformatf("e peak %.2f steps, code %0d -> %0d, fine %0d -> %0d, relock %0d cycles, lol events %0d",
                             direction == 0 ? error_low : error_high, code_before,
                             direction == 0 ? code_low : code_high, fine_before, fine_after, taken,
                             lol_events));
        end
    endtask

    //--------------------------------------------------------------------------
    // Cold start, band search and gain normalisation
    //--------------------------------------------------------------------------
    // Every cold start is judged on the whole sequence: the lock time, the
    // search and normalisation times, CLK_OUT on REF until lock, the target
    // in the middle 60% of the chosen band, KDCO within 10% of the model's,
    // gains scaled to it, and the mean fine code on the target.
    task automatic cold_start_case(input string corner, input int n, input real kdco_scale);
        int          taken, chosen, kdco_count, kp_used;
        real         target, lock_us, search_us, gain_us, code_target, kdco_error, gain_error;
        real         fine_error, window_low, window_high;
        logic [31:0] cal_word, kdco_word;
        bit          ok;
        string       details, name;
        if (kdco_scale == 1.0) name = $sformatf("cold_start_%s_%0d_mhz", corner, n * 50);
        else                   name = $sformatf("gain_norm_kdco_x%0.1f", kdco_scale);
        set_corner(corner);
        set_kdco_scale(kdco_scale);
        target = real'(n) * F_REF_HZ;
        clear_counts();
        cold_start(n, 0.0, MODE_INTEGER);
        wait_lock(1500, taken);
        lock_us   = us_since(release_time);
        search_us = real'(search_cycles) * T_REF_PS / 1.0e6;
        gain_us   = real'(gain_cycles) * T_REF_PS / 1.0e6;
        ok        = taken >= 0 && bypass_clear == 0 && searches == 1;
        read_register(ADDR_CAL, cal_word);
        read_register(ADDR_KDCO, kdco_word);
        chosen      = band;
        kdco_count  = kdco_word[9:0];
        kp_used     = cal_word[15:0];
        code_target = code_for(chosen, target);
        window_low  = 0.2 * 1023.0;
        window_high = 0.8 * 1023.0;
        kdco_error  = real'(kdco_count) * KDCO_LSB / kdco_of(chosen) - 1.0;
        // kp x KDCO against its value at the nominal gain and KDCO
        gain_error  = real'(kp_used) * kdco_of(chosen) / (real'(KP_DEFAULT) * KDCO_NOMINAL_HZ) - 1.0;
        observe(300);
        fine_error = fine_mean() - code_target;
        ok = ok && lock_us <= 25.0 && search_us <= 8.0 && gain_us <= 4.0
             && code_target >= window_low && code_target <= window_high
             && kdco_error <= 0.1 && kdco_error >= -0.1 && gain_error <= 0.1 && gain_error >= -0.1
             && fine_error <= 2.0 && fine_error >= -2.0 && locked_cycles >= 290
             && slips_active == 0 && error_max <= 2.0 && kdco_word[15:10] == 6'(chosen);
        // review R2: the error is never 0 and the code dithers across 31.5
        ok = ok && code_31 && code_32 && error_zero == 0 && error_off_half == 0;
        details = $sformatf("lock %.2f us (search %.2f, gain %.2f), band %0d with the target at code %.0f, KDCO %.1f kHz (%.1f%%), kp %0d (kp x KDCO %.1f%%), fine %.2f codes from target, max |e| %.2f",
                            lock_us, search_us, gain_us, chosen, code_target,
                            real'(kdco_count) * KDCO_LSB / 1.0e3, kdco_error * 100.0, kp_used,
                            gain_error * 100.0, fine_error, error_max);
        details = {details, $sformatf(", codes 31 %b 32 %b, |e| other than 0.5 in %0d of %0d",
                                      code_31, code_32, error_off_half, locked_cycles)};
        report(name, ok, details);
    endtask

    //--------------------------------------------------------------------------
    // Fractional lock across F (review D1)
    //--------------------------------------------------------------------------
    task automatic fractional_case(input int n, input real f);
        int  taken;
        real lock_us, target, fine_error;
        set_corner("tt");
        target = (real'(n) + f) * F_REF_HZ;
        clear_counts();
        cold_start(n, f, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        lock_us = us_since(release_time);
        observe(300);
        fine_error = fine_mean() - code_for(band, target);
        report($sformatf("fractional_%0d_%0.2f", n, f),
               taken >= 0 && lock_us <= 25.0 && code_min >= 12 && code_max <= 51
               && locked_cycles >= 290 && slips_active == 0 && error_max <= 2.0
               && fine_error <= 2.0 && fine_error >= -2.0,
               $sformatf("lock %.2f us, raw code %0d to %0d, max |e| %.2f steps, fine %.2f codes from target, %0d locked cycles",
                         lock_us, code_min, code_max, error_max, fine_error, locked_cycles));
    endtask

    //--------------------------------------------------------------------------
    // Hold with the DCO one code slow, and a forced late (review R4)
    //--------------------------------------------------------------------------
    task automatic case_hold_and_slip();
        int          taken, closes_before;
        real         lock_us;
        logic [31:0] status;
        bit          hold_ok, ok;
        set_corner("tt");
        cold_start(15, 0.37, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        wait_cycles(100);

        write_register(ADDR_CTRL, ctrl_word(MODE_HOLD, 1'b0, 1'b0));
        slow_by_one_code();
        clear_counts();
        wait_cycles(HOLD_CYCLES);
        hold_ok = lol_events == 0 && closes == 0 && dut.state == STATE_HOLD && !lock && !byp_sel;
        closes_before = closes;
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b0, 1'b0));
        wait_lock(400, taken);
        lock_us = real'(taken + 1) * T_REF_PS / 1.0e6;
        observe(300);
        report($sformatf("hold_%0dus", HOLD_CYCLES / 50), hold_ok && taken >= 0 && lock_us <= 8.0 && error_max <= 2.0
               && slips_active == 0 && !lol,
               $sformatf("hold held %b, lock back %.2f us after leaving hold, max |e| %.2f steps, lol %b",
                         hold_ok, lock_us, error_max, lol));

        clear_counts();
        force_late();
        wait_cycles(4);
        wait_lock(1000, taken);
        lock_us = real'(taken + 4) * T_REF_PS / 1.0e6;
        ok = lol && closes == 1 && taken >= 0 && lock_us <= 8.0;
        observe(300);
        ok = ok && error_max <= 2.0;
        write_register(ADDR_STATUS, 32'h2);
        read_register(ADDR_STATUS, status);
        report("forced_late", ok && !lol && status[1] == 1'b0 && status[0] == 1'b1,
               $sformatf("late seen %0d, lol events %0d, loop closes %0d, lock back %.2f us after the slip, max |e| %.2f steps, lol cleared %b",
                         slips_active, lol_events, closes, lock_us, error_max, !lol));
    endtask

    //--------------------------------------------------------------------------
    // Mode switches between integer and fractional (review R5)
    //--------------------------------------------------------------------------
    // Each switch is a word change of +-F. Within the band it is fed forward,
    // and otherwise the band search runs with CLK_OUT on REF. Either way the
    // loop must see no early or late and lock again.
    task automatic case_mode_switches(input int n, input real f, input bit settling);
        int  taken, taken_close;
        real lock_us;
        bit  ok;
        string when, direction_name;
        if (settling) when = "settle";
        else          when = "locked";
        set_corner("tt");
        cold_start(n, f, MODE_INTEGER);
        wait_lock(1500, taken);
        for (int direction = 0; direction < 2; direction++) begin
            if (settling) begin
                // a loop close, then the switch while the loop settles
                write_register(ADDR_CTRL, ctrl_word(direction == 0 ? MODE_INTEGER : MODE_FRACTIONAL,
                                                    1'b1, 1'b0));
                wait_state(STATE_RUN, 200, taken_close);
                wait_cycles(10);
            end else begin
                wait_cycles(50);
            end
            clear_counts();
            write_register(ADDR_CTRL, ctrl_word(direction == 0 ? MODE_FRACTIONAL : MODE_INTEGER,
                                                1'b0, 1'b0));
            wait_cycles(60);
            wait_lock(1500, taken);
            lock_us = real'(taken + 60) * T_REF_PS / 1.0e6;
            ok = taken >= 0 && slips_active == 0 && lol_events == 0
                 && dut.frac_mode_active == (direction == 0);
            observe(200);
            ok = ok && error_max <= 2.0;
            if (direction == 0) direction_name = "to_fractional";
            else                direction_name = "to_integer";
            report($sformatf("mode_%s_%0d_%0.2f_%s", direction_name, n, f, when), ok,
                   $sformatf("%s, lock %.2f us after the switch, early or late %0d, lol events %0d, max |e| %.2f steps",
                             searches > 0 ? "band search" : "fed forward", lock_us, slips_active,
                             lol_events, error_max));
        end
    endtask

    //--------------------------------------------------------------------------
    // Word change within the band
    //--------------------------------------------------------------------------
    // The feed-forward reaches the fine code on the REF edge that releases
    // the divider at the new ratio.
    task automatic case_word_step(input int n, input real f_from, input real f_to);
        int  taken, fine_before, fine_jump, jump_expected;
        real lock_us, start, old_target, new_target;
        bit  ok, release_seen;
        set_corner("tt");
        old_target = (real'(n) + f_from) * F_REF_HZ;
        new_target = (real'(n) + f_to) * F_REF_HZ;
        cold_start(n, f_from, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        wait_cycles(50);
        clear_counts();
        write_register(ADDR_FREQ, freq_word(n, f_to));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        start = $realtime;
        release_seen = 1'b0;
        fine_jump    = 0;
        fine_before  = 0;
        for (int cycle = 0; cycle < 200 && !release_seen; cycle++) begin
            tick();
            if (dut.control.release_now) begin
                release_seen = 1'b1;
                fine_before  = fine;
                tick();
                fine_jump = int'(fine) - fine_before;
            end
        end
        jump_expected = $rtoi(code_for(band, new_target) - code_for(band, old_target) + 0.5);
        wait_lock(1000, taken);
        lock_us = us_since(start);
        ok = release_seen && searches == 0 && closes == 1 && slips_active == 0 && taken >= 0
             && fine_jump - jump_expected <= 0.1 * (jump_expected < 0 ? -jump_expected : jump_expected) + 2
             && jump_expected - fine_jump <= 0.1 * (jump_expected < 0 ? -jump_expected : jump_expected) + 2;
        observe(200);
        ok = ok && error_max <= 2.0 && fine_mean() - code_for(band, new_target) <= 2.0
             && fine_mean() - code_for(band, new_target) >= -2.0;
        report($sformatf("word_step_%0d_%0.2f_to_%0.2f", n, f_from, f_to), ok,
               $sformatf("fine jump %0d codes at the release (model %0d), band searches %0d, lock %.2f us after the apply, early or late %0d",
                         fine_jump, jump_expected, searches, lock_us, slips_active));
    endtask

    //--------------------------------------------------------------------------
    // Word changes that leave the band (review R10)
    //--------------------------------------------------------------------------
    // CLK_OUT must stay on REF through the search; periods are judged against
    // the shorter of the old and new periods, because the old frequency is
    // legitimate until the switch.
    task automatic case_band_change(input int n_from, input real f_from, input int n_to, input real f_to);
        int  taken;
        real lock_us, start, ratio, period_new, period_old, period_short;
        bit  ok;
        set_corner("tt");
        cold_start(n_from, f_from, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        for (int leg = 0; leg < 2; leg++) begin
            int  n_now, n_next;
            real f_now, f_next;
            n_now  = leg == 0 ? n_from : n_to;
            f_now  = leg == 0 ? f_from : f_to;
            n_next = leg == 0 ? n_to   : n_from;
            f_next = leg == 0 ? f_to   : f_from;
            clock_output(1'b1);
            wait_cycles(20);
            clear_counts();
            arm_periods();
            write_register(ADDR_FREQ, freq_word(n_next, f_next));
            write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
            start = $realtime;
            wait_cycles(40);
            wait_lock(1500, taken);
            lock_us = us_since(start);
            wait_cycles(20);
            period_armed = 1'b0;
            clock_output(1'b0);
            period_new   = 1.0e12 / ((real'(n_next) + f_next) * F_REF_HZ);
            period_old   = 1.0e12 / ((real'(n_now) + f_now) * F_REF_HZ);
            period_short = period_new < period_old ? period_new : period_old;
            ratio = period_min / period_short;
            ok = taken >= 0 && searches == 1 && bypass_clear == 0 && ratio >= 0.9 && slips_active == 0;
            observe(100);
            ok = ok && error_max <= 2.0;
            report($sformatf("band_change_%0.2f_to_%0.2f_GHz", (real'(n_now) + f_now) * 0.05,
                             (real'(n_next) + f_next) * 0.05), ok,
                   $sformatf("relock %.2f us, shortest CLK_OUT period %.3f of the shorter nominal, band searches %0d, CLK_OUT on the DCO during calibration %0d cycles",
                             lock_us, ratio, searches, bypass_clear));
        end
    endtask

    //--------------------------------------------------------------------------
    // Reference bypass and back (review D8)
    //--------------------------------------------------------------------------
    task automatic case_bypass();
        int  taken, lock_low;
        bit  ok, switched;
        set_corner("tt");
        cold_start(8, 0.9, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        wait_cycles(50);
        clear_counts();
        lock_low = 0;
        write_register(ADDR_CTRL, ctrl_word(MODE_BYPASS, 1'b0, 1'b0));
        wait_cycles(3);
        switched = byp_sel;
        for (int cycle = 0; cycle < 200; cycle++) begin
            tick();
            if (!lock) lock_low++;
        end
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b0, 1'b0));
        for (int cycle = 0; cycle < 200; cycle++) begin
            tick();
            if (!lock) lock_low++;
        end
        ok = switched && !byp_sel && closes == 0 && searches == 0 && slips_active == 0
             && lol_events == 0 && lock_low == 0 && dut.frac_mode_active;
        report("bypass_and_back", ok,
               $sformatf("CLK_OUT on REF in bypass %b and back on the DCO %b, loop closes %0d, early or late %0d, lock low %0d cycles, divider fractional %b",
                         switched, !byp_sel, closes, slips_active, lock_low, dut.frac_mode_active));
    endtask

    //--------------------------------------------------------------------------
    // Pending apply (review D9)
    //--------------------------------------------------------------------------
    task automatic case_pending_apply();
        int  taken;
        real new_target;
        bit  ok;
        set_corner("tt");
        cold_start(12, 0.0, MODE_FRACTIONAL);
        wait_lock(1500, taken);
        wait_cycles(20);

        // two words with applies 60 ns apart; the second must win
        clear_counts();
        write_register(ADDR_FREQ, freq_word(12, 0.1));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        write_register(ADDR_FREQ, freq_word(12, 0.2));
        wait_cycles(1);
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        wait_cycles(100);
        wait_lock(1500, taken);
        new_target = 12.2 * F_REF_HZ;
        observe(200);
        ok = taken >= 0 && dut.n_active == 5'd12 && dut.frac_active == 16'(13107)
             && !dut.apply_pending && closes == 2
             && fine_mean() - code_for(band, new_target) <= 2.0
             && fine_mean() - code_for(band, new_target) >= -2.0;
        report("two_applies_60ns", ok,
               $sformatf("word in use %0d + %0d/65536, loop closes %0d, band searches %0d, fine %.2f codes from the second word",
                         dut.n_active, dut.frac_active, closes, searches,
                         fine_mean() - code_for(band, new_target)));

        // an apply during the loop close that follows a late
        clear_counts();
        force_late();
        wait_state(STATE_LOOP_CLOSE, 50, taken);
        write_register(ADDR_FREQ, freq_word(12, 0.3));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        wait_cycles(100);
        wait_lock(1500, taken);
        new_target = 12.3 * F_REF_HZ;
        observe(200);
        ok = taken >= 0 && dut.frac_active == 16'(19661) && !dut.apply_pending && closes == 2
             && fine_mean() - code_for(band, new_target) <= 2.0
             && fine_mean() - code_for(band, new_target) >= -2.0;
        report("apply_after_lol_close", ok,
               $sformatf("word in use %0d + %0d/65536, loop closes %0d, fine %.2f codes from the word",
                         dut.n_active, dut.frac_active, closes, fine_mean() - code_for(band, new_target)));
        write_register(ADDR_STATUS, 32'h2);
    endtask

    //--------------------------------------------------------------------------
    // Temperature drift to the end of the fine range (case C1)
    //--------------------------------------------------------------------------
    // The loop starts at -40 C from PRESET codes that put 0.6 GHz at the
    // highest fine code up to 820 in any band, so the fitted drift to 125 C
    // runs the fine code into its top end. The band search must then run with CLK_OUT on REF and the loop
    // lock again.
    task automatic case_drift_ramp();
        int  taken, b;
        real target;
        bit  ok;
        set_corner("tt");
        set_temperature(-40.0);
        target = 12.0 * F_REF_HZ;
        b = 0;
        for (int candidate = 0; candidate < 64; candidate++)
            if (code_for(candidate, target) <= 820.0
                && code_for(candidate, target) > code_for(b, target))
                b = candidate;
        warm_start = 1'b0;
        reset_logic();
        wait_cycles(3);
        write_register(ADDR_FREQ, freq_word(12, 0.0));
        write_register(ADDR_PRESET, preset_word(b, $rtoi(code_for(b, target) + 0.5), 0, 0, 1'b1));
        write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b0, 1'b0));
        wait_lock(1500, taken);
        wait_cycles(50);
        clear_counts();
        start_ramp(125.0, 10000);
        wait_cycles(10000);
        set_temperature(125.0);
        wait_lock(1500, taken);
        observe(200);
        ok = searches >= 1 && bypass_clear == 0 && taken >= 0 && locked_cycles >= 190
             && error_max <= 2.0 && fine > 10'd32 && fine < 10'd991;
        report("drift_ramp_c1", ok,
               $sformatf("-40 to %.0f C over 200 us from band %0d: %0d band searches, %0d lol events, CLK_OUT on the DCO during calibration %0d cycles, locked at the end %b, band %0d fine %0d",
                         temperature_now(), b, searches, lol_events, bypass_clear, lock, band, fine));
    endtask

    //--------------------------------------------------------------------------
    // Calibration that cannot succeed
    //--------------------------------------------------------------------------
    // A DCO that stops short of the target at either end (stand-in fits
    // written by tb/logic_fits.py), a dead DAC and a reversed one.
    task automatic case_cal_fail(input string name, input string corner, input real kdco_scale,
                                 input int n, input bit kdco_expected, input bit retry);
        int          taken;
        logic [31:0] status;
        bit          ok;
        set_corner(corner);
        set_kdco_scale(kdco_scale);
        cold_start(n, 0.0, MODE_INTEGER);
        wait_state(STATE_CAL_FAIL, 1500, taken);
        wait_cycles(50);
        read_register(ADDR_STATUS, status);
        ok = taken >= 0 && cal_fail && !lock && byp_sel && mmd_rst && dco_en && fine == 10'd512
             && status[2] && status[12] == kdco_expected && status[7:4] == STATE_CAL_FAIL;
        report(name, ok,
               $sformatf("state %0d, cal_fail %b, kdco_fail %b, band %0d, fine %0d, byp_sel %b, lock %b, divider held %b",
                         dut.state, cal_fail, status[12], band, fine, byp_sel, lock, mmd_rst));
        if (retry) begin
            // the model mended, then an apply
            set_kdco_scale(1.0);
            write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b1, 1'b0));
            wait_lock(1500, taken);
            report("cal_retry_after_apply", taken >= 0 && !cal_fail,
                   $sformatf("lock %0d cycles after the apply", taken));
            write_register(ADDR_CTRL, 32'h0);
            wait_cycles(SHUTDOWN_CYCLES + 4);
            report("cal_fail_shutdown", dut.state == STATE_OFF && !dco_en && !bias_en && byp_sel,
                   $sformatf("state %0d after enable dropped", dut.state));
        end
    endtask

    //--------------------------------------------------------------------------
    // Bad input
    //--------------------------------------------------------------------------
    task automatic case_bad_words();
        int          taken;
        logic [31:0] status;
        bit          ok;
        set_corner("tt");

        // an illegal word at start keeps the logic off
        warm_start = 1'b0;
        reset_logic();
        wait_cycles(3);
        write_register(ADDR_FREQ, freq_word(7, 0.0));
        write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b0, 1'b0));
        wait_cycles(20);
        read_register(ADDR_STATUS, status);
        ok = dut.state == STATE_OFF && status[3] && !dco_en;
        report("bad_n_at_start", ok, $sformatf("state %0d, word_error %b, dco_en %b",
                                               dut.state, status[3], dco_en));

        // mending the word starts it
        write_register(ADDR_FREQ, freq_word(16, 0.0));
        wait_lock(1500, taken);
        report("start_after_mended_word", taken >= 0, $sformatf("lock %0d cycles after the word", taken));

        // illegal words in lock are refused, and the loop keeps its word
        for (int index = 0; index < 2; index++) begin
            clear_counts();
            write_register(ADDR_FREQ, freq_word(index == 0 ? 17 : 7, 0.0));
            write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b1, 1'b0));
            wait_cycles(50);
            read_register(ADDR_STATUS, status);
            ok = status[3] && closes == 0 && searches == 0 && lock && dut.n_active == 5'd16
                 && !dut.apply_pending;
            report($sformatf("bad_n_%0d_refused", index == 0 ? 17 : 7), ok,
                   $sformatf("word_error %b, loop closes %0d, lock %b, N in use %0d",
                             status[3], closes, lock, dut.n_active));
        end

        // F not 0 in integer mode: reported, and the divider runs N
        clear_counts();
        write_register(ADDR_FREQ, freq_word(15, 0.5));
        write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b1, 1'b0));
        wait_cycles(100);
        wait_lock(1500, taken);
        read_register(ADDR_STATUS, status);
        ok = status[9] && !status[3] && dut.n_active == 5'd15 && !dut.frac_mode_active && taken >= 0;
        report("frac_in_integer_mode", ok,
               $sformatf("frac_unused %b, word_error %b, N in use %0d, divider fractional %b",
                         status[9], status[3], dut.n_active, dut.frac_mode_active));

        // N + F above 16 in fractional mode is refused
        clear_counts();
        write_register(ADDR_FREQ, freq_word(16, 0.5));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        wait_cycles(50);
        read_register(ADDR_STATUS, status);
        ok = status[3] && closes == 0 && searches == 0 && !dut.frac_mode_active && lock;
        report("n_plus_f_above_16_refused", ok,
               $sformatf("word_error %b, loop closes %0d, divider fractional %b, lock %b",
                         status[3], closes, dut.frac_mode_active, lock));
    endtask

    task automatic case_write_during_cal();
        int          taken;
        logic [31:0] status, freq;
        bit          ok;
        set_corner("tt");
        cold_start(12, 0.0, MODE_INTEGER);
        wait_state(STATE_BAND_SEARCH, 200, taken);
        wait_cycles(30);
        write_register(ADDR_FREQ, freq_word(12, 0.25));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b1, 1'b0));
        wait_state(STATE_RUN, 1500, taken);
        read_register(ADDR_STATUS, status);
        ok = status[10] && taken >= 0;
        // the calibration ran to the word it started with; the pending apply
        // then takes the new one
        wait_cycles(200);
        wait_lock(1500, taken);
        read_register(ADDR_FREQ, freq);
        ok = ok && taken >= 0 && dut.frac_active == 16'(16384) && dut.frac_mode_active
             && freq == freq_word(12, 0.25);
        write_register(ADDR_STATUS, 32'h400);
        read_register(ADDR_STATUS, status);
        ok = ok && !status[10];
        report("write_during_calibration", ok,
               $sformatf("cal_write seen and cleared, word in use %0d + %0d/65536 after the pending apply",
                         dut.n_active, dut.frac_active));
    endtask

    // enable dropped in each state: the logic must reach OFF with every
    // output off and CLK_OUT on REF, and stay there
    task automatic case_enable_drop(input logic [3:0] wanted);
        int  taken;
        bit  ok;
        set_corner("tt");
        if (wanted == STATE_CAL_FAIL) begin
            set_kdco_scale(0.02);
            cold_start(12, 0.0, MODE_INTEGER);
        end else if (wanted == STATE_HOLD || wanted == STATE_WORD_CHANGE
                  || wanted == STATE_RUN || wanted == STATE_LOOP_CLOSE) begin
            preset_start(12, 0.0, MODE_INTEGER);
        end else begin
            cold_start(12, 0.0, MODE_INTEGER);
        end
        if (wanted == STATE_HOLD || wanted == STATE_WORD_CHANGE) begin
            wait_lock(1500, taken);
            write_register(ADDR_FREQ, freq_word(12, 0.1));
            write_register(ADDR_CTRL, ctrl_word(wanted == STATE_HOLD ? MODE_HOLD : MODE_FRACTIONAL,
                                                wanted == STATE_WORD_CHANGE, 1'b0));
        end
        wait_state(wanted, 1500, taken);
        @(negedge clk_ref);
        reg_addr  = ADDR_CTRL;
        reg_wdata = 32'h0;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = ADDR_DEBUG;
        wait_cycles(SHUTDOWN_CYCLES + 4);
        ok = taken >= 0 && dut.state == STATE_OFF && !bias_en && !dco_en && byp_sel && mmd_rst
             && !lock && band == 6'd0 && fine == 10'd0;
        wait_cycles(100);
        ok = ok && dut.state == STATE_OFF && !dco_en;
        report($sformatf("enable_drop_state_%0d", wanted), ok,
               $sformatf("reached state %0d, now state %0d, bias_en %b dco_en %b byp_sel %b mmd_rst %b",
                         wanted, dut.state, bias_en, dco_en, byp_sel, mmd_rst));
        set_kdco_scale(1.0);
    endtask

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    // Each case task is called from one place, in a loop over its table,
    // because Verilator copies a task into every call site.
    string       cold_corner [11] = '{"tt", "tt", "tt", "ss_hot", "ss_hot", "ss_hot",
                                      "ff_cold", "ff_cold", "ff_cold", "tt", "tt"};
    int          cold_n      [11] = '{8, 12, 16, 8, 12, 16, 8, 12, 16, 12, 12};
    real         cold_scale  [11] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.7, 1.4};
    real         fractions   [6]  = '{0.01, 0.37, 0.5, 0.7, 0.8, 0.99};
    int          switch_n    [4]  = '{8, 15, 8, 15};
    real         switch_f    [4]  = '{0.9, 0.99, 0.9, 0.99};
    int          step_n      [2]  = '{12, 15};
    real         step_from   [2]  = '{0.0, 0.5};
    real         step_to     [2]  = '{0.3, 0.1};
    int          change_from [2]  = '{8, 14};
    int          change_to   [2]  = '{9, 16};
    real         change_f    [2]  = '{0.2, 0.0};
    string       fail_name   [4]  = '{"cal_fail_target_above_bands", "cal_fail_target_below_bands",
                                      "cal_fail_reversed_dac", "cal_fail_dead_dac"};
    string       fail_corner [4]  = '{"slow", "fast", "tt", "tt"};
    real         fail_scale  [4]  = '{1.0, 1.0, -1.0, 0.02};
    int          fail_n      [4]  = '{16, 8, 12, 12};
    logic [3:0]  drop_state  [9]  = '{STATE_BIAS_WAIT, STATE_DCO_WAIT, STATE_BAND_SEARCH,
                                      STATE_GAIN_CAL, STATE_LOOP_CLOSE, STATE_RUN, STATE_HOLD,
                                      STATE_WORD_CHANGE, STATE_CAL_FAIL};

    initial begin
        #1 rst_n = 1'b0;

        for (int index = 0; index < 2; index++) case_warm_start(2 * index);
        case_phase_steps();

        for (int index = 0; index < 11; index++)
            cold_start_case(cold_corner[index], cold_n[index], cold_scale[index]);
        for (int index = 0; index < 12; index++)
            fractional_case(index % 2 == 0 ? 8 : 15, fractions[index / 2]);

        case_hold_and_slip();
        for (int index = 0; index < 4; index++)
            case_mode_switches(switch_n[index], switch_f[index], index >= 2);
        for (int index = 0; index < 2; index++)
            case_word_step(step_n[index], step_from[index], step_to[index]);
        for (int index = 0; index < 2; index++)
            case_band_change(change_from[index], 0.0, change_to[index], change_f[index]);
        case_bypass();
        case_pending_apply();
        case_drift_ramp();

        for (int index = 0; index < 4; index++)
            case_cal_fail(fail_name[index], fail_corner[index], fail_scale[index], fail_n[index],
                          index >= 2, index == 3);

        case_bad_words();
        case_write_during_cal();
        for (int index = 0; index < 9; index++) case_enable_drop(drop_state[index]);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// tb_loop.sv  closed-loop testbench with behavioural DCO, divider and TDC
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_loop;

    import semra_pkg::*;

    `include "tdc_model.svh"

    parameter int MMD_LATENCY = 1;
    parameter int START_EDGES = 3;

    localparam real T_REF_PS     = 20000.0;
    localparam real KDCO_HZ      = 110.0e3;
    localparam real JITTER_RMS   = 0.01;      // DCO periods per REF cycle, random walk
    localparam int  JITTER_SEED  = 32'h5E3A_0001;
    localparam real UPDATE_PS    = 100.0;     // fine-to-frequency delay after REF
    localparam real STEP         = real'(1 << ERROR_FRACTION);  // error LSBs a TDC step

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        fdiv = 1'b0;
    logic [7:0]  ph_q = 8'h0F;
    logic [2:0]  cnt_a = '0, cnt_b = '0;
    logic        early = 1'b0, late = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  m;
    logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
    logic [31:0] reg_rdata;

    semra_digital #(
        .MMD_LATENCY (MMD_LATENCY),
        .START_EDGES (START_EDGES)
    ) dut (.*);

    always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

    //--------------------------------------------------------------------------
    // Random source
    //--------------------------------------------------------------------------
    // A local xorshift keeps Icarus and Verilator on the same sequence.
    int unsigned random_state = JITTER_SEED;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
    endfunction

    //--------------------------------------------------------------------------
    // DCO
    //--------------------------------------------------------------------------
    // phase (in DCO periods) is linear between updates, which come UPDATE_PS
    // after each REF edge. ph[0] and the CKV edges sit on integer phase.
    real  f0_hz        = 742.0e6;
    real  phase_base   = 0.0;
    real  time_base    = 0.0;
    real  frequency    = 0.0;       // periods per ps
    event dco_updated;

    function automatic real phase_now();
        return phase_base + frequency * ($realtime - time_base);
    endfunction

    always @(posedge clk_ref) begin
        #(UPDATE_PS);
        phase_base = phase_now() + (dco_en ? JITTER_RMS * gaussian() : 0.0);
        time_base  = $realtime;
        frequency  = dco_en ? (f0_hz + KDCO_HZ * real'(fine)) * 1.0e-12 : 0.0;
        -> dco_updated;
    end

    //--------------------------------------------------------------------------
    // Divider
    //--------------------------------------------------------------------------
    // The release counts as edge 0. With MMD_LATENCY = 0 the m present after
    // edge k sets the interval from k to k + 1, with MMD_LATENCY = 1 the one
    // from k + 1 to k + 2. The first edge is the (m + START_EDGES)th CKV edge
    // after the release.
    bit   divider_running = 1'b0;
    bit   next_known      = 1'b0;
    real  next_edge_phase = 0.0;
    real  last_edge_phase = -1.0e9;
    int   edge_total      = 0;
    int   pending_m       = 0;
    int   interval_glitch = 0;       // extra CKV periods forced into one interval

    always @(dco_updated) begin
        if (mmd_rst) begin
            divider_running = 1'b0;
            next_known      = 1'b0;
        end else if (!divider_running && frequency > 0.0) begin
            divider_running = 1'b1;
            pending_m       = m;
            next_edge_phase = $ceil(phase_base) + real'(m + START_EDGES - 1);
            next_known      = 1'b1;
        end
    end

    always begin
        real wait_ps;
        if (!(divider_running && next_known)) begin
            @(dco_updated);
        end else begin
            wait_ps = (next_edge_phase - phase_now()) / frequency;
            if (wait_ps < 0.0) wait_ps = 0.0;
            if ($realtime + wait_ps < time_base + T_REF_PS - 1.0) begin
                #(wait_ps);
                if (mmd_rst) next_known = 1'b0;
                else         divider_edge();
            end else begin
                @(dco_updated);
            end
        end
    end

    task automatic divider_edge();
        int interval;
        edge_total      = edge_total + 1;
        last_edge_phase = next_edge_phase;
        next_known      = 1'b0;
        fdiv            = 1'b1;
        fdiv           <= #(2.0 / frequency) 1'b0;
        #1;
        if (MMD_LATENCY == 0) begin
            interval = m;
        end else begin
            interval  = pending_m;
            pending_m = m;
        end
        interval        = interval + interval_glitch;
        interval_glitch = 0;
        next_edge_phase = last_edge_phase + real'(interval);
        next_known      = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // TDC
    //--------------------------------------------------------------------------
    int  sampled_total = 0;
    real tau_steps     = 0.0;
    int  slips         = 0;

    always @(posedge clk_ref) begin
        real phase_ref, last_phase;
        int  total, since;
        logic [7:0] phases;
        logic [2:0] a, b;
        phase_ref  = phase_now();
        total      = edge_total;
        last_phase = last_edge_phase;
        if (divider_running && next_known && next_edge_phase <= phase_ref) begin
            total      = total + 1;
            last_phase = next_edge_phase;
        end
        since         = total - sampled_total;
        sampled_total = total;
        tau_steps     = 8.0 * (phase_ref - last_phase);
        if (tau_steps > 1000.0) tau_steps = 1000.0;
        tdc_word(tau_steps, 0.0, phases, a, b);
        if (divider_running && since != 1) slips++;
        ph_q  <= #2000 phases;
        cnt_a <= #2000 a;
        cnt_b <= #2000 b;
        early <= #2000 (since >= 2);
        late  <= #2000 (since == 0);
    end

    //--------------------------------------------------------------------------
    // Monitor
    //--------------------------------------------------------------------------
    // Samples are taken just before each REF edge, where the error of the
    // current cycle is settled.
    bit  collect       = 1'b0;
    int  cycles        = 0;
    int  lock_cycles   = 0;
    int  half_errors   = 0;
    int  codes_31      = 0;
    int  codes_32      = 0;
    real error_max     = 0.0;
    int  code_min      = 99;
    int  code_max      = -1;
    int  lol_cycles    = 0;
    int  lock_lost     = 0;
    int  release_count = 0;
    real release_time  = 0.0;
    int  fdiv_edges    = 0;
    real fine_total    = 0.0;

    int  gear_cycles   = 0;

    always @(negedge mmd_rst) begin
        release_count++;
        release_time = $realtime;
        gear_cycles  = 0;
    end

    always @(posedge clk_ref) if (dut.acquire) gear_cycles++;

    always @(posedge clk_ref) begin
        real error_steps;
        if (collect) begin
            cycles++;
            if (dut.sample_valid) begin
                error_steps = real'(dut.error) / STEP;
                if (lock) begin
                    lock_cycles++;
                    if (dut.error == 128 || dut.error == -128) half_errors++;
                    if (dut.code == 6'd31) codes_31++;
                    if (dut.code == 6'd32) codes_32++;
                    if (error_steps > error_max)  error_max = error_steps;
                    if (-error_steps > error_max) error_max = -error_steps;
                end
                if (int'(dut.code) < code_min) code_min = dut.code;
                if (int'(dut.code) > code_max) code_max = dut.code;
            end
            if (lol) lol_cycles++;
            if (!lock) lock_lost++;
            fine_total += real'(fine);
        end
    end

    always @(posedge fdiv) if (collect) fdiv_edges++;

    task automatic clear_statistics();
        cycles      = 0;
        lock_cycles = 0;
        half_errors = 0;
        codes_31    = 0;
        codes_32    = 0;
        error_max   = 0.0;
        code_min    = 99;
        code_max    = -1;
        lol_cycles  = 0;
        lock_lost   = 0;
        fdiv_edges  = 0;
        fine_total  = 0.0;
    endtask

    // mean fine code over the collection window against the code the model
    // DCO needs for the target frequency
    function automatic real fine_error(input real target_hz);
        return fine_total / real'(cycles) - (target_hz - f0_hz) / KDCO_HZ;
    endfunction

    //--------------------------------------------------------------------------
    // Register access and helpers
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

    function automatic logic [31:0] preset_word(input int fine_code, input int step, input int offset);
        return {8'd0, 4'(offset), 4'(step), 10'(fine_code), 6'd0};
    endfunction

    function automatic logic [31:0] ctrl_word(input logic [1:0] mode, input bit step);
        return {27'd0, step, 1'b0, mode, 1'b1};
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // wait for lock, returning REF cycles from the request, or -1
    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            @(posedge clk_ref);
            if (lock) begin
                taken = cycle;
                break;
            end
        end
    endtask

    task automatic restart(input real f0, input logic [31:0] freq, input logic [31:0] preset);
        @(negedge clk_ref);
        rst_n = 1'b0;
        f0_hz = f0;
        wait_cycles(4);
        @(negedge clk_ref);
        rst_n = 1'b1;
        wait_cycles(3);
        write_register(ADDR_FREQ, freq);
        write_register(ADDR_PRESET, preset);
    endtask

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s (latency %0d): %s", ok ? "PASS" : "FAIL", name, MMD_LATENCY, detail);
    endtask

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    initial begin
        int          taken, releases, first_release, slips_before;
        real         first_error, lock_us, f_lock;
        int          fine_before, fine_after, code_before, code_low, code_high;
        real         error_low, error_high;
        logic [31:0] status;
        bit          ok;

        #1 rst_n = 1'b0;

        //----------------------------------------------------------------------
        // Integer lock at 0.8 GHz
        //----------------------------------------------------------------------
        // f0 puts lock near fine 530 against a preset of 512 (2 MHz off).
        f_lock = 16.0 * 50.0e6;
        restart(f_lock - 530.0 * KDCO_HZ, {11'd0, 5'd16, 16'd0}, preset_word(512, 2, 0));
        write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b0));
        wait_lock(2000, taken);
        lock_us = (real'($realtime) - release_time) / 1.0e6;
        clear_statistics();
        collect = 1'b1;
        wait_cycles(1000);
        collect = 1'b0;
        // With the set point on the 31/32 boundary every locked sample reads
        // code 31 or 32 and an error of exactly half a step.
        report("integer_lock_800M",
               taken >= 0 && lock_us < 5.0 && lock_lost == 0 && half_errors == lock_cycles
               && codes_31 > 0 && codes_32 > 0 && codes_31 + codes_32 == lock_cycles
               && lol_cycles == 0 && !byp_sel && fdiv_edges == cycles,
               $sformatf("lock %.2f us after loop close, %0d locked cycles, |e| = 0.5 step in %0d, codes 31/32 %0d/%0d, lol %0d, fdiv/ref %0d/%0d, fine %0d",
                         lock_us, lock_cycles, half_errors, codes_31, codes_32, lol_cycles, fdiv_edges, cycles, fine));

        //----------------------------------------------------------------------
        // Phase step of +2 and -2 periods in integer lock
        //----------------------------------------------------------------------
        // A longer interval lowers the code by 16 steps, e goes negative and
        // the DCO must speed up, so fine rises. The reverse for -2.
        ok = 1'b1;
        for (int direction = 0; direction < 2; direction++) begin
            int step_periods;
            step_periods = direction == 0 ? 2 : -2;
            write_register(ADDR_PRESET, preset_word(512, step_periods, 0));
            wait_cycles(8);
            fine_before = fine;
            code_before = dut.code;
            clear_statistics();
            error_low  = 0.0;
            error_high = 0.0;
            code_low   = 99;
            code_high  = -1;
            fine_after = fine_before;
            collect    = 1'b1;
            write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b1));
            for (int cycle = 0; cycle < 12; cycle++) begin
                @(posedge clk_ref);
                if (real'(dut.error) / STEP < error_low)  error_low  = real'(dut.error) / STEP;
                if (real'(dut.error) / STEP > error_high) error_high = real'(dut.error) / STEP;
                if (int'(dut.code) < code_low)  code_low  = dut.code;
                if (int'(dut.code) > code_high) code_high = dut.code;
                if (direction == 0 && int'(fine) > fine_after) fine_after = fine;
                if (direction == 1 && int'(fine) < fine_after) fine_after = fine;
            end
            wait_lock(400, taken);
            wait_cycles(100);
            collect = 1'b0;
            if (direction == 0)
                ok = error_low < -13.0 && error_low > -19.0 && code_before - code_low >= 13
                     && fine_after > fine_before + 20;
            else
                ok = error_high > 13.0 && error_high < 19.0 && code_high - code_before >= 13
                     && fine_after < fine_before - 20;
            ok = ok && taken >= 0 && lol_cycles == 0;
            report(direction == 0 ? "phase_step_plus2" : "phase_step_minus2", ok,
                   $sformatf("e peak %.2f steps, code %0d -> %0d, fine %0d -> %0d, relock %0d cycles, lol %0d",
                             direction == 0 ? error_low : error_high, code_before,
                             direction == 0 ? code_low : code_high, fine_before, fine_after, taken,
                             lol_cycles));
        end

        //----------------------------------------------------------------------
        // Fractional lock at N + F = 15.37 from a 16-step phase error
        //----------------------------------------------------------------------
        f_lock = 15.37 * 50.0e6;
        // With MMD_LATENCY = 1 and START_EDGES = 3 the lead is five periods,
        // so an offset of -2 periods starts the loop 16 to 32 steps early.
        restart(f_lock - 480.0 * KDCO_HZ, {11'd0, 5'd15, 16'd24248}, preset_word(512, 0, -2));
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b0));
        @(negedge mmd_rst);
        first_error = 0.0;
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(posedge clk_ref);
            if (dut.sample_valid && real'(dut.error) / STEP > first_error)
                first_error = real'(dut.error) / STEP;
        end
        wait_lock(2000, taken);
        lock_us = (real'($realtime) - release_time) / 1.0e6;
        clear_statistics();
        collect = 1'b1;
        wait_cycles(4000);
        collect = 1'b0;
        report("fractional_lock_15p37",
               taken >= 0 && lock_us < 5.0 && first_error >= 16.0 && first_error < 40.0
               && error_max <= 2.0 && code_max - code_min >= 16 && lock_lost == 0 && lol_cycles == 0,
               $sformatf("first e %.2f steps, lock %.2f us after loop close, max |e| %.2f steps over %0d cycles, raw code %0d to %0d, lol %0d",
                         first_error, lock_us, error_max, lock_cycles, code_min, code_max, lol_cycles));
        // The acquisition gear ends the pull-in within its own cycles, so lock
        // comes within 8 cycles more than the gear and the lock count; the
        // same close without the gear locks after about 134 cycles.
        report("acquisition_gear",
               lock_us <= real'(GEAR_CYCLES + LOCK_CYCLES + 8) * T_REF_PS / 1.0e6
               && gear_cycles == GEAR_CYCLES && !dut.acquire,
               $sformatf("lock %.2f us after loop close, %0d cycles at acquisition gain",
                         lock_us, gear_cycles));
        report("fractional_frequency", fdiv_edges == cycles && fine_error(f_lock) < 1.0
               && fine_error(f_lock) > -1.0,
               $sformatf("%0d fdiv edges in %0d REF cycles, mean fine %.2f codes from the 15.37 x REF code",
                         fdiv_edges, cycles, fine_error(f_lock)));

        //----------------------------------------------------------------------
        // Hold for 1 ms with the DCO one code slow, then return
        //----------------------------------------------------------------------
        releases     = release_count;
        slips_before = slips;
        write_register(ADDR_CTRL, ctrl_word(MODE_HOLD, 1'b0));
        f0_hz = f0_hz - KDCO_HZ;
        wait_cycles(2);
        clear_statistics();
        collect = 1'b1;
        wait_cycles(50000);
        collect = 1'b0;
        ok = lol_cycles == 0 && lock_lost == cycles && dut.state == STATE_HOLD
             && release_count == releases;
        first_release = release_count;
        write_register(ADDR_CTRL, ctrl_word(MODE_FRACTIONAL, 1'b0));
        wait_lock(400, taken);
        lock_us = real'(taken + 1) * T_REF_PS / 1.0e6;
        clear_statistics();
        collect = 1'b1;
        wait_cycles(1000);
        collect = 1'b0;
        report("hold_1ms",
               ok && taken >= 0 && lock_us <= 8.0 && lol_cycles == 0 && error_max <= 2.0
               && release_count == first_release + 1,
               $sformatf("%0d divider slips in hold (masked), lol %0d, lock low in hold %b, lock back %.2f us after leaving hold, max |e| %.2f steps",
                         slips - slips_before, lol_cycles, ok, lock_us, error_max));

        //----------------------------------------------------------------------
        // Forced divider slip in fractional lock
        //----------------------------------------------------------------------
        // Eight extra CKV periods in one interval make a late sample, which
        // sets lol and reruns loop close so that the replica is realigned.
        releases = release_count;
        interval_glitch = 8;
        wait_cycles(4);
        wait_lock(1000, taken);
        lock_us = real'(taken + 4) * T_REF_PS / 1.0e6;
        ok = lol && release_count == releases + 1 && taken >= 0 && lock_us <= 8.0;
        clear_statistics();
        collect = 1'b1;
        wait_cycles(1000);
        collect = 1'b0;
        ok = ok && error_max <= 2.0;
        write_register(ADDR_STATUS, 32'h2);
        read_register(ADDR_STATUS, status);
        report("slip_recovery", ok && !lol && status[1] == 1'b0 && status[0] == 1'b1,
               $sformatf("lol set, loop closed again, lock back %.2f us after the slip, max |e| %.2f steps, lol cleared %b",
                         lock_us, error_max, !lol));

        //----------------------------------------------------------------------
        // New word through apply, then a change to integer mode
        //----------------------------------------------------------------------
        for (int change = 0; change < 2; change++) begin
            releases = release_count;
            if (change == 0) begin
                f_lock = 15.5 * 50.0e6;
                write_register(ADDR_FREQ, {11'd0, 5'd15, 16'd32768});
                write_register(ADDR_CTRL, {27'd0, 1'b0, 1'b1, MODE_FRACTIONAL, 1'b1});
            end else begin
                f_lock = 15.0 * 50.0e6;
                write_register(ADDR_CTRL, ctrl_word(MODE_INTEGER, 1'b0));
            end
            @(negedge mmd_rst);
            wait_lock(1000, taken);
            lock_us = (real'($realtime) - release_time) / 1.0e6;
            clear_statistics();
            collect = 1'b1;
            wait_cycles(2000);
            collect = 1'b0;
            report(change == 0 ? "apply_new_word" : "mode_to_integer",
                   release_count == releases + 1 && taken >= 0 && lock_us <= 8.0
                   && error_max <= 2.0 && lock_lost == 0 && fdiv_edges == cycles
                   && fine_error(f_lock) < 1.0 && fine_error(f_lock) > -1.0,
                   $sformatf("one loop close, lock %.2f us after it, max |e| %.2f steps, mean fine %.2f codes from target",
                             lock_us, error_max, fine_error(f_lock)));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

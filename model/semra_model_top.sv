//------------------------------------------------------------------------------
// semra_model_top.sv  semra_digital around the real-number analog model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module semra_model_top;

    import semra_pkg::*;

    localparam real T_REF_PS = 1.0e12 / FREF_HZ;

    //--------------------------------------------------------------------------
    // Logic and model
    //--------------------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        fdiv;
    logic [7:0]  ph_q;
    logic [2:0]  cnt_a, cnt_b;
    logic        early, late;
    logic [4:0]  reg_addr = ADDR_DEBUG;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  m;
    logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
    logic [31:0] reg_rdata;
    logic        clk_out;

    semra_digital dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .fdiv      (fdiv),
        .ph_q      (ph_q),
        .cnt_a     (cnt_a),
        .cnt_b     (cnt_b),
        .early     (early),
        .late      (late),
        .warm_start  (1'b0),
        .warm_band   (6'd0),
        .warm_fine   (10'd0),
        .warm_offset (4'd0),
        .band      (band),
        .fine      (fine),
        .m         (m),
        .mmd_rst   (mmd_rst),
        .bias_en   (bias_en),
        .dco_en    (dco_en),
        .byp_sel   (byp_sel),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    semra_analog_model model (
        .clk_ref (clk_ref),
        .band    (band),
        .fine    (fine),
        .m       (m),
        .mmd_rst (mmd_rst),
        .bias_en (bias_en),
        .dco_en  (dco_en),
        .byp_sel (byp_sel),
        .fdiv    (fdiv),
        .ph_q    (ph_q),
        .cnt_a   (cnt_a),
        .cnt_b   (cnt_b),
        .early   (early),
        .late    (late),
        .clk_out (clk_out)
    );

    always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

    //--------------------------------------------------------------------------
    // Run settings
    //--------------------------------------------------------------------------
    int cycles        = 2000;
    int mode          = 0;
    int freq_n        = 16;
    int freq_f        = 0;
    int preset_band   = -1;
    int preset_fine   = 512;
    int preset_offset = 0;
    int kp            = -1;
    int ki            = -1;
    int word_at       = -1;
    int word_n        = 16;
    int word_f        = 0;
    int stop_at_lock  = 0;
    int hold_lock     = 0;
    int window_from   = -1;
    int window_to     = -1;
    int ramp_at       = -1;
    int ramp_cycles   = 10000;
    real ramp_to_c    = 25.0;
    string trace_path = "";

    task automatic read_settings();
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("freq_n=%d", freq_n));
        void'($value$plusargs("freq_f=%d", freq_f));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_fine=%d", preset_fine));
        void'($value$plusargs("preset_offset=%d", preset_offset));
        void'($value$plusargs("kp=%d", kp));
        void'($value$plusargs("ki=%d", ki));
        void'($value$plusargs("word_at=%d", word_at));
        void'($value$plusargs("word_n=%d", word_n));
        void'($value$plusargs("word_f=%d", word_f));
        void'($value$plusargs("stop_at_lock=%d", stop_at_lock));
        void'($value$plusargs("hold_lock=%d", hold_lock));
        void'($value$plusargs("window_from=%d", window_from));
        void'($value$plusargs("window_to=%d", window_to));
        void'($value$plusargs("ramp_at=%d", ramp_at));
        void'($value$plusargs("ramp_cycles=%d", ramp_cycles));
        void'($value$plusargs("ramp_to_c=%f", ramp_to_c));
        void'($value$plusargs("trace=%s", trace_path));
    endtask

    //--------------------------------------------------------------------------
    // Register access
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

    function automatic logic [31:0] freq_word(input int n, input int f);
        return {11'd0, 5'(n), 16'(f)};
    endfunction

    //--------------------------------------------------------------------------
    // Cycle count, trace and checks
    //--------------------------------------------------------------------------
    int  cycle          = -1;        // REF cycles since reset release
    int  lock_cycle     = -1;
    int  lol_events     = 0;
    int  failures       = 0;
    int  lock_drops     = 0;
    real edge_phase     = 0.0;
    real last_out_edge  = -1.0;
    real min_period     = 1.0e30;
    real max_period     = 0.0;
    int  trace_file     = 0;
    bit  was_locked     = 1'b0;

    task automatic assertion(input bit ok, input string text);
        if (!ok) begin
            failures++;
            if (failures <= 10) $display("ASSERTION cycle %0d: %s", cycle, text);
        end
    endtask

    always @(posedge clk_ref) begin
        if (rst_n) cycle++;
        edge_phase = model.phase_at($realtime);
        if (lock && lock_cycle < 0) lock_cycle = cycle;
    end

    //--------------------------------------------------------------------------
    // Temperature ramp
    //--------------------------------------------------------------------------
    // From cycle ramp_at the model's temperature runs linearly to ramp_to_c
    // over ramp_cycles and then holds. Falls of the lock flag, rises of lol
    // and entries into the band search are counted from the start of the
    // ramp to the end of the run.
    bit         ramping            = 1'b0;
    int         ramp_lol_events    = 0;
    int         ramp_lock_losses   = 0;
    int         ramp_band_searches = 0;
    real        ramp_from_c        = 0.0;
    logic [3:0] state_last         = '0;

    task automatic start_ramp();
        real rate;
        ramp_from_c = model.temperature_now();
        rate = (ramp_to_c - ramp_from_c) / (real'(ramp_cycles) * T_REF_PS * 1.0e-6);
        model.temp_ramp_c_per_us = rate;
        model.temp_offset_c      = ramp_from_c - model.fit_temp_c - rate * $realtime * 1.0e-6;
        ramping = 1'b1;
    endtask

    task automatic hold_temperature();
        model.temp_ramp_c_per_us = 0.0;
        model.temp_offset_c      = ramp_to_c - model.fit_temp_c;
    endtask

    always @(posedge lol) begin
        lol_events++;
        if (ramping) ramp_lol_events++;
    end

    always @(negedge lock) if (ramping) ramp_lock_losses++;

    int band_searches = 0;

    always @(posedge clk_ref) begin
        if (dut.state == STATE_BAND_SEARCH && state_last != STATE_BAND_SEARCH) begin
            band_searches++;
            if (ramping) ramp_band_searches++;
        end
        state_last = dut.state;
    end

    always @(negedge clk_ref) begin
        if (cycle >= 0 && trace_file != 0)
            $fdisplay(trace_file, "%0d %.3f %.12f %.3f %.4f %0d %0d %0d %0d %0d %0d %0d",
                      cycle, $realtime - T_REF_PS / 2.0, edge_phase, model.ref_offset,
                      model.tdc_tau, fine, band, m, lock, lol, byp_sel, model.clears_seen);

        if (rst_n) begin
            assertion((^{band, fine, m, mmd_rst, bias_en, dco_en, byp_sel, lock, lol}) !== 1'bx,
                      "unknown logic output");
            if (lock) begin
                assertion(model.tdc_code >= 0 && model.tdc_code <= 63,
                          $sformatf("TDC code %0d outside 0 to 63 in lock", model.tdc_code));
                assertion(fine > 10'd0 && fine < 10'd1023,
                          $sformatf("fine code %0d at its end in lock", fine));
                assertion(m >= 5'd5 && m <= 5'd20, $sformatf("modulus %0d outside 5 to 20 in lock", m));
                assertion(model.clears_seen == 1, "early or late TDC sample in lock");
            end
            if (hold_lock != 0 && was_locked && !lock) begin
                lock_drops++;
                assertion(1'b0, "lock lost after it was first reached");
            end
            if (lock) was_locked = 1'b1;
        end
    end

    // output periods within the window, DCO or REF as the switch selects
    always @(posedge clk_out) begin
        if (cycle >= window_from && cycle < window_to && last_out_edge >= 0.0) begin
            if ($realtime - last_out_edge < min_period) min_period = $realtime - last_out_edge;
            if ($realtime - last_out_edge > max_period) max_period = $realtime - last_out_edge;
        end
        last_out_edge = $realtime;
    end

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        read_settings();
        if (trace_path != "") begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "cannot open trace file %s", trace_path);
            $fdisplay(trace_file, "# cycle time_ps dco_phase ref_offset_ps tdc_tau fine band m lock lol byp_sel clears");
        end

        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(negedge clk_ref);

        write_register(ADDR_FREQ, freq_word(freq_n, freq_f));
        if (kp >= 0 && ki >= 0) write_register(ADDR_LOOP, {16'(ki), 16'(kp)});
        // PRESET bit 24 (skip_cal) starts from the preset codes without the band
        // search or gain normalisation; an offset alone leaves calibration on
        if (preset_band >= 0)
            write_register(ADDR_PRESET, {7'd0, 1'b1, 4'(preset_offset), 4'd0, 10'(preset_fine),
                                         6'(preset_band)});
        else if (preset_offset != 0)
            write_register(ADDR_PRESET, {7'd0, 1'b0, 4'(preset_offset), 4'd0, 10'd512, 6'd0});
        write_register(ADDR_CTRL, {29'd0, 2'(mode), 1'b1});

        fork
            begin
                if (word_at >= 0) begin
                    wait (cycle >= word_at);
                    write_register(ADDR_FREQ, freq_word(word_n, word_f));
                    write_register(ADDR_CTRL, {28'd0, 1'b1, 2'(mode), 1'b1});
                end
            end
        join_none

        fork
            begin
                if (ramp_at >= 0) begin
                    wait (cycle >= ramp_at);
                    start_ramp();
                    wait (cycle >= ramp_at + ramp_cycles);
                    hold_temperature();
                end
            end
        join_none

        // checked 1 ps after the edge, once the edge's counters have moved
        while (cycle < cycles && !(stop_at_lock != 0 && lock_cycle >= 0)) begin
            @(posedge clk_ref);
            #1;
        end

        if (trace_file != 0) $fclose(trace_file);
        $display("model_corner = %s", model.fit_corner);
        $display("noise_placeholder = %0d", model.noise_placeholder);
        $display("cycles_run = %0d", cycle);
        $display("lock_cycle = %0d", lock_cycle);
        $display("lol_events = %0d", lol_events);
        $display("band_searches = %0d", band_searches);
        $display("lock_drops = %0d", lock_drops);
        $display("cal_fail = %0d", cal_fail);
        $display("min_period_ps = %.3f", min_period < 1.0e29 ? min_period : -1.0);
        $display("max_period_ps = %.3f", max_period);
        if (ramp_at >= 0) begin
            $display("ramp_from_c = %.2f", ramp_from_c);
            $display("ramp_end_c = %.2f", model.temperature_now());
            $display("ramp_lock_losses = %0d", ramp_lock_losses);
            $display("ramp_lol_events = %0d", ramp_lol_events);
            $display("ramp_band_searches = %0d", ramp_band_searches);
        end
        $display("loop_kdco = %0d", dut.kdco);
        $display("loop_kp = %0d", dut.kp);
        $display("loop_ki = %0d", dut.ki);
        $display("final_band = %0d", band);
        $display("final_fine = %0d", fine);
        $display("assertion_failures = %0d", failures);
        $finish;
    end

endmodule

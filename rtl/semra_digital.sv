//------------------------------------------------------------------------------
// semra_digital.sv  SEMRA logic top level
//------------------------------------------------------------------------------

module semra_digital
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1,
    // the first interval alone must carry the lead when MMD_LATENCY = 0, so
    // it is kept short enough for N = 8
    parameter int LEAD        = (MMD_LATENCY == 1) ? 5 : 1,
    parameter int START_EDGES = 3
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic [7:0]  ph_q,
    input  logic [2:0]  cnt_a,
    input  logic [2:0]  cnt_b,
    input  logic        early,
    input  logic        late,
    input  logic        warm_start,
    input  logic [5:0]  warm_band,
    input  logic [9:0]  warm_fine,
    input  logic [3:0]  warm_offset,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [4:0]  m,
    output logic        mmd_rst,
    output logic        bias_en,
    output logic        dco_en,
    output logic        byp_sel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata
);

    //--------------------------------------------------------------------------
    // Reset
    //--------------------------------------------------------------------------
    logic rst_ref_n;

    reset_sync ref_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    // one branch for each block, so no reset net drives every flip-flop
    logic [4:0] rst_branch_n;

    reset_tree #(
        .BRANCHES (5)
    ) ref_reset_tree (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .rst_sync_n   (rst_ref_n),
        .rst_branch_n (rst_branch_n)
    );

    //--------------------------------------------------------------------------
    // Warm start straps
    //--------------------------------------------------------------------------
    // The straps act while the reset is low and on the first REF cycle after
    // it, when the registers, the band and the filter load them. The outputs
    // follow the straps one cycle longer, so the hand-over to the sequencer's
    // flip-flops has both sides high and cannot glitch. The reset pin itself
    // also selects them, so they hold before the first REF edge has applied
    // the reset to the flip-flops. warm_start must be low at power-up: the
    // straps assume that the bias and the ring already run at the strapped
    // codes.
    logic warm_first, warm_second;
    logic warm_now, warm_keep;

    always_ff @(posedge clk_ref or negedge rst_branch_n[1]) begin
        if (!rst_branch_n[1]) begin
            warm_first  <= 1'b1;
            warm_second <= 1'b1;
        end else begin
            warm_first  <= 1'b0;
            warm_second <= warm_first;
        end
    end

    assign warm_now  = warm_first && warm_start;
    assign warm_keep = (warm_second || !rst_n) && warm_start;

    //--------------------------------------------------------------------------
    // Registers
    //--------------------------------------------------------------------------
    logic        enable, apply, phase_step, gear_off, frac_select, word_legal;
    logic [1:0]  mode;
    logic [15:0] freq_f;
    logic [4:0]  freq_n;
    logic [15:0] kp, ki;
    logic [9:0]  kdco;
    logic [5:0]  preset_band;
    logic [9:0]  preset_fine;
    logic [3:0]  preset_step, preset_offset;
    logic        skip_cal;
    logic [7:0]  bias_wait, dco_wait;
    logic [3:0]  state;
    logic [DEBUG_ERROR_WIDTH-1:0] debug_error;
    logic [5:0]  code;
    logic        lol_event;
    logic        cal_load, kdco_fail, calibrating, apply_pending;
    logic [15:0] cal_kp, cal_ki;
    logic [9:0]  cal_kdco, cal_fine;
    logic [5:0]  cal_band;
    logic [5:0]  band_q;
    logic [9:0]  fine_q;
    logic        bias_en_q, dco_en_q;

    semra_regs registers (
        .clk           (clk_ref),
        .rst_n         (rst_branch_n[0]),
        .warm_load     (warm_now),
        .warm_band     (warm_band),
        .warm_fine     (warm_fine),
        .warm_offset   (warm_offset),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .mode          (mode),
        .frac_select   (frac_select),
        .apply         (apply),
        .phase_step    (phase_step),
        .gear_off      (gear_off),
        .freq_f        (freq_f),
        .freq_n        (freq_n),
        .word_legal    (word_legal),
        .preset_band   (preset_band),
        .preset_fine   (preset_fine),
        .preset_step   (preset_step),
        .preset_offset (preset_offset),
        .skip_cal      (skip_cal),
        .bias_wait     (bias_wait),
        .dco_wait      (dco_wait),
        .cal_load      (cal_load),
        .cal_kp        (cal_kp),
        .cal_ki        (cal_ki),
        .cal_kdco      (cal_kdco),
        .cal_band      (cal_band),
        .cal_fine      (cal_fine),
        .kp            (kp),
        .ki            (ki),
        .kdco          (kdco),
        .lock          (lock),
        .lol_event     (lol_event),
        .cal_fail      (cal_fail),
        .kdco_fail     (kdco_fail),
        .calibrating   (calibrating),
        .apply_pending (apply_pending),
        .state         (state),
        .byp_sel       (byp_sel),
        .debug_error   (debug_error),
        .debug_fine    (fine),
        .debug_code    (code),
        .lol           (lol)
    );

    //--------------------------------------------------------------------------
    // Sequencer
    //--------------------------------------------------------------------------
    logic        div_run, div_reset_n, running, acquire, lock_raw;
    logic        filter_clear, filter_preset, filter_settle;
    logic [9:0]  filter_preset_fine;
    logic [4:0]  n_active, m_start, m_nominal;
    logic [15:0] frac_active;
    logic        frac_mode_active;
    logic        step_toggle;
    logic [3:0]  step_periods;
    logic        early_q, late_q;

    sequencer #(
        .MMD_LATENCY (MMD_LATENCY),
        .LEAD        (LEAD),
        .START_EDGES (START_EDGES)
    ) control (
        .clk                (clk_ref),
        .rst_n              (rst_branch_n[1]),
        .warm_now           (warm_now),
        .warm_band          (warm_band),
        .enable             (enable),
        .mode               (mode),
        .frac_select        (frac_select),
        .apply              (apply),
        .phase_step         (phase_step),
        .gear_off           (gear_off),
        .word_legal         (word_legal),
        .freq_n             (freq_n),
        .freq_f             (freq_f),
        .preset_band        (preset_band),
        .preset_fine        (preset_fine),
        .preset_step        (preset_step),
        .preset_offset      (preset_offset),
        .skip_cal           (skip_cal),
        .bias_wait          (bias_wait),
        .dco_wait           (dco_wait),
        .kdco               (kdco),
        .code               (code),
        .early              (early_q),
        .late               (late_q),
        .lock_in            (lock_raw),
        .lol_event          (lol_event),
        .fine               (fine_q),
        .bias_en            (bias_en_q),
        .dco_en             (dco_en_q),
        .byp_sel            (byp_sel),
        .div_run            (div_run),
        .div_reset_n        (div_reset_n),
        .band               (band_q),
        .lock               (lock),
        .cal_fail           (cal_fail),
        .kdco_fail          (kdco_fail),
        .calibrating        (calibrating),
        .apply_pending      (apply_pending),
        .state              (state),
        .cal_load           (cal_load),
        .cal_kp             (cal_kp),
        .cal_ki             (cal_ki),
        .cal_kdco           (cal_kdco),
        .cal_band           (cal_band),
        .cal_fine           (cal_fine),
        .filter_clear       (filter_clear),
        .filter_preset      (filter_preset),
        .filter_preset_fine (filter_preset_fine),
        .filter_settle      (filter_settle),
        .running            (running),
        .acquire            (acquire),
        .n_active           (n_active),
        .frac_active        (frac_active),
        .frac_mode_active   (frac_mode_active),
        .m_start            (m_start),
        .m_nominal          (m_nominal),
        .step_toggle        (step_toggle),
        .step_periods       (step_periods)
    );

    // the straps hold the DCO controls through the reset
    assign bias_en = bias_en_q || warm_keep;
    assign dco_en  = dco_en_q || warm_keep;
    assign band    = warm_keep ? warm_band : band_q;
    assign fine    = warm_keep ? warm_fine : fine_q;

    assign mmd_rst = !div_run;

    //--------------------------------------------------------------------------
    // Divider (FDIV domain)
    //--------------------------------------------------------------------------
    divider_ctrl #(
        .MMD_LATENCY (MMD_LATENCY)
    ) divider (
        .fdiv         (fdiv),
        .div_reset_n  (div_reset_n),
        .frac_mode    (frac_mode_active),
        .frac         (frac_active),
        .n_word       (n_active),
        .m_start      (m_start),
        .step_toggle  (step_toggle),
        .step_periods (step_periods),
        .m            (m)
    );

    //--------------------------------------------------------------------------
    // TDC decode, spacing correction and phase error
    //--------------------------------------------------------------------------
    logic [7:0]                       phase_now;
    logic signed [ERROR_WIDTH-1:0]    position, offset, offset_next, error;
    logic [7:0][CORRECTION_WIDTH-1:0] correction;
    logic                             sample_valid;

    tdc_decode decoder (
        .clk        (clk_ref),
        .ph_q       (ph_q),
        .cnt_a      (cnt_a),
        .cnt_b      (cnt_b),
        .early      (early),
        .late       (late),
        .correction (correction),
        .phase_now  (phase_now),
        .code       (code),
        .position   (position),
        .early_q    (early_q),
        .late_q     (late_q)
    );

    // The code density needs the sub-period positions nF spread over the
    // period. A word whose low eleven bits are zero gives 32 positions or
    // fewer (none at F = 0), too few to measure a step, so it is not counted.
    tdc_correct spacing (
        .clk        (clk_ref),
        .rst_n      (rst_branch_n[4]),
        .enable     (lock_raw && frac_mode_active && |frac_active[10:0]),
        .phase      (code[2:0]),
        .correction (correction)
    );

    phase_error #(
        .MMD_LATENCY (MMD_LATENCY),
        .START_EDGES (START_EDGES)
    ) cancel (
        .clk          (clk_ref),
        .rst_n        (rst_branch_n[2]),
        .div_run      (div_run),
        .frac_mode    (frac_mode_active),
        .frac         (frac_active),
        .n_word       (n_active),
        .m_nominal    (m_nominal),
        .offset       (offset),
        .offset_next  (offset_next),
        .sample_valid (sample_valid)
    );

    assign error = position + offset;

    //--------------------------------------------------------------------------
    // Loop filter and lock detection
    //--------------------------------------------------------------------------
    logic loop_active;

    assign loop_active = running && sample_valid;

    loop_filter filter (
        .clk         (clk_ref),
        .rst_n       (rst_branch_n[3]),
        .clear       (filter_clear),
        .preset      (filter_preset || warm_now),
        .preset_fine (warm_now ? warm_fine : filter_preset_fine),
        .update      (loop_active),
        .settle      (filter_settle),
        .gear        (acquire),
        .kp          (kp),
        .ki          (ki),
        .ff_load     (1'b0),
        .ff_step     ('0),
        .phase_now   (phase_now),
        .cnt_a       (cnt_a),
        .cnt_b       (cnt_b),
        .correction  (correction),
        .offset_next (offset_next),
        .fine        (fine_q)
    );

    lock_detect detector (
        .clk       (clk_ref),
        .rst_n     (rst_branch_n[3]),
        .active    (loop_active),
        .error     (error),
        .early     (early_q),
        .late      (late_q),
        .lock      (lock_raw),
        .lol_event (lol_event)
    );

    //--------------------------------------------------------------------------
    // Debug error
    //--------------------------------------------------------------------------
    localparam int DEBUG_LIMIT = (1 << (DEBUG_ERROR_WIDTH - 1)) - 1;

    always_ff @(posedge clk_ref or negedge rst_branch_n[3]) begin
        if (!rst_branch_n[3])                        debug_error <= '0;
        else if (!sample_valid)                      debug_error <= '0;
        else if (error > ERROR_WIDTH'(DEBUG_LIMIT))  debug_error <= DEBUG_ERROR_WIDTH'(DEBUG_LIMIT);
        else if (error < -ERROR_WIDTH'(DEBUG_LIMIT)) debug_error <= DEBUG_ERROR_WIDTH'(-DEBUG_LIMIT);
        else                                         debug_error <= error[DEBUG_ERROR_WIDTH-1:0];
    end

endmodule

//------------------------------------------------------------------------------
// semra_digital.sv  SEMRA logic top level
//------------------------------------------------------------------------------

module semra_digital
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1,
    parameter int LEAD        = 5,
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
    // Registers
    //--------------------------------------------------------------------------
    logic        enable, apply, phase_step;
    logic [1:0]  mode;
    logic [15:0] freq_f;
    logic [4:0]  freq_n;
    logic [15:0] kp, ki;
    logic [5:0]  preset_band;
    logic [9:0]  preset_fine;
    logic [3:0]  preset_step, preset_offset;
    logic [7:0]  bias_wait, dco_wait;
    logic [3:0]  state;
    logic [DEBUG_ERROR_WIDTH-1:0] debug_error;
    logic [5:0]  code;
    logic        lol_event;

    semra_regs registers (
        .clk           (clk_ref),
        .rst_n         (rst_branch_n[0]),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .mode          (mode),
        .apply         (apply),
        .phase_step    (phase_step),
        .freq_f        (freq_f),
        .freq_n        (freq_n),
        .kp            (kp),
        .ki            (ki),
        .preset_band   (preset_band),
        .preset_fine   (preset_fine),
        .preset_step   (preset_step),
        .preset_offset (preset_offset),
        .bias_wait     (bias_wait),
        .dco_wait      (dco_wait),
        .lock          (lock),
        .lol_event     (lol_event),
        .cal_fail      (cal_fail),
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
    logic [4:0]  n_active, m_start, m_nominal;
    logic [15:0] frac_active;
    logic        frac_mode_active;
    logic        step_toggle;
    logic [3:0]  step_periods;

    sequencer #(
        .MMD_LATENCY (MMD_LATENCY),
        .LEAD        (LEAD),
        .START_EDGES (START_EDGES)
    ) control (
        .clk              (clk_ref),
        .rst_n            (rst_branch_n[1]),
        .enable           (enable),
        .mode             (mode),
        .apply            (apply),
        .phase_step       (phase_step),
        .freq_n           (freq_n),
        .freq_f           (freq_f),
        .preset_band      (preset_band),
        .preset_step      (preset_step),
        .preset_offset    (preset_offset),
        .bias_wait        (bias_wait),
        .dco_wait         (dco_wait),
        .lock_in          (lock_raw),
        .lol_event        (lol_event),
        .bias_en          (bias_en),
        .dco_en           (dco_en),
        .byp_sel          (byp_sel),
        .div_run          (div_run),
        .div_reset_n      (div_reset_n),
        .band             (band),
        .cal_fail         (cal_fail),
        .lock             (lock),
        .filter_clear     (filter_clear),
        .filter_preset    (filter_preset),
        .filter_settle    (filter_settle),
        .running          (running),
        .acquire          (acquire),
        .n_active         (n_active),
        .frac_active      (frac_active),
        .frac_mode_active (frac_mode_active),
        .m_start          (m_start),
        .m_nominal        (m_nominal),
        .step_toggle      (step_toggle),
        .step_periods     (step_periods),
        .state            (state)
    );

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
    logic [7:0]                         phase_now;
    logic signed [ERROR_WIDTH-1:0]      position, offset, offset_next, error;
    logic [7:0][CORRECTION_WIDTH-1:0]   correction;
    logic                               early_q, late_q;
    logic                               sample_valid;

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

    tdc_correct spacing (
        .clk        (clk_ref),
        .rst_n      (rst_branch_n[4]),
        .enable     (lock_raw && frac_mode_active),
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
        .preset      (filter_preset),
        .preset_fine (preset_fine),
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
        .fine        (fine)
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
        if (!rst_branch_n[3])           debug_error <= '0;
        else if (!sample_valid)         debug_error <= '0;
        else if (error > ERROR_WIDTH'(DEBUG_LIMIT))  debug_error <= DEBUG_ERROR_WIDTH'(DEBUG_LIMIT);
        else if (error < -ERROR_WIDTH'(DEBUG_LIMIT)) debug_error <= DEBUG_ERROR_WIDTH'(-DEBUG_LIMIT);
        else                            debug_error <= error[DEBUG_ERROR_WIDTH-1:0];
    end

endmodule

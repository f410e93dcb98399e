//------------------------------------------------------------------------------
// sequencer.sv  start-up, calibration, loop close and mode control
//------------------------------------------------------------------------------

module sequencer
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1,
    parameter int LEAD        = 5,
    parameter int START_EDGES = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        warm_now,
    input  logic [5:0]  warm_band,

    // control registers
    input  logic        enable,
    input  logic [1:0]  mode,
    input  logic        frac_select,
    input  logic        apply,
    input  logic        phase_step,
    input  logic        gear_off,
    input  logic        word_legal,
    input  logic [4:0]  freq_n,
    input  logic [15:0] freq_f,
    input  logic [5:0]  preset_band,
    input  logic [9:0]  preset_fine,
    input  logic [3:0]  preset_step,
    input  logic [3:0]  preset_offset,
    input  logic        skip_cal,
    input  logic [7:0]  bias_wait,
    input  logic [7:0]  dco_wait,
    input  logic [9:0]  kdco,

    // TDC and loop status
    input  logic [5:0]  code,
    input  logic        early,
    input  logic        late,
    input  logic        lock_in,
    input  logic        lol_event,
    input  logic [9:0]  fine,

    // analog controls
    output logic        bias_en,
    output logic        dco_en,
    output logic        byp_sel,
    output logic        div_run,
    output logic        div_reset_n,
    output logic [5:0]  band,

    // status
    output logic        lock,
    output logic        cal_fail,
    output logic        kdco_fail,
    output logic        calibrating,
    output logic        apply_pending,
    output logic [3:0]  state,

    // calibration results
    output logic        cal_load,
    output logic [15:0] cal_kp,
    output logic [15:0] cal_ki,
    output logic [9:0]  cal_kdco,
    output logic [5:0]  cal_band,
    output logic [9:0]  cal_fine,

    // loop filter controls
    output logic        filter_clear,
    output logic        filter_preset,
    output logic [9:0]  filter_preset_fine,
    output logic        filter_settle,
    output logic        running,
    output logic        acquire,

    // divider words
    output logic [4:0]  n_active,
    output logic [15:0] frac_active,
    output logic        frac_mode_active,
    output logic [4:0]  m_start,
    output logic [4:0]  m_nominal,
    output logic        step_toggle,
    output logic [3:0]  step_periods
);

    //--------------------------------------------------------------------------
    // First intervals
    //--------------------------------------------------------------------------
    // The first MASH output after a clear is always 0 (no carry on the first
    // step), so the first interval needs no MASH term. With MMD_LATENCY = 1
    // the value on m at the release sets the first two intervals, so each
    // takes half of the lead.
    localparam int START_SHIFT = (MMD_LATENCY == 1) ? (LEAD + START_EDGES) / 2
                                                    : LEAD + START_EDGES;

    // With the DCO on its locked phase the first samples read LEAD - 4
    // periods above the set point (the lead of two equal intervals is odd
    // when MMD_LATENCY = 1). As many periods more in a later interval, sent
    // through the phase-step handshake at the release, put the samples on the
    // set point. They reach the interval that ends ALIGN_CYCLES + 1 REF edges
    // after the release, and the loop waits for the sample of that edge.
    localparam int ALIGN_CYCLES  = 4 + MMD_LATENCY;
    localparam int ALIGN_PERIODS = LEAD - 4;

    function automatic logic [4:0] legal_modulus(input logic signed [7:0] value);
        if (value < 8'sd4)       legal_modulus = 5'd4;
        else if (value > 8'sd31) legal_modulus = 5'd31;
        else                     legal_modulus = value[4:0];
    endfunction

    //--------------------------------------------------------------------------
    // Words in use and requested
    //--------------------------------------------------------------------------
    logic [4:0]  loop_n;
    logic [15:0] loop_f;
    logic        loop_frac;
    logic [15:0] request_f;
    logic        mode_change;
    logic        word_request;

    assign request_f    = frac_select ? freq_f : 16'd0;
    assign mode_change  = (frac_select != loop_frac);
    assign word_request = apply_pending || mode_change;

    //--------------------------------------------------------------------------
    // Calibration
    //--------------------------------------------------------------------------
    logic       cal_start, cal_abort;
    logic       cal_hold, cal_run;
    logic [4:0] cal_modulus;
    logic [5:0] cal_band_now;
    logic       cal_fine_load;
    logic [9:0] cal_fine_value;
    logic       cal_searching, cal_normalising, cal_done, cal_failed;

    calibration calibrate (
        .clk             (clk),
        .rst_n           (rst_n),
        .start           (cal_start),
        .abort           (cal_abort),
        .target_n        (loop_n),
        .target_f        (loop_f[15:4]),
        .div_run         (div_run),
        .code            (code),
        .early           (early),
        .late            (late),
        .div_hold        (cal_hold),
        .div_run_request (cal_run),
        .div_modulus     (cal_modulus),
        .band            (cal_band_now),
        .fine_load       (cal_fine_load),
        .fine_value      (cal_fine_value),
        .searching       (cal_searching),
        .normalising     (cal_normalising),
        .done            (cal_done),
        .fail            (cal_failed),
        .kdco_fail       (kdco_fail),
        .kdco            (cal_kdco),
        .kp              (cal_kp),
        .ki              (cal_ki),
        .fine_target     (cal_fine)
    );

    assign cal_load = cal_done;
    assign cal_band = cal_band_now;

    //--------------------------------------------------------------------------
    // Feed-forward of a word change
    //--------------------------------------------------------------------------
    // The fine-code step is 2 dW / KDCO, rounded, with dW in 1/65536 of a REF
    // ratio and KDCO in 381.5 Hz.
    logic signed [21:0] word_step;
    logic        [19:0] word_step_size;
    logic               ff_start, ff_done;
    logic        [20:0] ff_quotient;
    logic        [14:0] ff_codes;
    logic signed [16:0] ff_signed;
    logic signed [16:0] ff_target;
    logic               ff_negative;
    logic signed [15:0] ff_step;
    logic               ff_armed;

    serial_divider #(
        .WIDTH   (21),
        .DIVISOR (10)
    ) feed_forward (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (ff_start),
        .dividend ({word_step_size, 1'b0} + 21'(kdco >> 1)),
        .divisor  (kdco),
        .done     (ff_done),
        .quotient (ff_quotient)
    );

    // beyond 2^15 codes the step is far out of band anyway
    assign ff_codes  = (ff_quotient[20:15] != 6'd0) ? 15'h7FFF : ff_quotient[14:0];
    assign ff_signed = ff_negative ? -$signed({2'b00, ff_codes}) : $signed({2'b00, ff_codes});
    assign ff_target = $signed({7'd0, fine}) + ff_signed;

    //--------------------------------------------------------------------------
    // State transitions
    //--------------------------------------------------------------------------
    logic [3:0] next_state;
    logic [7:0] count;
    logic [5:0] gear_count;
    logic [4:0] end_count;
    logic       locked_once;
    logic       warm_mode;
    logic       enabled;
    logic       release_now;
    logic       fine_at_end;
    logic       ff_in_band;

    assign enabled     = enable || warm_now;
    assign running     = (state == STATE_RUN) || (state == STATE_WORD_CHANGE);
    assign acquire     = running && (gear_count < 6'(GEAR_CYCLES)) && !gear_off;
    assign release_now = (state == STATE_LOOP_CLOSE) && (count == 8'(CLOSE_CYCLES - 1));
    assign fine_at_end = (fine <= 10'(FINE_END_MARGIN)) || (fine >= 10'(1023 - FINE_END_MARGIN));
    assign ff_in_band  = (ff_target >= $signed(17'(FINE_USABLE_MIN)))
                      && (ff_target <= $signed(17'(FINE_USABLE_MAX)));
    assign calibrating = (state == STATE_BAND_SEARCH) || (state == STATE_GAIN_CAL);

    always_comb begin
        next_state = state;
        case (state)
            STATE_OFF:
                if (enabled && word_legal) next_state = STATE_BIAS_WAIT;
            STATE_BIAS_WAIT:
                if (count + 8'd1 >= bias_wait) next_state = STATE_DCO_WAIT;
            STATE_DCO_WAIT:
                if (count + 8'd1 >= dco_wait)
                    next_state = skip_cal ? STATE_LOOP_CLOSE : STATE_BAND_SEARCH;

            STATE_BAND_SEARCH:
                if (cal_failed)           next_state = STATE_CAL_FAIL;
                else if (cal_normalising) next_state = STATE_GAIN_CAL;
            STATE_GAIN_CAL:
                if (cal_failed)           next_state = STATE_CAL_FAIL;
                else if (cal_done)        next_state = STATE_LOOP_CLOSE;

            STATE_LOOP_CLOSE:
                if (count == 8'(CLOSE_CYCLES + ALIGN_CYCLES - 1)) next_state = STATE_RUN;
            STATE_RUN:
                if (mode == MODE_HOLD)                             next_state = STATE_HOLD;
                else if (lol_event)                                next_state = STATE_LOOP_CLOSE;
                else if (end_count == 5'(FINE_END_CYCLES))         next_state = STATE_BAND_SEARCH;
                else if (word_request && word_legal)               next_state = STATE_WORD_CHANGE;
            STATE_WORD_CHANGE:
                if (ff_done) next_state = ff_in_band ? STATE_LOOP_CLOSE : STATE_BAND_SEARCH;
            STATE_HOLD:
                if (mode == MODE_INTEGER || mode == MODE_FRACTIONAL) next_state = STATE_LOOP_CLOSE;
            STATE_CAL_FAIL:
                if (apply_pending && word_legal) next_state = STATE_BAND_SEARCH;
            STATE_SHUTDOWN:
                if (count == 8'(SHUTDOWN_CYCLES - 1)) next_state = STATE_OFF;
            default:
                next_state = STATE_OFF;
        endcase

        if (!enabled && state != STATE_OFF && state != STATE_SHUTDOWN)
            next_state = STATE_SHUTDOWN;
    end

    //--------------------------------------------------------------------------
    // Calibration and feed-forward controls
    //--------------------------------------------------------------------------
    // Band search starts once CLK_OUT has had SWITCH_CYCLES to move to REF.
    assign cal_start = (state == STATE_BAND_SEARCH) && (count == 8'(SWITCH_CYCLES - 1));
    assign cal_abort = (next_state == STATE_SHUTDOWN) || (next_state == STATE_OFF);
    assign ff_start  = (state == STATE_RUN) && (next_state == STATE_WORD_CHANGE);

    //--------------------------------------------------------------------------
    // Loop filter controls
    //--------------------------------------------------------------------------
    logic signed [16:0] ff_fine;
    logic        [9:0]  ff_fine_clamped;

    assign ff_fine         = $signed({7'd0, fine}) + 17'(ff_step);
    assign ff_fine_clamped = (ff_fine < 17'sd0)    ? 10'd0
                           : (ff_fine > 17'sd1023) ? 10'd1023
                           :                         ff_fine[9:0];
    assign filter_clear    = (next_state == STATE_OFF);
    assign filter_settle   = !running;

    always_comb begin
        filter_preset      = 1'b0;
        filter_preset_fine = FINE_MID;
        if (state == STATE_BIAS_WAIT && next_state == STATE_DCO_WAIT) begin
            filter_preset      = 1'b1;
            filter_preset_fine = skip_cal ? preset_fine : FINE_MID;
        end else if (cal_fine_load) begin
            filter_preset      = 1'b1;
            filter_preset_fine = cal_fine_value;
        end else if (release_now && ff_armed) begin
            filter_preset      = 1'b1;
            filter_preset_fine = ff_fine_clamped;
        end
    end

    //--------------------------------------------------------------------------
    // Next words, latched with the feed-forward request
    //--------------------------------------------------------------------------
    logic [4:0]  n_next;
    logic [15:0] f_next;
    logic        frac_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_next    <= 5'd16;
            f_next    <= 16'd0;
            frac_next <= 1'b0;
        end else if (ff_start) begin
            n_next    <= freq_n;
            f_next    <= request_f;
            frac_next <= frac_select;
        end
    end

    //--------------------------------------------------------------------------
    // State and outputs
    //--------------------------------------------------------------------------
    // On disable, CLK_OUT moves to REF first and the DCO keeps running for
    // SHUTDOWN_CYCLES, because the clock switch needs DCO edges to let go.
    logic div_run_next;

    always_comb begin
        case (next_state)
            STATE_LOOP_CLOSE:  div_run_next = (state == STATE_LOOP_CLOSE)
                                           && (count >= 8'(CLOSE_CYCLES - 1));
            STATE_RUN, STATE_HOLD, STATE_WORD_CHANGE:
                               div_run_next = 1'b1;
            STATE_BAND_SEARCH, STATE_GAIN_CAL:
                               div_run_next = calibrating && cal_run;
            default:           div_run_next = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= STATE_OFF;
            count         <= 8'd0;
            gear_count    <= 6'd0;
            end_count     <= 5'd0;
            bias_en       <= 1'b0;
            dco_en        <= 1'b0;
            div_run       <= 1'b0;
            div_reset_n   <= 1'b0;
            byp_sel       <= 1'b1;
            locked_once   <= 1'b0;
            lock          <= 1'b0;
            band          <= 6'd0;
            warm_mode     <= 1'b0;
            apply_pending <= 1'b0;
            loop_n        <= 5'd16;
            loop_f        <= 16'd0;
            loop_frac     <= 1'b0;
            ff_negative   <= 1'b0;
            ff_step       <= '0;
            ff_armed      <= 1'b0;
        end else begin
            state <= next_state;
            count <= (next_state != state) ? 8'd0
                   : (count == 8'hFF)      ? count : count + 8'd1;

            if (warm_now)                             warm_mode <= 1'b1;
            else if (next_state == STATE_RUN
                  || next_state == STATE_SHUTDOWN)    warm_mode <= 1'b0;

            bias_en <= (next_state != STATE_OFF);
            dco_en  <= (next_state == STATE_SHUTDOWN) ? dco_en
                     : (next_state == STATE_BIAS_WAIT) ? (warm_mode || warm_now)
                     : (next_state != STATE_OFF);

            // same as div_run, kept apart as the FDIV domain's reset
            div_run     <= div_run_next;
            div_reset_n <= div_run_next;

            //---- band: the calibration's while it runs, else held
            if (warm_now)
                band <= warm_band;
            else if (next_state == STATE_OFF)
                band <= 6'd0;
            else if (state == STATE_BIAS_WAIT && next_state == STATE_DCO_WAIT)
                band <= skip_cal ? preset_band : BAND_START;
            else if ((calibrating && (cal_searching || cal_normalising)) || cal_failed)
                band <= cal_band_now;

            //---- gear and fine-code watch, counted from the loop close
            if (!running)                          gear_count <= 6'd0;
            else if (gear_count != 6'(GEAR_CYCLES)) gear_count <= gear_count + 6'd1;

            if (state != STATE_RUN || acquire || !fine_at_end) end_count <= 5'd0;
            else if (end_count != 5'(FINE_END_CYCLES))         end_count <= end_count + 5'd1;

            //---- CLK_OUT on REF until the first lock after each band search
            if (next_state == STATE_OFF || next_state == STATE_SHUTDOWN
                || next_state == STATE_BAND_SEARCH)
                locked_once <= 1'b0;
            else if (running && lock_in)
                locked_once <= 1'b1;

            byp_sel <= (next_state == STATE_OFF) || (next_state == STATE_SHUTDOWN)
                    || (next_state == STATE_BAND_SEARCH) || (next_state == STATE_GAIN_CAL)
                    || (next_state == STATE_CAL_FAIL) || (mode == MODE_BYPASS)
                    || !(locked_once || (running && lock_in));
            lock    <= ((next_state == STATE_RUN) || (next_state == STATE_WORD_CHANGE)) && lock_in;

            //---- words: taken at start, at a word change and at a retry
            if (apply)
                apply_pending <= 1'b1;
            else if ((state == STATE_OFF && next_state == STATE_BIAS_WAIT)
                  || (state == STATE_RUN && next_state == STATE_WORD_CHANGE)
                  || (state == STATE_CAL_FAIL && next_state == STATE_BAND_SEARCH)
                  || (state == STATE_RUN && apply_pending && !word_legal))
                apply_pending <= 1'b0;

            if ((state == STATE_OFF && next_state == STATE_BIAS_WAIT)
             || (state == STATE_CAL_FAIL && next_state == STATE_BAND_SEARCH)
             || (state == STATE_WORD_CHANGE && ff_done)) begin
                loop_n    <= (state == STATE_WORD_CHANGE) ? n_next : freq_n;
                loop_f    <= (state == STATE_WORD_CHANGE) ? f_next : request_f;
                loop_frac <= (state == STATE_WORD_CHANGE) ? frac_next : frac_select;
            end

            //---- feed-forward, armed for the release of the next loop close
            if (ff_start) ff_negative <= word_step[21];
            if (state == STATE_WORD_CHANGE && ff_done) begin
                ff_armed <= ff_in_band;
                ff_step  <= 16'(ff_signed);
            end else if (release_now || next_state == STATE_SHUTDOWN) begin
                ff_armed <= 1'b0;
            end
        end
    end

    assign word_step      = $signed({1'b0, freq_n, request_f}) - $signed({1'b0, loop_n, loop_f});
    assign word_step_size = word_step[21] ? 20'(-word_step) : word_step[19:0];

    assign cal_fail = (state == STATE_CAL_FAIL);

    //--------------------------------------------------------------------------
    // Divider words
    //--------------------------------------------------------------------------
    // The words change only while the divider is held, so the FDIV domain can
    // read them without synchronisers. A loop close loads the words in use,
    // and the calibration its measuring modulus in integer mode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_active         <= 5'd16;
            frac_active      <= 16'd0;
            frac_mode_active <= 1'b0;
            m_start          <= 5'd16;
            m_nominal        <= 5'd16;
        end else if (state == STATE_LOOP_CLOSE && count == 8'd0) begin
            n_active         <= loop_n;
            frac_active      <= loop_f;
            frac_mode_active <= loop_frac;
            m_start          <= legal_modulus($signed({3'b000, loop_n}) - 8'(START_SHIFT));
            m_nominal        <= legal_modulus($signed({3'b000, loop_n}) - 8'(START_SHIFT));
        end else if (calibrating && cal_hold && !div_run) begin
            n_active         <= cal_modulus;
            frac_active      <= 16'd0;
            frac_mode_active <= 1'b0;
            m_start          <= cal_modulus;
            m_nominal        <= cal_modulus;
        end
    end

    //--------------------------------------------------------------------------
    // Phase step requests
    //--------------------------------------------------------------------------
    // step_periods is held until the next request, so it is static while the
    // toggle crosses to the FDIV domain. The loop close sends the alignment
    // periods plus PRESET.offset.
    logic signed [4:0] alignment;

    assign alignment = $signed({preset_offset[3], preset_offset}) + 5'(ALIGN_PERIODS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_toggle  <= 1'b0;
            step_periods <= 4'd0;
        end else if (release_now) begin
            step_toggle  <= 1'b1;
            step_periods <= (alignment > 5'sd7)  ? 4'd7
                          : (alignment < -5'sd8) ? 4'd8
                          :                        alignment[3:0];
        end else if (!div_run) begin
            step_toggle  <= 1'b0;
        end else if (running && phase_step) begin
            step_toggle  <= !step_toggle;
            step_periods <= preset_step;
        end
    end

endmodule

//------------------------------------------------------------------------------
// sequencer.sv  start-up, loop close and mode control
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

    // control registers
    input  logic        enable,
    input  logic [1:0]  mode,
    input  logic        apply,
    input  logic        phase_step,
    input  logic [4:0]  freq_n,
    input  logic [15:0] freq_f,
    input  logic [5:0]  preset_band,
    input  logic [3:0]  preset_step,
    input  logic [3:0]  preset_offset,
    input  logic [7:0]  bias_wait,
    input  logic [7:0]  dco_wait,

    // loop status
    input  logic        lock_in,
    input  logic        lol_event,

    // analog controls
    output logic        bias_en,
    output logic        dco_en,
    output logic        byp_sel,
    output logic        div_run,
    output logic        div_reset_n,
    output logic [5:0]  band,
    output logic        cal_fail,
    output logic        lock,

    // loop filter controls
    output logic        filter_clear,
    output logic        filter_preset,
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
    output logic [3:0]  step_periods,

    output logic [3:0]  state
);

    //--------------------------------------------------------------------------
    // First interval
    //--------------------------------------------------------------------------
    // The first MASH output after a clear is always 0 (no carry on the first
    // step), so the first interval needs no MASH term. With MMD_LATENCY = 1
    // the value on m at the release sets the first two intervals, so each
    // takes half of the lead and half of the offset.
    localparam int START_SHIFT = (MMD_LATENCY == 1) ? (LEAD + START_EDGES) / 2
                                                    : LEAD + START_EDGES;

    function automatic logic [4:0] legal_modulus(input logic signed [7:0] value);
        if (value < 8'sd4)       legal_modulus = 5'd4;
        else if (value > 8'sd31) legal_modulus = 5'd31;
        else                     legal_modulus = value[4:0];
    endfunction

    logic signed [7:0] first_base;
    logic signed [7:0] first_offset;

    assign first_base   = $signed({3'b000, freq_n}) - 8'(START_SHIFT);
    assign first_offset = (MMD_LATENCY == 1) ? 8'($signed(preset_offset) >>> 1)
                                             : 8'($signed(preset_offset));

    //--------------------------------------------------------------------------
    // State transitions
    //--------------------------------------------------------------------------
    logic [3:0] next_state;
    logic [7:0] count;
    logic       mode_change;
    logic       locked_once;

    assign running     = (state == STATE_RUN);
    assign acquire     = running && (count < 8'(GEAR_CYCLES));
    assign mode_change = (mode == MODE_FRACTIONAL) != frac_mode_active;

    always_comb begin
        next_state = state;
        case (state)
            STATE_OFF:
                if (enable) next_state = STATE_BIAS_WAIT;
            STATE_BIAS_WAIT:
                if (count + 8'd1 >= bias_wait) next_state = STATE_DCO_WAIT;
            STATE_DCO_WAIT:
                if (count + 8'd1 >= dco_wait) next_state = STATE_BAND_SEARCH;

            // band search and gain normalisation are placeholders for now
            STATE_BAND_SEARCH:
                next_state = STATE_GAIN_CAL;
            STATE_GAIN_CAL:
                next_state = STATE_LOOP_CLOSE;

            STATE_LOOP_CLOSE:
                if (count == 8'(CLOSE_CYCLES - 1)) next_state = STATE_RUN;
            STATE_RUN:
                if (mode == MODE_HOLD)                       next_state = STATE_HOLD;
                else if (apply || lol_event || mode_change)  next_state = STATE_LOOP_CLOSE;
            STATE_HOLD:
                if (mode != MODE_HOLD) next_state = STATE_LOOP_CLOSE;
            STATE_SHUTDOWN:
                if (count == 8'(SHUTDOWN_CYCLES - 1)) next_state = STATE_OFF;
            default:
                next_state = STATE_OFF;
        endcase

        if (!enable && state != STATE_OFF && state != STATE_SHUTDOWN)
            next_state = STATE_SHUTDOWN;
    end

    //--------------------------------------------------------------------------
    // Loop filter controls
    //--------------------------------------------------------------------------
    assign filter_clear  = (next_state == STATE_OFF);
    assign filter_preset = (state == STATE_BIAS_WAIT) && (next_state == STATE_DCO_WAIT);
    assign filter_settle = (state == STATE_LOOP_CLOSE) || (state == STATE_HOLD);

    //--------------------------------------------------------------------------
    // State and outputs
    //--------------------------------------------------------------------------
    // On disable, CLK_OUT moves to REF first and the DCO keeps running for
    // SHUTDOWN_CYCLES, because the clock switch needs DCO edges to let go.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= STATE_OFF;
            count       <= 8'd0;
            bias_en     <= 1'b0;
            dco_en      <= 1'b0;
            div_run     <= 1'b0;
            div_reset_n <= 1'b0;
            byp_sel     <= 1'b1;
            locked_once <= 1'b0;
            lock        <= 1'b0;
            band        <= 6'd0;
        end else begin
            state <= next_state;
            count <= (next_state != state) ? 8'd0
                   : (count == 8'hFF)      ? count : count + 8'd1;

            bias_en <= (next_state != STATE_OFF);
            dco_en  <= (next_state == STATE_SHUTDOWN) ? dco_en
                     : (next_state != STATE_OFF && next_state != STATE_BIAS_WAIT);
            div_run <= (next_state == STATE_RUN) || (next_state == STATE_HOLD);

            // same as div_run, kept apart as the FDIV domain's reset
            div_reset_n <= (next_state == STATE_RUN) || (next_state == STATE_HOLD);

            if (next_state == STATE_OFF || next_state == STATE_SHUTDOWN)
                locked_once <= 1'b0;
            else if (running && lock_in)
                locked_once <= 1'b1;

            byp_sel <= (next_state == STATE_OFF) || (next_state == STATE_SHUTDOWN)
                    || (mode == MODE_BYPASS) || !(locked_once || (running && lock_in));
            lock    <= (next_state == STATE_RUN) && lock_in;

            if (next_state == STATE_OFF) band <= 6'd0;
            else if (filter_preset)      band <= preset_band;
        end
    end

    // no calibration yet, so it cannot fail
    assign cal_fail = 1'b0;

    //--------------------------------------------------------------------------
    // Divider words
    //--------------------------------------------------------------------------
    // The words are loaded on entry to LOOP_CLOSE and stay fixed while the
    // divider runs, so the FDIV domain can read them without synchronisers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_active         <= 5'd16;
            frac_active      <= 16'd0;
            frac_mode_active <= 1'b0;
            m_start          <= 5'd16;
            m_nominal        <= 5'd16;
        end else if (state == STATE_LOOP_CLOSE && count == 8'd0) begin
            n_active         <= freq_n;
            frac_active      <= freq_f;
            frac_mode_active <= (mode == MODE_FRACTIONAL);
            m_start          <= legal_modulus(first_base + first_offset);
            m_nominal        <= legal_modulus(first_base);
        end
    end

    //--------------------------------------------------------------------------
    // Phase step request
    //--------------------------------------------------------------------------
    // step_periods is held until the next request, so it is static while the
    // toggle crosses to the FDIV domain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_toggle  <= 1'b0;
            step_periods <= 4'd0;
        end else if (!div_run) begin
            step_toggle  <= 1'b0;
        end else if (running && phase_step) begin
            step_toggle  <= !step_toggle;
            step_periods <= preset_step;
        end
    end

endmodule

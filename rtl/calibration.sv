//------------------------------------------------------------------------------
// calibration.sv  band search and DCO gain normalisation
//------------------------------------------------------------------------------

module calibration
    import semra_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,

    input  logic               start,
    input  logic               abort,
    input  logic [4:0]         target_n,
    input  logic [15:4]        target_f,

    // divider and TDC
    input  logic               div_run,
    input  logic [5:0]         code,
    input  logic               early,
    input  logic               late,
    output logic               div_hold,
    output logic               div_run_request,
    output logic [4:0]         div_modulus,

    // DCO controls
    output logic [5:0]         band,
    output logic               fine_load,
    output logic [9:0]         fine_value,

    // progress and results
    output logic               searching,
    output logic               normalising,
    output logic               done,
    output logic               fail,
    output logic               kdco_fail,
    output logic [9:0]         kdco,
    output logic [15:0]        kp,
    output logic [15:0]        ki,
    output logic [9:0]         fine_target
);

    typedef enum logic [4:0] {
        IDLE,
        SAR_ISSUE,   SAR_WAIT,
        EDGE_ISSUE,  EDGE_WAIT,
        LOCAL_ISSUE, LOCAL_WAIT,
        LOW_ISSUE,   LOW_WAIT,
        HIGH_ISSUE,  HIGH_WAIT,
        CHECK,
        KP_ISSUE,    KP_WAIT,
        FINE_ISSUE,  FINE_WAIT,
        FINISH,      FAILED
    } step_t;

    step_t step;

    //--------------------------------------------------------------------------
    // Frequency meter
    //--------------------------------------------------------------------------
    logic               meter_start, meter_drift, meter_long;
    logic               meter_done;
    logic signed [15:0] meter_result;

    assign meter_start = (step == SAR_ISSUE) || (step == EDGE_ISSUE) || (step == LOCAL_ISSUE)
                      || (step == LOW_ISSUE) || (step == HIGH_ISSUE);
    assign meter_drift = (step == LOCAL_ISSUE) || (step == LOW_ISSUE) || (step == HIGH_ISSUE);
    assign meter_long  = (step == LOW_ISSUE) || (step == HIGH_ISSUE);

    freq_meter meter (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (meter_start),
        .abort       (abort),
        .drift       (meter_drift),
        .long_window (meter_long),
        .target_n    (target_n),
        .target_f    (target_f),
        .div_run     (div_run),
        .code        (code),
        .early       (early),
        .late        (late),
        .hold        (div_hold),
        .run         (div_run_request),
        .modulus     (div_modulus),
        .done        (meter_done),
        .result      (meter_result)
    );

    //--------------------------------------------------------------------------
    // Serial divider for the gain and the target code
    //--------------------------------------------------------------------------
    logic        divide_start, divide_done;
    logic [20:0] dividend;
    logic [20:0] quotient;
    logic        [9:0]  delta;
    logic signed [15:0] error_low, error_high;
    logic        [15:0] error_low_size;

    assign divide_start   = (step == KP_ISSUE) || (step == FINE_ISSUE);
    assign error_low_size = error_low[15] ? 16'(-error_low) : error_low;
    assign dividend       = (step == KP_ISSUE) ? 21'(KP_NUMERATOR) + 21'(delta >> 1)
                                               : {error_low_size, 5'd0} + 21'(delta >> 1);

    serial_divider #(
        .WIDTH   (21),
        .DIVISOR (10)
    ) divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (delta),
        .done     (divide_done),
        .quotient (quotient)
    );

    //--------------------------------------------------------------------------
    // Gain check and target code
    //--------------------------------------------------------------------------
    // delta is KDCO as the drift between fine codes 256 and 768 over a gain
    // window, in whole steps. The same F term is in both windows and cancels.
    logic signed [16:0] delta_wide;
    logic signed [21:0] target_wide;

    assign delta_wide  = (17'(error_high) - 17'(error_low)) >>> 4;
    assign target_wide = error_low[15] ? $signed({12'd0, FINE_LOW}) + $signed({1'b0, quotient})
                                       : $signed({12'd0, FINE_LOW}) - $signed({1'b0, quotient});

    //--------------------------------------------------------------------------
    // Band search state
    //--------------------------------------------------------------------------
    // The SAR keeps a band while its count reads the DCO fast, so it ends on
    // the slowest band still at or above the target within the count's
    // resolution. The local search then steps towards the target by drift
    // while the error shrinks, and stops on the closer side of the crossing.
    logic [5:0]         sar_band;
    logic [2:0]         bit_index;
    logic [5:0]         best_band;
    logic signed [15:0] best_error;
    logic               step_up;
    logic               local_first;
    logic [2:0]         local_steps;
    logic               edge_checked;
    logic [15:0]        result_size, best_size;
    logic               crossed;
    logic [5:0]         next_band;
    logic               can_step;

    assign result_size = meter_result[15] ? 16'(-meter_result) : meter_result;
    assign best_size   = best_error[15] ? 16'(-best_error) : best_error;
    assign crossed     = step_up ? (meter_result <= 0) : (meter_result >= 0);
    assign next_band   = step_up ? band + 6'd1 : band - 6'd1;
    // an edge count costs one local step, which keeps the search within 8 us
    assign can_step    = (step_up ? (band != 6'd63) : (band != 6'd0))
                      && (local_steps != (edge_checked ? 3'(LOCAL_STEPS - 1) : 3'(LOCAL_STEPS)));

    logic [5:0] sar_next;

    assign sar_next = (meter_result > 0) ? band : sar_band;

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            band         <= BAND_START;
            sar_band     <= '0;
            bit_index    <= '0;
            best_band    <= '0;
            best_error   <= '0;
            step_up      <= 1'b0;
            local_first  <= 1'b0;
            local_steps  <= '0;
            edge_checked <= 1'b0;
            error_low    <= '0;
            error_high   <= '0;
            delta        <= '0;
            fine_load    <= 1'b0;
            fine_value   <= FINE_MID;
            done         <= 1'b0;
            fail         <= 1'b0;
            kdco_fail    <= 1'b0;
            kdco         <= 10'(KDCO_NOMINAL);
            kp           <= 16'(KP_DEFAULT);
            ki           <= 16'(KI_DEFAULT);
            fine_target  <= FINE_MID;
        end else begin
            fine_load <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;

            if (abort) begin
                step <= IDLE;
            end else case (step)
                IDLE:
                    if (start) begin
                        step       <= SAR_ISSUE;
                        sar_band   <= '0;
                        bit_index  <= 3'd5;
                        band       <= BAND_START;
                        fine_load  <= 1'b1;
                        fine_value   <= FINE_MID;
                        kdco_fail    <= 1'b0;
                        edge_checked <= 1'b0;
                    end

                //---- coarse: SAR by edge count
                SAR_ISSUE:
                    step <= SAR_WAIT;
                SAR_WAIT:
                    if (meter_done) begin
                        sar_band <= sar_next;
                        if (bit_index == 3'd0) begin
                            band <= sar_next;
                            if (sar_next == 6'd0 || sar_next == 6'd63) step <= EDGE_ISSUE;
                            else                                       step <= LOCAL_ISSUE;
                            local_first <= 1'b1;
                            local_steps <= '0;
                        end else begin
                            band      <= sar_next | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            step      <= SAR_ISSUE;
                        end
                    end

                // at the first or last band a drift window may alias, so a
                // count first shows that the target is within its reach
                EDGE_ISSUE:
                    step <= EDGE_WAIT;
                EDGE_WAIT:
                    if (meter_done) begin
                        edge_checked <= 1'b1;
                        if ((band == 6'd0  && meter_result < -16'(EDGE_LIMIT))
                         || (band == 6'd63 && meter_result >  16'(EDGE_LIMIT)))
                            step <= FAILED;
                        else
                            step <= LOCAL_ISSUE;
                    end

                //---- last decisions: local search by phase drift
                LOCAL_ISSUE:
                    step <= LOCAL_WAIT;
                LOCAL_WAIT:
                    if (meter_done) begin
                        if (local_first) begin
                            local_first <= 1'b0;
                            best_band   <= band;
                            best_error  <= meter_result;
                            step_up     <= (meter_result > 0);
                            if ((meter_result > 0) ? (band != 6'd63) : (band != 6'd0)) begin
                                band        <= (meter_result > 0) ? band + 6'd1 : band - 6'd1;
                                local_steps <= 3'd1;
                                step        <= LOCAL_ISSUE;
                            end else begin
                                step <= LOW_ISSUE;
                            end
                        end else if (result_size < best_size) begin
                            best_band  <= band;
                            best_error <= meter_result;
                            if (!crossed && can_step) begin
                                band        <= next_band;
                                local_steps <= local_steps + 3'd1;
                                step        <= LOCAL_ISSUE;
                            end else begin
                                step <= LOW_ISSUE;
                            end
                        end else begin
                            band <= best_band;
                            step <= LOW_ISSUE;
                        end
                    end

                //---- gain normalisation: drift at fine codes 256 and 768
                LOW_ISSUE: begin
                    step       <= LOW_WAIT;
                    fine_load  <= 1'b1;
                    fine_value <= FINE_LOW;
                end
                LOW_WAIT:
                    if (meter_done) begin
                        error_low <= meter_result;
                        step      <= HIGH_ISSUE;
                    end
                HIGH_ISSUE: begin
                    step       <= HIGH_WAIT;
                    fine_load  <= 1'b1;
                    fine_value <= FINE_HIGH;
                end
                HIGH_WAIT:
                    if (meter_done) begin
                        error_high <= meter_result;
                        step       <= CHECK;
                    end

                CHECK:
                    if (delta_wide < $signed(17'(KDCO_MIN)) || delta_wide > $signed(17'(KDCO_MAX))) begin
                        kdco_fail <= 1'b1;
                        step      <= FAILED;
                    end else begin
                        delta <= delta_wide[9:0];
                        step  <= KP_ISSUE;
                    end

                KP_ISSUE:
                    step <= KP_WAIT;
                KP_WAIT:
                    if (divide_done) begin
                        kp   <= (quotient[20:16] != 5'd0) ? 16'hFFFF : quotient[15:0];
                        ki   <= (quotient[15:0] + 16'd4) >> 3;
                        kdco <= delta;
                        step <= FINE_ISSUE;
                    end

                FINE_ISSUE:
                    step <= FINE_WAIT;
                FINE_WAIT:
                    if (divide_done) begin
                        if (target_wide < $signed(22'(FINE_USABLE_MIN))
                         || target_wide > $signed(22'(FINE_USABLE_MAX))) begin
                            step <= FAILED;
                        end else begin
                            fine_target <= target_wide[9:0];
                            step        <= FINISH;
                        end
                    end

                FINISH: begin
                    step       <= IDLE;
                    done       <= 1'b1;
                    fine_load  <= 1'b1;
                    fine_value <= fine_target;
                end

                // the DCO is parked at the last band and mid code
                FAILED: begin
                    step       <= IDLE;
                    fail       <= 1'b1;
                    fine_load  <= 1'b1;
                    fine_value <= FINE_MID;
                end

                default:
                    step <= IDLE;
            endcase
        end
    end

    assign searching   = (step >= SAR_ISSUE) && (step <= LOCAL_WAIT);
    assign normalising = (step >= LOW_ISSUE) && (step <= FINISH);

endmodule

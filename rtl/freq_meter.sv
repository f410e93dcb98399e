//------------------------------------------------------------------------------
// freq_meter.sv  DCO frequency against the target, by count or drift
//------------------------------------------------------------------------------

module freq_meter
    import semra_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,

    input  logic               start,
    input  logic               abort,
    input  logic               drift,
    input  logic               long_window,
    input  logic [4:0]         target_n,
    input  logic [15:4]        target_f,

    // divider and TDC
    input  logic               div_run,
    input  logic [5:0]         code,
    input  logic               early,
    input  logic               late,
    output logic               hold,
    output logic               run,
    output logic [4:0]         modulus,

    output logic               done,
    output logic signed [15:0] result
);

    //--------------------------------------------------------------------------
    // Window
    //--------------------------------------------------------------------------
    // A count window adds N for each divider edge of a REF cycle (0, 1, or 2
    // for early), so it reads 32 (R - N - F) in 1/32 period with R the DCO
    // frequency over REF. Three or more edges read as two, which keeps the
    // sign. A drift window adds the TDC code's advance less 8 (N + F), wrapped
    // to +-32 steps, so it reads 8 K (R - N - F) in steps over K cycles when
    // R is within 4 of N + F.
    typedef enum logic [1:0] {IDLE, RESTART, SKIP, MEASURE} phase_t;

    phase_t             phase;
    logic        [5:0]  remaining;
    logic        [1:0]  skipped;
    logic               have_base;
    logic        [5:0]  last_code;
    logic        [10:0] edge_sum;
    logic signed [10:0] drift_sum;
    logic               drift_mode, long_mode;

    assign modulus = drift_mode ? DRIFT_MODULUS : target_n;
    assign hold    = (phase == RESTART);
    assign run     = (phase == SKIP) || (phase == MEASURE);

    //--------------------------------------------------------------------------
    // TDC word, registered
    //--------------------------------------------------------------------------
    // The word comes from the falling-edge capture, so it is registered here
    // first to keep the meter off the half-cycle path into the filter. Every
    // sample is one cycle later, and the skip count allows for it.
    logic [5:0] code_q;
    logic       early_q, late_q, run_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q  <= '0;
            early_q <= 1'b0;
            late_q  <= 1'b0;
            run_q   <= 1'b0;
        end else begin
            code_q  <= code;
            early_q <= early;
            late_q  <= late;
            run_q   <= div_run;
        end
    end

    //--------------------------------------------------------------------------
    // Per-sample terms
    //--------------------------------------------------------------------------
    logic [5:0]        advance_nominal;
    logic [5:0]        advance_raw;
    logic signed [5:0] advance;
    logic [10:0]       edge_add;

    assign advance_nominal = {target_n[2:0], target_f[15:13]};
    assign advance_raw     = code_q - last_code - advance_nominal;
    assign advance         = $signed(advance_raw);
    assign edge_add        = late_q  ? 11'd0
                           : early_q ? {5'd0, target_n, 1'b0}
                           :           {6'd0, target_n};

    //--------------------------------------------------------------------------
    // Results
    //--------------------------------------------------------------------------
    // The results take the sums with the last sample in them, so they are
    // ready on the edge of that sample. The fraction of 8 F left out of the
    // wrapped advance comes off at the end: K frac(8F) steps, in 1/16 step.
    logic        [10:0] edge_next;
    logic signed [10:0] drift_next;
    logic signed [15:0] count_result;
    logic signed [15:0] drift_result;
    logic        [8:0]  drift_fraction;

    assign edge_next      = edge_sum + edge_add;
    assign drift_next     = drift_sum + 11'(advance);
    assign count_result   = $signed({5'd0, edge_next}) - $signed({6'd0, target_n, 5'd0})
                          - $signed({11'd0, target_f[15:11]});
    assign drift_fraction = long_mode ? target_f[12:4] : {1'b0, target_f[12:5]};
    assign drift_result   = ($signed({{1{drift_next[10]}}, drift_next, 4'd0}))
                          - $signed({7'd0, drift_fraction});

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            remaining  <= '0;
            skipped    <= '0;
            have_base  <= 1'b0;
            last_code  <= '0;
            edge_sum   <= '0;
            drift_sum  <= '0;
            drift_mode <= 1'b0;
            long_mode  <= 1'b0;
            done       <= 1'b0;
            result     <= '0;
        end else begin
            done <= 1'b0;
            if (abort) phase <= IDLE;
            else case (phase)
                IDLE:
                    if (start) begin
                        phase      <= RESTART;
                        drift_mode <= drift;
                        long_mode  <= long_window;
                    end

                // the divider restarts at the new modulus from a REF edge
                RESTART:
                    if (!div_run) begin
                        phase     <= SKIP;
                        skipped   <= '0;
                        have_base <= 1'b0;
                        edge_sum  <= '0;
                        drift_sum <= '0;
                        remaining <= !drift_mode ? 6'(COUNT_CYCLES)
                                   : long_mode   ? 6'(GAIN_CYCLES)
                                   :               6'(DRIFT_CYCLES);
                    end

                // the first intervals after the release are not the modulus
                SKIP:
                    if (run_q) begin
                        if (skipped == 2'(SKIP_SAMPLES - 1)) phase <= MEASURE;
                        skipped <= skipped + 2'd1;
                    end

                MEASURE: begin
                    last_code <= code_q;
                    if (drift_mode && !have_base) begin
                        have_base <= 1'b1;
                    end else begin
                        drift_sum <= drift_next;
                        edge_sum  <= edge_next;
                        remaining <= remaining - 6'd1;
                        if (remaining == 6'd1) begin
                            phase  <= IDLE;
                            done   <= 1'b1;
                            result <= drift_mode ? drift_result : count_result;
                        end
                    end
                end

                default:
                    phase <= IDLE;
            endcase
        end
    end

endmodule

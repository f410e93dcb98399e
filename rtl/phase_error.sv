//------------------------------------------------------------------------------
// phase_error.sv  replica MASH and the phase error's offset term
//------------------------------------------------------------------------------

module phase_error
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1,
    parameter int START_EDGES = 3
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          div_run,
    input  logic                          frac_mode,
    input  logic [15:0]                   frac,
    input  logic [4:0]                    n_word,
    input  logic [4:0]                    m_nominal,
    output logic signed [ERROR_WIDTH-1:0] offset,
    output logic signed [ERROR_WIDTH-1:0] offset_next,
    output logic                          sample_valid
);

    // The phase error of the sample taken at a REF edge is its TDC position
    // plus offset, both in 1/256 step. offset holds the replica's wander less
    // the set point for the sample of the current cycle, and offset_next the
    // one for the next cycle, so the filter can form its products with it a
    // cycle ahead.

    //--------------------------------------------------------------------------
    // Replica modulator
    //--------------------------------------------------------------------------
    // Interval k of the divider (k = 0 from the release) is m_nominal +
    // START_EDGES for k = 0, m_nominal for k = 1 when MMD_LATENCY = 1, and
    // N + s(j) + extra(j) after that, with j = k - 1 - MMD_LATENCY, where s(j)
    // is the MASH output after j enabled edges and extra(j) the start periods
    // of divider_ctrl. The replica runs one REF cycle ahead of the sample it
    // serves, so it is enabled from the (1 + MMD_LATENCY)th REF edge after the
    // release.
    logic [2:0]        index;
    logic              replica_enable;
    logic signed [3:0] replica_y;

    assign replica_enable = frac_mode && div_run && (index >= 3'(MMD_LATENCY));

    mash111 replica (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (!div_run),
        .enable (replica_enable),
        .frac   (frac),
        .y      (replica_y)
    );

    //--------------------------------------------------------------------------
    // Start value
    //--------------------------------------------------------------------------
    // The wander is kept less the set point, in DCO periods (Q.16). It starts
    // at the lead of the fixed first intervals over N each (the sequencer's
    // LEAD, unless its first modulus was clamped), plus the part of the start
    // lag that whole periods do not put back. Its mean is then zero, so the
    // code locks on the set point. A DCO on frequency reads e = 8 LEAD - 31.5
    // at the first sample (8.5 steps with LEAD = 5) plus at most 4 steps,
    // and the PRESET offset adds to it as error.
    localparam logic signed [25:0] SETPOINT_PERIODS = 26'(SETPOINT) <<< (16 - 3 - ERROR_FRACTION);

    logic        [15:0] frac_used;
    logic        [2:0]  periods;
    logic signed [19:0] residual;
    logic signed [7:0]  short_first, short_second;
    logic signed [25:0] start;

    assign frac_used    = frac_mode ? frac : 16'd0;
    assign periods      = start_periods(frac_used, 1'(MMD_LATENCY));
    assign residual     = $signed({1'b0, start_lag(frac_used, 3'(MMD_LATENCY + 4))})
                        - $signed({1'b0, periods, 16'd0});
    assign short_first  = $signed({3'b000, n_word}) - $signed({3'b000, m_nominal}) - 8'(START_EDGES);
    assign short_second = (MMD_LATENCY == 1) ? $signed({3'b000, n_word}) - $signed({3'b000, m_nominal})
                                             : 8'sd0;
    assign start        = ((26'(short_first) + 26'(short_second)) <<< 16) + 26'(residual)
                        - SETPOINT_PERIODS;

    //--------------------------------------------------------------------------
    // Interval deviation
    //--------------------------------------------------------------------------
    // deviation(k) is interval k less N + F. It is formed for the interval
    // after the one the current index serves.
    logic        [2:0]  upcoming;
    logic signed [6:0]  interval_offset;
    logic signed [25:0] deviation;
    logic signed [25:0] deviation_first;
    logic        [2:0]  mash_interval;

    assign upcoming      = (index == 3'd7) ? index : index + 3'd1;
    assign mash_interval = upcoming - 3'(1 + MMD_LATENCY);

    always_comb begin
        if (MMD_LATENCY == 1 && upcoming == 3'd1)
            interval_offset = $signed({2'b00, m_nominal}) - $signed({2'b00, n_word});
        else if (mash_interval < 3'd3)
            interval_offset = 7'(replica_y)
                            + $signed({5'd0, start_extra(frac_used, 1'(MMD_LATENCY), mash_interval[1:0])});
        else
            interval_offset = 7'(replica_y);
        deviation = (26'(interval_offset) <<< 16) - $signed({10'd0, frac_used});
    end

    assign deviation_first = ((26'($signed({2'b00, m_nominal})) + 26'(START_EDGES)
                              - 26'($signed({2'b00, n_word}))) <<< 16)
                           - $signed({10'd0, frac_used});

    //--------------------------------------------------------------------------
    // Wander, one cycle ahead
    //--------------------------------------------------------------------------
    // wander holds the value for the sample of the next cycle. While the
    // divider is held it holds the one for the first sample.
    logic signed [25:0] wander;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wander       <= '0;
            offset       <= '0;
            index        <= 3'd0;
            sample_valid <= 1'b0;
        end else if (!div_run) begin
            wander       <= start + deviation_first;
            offset       <= '0;
            index        <= 3'd0;
            sample_valid <= 1'b0;
        end else begin
            wander       <= wander + deviation;
            offset       <= offset_next;
            index        <= upcoming;
            sample_valid <= 1'b1;
        end
    end

    // 8 steps a period and ERROR_FRACTION bits a step
    assign offset_next = ERROR_WIDTH'(wander >>> (16 - 3 - ERROR_FRACTION));

endmodule

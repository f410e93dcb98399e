//------------------------------------------------------------------------------
// phase_error.sv  replica MASH and fractional phase cancellation
//------------------------------------------------------------------------------

module phase_error
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1,
    parameter int LEAD        = 5,
    parameter int START_EDGES = 3
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               div_run,
    input  logic               frac_mode,
    input  logic [15:0]        frac,
    input  logic [4:0]         n_word,
    input  logic [4:0]         m_nominal,
    input  logic signed [10:0] position,
    output logic signed [15:0] error,
    output logic               sample_valid
);

    //--------------------------------------------------------------------------
    // Replica modulator
    //--------------------------------------------------------------------------
    // Interval k of the divider (k = 0 from the release) is m_nominal +
    // START_EDGES for k = 0, m_nominal for k = 1 when MMD_LATENCY = 1, and
    // N + s(k - 1 - MMD_LATENCY) after that, where s(j) is the MASH output
    // after j enabled edges (s(0) = s(1) = 0). Enabling the replica from the
    // (2 + MMD_LATENCY)th REF edge after the release gives the same s(j) on
    // the REF edge that closes that interval.
    logic [1:0]        index;
    logic              replica_enable;
    logic signed [3:0] replica_y;

    assign replica_enable = frac_mode && div_run && (index >= 2'(1 + MMD_LATENCY));

    mash111 replica (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (!div_run),
        .enable (replica_enable),
        .frac   (frac),
        .y      (replica_y)
    );

    //--------------------------------------------------------------------------
    // Accumulated wander
    //--------------------------------------------------------------------------
    // wander holds W in DCO periods (Q7.16) for the TDC sample of the current
    // REF cycle. It starts at LEAD, the lead of the first intervals, so the
    // code locks on the set point. A DCO on frequency then reads
    // e = 8 LEAD - 31.5 at the first sample (8.5 steps with LEAD = 5), and the
    // PRESET offset adds to it as error. The first 2 + MMD_LATENCY intervals
    // carry no MASH term, so W would hold -(2 + MMD_LATENCY) F on average and
    // the code would lock that far above the set point; the start value
    // takes it out.
    logic signed [23:0] wander;
    logic signed [23:0] wander_start;
    logic signed [23:0] deviation;
    logic signed [6:0]  interval_offset;
    logic        [15:0] frac_used;

    assign frac_used    = frac_mode ? frac : 16'd0;
    assign wander_start = (24'(LEAD) <<< 16) + 24'({frac_used, 1'b0})
                        + ((MMD_LATENCY == 1) ? 24'(frac_used) : 24'd0);

    always_comb begin
        if (index == 2'd0)
            interval_offset = $signed({2'b00, m_nominal}) + 7'(START_EDGES)
                            - $signed({2'b00, n_word});
        else if (MMD_LATENCY == 1 && index == 2'd1)
            interval_offset = $signed({2'b00, m_nominal}) - $signed({2'b00, n_word});
        else
            interval_offset = 7'(replica_y);
        deviation = (24'(interval_offset) <<< 16) - $signed({8'd0, frac_used});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wander       <= 24'(LEAD) <<< 16;
            index        <= 2'd0;
            sample_valid <= 1'b0;
        end else if (!div_run) begin
            wander       <= wander_start;
            index        <= 2'd0;
            sample_valid <= 1'b0;
        end else begin
            wander       <= wander + deviation;
            index        <= (index == 2'd3) ? index : index + 2'd1;
            sample_valid <= 1'b1;
        end
    end

    //--------------------------------------------------------------------------
    // Phase error
    //--------------------------------------------------------------------------
    // error is in 1/16 TDC step, so 8 W moves to the 1/16 scale by W >>> 9.
    assign error = 16'(position) - 16'(SETPOINT_X16) + 16'(wander >>> 9);

endmodule

//------------------------------------------------------------------------------
// tdc_correct.sv  TDC phase-spacing correction by code density
//------------------------------------------------------------------------------

module tdc_correct
    import semra_pkg::*;
#(
    parameter int WINDOW_LOG2 = CORRECTION_WINDOW_LOG2
) (
    input  logic                            clk,
    input  logic                            rst_n,
    input  logic                            enable,
    input  logic [2:0]                      phase,
    output logic [7:0][CORRECTION_WIDTH-1:0] correction
);

    // In fractional mode the sub-period phase at each REF edge is frac(nF),
    // spread evenly over the period, so the share of samples that fall in a
    // phase measures that phase's width. After 2^WINDOW_LOG2 samples the
    // widths are summed from phase 0 into the lower edge of each phase, and
    // the entry for phase p is the middle of its step less p + 0.5, in 1/256
    // step. A uniform TDC gives zero everywhere.
    localparam int COUNT_WIDTH = WINDOW_LOG2 + 1;
    localparam int SUM_WIDTH   = WINDOW_LOG2 + 3;
    localparam int SHIFT       = WINDOW_LOG2 - 3 - ERROR_FRACTION + 1;
    localparam int LIMIT       = (1 << (CORRECTION_WIDTH - 1)) - 1;

    //--------------------------------------------------------------------------
    // Sample register
    //--------------------------------------------------------------------------
    logic       counting;
    logic [2:0] phase_q;
    logic       enable_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) enable_q <= 1'b0;
        else        enable_q <= enable && counting;
    end

    always_ff @(posedge clk) phase_q <= phase;

    //--------------------------------------------------------------------------
    // Code density
    //--------------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] counts [8];
    logic [WINDOW_LOG2-1:0] total;
    logic [2:0]             entry;
    logic [SUM_WIDTH-1:0]   below;

    //--------------------------------------------------------------------------
    // Entry of the current phase
    //--------------------------------------------------------------------------
    // 2 x below + count is twice the middle of the step in samples, and
    // 2^SHIFT samples of it make 1/256 step.
    logic [SUM_WIDTH-1:0]         middle;
    logic signed [SUM_WIDTH:0]    estimate;
    logic [CORRECTION_WIDTH-1:0]  entry_value;

    assign middle   = (below << 1) + SUM_WIDTH'(counts[entry]) + SUM_WIDTH'(1 << (SHIFT - 1));
    assign estimate = $signed({1'b0, middle >> SHIFT})
                    - $signed((SUM_WIDTH + 1)'((32'(entry) << ERROR_FRACTION) + (1 << (ERROR_FRACTION - 1))));
    assign entry_value = (estimate > (SUM_WIDTH + 1)'(LIMIT))  ? CORRECTION_WIDTH'(LIMIT)
                       : (estimate < -(SUM_WIDTH + 1)'(LIMIT)) ? CORRECTION_WIDTH'(-LIMIT)
                       : estimate[CORRECTION_WIDTH-1:0];

    //--------------------------------------------------------------------------
    // Window and update
    //--------------------------------------------------------------------------
    // Counting pauses for the eight cycles that turn the counts into entries
    // and clear them. The counts carry no reset, so the pass after reset only
    // clears them and leaves the entries at zero.
    logic primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            correction <= '0;
            total      <= '0;
            entry      <= 3'd0;
            counting   <= 1'b0;
            primed     <= 1'b0;
        end else if (counting) begin
            if (enable_q) begin
                total <= total + 1'b1;
                if (&total) counting <= 1'b0;
            end
        end else begin
            if (primed) correction[entry] <= entry_value;
            entry <= entry + 3'd1;
            if (entry == 3'd7) begin
                counting <= 1'b1;
                primed   <= 1'b1;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (counting) begin
            if (enable_q) counts[phase_q] <= counts[phase_q] + 1'b1;
        end else begin
            counts[entry] <= '0;
            below         <= (entry == 3'd7) ? '0 : below + SUM_WIDTH'(counts[entry]);
        end
    end

endmodule

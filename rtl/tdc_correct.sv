//------------------------------------------------------------------------------
// tdc_correct.sv  TDC phase-spacing correction by code density
//------------------------------------------------------------------------------

module tdc_correct
    import semra_pkg::*;
#(
    parameter int WINDOW_LOG2       = CORRECTION_WINDOW_LOG2,
    parameter int FIRST_WINDOW_LOG2 = 8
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
    //
    // The first window after reset holds 2^FIRST_WINDOW_LOG2 samples and each
    // later one twice the one before, up to 2^WINDOW_LOG2. The correction is
    // then in use a few microseconds after lock instead of 1.3 ms, and the
    // long windows still set its final accuracy. Counts of a short window are
    // scaled to the long one, so the arithmetic below sees one size.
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
    logic [COUNT_WIDTH-1:0] scaled;
    logic [WINDOW_LOG2-1:0] total;
    logic [WINDOW_LOG2-1:0] last;
    logic [4:0]             size;
    logic [2:0]             entry;
    logic [SUM_WIDTH-1:0]   below;
    logic [SUM_WIDTH+4:0]   weighted;

    //--------------------------------------------------------------------------
    // Entry of the current phase
    //--------------------------------------------------------------------------
    // 2 below + count is twice the middle of the step in samples, and
    // 2^SHIFT samples of it make 1/256 step. The entries are kept free of a
    // common part, which is only a phase offset of the whole TDC: weighted,
    // the sum over the phases of count x (15 - 2 phase), is the sum of the
    // eight doubled middles, and an eighth of it is taken from each.
    logic signed [SUM_WIDTH+5:0] middle;
    logic signed [SUM_WIDTH+5:0] estimate;
    logic [CORRECTION_WIDTH-1:0] entry_value;

    assign scaled = counts[entry] << (5'(WINDOW_LOG2) - size);
    assign last   = WINDOW_LOG2'((1 << size) - 1);

    assign middle = $signed({2'd0, below, 4'd0} + {3'd0, SUM_WIDTH'(scaled), 3'd0})
                  - $signed({1'b0, weighted})
                  + (SUM_WIDTH + 6)'(1 << (SHIFT + 2));
    assign estimate = (middle >>> (SHIFT + 3))
                    - $signed((SUM_WIDTH + 6)'(32'(entry) << ERROR_FRACTION))
                    + $signed((SUM_WIDTH + 6)'(7 << (ERROR_FRACTION - 1)));
    assign entry_value = (estimate > (SUM_WIDTH + 6)'(LIMIT))  ? CORRECTION_WIDTH'(LIMIT)
                       : (estimate < -(SUM_WIDTH + 6)'(LIMIT)) ? CORRECTION_WIDTH'(-LIMIT)
                       : estimate[CORRECTION_WIDTH-1:0];

    //--------------------------------------------------------------------------
    // Window and update
    //--------------------------------------------------------------------------
    // Counting pauses for two passes of eight cycles: the first sums the
    // weighted counts, the second writes the entries and clears the counts.
    // The counts carry no reset, so the passes after reset only clear them
    // and leave the entries at zero.
    typedef enum logic [1:0] {COUNT, SUM, WRITE} stage_t;
    stage_t stage;
    logic   primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            correction <= '0;
            total      <= '0;
            entry      <= 3'd0;
            stage      <= SUM;
            primed     <= 1'b0;
            size       <= 5'(FIRST_WINDOW_LOG2);
        end else begin
            case (stage)
                COUNT: if (enable_q) begin
                    total <= (total == last) ? '0 : total + 1'b1;
                    if (total == last) stage <= SUM;
                end
                SUM: begin
                    entry <= entry + 3'd1;
                    if (entry == 3'd7) stage <= WRITE;
                end
                default: begin
                    if (primed) correction[entry] <= entry_value;
                    entry <= entry + 3'd1;
                    if (entry == 3'd7) begin
                        stage  <= COUNT;
                        primed <= 1'b1;
                        if (primed && size < 5'(WINDOW_LOG2)) size <= size + 5'd1;
                    end
                end
            endcase
        end
    end

    assign counting = (stage == COUNT);

    always_ff @(posedge clk) begin
        case (stage)
            COUNT: if (enable_q) counts[phase_q] <= counts[phase_q] + 1'b1;
            SUM: begin
                below    <= '0;
                weighted <= ((entry == 3'd0) ? '0 : weighted)
                          + (SUM_WIDTH + 5)'(scaled) * (SUM_WIDTH + 5)'(15 - 2 * entry);
            end
            default: begin
                counts[entry] <= '0;
                below         <= below + SUM_WIDTH'(scaled);
            end
        endcase
    end

endmodule

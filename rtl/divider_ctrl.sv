//------------------------------------------------------------------------------
// divider_ctrl.sv  divider modulus and MASH on the FDIV clock
//------------------------------------------------------------------------------

module divider_ctrl
    import semra_pkg::*;
#(
    parameter int MMD_LATENCY = 1
) (
    input  logic        fdiv,
    input  logic        div_reset_n,
    input  logic        frac_mode,
    input  logic [15:0] frac,
    input  logic [4:0]  n_word,
    input  logic [4:0]  m_start,
    input  logic        step_toggle,
    input  logic [3:0]  step_periods,
    output logic [4:0]  m
);

    // div_reset_n is the asynchronous reset of this domain. It comes from a REF
    // flip-flop that switches with mmd_rst, so it is released while fdiv is
    // held low and the first fdiv edge follows by at least four CKV periods.
    // n_word, frac, frac_mode and m_start change only while it is low.

    //--------------------------------------------------------------------------
    // Modulator
    //--------------------------------------------------------------------------
    logic signed [3:0] y;

    mash111 modulator (
        .clk    (fdiv),
        .rst_n  (div_reset_n),
        .clear  (1'b0),
        .enable (frac_mode),
        .frac   (frac),
        .y      (y)
    );

    //--------------------------------------------------------------------------
    // Phase step handshake
    //--------------------------------------------------------------------------
    logic [1:0] step_sync;
    logic       step_seen;
    logic       step_now;

    always_ff @(posedge fdiv or negedge div_reset_n) begin
        if (!div_reset_n) begin
            step_sync <= 2'b00;
            step_seen <= 1'b0;
        end else begin
            step_sync <= {step_sync[0], step_toggle};
            step_seen <= step_sync[1];
        end
    end

    assign step_now = step_sync[1] ^ step_seen;

    //--------------------------------------------------------------------------
    // Start periods
    //--------------------------------------------------------------------------
    // The first three moduli after the release, set while the MASH output is
    // still zero, take the whole periods that put back the lag of the start
    // (semra_pkg::start_extra). The replica adds the same.
    // The three values come from the static words alone; the edge count only
    // picks one, which keeps the sums out of the FDIV cycle.
    logic [15:0]     frac_used;
    logic [1:0]      edges;
    logic [2:0][1:0] extras;
    logic [1:0]      extra;

    assign frac_used = frac_mode ? frac : 16'd0;
    always_comb
        for (int interval = 0; interval < 3; interval++)
            extras[interval] = start_extra(frac_used, 1'(MMD_LATENCY), 2'(interval));
    assign extra = (edges == 2'd3) ? 2'd0 : extras[edges];

    //--------------------------------------------------------------------------
    // Modulus register
    //--------------------------------------------------------------------------
    // The m register adds one fdiv cycle to the MASH path so that m is a clean
    // flip-flop output. The replica is aligned to this.
    logic signed [6:0] modulus_next;
    logic        [4:0] modulus;
    logic        [4:0] modulus_q;
    logic              started;

    assign modulus_next = $signed({2'b00, n_word}) + 7'(y) + $signed({5'd0, extra})
                        + (step_now ? 7'($signed(step_periods)) : 7'sd0);
    assign modulus      = (modulus_next < 7'sd4)  ? 5'd4
                        : (modulus_next > 7'sd31) ? 5'd31
                        : modulus_next[4:0];

    always_ff @(posedge fdiv or negedge div_reset_n) begin
        if (!div_reset_n) begin
            modulus_q <= 5'd0;
            started   <= 1'b0;
            edges     <= 2'd0;
        end else begin
            modulus_q <= modulus;
            started   <= 1'b1;
            edges     <= (edges == 2'd3) ? edges : edges + 2'd1;
        end
    end

    // m_start holds the first interval until the first fdiv edge
    assign m = started ? modulus_q : m_start;

endmodule

//------------------------------------------------------------------------------
// loop_filter.sv  proportional-integral filter for the fine code
//------------------------------------------------------------------------------

module loop_filter
    import semra_pkg::*;
(
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             clear,
    input  logic                             preset,
    input  logic [9:0]                       preset_fine,
    input  logic                             update,
    input  logic                             settle,
    input  logic                             gear,
    input  logic [15:0]                      kp,
    input  logic [15:0]                      ki,
    input  logic                             ff_load,
    input  logic signed [FF_WIDTH-1:0]       ff_step,
    input  logic [7:0]                       phase_now,
    input  logic [2:0]                       cnt_a,
    input  logic [2:0]                       cnt_b,
    input  logic [7:0][CORRECTION_WIDTH-1:0] correction,
    input  logic signed [ERROR_WIDTH-1:0]    offset_next,
    output logic [9:0]                       fine
);

    // Every term of the offset is multiplied a cycle ahead, and the code's own
    // terms are picked from multiples of the gains as the TDC word arrives and
    // captured on the falling edge, so the half cycle before the next rising
    // edge holds only the last sums. Gains, gear and products take effect one
    // cycle after they arrive, so every term of a sum uses the same ones.
    // Gains are Q.12 inside and the integral is Q10.16 in fine codes.
    localparam int GAIN_WIDTH     = 20;
    localparam int MULTIPLE_WIDTH = GAIN_WIDTH + 3;
    localparam int TABLE_WIDTH    = 20;
    localparam int SUM_WIDTH      = 36;
    localparam logic signed [SUM_WIDTH-1:0] INTEGRAL_MAX = SUM_WIDTH'(1023) <<< 16;
    localparam logic signed [SUM_WIDTH-1:0] HALF_CODE    = SUM_WIDTH'(1) <<< 15;

    //--------------------------------------------------------------------------
    // Gains in use
    //--------------------------------------------------------------------------
    // The pipeline registers below load on every cycle and feed the state
    // only once the loop runs, so they carry no reset.
    logic [15:0] kp_q, ki_q;
    logic        gear_q;

    always_ff @(posedge clk) begin
        kp_q   <= kp;
        ki_q   <= ki;
        gear_q <= gear;
    end

    function automatic logic [GAIN_WIDTH-1:0] sum_gain(input logic [15:0] kp_value,
                                                       input logic [15:0] ki_value,
                                                       input logic        geared);
        sum_gain = (GAIN_WIDTH'(kp_value) << (2 + (geared ? GEAR_KP_SHIFT : 0)))
                 + (GAIN_WIDTH'(ki_value) << (geared ? GEAR_KI_SHIFT : 0));
    endfunction

    function automatic logic [GAIN_WIDTH-1:0] integral_gain(input logic [15:0] ki_value,
                                                            input logic        geared);
        integral_gain = GAIN_WIDTH'(ki_value) << (geared ? GEAR_KI_SHIFT : 0);
    endfunction

    //--------------------------------------------------------------------------
    // Offset products, a cycle ahead
    //--------------------------------------------------------------------------
    // Q.12 gain by Q.8 offset is Q.20, kept as Q.16.
    logic signed [SUM_WIDTH-1:0]    offset_sum, offset_integral;
    logic signed [GAIN_WIDTH+ERROR_WIDTH:0] product_sum, product_integral;

    assign product_sum      = $signed({1'b0, sum_gain(kp, ki, gear)}) * offset_next;
    assign product_integral = $signed({1'b0, integral_gain(ki, gear)}) * offset_next;

    always_ff @(posedge clk) begin
        offset_sum      <= SUM_WIDTH'(product_sum >>> 4);
        offset_integral <= SUM_WIDTH'(product_integral >>> 4);
    end

    //--------------------------------------------------------------------------
    // Spacing-correction products
    //--------------------------------------------------------------------------
    // One multiplier fills the tables, one entry a cycle: trim_sum holds the
    // summed gain in use times each phase's correction, and trim_integral the
    // ungeared integral gain times it, which the gear shifts on use. Entries
    // are Q.12 fine codes. After a change of a gain or of the correction, and
    // for trim_sum after a change of the gear, the tables are right again
    // within 16 cycles. A correction of 0.5 step then leaves at most 2.5 codes
    // of error on a few samples.
    logic signed [TABLE_WIDTH-1:0] trim_sum      [8];
    logic signed [TABLE_WIDTH-1:0] trim_integral [8];
    logic        [3:0]             table_entry;
    logic signed [GAIN_WIDTH+CORRECTION_WIDTH:0] trim_product;

    assign trim_product = $signed({1'b0, table_entry[3] ? GAIN_WIDTH'(ki_q)
                                                        : sum_gain(kp_q, ki_q, gear_q)})
                        * $signed(correction[table_entry[2:0]]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) table_entry <= 4'd0;
        else        table_entry <= table_entry + 4'd1;
    end

    // rounded, so the trims add no drift to the integral
    logic signed [TABLE_WIDTH-1:0] trim_rounded;

    assign trim_rounded = TABLE_WIDTH'((trim_product + (GAIN_WIDTH + CORRECTION_WIDTH + 1)'(128)) >>> 8);

    // Reset with the TDC correction, whose entries reset to 0, so each table
    // entry holds its value of gain x 0 from reset until the filler reaches it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int p = 0; p < 8; p++) begin
                trim_sum[p]      <= '0;
                trim_integral[p] <= '0;
            end
        end else if (table_entry[3]) begin
            trim_integral[table_entry[2:0]] <= trim_rounded;
        end else begin
            trim_sum[table_entry[2:0]]      <= trim_rounded;
        end
    end

    //--------------------------------------------------------------------------
    // Code terms, picked as the TDC word arrives
    //--------------------------------------------------------------------------
    // gain x code = 8 gain x count + gain x phase, from eight multiples of
    // each gain. The odd multiples are registered a cycle ahead, so the
    // falling-edge capture sees only shifts and muxes after them. Both counts
    // are looked up while the phase is decoded.
    logic [3:0][MULTIPLE_WIDTH-1:0] sum_odd, integral_odd;

    always_ff @(posedge clk) begin
        for (int x = 0; x < 4; x++) begin
            sum_odd[x]      <= MULTIPLE_WIDTH'(2 * x + 1) * MULTIPLE_WIDTH'(sum_gain(kp, ki, gear));
            integral_odd[x] <= MULTIPLE_WIDTH'(2 * x + 1) * MULTIPLE_WIDTH'(integral_gain(ki, gear));
        end
    end

    function automatic logic [MULTIPLE_WIDTH-1:0] multiple(input logic [3:0][MULTIPLE_WIDTH-1:0] odd,
                                                           input logic [2:0]                     factor);
        case (factor)
            3'd0:    multiple = '0;
            3'd1:    multiple = odd[0];
            3'd2:    multiple = odd[0] << 1;
            3'd3:    multiple = odd[1];
            3'd4:    multiple = odd[0] << 2;
            3'd5:    multiple = odd[2];
            3'd6:    multiple = odd[1] << 1;
            default: multiple = odd[3];
        endcase
    endfunction

    function automatic logic [MULTIPLE_WIDTH-1:0] phase_multiple(input logic [3:0][MULTIPLE_WIDTH-1:0] odd,
                                                                 input logic [7:0]                     phase);
        phase_multiple = '0;
        for (int p = 0; p < 8; p++)
            phase_multiple |= {MULTIPLE_WIDTH{phase[p]}} & multiple(odd, 3'(p));
    endfunction

    // Code and trim terms move from Q.12 to Q.16 by 4 bits, and the count's
    // by 3 more.
    typedef logic signed [SUM_WIDTH-1:0] sum_t;

    function automatic sum_t count_term(input logic [MULTIPLE_WIDTH-1:0] value);
        count_term = sum_t'({value, 7'd0});
    endfunction

    function automatic sum_t phase_term(input logic [MULTIPLE_WIDTH-1:0] value);
        phase_term = sum_t'({value, 4'd0});
    endfunction

    logic                          upper;
    logic signed [TABLE_WIDTH-1:0] trim_sum_now, trim_integral_now;
    sum_t                          fine_terms [3];
    sum_t                          integral_terms [3];

    assign upper = |phase_now[7:4];

    always_comb begin
        trim_sum_now      = '0;
        trim_integral_now = '0;
        for (int p = 0; p < 8; p++) begin
            trim_sum_now      |= {TABLE_WIDTH{phase_now[p]}} & trim_sum[p];
            trim_integral_now |= {TABLE_WIDTH{phase_now[p]}} & trim_integral[p];
        end

        fine_terms[0]     = count_term(upper ? multiple(sum_odd, cnt_a) : multiple(sum_odd, cnt_b));
        fine_terms[1]     = phase_term(phase_multiple(sum_odd, phase_now));
        fine_terms[2]     = sum_t'(trim_sum_now) <<< 4;
        integral_terms[0] = count_term(upper ? multiple(integral_odd, cnt_a)
                                             : multiple(integral_odd, cnt_b));
        integral_terms[1] = phase_term(phase_multiple(integral_odd, phase_now));
        integral_terms[2] = sum_t'(trim_integral_now) <<< (4 + (gear_q ? GEAR_KI_SHIFT : 0));
    end

    sum_t fine_tdc [3];
    sum_t integral_tdc [3];

    always_ff @(negedge clk) begin
        for (int term = 0; term < 3; term++) begin
            fine_tdc[term]     <= fine_terms[term];
            integral_tdc[term] <= integral_terms[term];
        end
    end

    //--------------------------------------------------------------------------
    // Sums of the half cycle
    //--------------------------------------------------------------------------
    // The integral is stored before its clamp and clamped wherever it is
    // read, which leaves the clamp out of the half cycle. fine is formed from
    // the unclamped sum, which differs from the clamped one only while both
    // sit at an end of the range.
    sum_t feed_forward;
    sum_t integral, integral_clamped;
    sum_t base_integral, base_fine;
    sum_t integral_sum, fine_sum;
    sum_t integral_held;
    logic [9:0] fine_next, fine_held;

    function automatic sum_t integral_clamp(input sum_t value);
        integral_clamp = (value < 0) ? '0 : (value > INTEGRAL_MAX) ? INTEGRAL_MAX : value;
    endfunction

    function automatic logic [9:0] code_clamp(input sum_t value);
        sum_t rounded;
        rounded    = value >>> 16;
        code_clamp = (rounded < 0) ? 10'd0 : (rounded > 1023) ? 10'd1023 : rounded[9:0];
    endfunction

    assign integral_clamped = integral_clamp(integral);
    assign feed_forward     = ff_load ? (sum_t'(ff_step) <<< (16 - FF_FRACTION)) : '0;
    assign base_integral    = integral_clamped + feed_forward - offset_integral;
    assign base_fine        = integral_clamped + feed_forward - offset_sum + HALF_CODE;

    assign integral_sum = base_integral - integral_tdc[0] - integral_tdc[1] - integral_tdc[2];
    assign fine_sum     = base_fine - fine_tdc[0] - fine_tdc[1] - fine_tdc[2];
    assign fine_next    = code_clamp(fine_sum);

    // outside the loop a feed-forward still moves the integral and the code
    assign integral_held = integral_clamp(integral_clamped + feed_forward);
    assign fine_held     = code_clamp(integral_held + HALF_CODE);

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            fine     <= 10'd0;
        end else if (clear) begin
            integral <= '0;
            fine     <= 10'd0;
        end else if (preset) begin
            integral <= sum_t'(preset_fine) <<< 16;
            fine     <= preset_fine;
        end else if (update) begin
            integral <= integral_sum;
            fine     <= fine_next;
        end else begin
            integral <= integral_held;
            if (settle || ff_load) fine <= fine_held;
        end
    end

endmodule

//------------------------------------------------------------------------------
// loop_filter.sv  proportional-integral filter for the fine code
//------------------------------------------------------------------------------

module loop_filter
    import semra_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               preset,
    input  logic [9:0]         preset_fine,
    input  logic               update,
    input  logic               settle,
    input  logic               acquire,
    input  logic signed [15:0] error,
    input  logic [15:0]        kp,
    input  logic [15:0]        ki,
    output logic [9:0]         fine
);

    localparam logic signed [31:0] INTEGRAL_MAX = 32'sd1023 <<< 16;

    //--------------------------------------------------------------------------
    // Error limit
    //--------------------------------------------------------------------------
    // error is clipped to +-256 steps before the multipliers, far outside the
    // lock range, to keep the products at 30 bits.
    logic signed [12:0] error_clipped;

    assign error_clipped = (error > 16'sd4095)  ? 13'sd4095
                         : (error < -16'sd4095) ? -13'sd4095
                         : error[12:0];

    //--------------------------------------------------------------------------
    // Proportional and integral paths
    //--------------------------------------------------------------------------
    // error is Q.4, kp is Q6.10 and ki is Q4.12, so the integral step is
    // Q.16 and the proportional term is Q.14. The integral is Q10.16.
    logic signed [29:0] proportional;
    logic signed [29:0] integral_step;
    logic signed [35:0] proportional_geared;
    logic signed [35:0] integral_step_geared;
    logic signed [31:0] integral;
    logic signed [35:0] integral_sum;
    logic signed [31:0] integral_next;
    logic signed [37:0] fine_sum;
    logic signed [37:0] fine_rounded;
    logic        [9:0]  fine_next;
    logic        [9:0]  integral_rounded;

    assign proportional  = $signed({1'b0, kp}) * error_clipped;
    assign integral_step = $signed({1'b0, ki}) * error_clipped;

    //--------------------------------------------------------------------------
    // Acquisition gear
    //--------------------------------------------------------------------------
    assign proportional_geared  = acquire ? (36'(proportional) <<< GEAR_KP_SHIFT)
                                          : 36'(proportional);
    assign integral_step_geared = acquire ? (36'(integral_step) <<< GEAR_KI_SHIFT)
                                          : 36'(integral_step);

    assign integral_sum  = 36'(integral) - integral_step_geared;
    assign integral_next = (integral_sum < 36'sd0)              ? 32'sd0
                         : (integral_sum > 36'(INTEGRAL_MAX))   ? INTEGRAL_MAX
                         : integral_sum[31:0];

    assign fine_sum     = 38'(integral_next) - (38'(proportional_geared) <<< 2);
    assign fine_rounded = (fine_sum + 38'sd32768) >>> 16;
    assign fine_next    = (fine_rounded < 38'sd0)    ? 10'd0
                        : (fine_rounded > 38'sd1023) ? 10'd1023
                        : fine_rounded[9:0];

    // The integral never exceeds 1023 << 16, so rounding cannot overflow.
    assign integral_rounded = 10'((integral + 32'sd32768) >>> 16);

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 32'sd0;
            fine     <= 10'd0;
        end else if (clear) begin
            integral <= 32'sd0;
            fine     <= 10'd0;
        end else if (preset) begin
            integral <= $signed({22'd0, preset_fine}) <<< 16;
            fine     <= preset_fine;
        end else if (update) begin
            integral <= integral_next;
            fine     <= fine_next;
        end else if (settle) begin
            fine     <= integral_rounded;
        end
    end

endmodule

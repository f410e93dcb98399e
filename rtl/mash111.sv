//------------------------------------------------------------------------------
// mash111.sv  pipelined third-order MASH 1-1-1 modulator
//------------------------------------------------------------------------------

module mash111 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               enable,
    input  logic        [15:0] frac,
    output logic signed [3:0]  y
);

    // Each stage adds the registered residue of the stage before, so only one
    // 16 to 18-bit adder sits between flip-flops. The carries are delayed to
    // match, which gives Y = z^-2 F + (1 - z^-1)^3 E3.
    //
    // For odd F the second stage takes half an LSB and the third a quarter LSB
    // on every edge (acc2 counts half LSBs, acc3 quarter LSBs). Every
    // accumulator then returns to zero after 2^16 edges for any F, so the
    // output sums to exactly F over any 2^16 edges after the first two.
    logic [15:0] acc1;
    logic [16:0] acc2;
    logic [17:0] acc3;
    logic        carry1_d1, carry1_d2;
    logic        carry2_d1, carry2_d2;
    logic        carry3_d1, carry3_d2;

    //--------------------------------------------------------------------------
    // Accumulators
    //--------------------------------------------------------------------------
    logic [16:0] sum1;
    logic [17:0] sum2;
    logic [18:0] sum3;
    logic        odd;

    assign odd  = frac[0];
    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1, 1'b0} + {17'd0, odd};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2, 1'b0} + {18'd0, odd};

    //--------------------------------------------------------------------------
    // Noise cancellation
    //--------------------------------------------------------------------------
    logic signed [3:0] y_next;

    assign y_next = $signed({3'b000, carry1_d2})
                  + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
                  + $signed({3'b000, sum3[18]}) - $signed({2'b00, carry3_d1, 1'b0})
                  + $signed({3'b000, carry3_d2});

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
            y         <= '0;
        end else if (clear) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
            y         <= '0;
        end else if (enable) begin
            acc1      <= sum1[15:0];
            acc2      <= sum2[16:0];
            acc3      <= sum3[17:0];
            carry1_d1 <= sum1[16];
            carry1_d2 <= carry1_d1;
            carry2_d1 <= sum2[17];
            carry2_d2 <= carry2_d1;
            carry3_d1 <= sum3[18];
            carry3_d2 <= carry3_d1;
            y         <= y_next;
        end
    end

endmodule

//------------------------------------------------------------------------------
// mash111.sv  third-order MASH 1-1-1 modulator
//------------------------------------------------------------------------------

module mash111 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               enable,
    input  logic        [15:0] frac,
    output logic signed [3:0]  y
);

    logic [15:0] acc1, acc2, acc3;
    logic        carry2_d1;
    logic        carry3_d1, carry3_d2;

    // accumulator chain
    logic [16:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;

    assign sum1   = {1'b0, acc1} + {1'b0, frac};
    assign carry1 = sum1[16];
    assign sum2   = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign carry2 = sum2[16];
    assign sum3   = {1'b0, acc3} + {1'b0, sum2[15:0]};
    assign carry3 = sum3[16];

    // noise cancellation
    logic signed [3:0] y_next;

    assign y_next = $signed({3'b000, carry1})
                  + $signed({3'b000, carry2}) - $signed({3'b000, carry2_d1})
                  + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d1, 1'b0})
                  + $signed({3'b000, carry3_d2});

    // state update
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d1 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
            y         <= '0;
        end else if (clear) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d1 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
            y         <= '0;
        end else if (enable) begin
            acc1      <= sum1[15:0];
            acc2      <= sum2[15:0];
            acc3      <= sum3[15:0];
            carry2_d1 <= carry2;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
            y         <= y_next;
        end
    end

endmodule

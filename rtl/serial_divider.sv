//------------------------------------------------------------------------------
// serial_divider.sv  restoring division, one quotient bit a cycle
//------------------------------------------------------------------------------

module serial_divider #(
    parameter int WIDTH   = 27,
    parameter int DIVISOR = 10
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [WIDTH-1:0]   dividend,
    input  logic [DIVISOR-1:0] divisor,
    output logic               done,
    output logic [WIDTH-1:0]   quotient
);

    localparam int COUNT_BITS = $clog2(WIDTH + 1);

    logic [DIVISOR-1:0]    remainder;
    logic [DIVISOR:0]      shifted;
    logic [COUNT_BITS-1:0] remaining;
    logic                  busy;

    assign shifted = {remainder[DIVISOR-1:0], quotient[WIDTH-1]};
    assign busy    = (remaining != '0);

    // quotient shifts the dividend out as the quotient bits come in
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            remaining <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder <= '0;
                quotient  <= dividend;
                remaining <= COUNT_BITS'(WIDTH);
            end else if (busy) begin
                if (shifted >= {1'b0, divisor}) begin
                    remainder <= DIVISOR'(shifted - {1'b0, divisor});
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted[DIVISOR-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                remaining <= remaining - 1'b1;
                if (remaining == COUNT_BITS'(1)) done <= 1'b1;
            end
        end
    end

endmodule

//------------------------------------------------------------------------------
// mmd_behavioural.sv  modulus counter for the behavioural divider
//------------------------------------------------------------------------------
// build: iverilog -g2012 -o build/cosim/mmd_behavioural.vvp model/mmd_behavioural.sv
`timescale 1ns / 1ps

module mmd_behavioural (
    input  wire ckv,
    input  wire rst,
    input  wire m0, m1, m2, m3, m4,
    input  wire latency,
    input  wire start0, start1, start2,
    output reg  fdiv
);
    // scalar ports, because d_cosim maps a vector's first bit to its MSB
    wire [4:0] m     = {m4, m3, m2, m1, m0};
    wire [2:0] start = {start2, start1, start0};

    integer   count;
    integer   target;
    reg [4:0] held;
    reg       first;

    // a deck that never raises rst still starts from a known state
    initial begin
        count = 0;
        held  = 5'd0;
        first = 1'b1;
        fdiv  = 1'b0;
    end

    // modulus for the running interval
    always @* begin
        target = {27'd0, (latency && !first) ? held : m};
        if (target < 4)
            target = 4;
    end

    // The count starts at -start, so the first fdiv edge comes m + start
    // ckv edges after rst falls. m is sampled on the edge that raises fdiv.
    always @(posedge ckv or posedge rst) begin
        if (rst) begin
            count <= -$signed({29'd0, start});
            held  <= 5'd0;
            first <= 1'b1;
            fdiv  <= 1'b0;
        end else if (count + 1 >= target) begin
            count <= 0;
            held  <= m;
            first <= 1'b0;
            fdiv  <= 1'b1;
        end else begin
            count <= count + 1;
            if (count + 1 == 2)
                fdiv <= 1'b0;
        end
    end
endmodule

//------------------------------------------------------------------------------
// reset_tree.sv  reset branches released on the falling edge
//------------------------------------------------------------------------------

module reset_tree #(
    parameter int BRANCHES = 4
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                rst_sync_n,
    output logic [BRANCHES-1:0] rst_branch_n
);

    // rst_sync_n is released just after a rising edge. Each branch takes it
    // on the following falling edge, so every branch has half a REF cycle to
    // spread to its flip-flops and they still leave reset on the same rising
    // edge as before. All branches assert at once with rst_n. The branches
    // are kept apart in synthesis, because each is one node of the tree.
    for (genvar branch = 0; branch < BRANCHES; branch++) begin : branches
        logic release_n;

        (* keep *) always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) release_n <= 1'b0;
            else        release_n <= rst_sync_n;
        end

        assign rst_branch_n[branch] = release_n;
    end

endmodule

//------------------------------------------------------------------------------
// lock_detect.sv  lock and loss-of-lock detection
//------------------------------------------------------------------------------

module lock_detect
    import semra_pkg::*;
(
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          active,
    input  logic signed [ERROR_WIDTH-1:0] error,
    input  logic                          early,
    input  logic                          late,
    output logic                          lock,
    output logic                          lol_event
);

    logic       in_window;
    logic       out_window;
    logic [6:0] lock_count;
    logic [2:0] wide_count;
    logic       lock_seen;
    logic       wide;

    assign in_window  = (error <= ERROR_WIDTH'(LOCK_WINDOW)) && (error >= -ERROR_WIDTH'(LOCK_WINDOW));
    assign out_window = (error > ERROR_WIDTH'(LOL_WINDOW)) || (error < -ERROR_WIDTH'(LOL_WINDOW));

    // A slip (early or late) always counts. The wide-error trigger is armed
    // only once lock has been reached after the last loop close, because the
    // pull-in from a PRESET offset can start near 16 steps. It is registered,
    // so it acts one cycle after the last of its LOL_CYCLES samples.
    assign lol_event = active && (early || late || wide);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_count <= '0;
            wide_count <= '0;
            lock       <= 1'b0;
            lock_seen  <= 1'b0;
            wide       <= 1'b0;
        end else if (!active) begin
            lock_count <= '0;
            wide_count <= '0;
            lock       <= 1'b0;
            lock_seen  <= 1'b0;
            wide       <= 1'b0;
        end else begin
            if (!in_window)
                lock_count <= '0;
            else if (lock_count != 7'(LOCK_CYCLES))
                lock_count <= lock_count + 7'd1;

            if (!out_window)
                wide_count <= '0;
            else if (wide_count != 3'(LOL_CYCLES - 1))
                wide_count <= wide_count + 3'd1;

            wide <= lock_seen && out_window && wide_count == 3'(LOL_CYCLES - 1);
            lock <= in_window && (lock_count >= 7'(LOCK_CYCLES - 1));
            if (lock) lock_seen <= 1'b1;
        end
    end

endmodule

//------------------------------------------------------------------------------
// tdc_zero_tb.sv  code zero against the fdiv arrival in the model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tdc_zero_tb;

    logic       clk_ref = 1'b0;
    logic [5:0] band = 6'd0;
    logic [9:0] fine = 10'd512;
    logic       mmd_rst = 1'b1;
    logic       bias_en = 1'b0;
    logic       dco_en  = 1'b1;
    logic       fdiv, early, late, clk_out;
    logic [7:0] ph_q;
    logic [2:0] cnt_a, cnt_b;
    real        arrival = -1.0;

    semra_analog_model model (
        .clk_ref (clk_ref),
        .band    (band),
        .fine    (fine),
        .m       (5'd16),
        .mmd_rst (mmd_rst),
        .bias_en (bias_en),
        .dco_en  (dco_en),
        .byp_sel (1'b0),
        .fdiv    (fdiv),
        .ph_q    (ph_q),
        .cnt_a   (cnt_a),
        .cnt_b   (cnt_b),
        .early   (early),
        .late    (late),
        .clk_out (clk_out)
    );

    always #10000 clk_ref = ~clk_ref;

    always @(posedge fdiv) arrival = model.phase_at($realtime);

    // One line a REF edge once the divider runs: the clear's distance from
    // the last fdiv arrival, in TDC steps. Only samples a period or more
    // from either end of the interval are used, so both lie before REF.
    initial begin
        int value, lines;
        if ($value$plusargs("band=%d", value)) band = 6'(value);
        if ($value$plusargs("fine=%d", value)) fine = 10'(value);
        model.noise_on   = 1'b0;
        model.clk_out_on = 1'b0;
        #1000;
        bias_en = 1'b1;
        #2000000;
        mmd_rst = 1'b0;
        #1000000;
        lines = 0;
        for (int k = 0; k < 64 && lines < 8; k++) begin
            @(posedge clk_ref);
            #1;
            if (model.tdc_tau >= 8.0 && model.tdc_tau <= 120.0 && arrival >= 0.0) begin
                $display("zero = %.4f", 8.0 * (model.tdc_phase - model.tdc_tau / 8.0 - arrival));
                lines++;
            end
        end
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// drift_tb.sv  DCO frequency of the model at three temperatures
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module drift_tb;

    logic       clk_ref = 1'b0;
    logic [5:0] band    = 6'd3;
    logic [9:0] fine    = 10'd512;
    logic       bias_en = 1'b0;
    logic       fdiv, early, late, clk_out;
    logic [7:0] ph_q;
    logic [2:0] cnt_a, cnt_b;

    semra_analog_model model (
        .clk_ref (clk_ref),
        .band    (band),
        .fine    (fine),
        .m       (5'd16),
        .mmd_rst (1'b1),
        .bias_en (bias_en),
        .dco_en  (1'b1),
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

    // Each temperature holds for 50 REF cycles, far longer than the DAC's
    // time constant, before the frequency is read between two updates.
    task automatic show(input real offset_c);
        model.temp_offset_c = offset_c;
        repeat (50) @(posedge clk_ref);
        #5000;
        $display("frequency %.1f = %.6f", offset_c, model.frequency_at($realtime));
    endtask

    initial begin
        model.noise_on   = 1'b0;
        model.clk_out_on = 1'b0;
        #1000;
        bias_en = 1'b1;
        #5000000;
        show(0.0);
        show(10.0);
        show(-10.0);
        $display("temperature = %.3f", model.temperature_now());
        $finish;
    end

endmodule

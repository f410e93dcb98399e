//------------------------------------------------------------------------------
// mash111_tb.sv  stimulus-file testbench for mash111
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module mash111_tb;

    logic               clk    = 1'b0;
    logic               rst_n  = 1'b0;
    logic               clear  = 1'b0;
    logic               enable = 1'b0;
    logic        [15:0] frac   = '0;
    logic signed [3:0]  y;

    mash111 dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .enable (enable),
        .frac   (frac),
        .y      (y)
    );

    always #10 clk = ~clk;

    string stim_path;
    int    stim_file;
    int    fields;
    int    reset_in, clear_in, enable_in, frac_in;

    // One line per rising edge: reset clear enable frac. Inputs change and y is
    // read on the falling edge, half a period away from the sampling edge.
    initial begin
        if (!$value$plusargs("stim=%s", stim_path))
            $fatal(1, "no +stim= file given");
        stim_file = $fopen(stim_path, "r");
        if (stim_file == 0)
            $fatal(1, "cannot open %s", stim_path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        $display("y %0d", y);

        fields = $fscanf(stim_file, "%d %d %d %d\n", reset_in, clear_in, enable_in, frac_in);
        while (fields == 4) begin
            rst_n  = (reset_in == 0);
            clear  = clear_in[0];
            enable = enable_in[0];
            frac   = frac_in[15:0];
            @(negedge clk);
            $display("y %0d", y);
            fields = $fscanf(stim_file, "%d %d %d %d\n", reset_in, clear_in, enable_in, frac_in);
        end

        $fclose(stim_file);
        $display("done");
        $finish;
    end

endmodule

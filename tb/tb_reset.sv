//------------------------------------------------------------------------------
// tb_reset.sv  reset testbench: known outputs and register defaults
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    import semra_pkg::*;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        fdiv = 1'b0;
    logic [7:0]  ph_q = 8'h0F;
    logic [2:0]  cnt_a = '0, cnt_b = '0;
    logic        early = 1'b0, late = 1'b0;
    logic        warm_start = 1'b0;
    logic [5:0]  warm_band = 6'd17;
    logic [9:0]  warm_fine = 10'd600;
    logic [3:0]  warm_offset = 4'd2;
    logic [4:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  m;
    logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
    logic [31:0] reg_rdata;

    semra_digital dut (.*);

    always #10 clk_ref = ~clk_ref;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // Each output port with an unknown bit counts once. The reduction is used
    // instead of $isunknown, which misreports some wide concatenations in
    // Icarus 13.
    function automatic int unknown_ports();
        int count;
        count = 0;
        if ((^band)      === 1'bx) count++;
        if ((^fine)      === 1'bx) count++;
        if ((^m)         === 1'bx) count++;
        if ((^mmd_rst)   === 1'bx) count++;
        if ((^bias_en)   === 1'bx) count++;
        if ((^dco_en)    === 1'bx) count++;
        if ((^byp_sel)   === 1'bx) count++;
        if ((^lock)      === 1'bx) count++;
        if ((^lol)       === 1'bx) count++;
        if ((^cal_fail)  === 1'bx) count++;
        if ((^reg_rdata) === 1'bx) count++;
        return count;
    endfunction

    logic [31:0] value [9];

    task automatic read_all(output int unknown_reads);
        unknown_reads = 0;
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #1;
            if ((^reg_rdata) === 1'bx) unknown_reads++;
            if (address < 9) value[address] = reg_rdata;
        end
        reg_addr = '0;
    endtask

    initial begin
        int unknown, unknown_reads;

        //---- cold reset
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        unknown = unknown_ports();
        unknown_outputs += unknown;
        report("outputs_in_reset", unknown == 0,
               $sformatf("%0d unknown ports; band %0d fine %0d m %0d mmd_rst %b bias_en %b dco_en %b byp_sel %b lock %b lol %b cal_fail %b",
                         unknown, band, fine, m, mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail));

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        unknown = unknown_ports();
        unknown_outputs += unknown;
        report("outputs_after_release", unknown == 0
               && mmd_rst && !bias_en && !dco_en && byp_sel && !lock && !lol && !cal_fail
               && band == 0 && fine == 0,
               $sformatf("%0d unknown ports; all off, CLK_OUT on REF, divider held", unknown));

        read_all(unknown_reads);
        unknown_outputs += unknown_reads;
        report("register_reads_known", unknown_reads == 0,
               $sformatf("%0d of 32 addresses read x or z", unknown_reads));
        report("register_defaults",
               value[ADDR_CTRL] == 0
               && value[ADDR_FREQ] == 32'h0010_0000
               && value[ADDR_LOOP] == {16'(KI_DEFAULT), 16'(KP_DEFAULT)}
               && value[ADDR_PRESET] == {16'd0, 10'd512, 6'd0}
               && value[ADDR_TIMING] == {16'd0, 8'(DCO_WAIT_DEFAULT), 8'(BIAS_WAIT_DEFAULT)}
               && value[ADDR_STATUS] == 32'h100
               && value[ADDR_CAL] == {16'(KI_DEFAULT), 16'(KP_DEFAULT)}
               && value[ADDR_KDCO] == 32'(KDCO_NOMINAL),
               $sformatf("CTRL %h FREQ %h LOOP %h PRESET %h TIMING %h STATUS %h CAL %h KDCO %h",
                         value[ADDR_CTRL], value[ADDR_FREQ], value[ADDR_LOOP], value[ADDR_PRESET],
                         value[ADDR_TIMING], value[ADDR_STATUS], value[ADDR_CAL], value[ADDR_KDCO]));

        //---- warm reset: the straps hold the DCO controls through the reset
        warm_start = 1'b1;
        @(negedge clk_ref) rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        unknown = unknown_ports();
        unknown_outputs += unknown;
        report("warm_outputs_in_reset", unknown == 0 && bias_en && dco_en && band == warm_band
               && fine == warm_fine && mmd_rst && byp_sel,
               $sformatf("%0d unknown ports; bias_en %b dco_en %b band %0d fine %0d",
                         unknown, bias_en, dco_en, band, fine));

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        unknown = unknown_ports();
        unknown_outputs += unknown;
        read_all(unknown_reads);
        unknown_outputs += unknown_reads;
        report("warm_after_release", unknown == 0 && unknown_reads == 0 && bias_en && dco_en
               && band == warm_band && fine == warm_fine
               && value[ADDR_CTRL] == 32'h21
               && value[ADDR_PRESET] == {7'd0, 1'b1, warm_offset, 4'd0, warm_fine, warm_band}
               && value[ADDR_TIMING] == {16'd0, 8'(WARM_WAIT), 8'(WARM_WAIT)}
               && value[ADDR_FREQ] == 32'h0010_0000,
               $sformatf("%0d unknown ports, %0d unknown reads; CTRL %h PRESET %h TIMING %h state %0d",
                         unknown, unknown_reads, value[ADDR_CTRL], value[ADDR_PRESET],
                         value[ADDR_TIMING], dut.state));

        $display("unknown outputs: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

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

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // The reduction is used instead of $isunknown, which misreports some wide
    // concatenations in Icarus 13.
    function automatic bit outputs_known();
        return (^{band, fine, m, mmd_rst, bias_en, dco_en, byp_sel,
                  lock, lol, cal_fail, reg_rdata}) !== 1'bx;
    endfunction

    initial begin
        logic [31:0] value [8];
        int unknown_reads;

        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        report("outputs_in_reset", outputs_known(),
               $sformatf("band %0d fine %0d m %0d mmd_rst %b bias_en %b dco_en %b byp_sel %b lock %b lol %b cal_fail %b",
                         band, fine, m, mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail));

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        report("outputs_after_release", outputs_known()
               && mmd_rst && !bias_en && !dco_en && byp_sel && !lock && !lol && !cal_fail
               && band == 0 && fine == 0,
               "all off, CLK_OUT on REF, divider held");

        unknown_reads = 0;
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #1;
            if ((^reg_rdata) === 1'bx) unknown_reads++;
            if (address < 8) value[address] = reg_rdata;
        end
        report("register_reads_known", unknown_reads == 0,
               $sformatf("%0d of 32 addresses read x or z", unknown_reads));
        report("register_defaults",
               value[ADDR_LOOP] == {16'(KI_DEFAULT), 16'(KP_DEFAULT)}
               && value[ADDR_TIMING] == {16'd0, 8'(DCO_WAIT_DEFAULT), 8'(BIAS_WAIT_DEFAULT)}
               && value[ADDR_CTRL] == 0 && value[ADDR_CAL] == 0
               && value[ADDR_STATUS] == 32'h100,
               $sformatf("LOOP %h TIMING %h STATUS %h", value[ADDR_LOOP], value[ADDR_TIMING],
                         value[ADDR_STATUS]));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

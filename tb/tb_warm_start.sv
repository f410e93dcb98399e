//------------------------------------------------------------------------------
// tb_warm_start.sv  warm start from power-up at eight TDC delays
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_warm_start;

    import semra_pkg::*;

    localparam real T_REF_PS     = 20000.0;
    localparam real F_OUT_HZ     = 0.8e9;
    localparam int  LANES        = 8;
    localparam int  RESET_CYCLES = 8;
    localparam int  RUN_CYCLES   = 300;

    // straps of a part that locked at 0.8 GHz in band 8
    localparam logic [5:0] WARM_BAND   = 6'd8;
    localparam logic [9:0] WARM_FINE   = 10'd511;
    localparam logic [3:0] WARM_OFFSET = 4'd2;

    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b0;
    logic [4:0] reg_addr = ADDR_DEBUG;

    always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

    //--------------------------------------------------------------------------
    // Lanes
    //--------------------------------------------------------------------------
    // Every lane is the logic around its own behavioural DCO, divider and TDC,
    // all powered up together, so every flip-flop without a reset starts
    // unknown. Lane k's TDC samples k steps after REF, which puts the first
    // samples of the loop on a different eighth in each lane.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic        fdiv;
        logic [7:0]  ph_q;
        logic [2:0]  cnt_a, cnt_b;
        logic        early, late, clk_out;
        logic [5:0]  band;
        logic [9:0]  fine;
        logic [4:0]  m;
        logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
        logic [31:0] reg_rdata;

        semra_digital dut (
            .clk_ref     (clk_ref),
            .rst_n       (rst_n),
            .fdiv        (fdiv),
            .ph_q        (ph_q),
            .cnt_a       (cnt_a),
            .cnt_b       (cnt_b),
            .early       (early),
            .late        (late),
            .warm_start  (1'b1),
            .warm_band   (WARM_BAND),
            .warm_fine   (WARM_FINE),
            .warm_offset (WARM_OFFSET),
            .band        (band),
            .fine        (fine),
            .m           (m),
            .mmd_rst     (mmd_rst),
            .bias_en     (bias_en),
            .dco_en      (dco_en),
            .byp_sel     (byp_sel),
            .lock        (lock),
            .lol         (lol),
            .cal_fail    (cal_fail),
            .reg_addr    (reg_addr),
            .reg_wdata   (32'd0),
            .reg_we      (1'b0),
            .reg_rdata   (reg_rdata)
        );

        tb_analog model (
            .clk_ref (clk_ref),
            .band    (band),
            .fine    (fine),
            .m       (m),
            .mmd_rst (mmd_rst),
            .bias_en (bias_en),
            .dco_en  (dco_en),
            .byp_sel (byp_sel),
            .fdiv    (fdiv),
            .ph_q    (ph_q),
            .cnt_a   (cnt_a),
            .cnt_b   (cnt_b),
            .early   (early),
            .late    (late),
            .clk_out (clk_out)
        );

        // the DCO at 0.8 GHz on the straps
        initial begin
            model.f_top        = model.f_top * F_OUT_HZ / model.frequency_of(WARM_BAND, real'(WARM_FINE));
            model.sample_delay = real'(lane);
        end

        // one bit a port, set while any bit of the port is unknown
        function automatic logic [10:0] unknown_ports();
            return {(^band) === 1'bx, (^fine) === 1'bx, (^m) === 1'bx, (^mmd_rst) === 1'bx,
                    (^bias_en) === 1'bx, (^dco_en) === 1'bx, (^byp_sel) === 1'bx,
                    (^lock) === 1'bx, (^lol) === 1'bx, (^cal_fail) === 1'bx,
                    (^reg_rdata) === 1'bx};
        endfunction

        // Samples are taken 1 ps after the falling REF edge, as in tb_logic.
        // A port counts once, however often it is unknown.
        logic [10:0] unknown_seen = '0;
        int  unknown_count = 0;
        int  unknown_at   = -1;
        int  first_eighth = -1;
        int  first_cycle  = -1;
        int  lock_cycle   = -1;
        int  lol_cycles   = 0;
        int  fine_low     = 1023;
        int  fine_high    = 0;
        int  cycle        = 0;

        always @(negedge clk_ref) begin
            #1;
            if (rst_n) begin
                cycle++;
                if (unknown_ports() != 0 && unknown_at < 0) unknown_at = cycle;
                unknown_seen |= unknown_ports();
                unknown_count  = $countones(unknown_seen);
                if (first_eighth < 0 && dut.loop_active && (^dut.code) !== 1'bx) begin
                    first_eighth = int'(dut.code[2:0]);
                    first_cycle  = cycle;
                end
                if (lock === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
                if (lol === 1'b1) lol_cycles++;
                if ((^fine) !== 1'bx) begin
                    if (int'(fine) < fine_low)  fine_low  = fine;
                    if (int'(fine) > fine_high) fine_high = fine;
                end
            end
        end
    end

    //--------------------------------------------------------------------------
    // Reporting
    //--------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    int unknown_count [LANES];
    int unknown_at   [LANES];
    int first_eighth [LANES];
    int first_cycle  [LANES];
    int lock_cycle   [LANES];
    int lol_cycles   [LANES];
    int fine_low     [LANES];
    int fine_high    [LANES];

    // Icarus cannot index a generate block with a variable, so each lane's
    // figures are copied out by its constant name.
    task automatic gather();
        `define SEMRA_GATHER(k) \
            unknown_count[k] = lanes[k].unknown_count; unknown_at[k]  = lanes[k].unknown_at; \
            first_eighth[k] = lanes[k].first_eighth; first_cycle[k] = lanes[k].first_cycle; \
            lock_cycle[k]   = lanes[k].lock_cycle;   lol_cycles[k]  = lanes[k].lol_cycles; \
            fine_low[k]     = lanes[k].fine_low;     fine_high[k]   = lanes[k].fine_high;
        `SEMRA_GATHER(0) `SEMRA_GATHER(1) `SEMRA_GATHER(2) `SEMRA_GATHER(3)
        `SEMRA_GATHER(4) `SEMRA_GATHER(5) `SEMRA_GATHER(6) `SEMRA_GATHER(7)
        `undef SEMRA_GATHER
    endtask

    initial begin
        int unknown_outputs;
        bit eighth_seen [8];

        repeat (RESET_CYCLES) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk_ref);
        @(negedge clk_ref);
        #2;
        gather();

        unknown_outputs = 0;
        for (int eighth = 0; eighth < 8; eighth++) eighth_seen[eighth] = 1'b0;
        for (int lane = 0; lane < LANES; lane++) begin
            unknown_outputs += unknown_count[lane];
            if (first_eighth[lane] >= 0) eighth_seen[first_eighth[lane]] = 1'b1;
            report($sformatf("warm_power_up_delay_%0d", lane),
                   unknown_count[lane] == 0 && lock_cycle[lane] >= 0,
                   $sformatf("TDC %0d steps after REF; first loop sample %0d cycles after release on eighth %0d; %0d unknown ports (first at cycle %0d); lock at cycle %0d, lol high %0d cycles; fine %0d to %0d over %0d cycles",
                             lane, first_cycle[lane], first_eighth[lane], unknown_count[lane],
                             unknown_at[lane], lock_cycle[lane], lol_cycles[lane], fine_low[lane],
                             fine_high[lane], RUN_CYCLES));
        end
        report("warm_power_up_upper_eighths",
               eighth_seen[4] && eighth_seen[5] && eighth_seen[6] && eighth_seen[7],
               $sformatf("first loop samples on eighths 4 %b, 5 %b, 6 %b, 7 %b",
                         eighth_seen[4], eighth_seen[5], eighth_seen[6], eighth_seen[7]));

        $display("unknown outputs: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// loop_model_top.sv  step run of the loop bench on the model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module loop_model_top;

    import semra_pkg::*;

    localparam real T_REF_PS = 1.0e12 / FREF_HZ;

    //--------------------------------------------------------------------------
    // Run settings
    //--------------------------------------------------------------------------
    int  band       = 0;
    int  fine       = 512;
    int  offset     = 0;
    int  kp         = KP_DEFAULT;
    int  ki         = KI_DEFAULT;
    int  edges      = 28;
    int  gain_edge  = 4;
    real ref_delay  = 6000.0;
    real release_at = 1000.0;
    string trace_path = "";

    initial begin
        void'($value$plusargs("band=%d", band));
        void'($value$plusargs("fine=%d", fine));
        void'($value$plusargs("offset=%d", offset));
        void'($value$plusargs("kp=%d", kp));
        void'($value$plusargs("ki=%d", ki));
        void'($value$plusargs("edges=%d", edges));
        void'($value$plusargs("gain_edge=%d", gain_edge));
        void'($value$plusargs("ref_delay_ps=%f", ref_delay));
        void'($value$plusargs("release_ps=%f", release_at));
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "loop_model_top: no +trace= given");
    end

    //--------------------------------------------------------------------------
    // Logic and model
    //--------------------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        fdiv;
    logic [7:0]  ph_q;
    logic [2:0]  cnt_a, cnt_b;
    logic        early, late;
    logic [4:0]  reg_addr = ADDR_DEBUG;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [5:0]  band_out;
    logic [9:0]  fine_out;
    logic [4:0]  m;
    logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
    logic [31:0] reg_rdata;
    logic        clk_out;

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
        .warm_band   (6'(band)),
        .warm_fine   (10'(fine)),
        .warm_offset (4'(offset)),
        .band        (band_out),
        .fine        (fine_out),
        .m           (m),
        .mmd_rst     (mmd_rst),
        .bias_en     (bias_en),
        .dco_en      (dco_en),
        .byp_sel     (byp_sel),
        .lock        (lock),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata)
    );

    semra_analog_model model (
        .clk_ref (clk_ref),
        .band    (band_out),
        .fine    (fine_out),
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

    //--------------------------------------------------------------------------
    // Reference, reset and the gain write, timed as in the transistor run
    //--------------------------------------------------------------------------
    initial begin
        #(ref_delay);
        forever begin
            clk_ref = 1'b1;
            #(T_REF_PS / 2.0);
            clk_ref = 1'b0;
            #(T_REF_PS / 2.0);
        end
    end

    initial begin
        #(release_at);
        rst_n = 1'b1;
    end

    // the write is on the bus from half a cycle before its edge
    initial begin
        #(ref_delay + (real'(gain_edge) - 0.5) * T_REF_PS);
        reg_addr  = ADDR_LOOP;
        reg_wdata = {16'(ki), 16'(kp)};
        reg_we    = 1'b1;
        #(0.75 * T_REF_PS);
        reg_we    = 1'b0;
        reg_addr  = ADDR_DEBUG;
    end

    //--------------------------------------------------------------------------
    // Trace: the DEBUG word 1 ps before each REF edge
    //--------------------------------------------------------------------------
    int trace_file;

    initial begin
        #1;
        trace_file = $fopen(trace_path, "w");
        if (trace_file == 0) $fatal(1, "loop_model_top: cannot open %s", trace_path);
        $fdisplay(trace_file, "# edge time_ps rdata mmd_rst lock lol tdc_tau");
        #(ref_delay - 2.0);
        for (int index = 0; index <= edges; index++) begin
            $fdisplay(trace_file, "%0d %.1f %0d %0d %0d %0d %.4f", index, $realtime + 1.0, reg_rdata,
                      mmd_rst, lock, lol, model.tdc_tau);
            #(T_REF_PS);
        end
        $fclose(trace_file);
        $finish;
    end

endmodule

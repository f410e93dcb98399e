//------------------------------------------------------------------------------
// loop_harness.svh  logic, analog model and REF clock of the loop benches
//------------------------------------------------------------------------------
// Included inside a bench module that imports semra_pkg and defines
// MMD_LATENCY and T_REF_PS.
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        warm_start = 1'b0;
    logic [5:0]  warm_band = '0;
    logic [9:0]  warm_fine = 10'd512;
    logic [3:0]  warm_offset = '0;
    logic [4:0]  reg_addr = ADDR_DEBUG;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic        fdiv;
    logic [7:0]  ph_q;
    logic [2:0]  cnt_a, cnt_b;
    logic        early, late, clk_out;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [4:0]  m;
    logic        mmd_rst, bias_en, dco_en, byp_sel, lock, lol, cal_fail;
    logic [31:0] reg_rdata;

    semra_digital #(
        .MMD_LATENCY (MMD_LATENCY)
    ) dut (.*);

    // The model package's semra_analog_model has a divider of latency 1, as
    // the IP. With SEMRA_TB_ANALOG the logic bench's own tb_analog stands in,
    // which also has latency 0 and takes no planted TDC spacing.
`ifdef SEMRA_TB_ANALOG
    tb_analog #(
        .MMD_LATENCY (MMD_LATENCY)
    ) model (
`else
    semra_analog_model model (
`endif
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

    always #(T_REF_PS / 2.0) clk_ref = ~clk_ref;

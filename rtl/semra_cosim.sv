//------------------------------------------------------------------------------
// semra_cosim.sv  semra_digital on bit-vector ports for d_cosim
//------------------------------------------------------------------------------

// Every port is at most 28 bits wide. The ngspice 45 vlnggen shim masks port
// bits with a 32-bit shift, so bits 32 and up of a wider port alias to bit
// minus 32. din and dout keep the bit order of a single-vector wrapper.
module semra_cosim (
    input  logic [18:0] din,
    input  logic [5:0]  reg_ctl,
    input  logic [15:0] wdata_hi,
    input  logic [15:0] wdata_lo,
    input  logic [20:0] warm,
    output logic [27:0] dout,
    output logic [15:0] rdata_hi,
    output logic [15:0] rdata_lo
);

    semra_digital core (
        .clk_ref   (din[0]),
        .rst_n     (din[1]),
        .fdiv      (din[2]),
        .ph_q      (din[10:3]),
        .cnt_a     (din[13:11]),
        .cnt_b     (din[16:14]),
        .early     (din[17]),
        .late      (din[18]),
        .warm_start  (warm[0]),
        .warm_band   (warm[6:1]),
        .warm_fine   (warm[16:7]),
        .warm_offset (warm[20:17]),
        .reg_addr  (reg_ctl[4:0]),
        .reg_we    (reg_ctl[5]),
        .reg_wdata ({wdata_hi, wdata_lo}),
        .band      (dout[5:0]),
        .fine      (dout[15:6]),
        .m         (dout[20:16]),
        .mmd_rst   (dout[21]),
        .bias_en   (dout[22]),
        .dco_en    (dout[23]),
        .byp_sel   (dout[24]),
        .lock      (dout[25]),
        .lol       (dout[26]),
        .cal_fail  (dout[27]),
        .reg_rdata ({rdata_hi, rdata_lo})
    );

endmodule

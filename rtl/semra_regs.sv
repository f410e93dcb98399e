//------------------------------------------------------------------------------
// semra_regs.sv  control and status register file
//------------------------------------------------------------------------------
//
//  addr  name    bits     field        access  reset  meaning
//  ----  ------  -------  -----------  ------  -----  -------------------------------
//  0     CTRL    [0]      enable       rw      0      start-up and run
//                [2:1]    mode         rw      0      0 integer, 1 fractional,
//                                                     2 hold, 3 reference bypass
//                [3]      apply        w1p     0      rerun loop close with FREQ
//                [4]      phase_step   w1p     0      add PRESET.step to one interval
//  1     FREQ    [15:0]   frac         rw      0      F, fractional ratio in 1/65536
//                [20:16]  n            rw      16     N, integer ratio
//  2     LOOP    [15:0]   kp           rw      4654   fine codes per step, Q6.10
//                [31:16]  ki           rw      582    fine codes per step per cycle, Q4.12
//  3     PRESET  [5:0]    band         rw      0      band at DCO start
//                [15:6]   fine         rw      512    fine and integral at DCO start
//                [19:16]  step         rw      0      phase step, signed DCO periods
//                [23:20]  offset       rw      0      loop-close offset, signed DCO periods
//  4     TIMING  [7:0]    bias_wait    rw      75     REF cycles from bias_en to dco_en
//                [15:8]   dco_wait     rw      16     REF cycles from dco_en to loop close
//  5     STATUS  [0]      lock         r       0
//                [1]      lol          r/w1c   0      sticky loss of lock
//                [2]      cal_fail     r       0
//                [7:4]    state        r       0      sequencer state
//                [8]      byp_sel      r       1      CLK_OUT on REF
//  6     CAL     [31:0]   -            r       0      reserved for calibration
//  7     DEBUG   [15:0]   error        r       0      phase error, signed, 1/256 step,
//                                                     held at +-128 steps
//                [25:16]  fine         r       0      fine code
//                [31:26]  code         r       0      raw TDC code
//
//  w1p: write 1 for a one-cycle pulse, reads 0. Unused bits and addresses 8 to
//  31 read 0. Sequencer states: 0 off, 1 bias wait, 2 DCO wait, 3 band search,
//  4 gain calibration, 5 loop close, 6 run, 7 hold, 8 shutdown. DEBUG.error
//  reads 0 from loop close until the first valid TDC sample.

module semra_regs
    import semra_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    // control fields
    output logic        enable,
    output logic [1:0]  mode,
    output logic        apply,
    output logic        phase_step,
    output logic [15:0] freq_f,
    output logic [4:0]  freq_n,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [5:0]  preset_band,
    output logic [9:0]  preset_fine,
    output logic [3:0]  preset_step,
    output logic [3:0]  preset_offset,
    output logic [7:0]  bias_wait,
    output logic [7:0]  dco_wait,

    // status sources
    input  logic        lock,
    input  logic        lol_event,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic        byp_sel,
    input  logic [15:0] debug_error,
    input  logic [9:0]  debug_fine,
    input  logic [5:0]  debug_code,
    output logic        lol
);

    //--------------------------------------------------------------------------
    // Writes
    //--------------------------------------------------------------------------
    logic write_ctrl, write_freq, write_loop, write_preset, write_timing, write_status;

    assign write_ctrl   = reg_we && (reg_addr == ADDR_CTRL);
    assign write_freq   = reg_we && (reg_addr == ADDR_FREQ);
    assign write_loop   = reg_we && (reg_addr == ADDR_LOOP);
    assign write_preset = reg_we && (reg_addr == ADDR_PRESET);
    assign write_timing = reg_we && (reg_addr == ADDR_TIMING);
    assign write_status = reg_we && (reg_addr == ADDR_STATUS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            mode          <= MODE_INTEGER;
            apply         <= 1'b0;
            phase_step    <= 1'b0;
            freq_f        <= 16'd0;
            freq_n        <= 5'd16;
            kp            <= 16'(KP_DEFAULT);
            ki            <= 16'(KI_DEFAULT);
            preset_band   <= 6'd0;
            preset_fine   <= 10'd512;
            preset_step   <= 4'd0;
            preset_offset <= 4'd0;
            bias_wait     <= 8'(BIAS_WAIT_DEFAULT);
            dco_wait      <= 8'(DCO_WAIT_DEFAULT);
            lol           <= 1'b0;
        end else begin
            apply      <= write_ctrl && reg_wdata[3];
            phase_step <= write_ctrl && reg_wdata[4];

            if (write_ctrl) begin
                enable <= reg_wdata[0];
                mode   <= reg_wdata[2:1];
            end
            if (write_freq) begin
                freq_f <= reg_wdata[15:0];
                freq_n <= reg_wdata[20:16];
            end
            if (write_loop) begin
                kp <= reg_wdata[15:0];
                ki <= reg_wdata[31:16];
            end
            if (write_preset) begin
                preset_band   <= reg_wdata[5:0];
                preset_fine   <= reg_wdata[15:6];
                preset_step   <= reg_wdata[19:16];
                preset_offset <= reg_wdata[23:20];
            end
            if (write_timing) begin
                bias_wait <= reg_wdata[7:0];
                dco_wait  <= reg_wdata[15:8];
            end

            // a new event wins over a clear in the same cycle
            if (lol_event)                        lol <= 1'b1;
            else if (write_status && reg_wdata[1]) lol <= 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Reads
    //--------------------------------------------------------------------------
    always_comb begin
        reg_rdata = 32'd0;
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {29'd0, mode, enable};
            ADDR_FREQ:   reg_rdata = {11'd0, freq_n, freq_f};
            ADDR_LOOP:   reg_rdata = {ki, kp};
            ADDR_PRESET: reg_rdata = {8'd0, preset_offset, preset_step, preset_fine, preset_band};
            ADDR_TIMING: reg_rdata = {16'd0, dco_wait, bias_wait};
            ADDR_STATUS: reg_rdata = {23'd0, byp_sel, state, 1'b0, cal_fail, lol, lock};
            ADDR_DEBUG:  reg_rdata = {debug_code, debug_fine, debug_error};
            default:     reg_rdata = 32'd0;
        endcase
    end

endmodule

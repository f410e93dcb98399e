//------------------------------------------------------------------------------
// semra_regs.sv  control and status register file
//------------------------------------------------------------------------------
//
//  addr  name    bits     field         access  reset   meaning
//  ----  ------  -------  ------------  ------  ------  ------------------------------
//  0     CTRL    [0]      enable        rw      W       start-up and run
//                [2:1]    mode          rw      0       0 integer, 1 fractional,
//                                                       2 hold, 3 reference bypass
//                [3]      apply         w1p     0       take FREQ, held pending until
//                                                       the next loop close takes it
//                [4]      phase_step    w1p     0       add PRESET.step to one interval
//                [5]      gear_off      rw      W       no acquisition gear
//  1     FREQ    [15:0]   frac          rw      0       F, fractional ratio in 1/65536
//                [20:16]  n             rw      16      N, integer ratio, 8 to 16
//  2     LOOP    [15:0]   kp            rw      4654    fine codes per step, Q6.10
//                [31:16]  ki            rw      582     fine codes per step per cycle,
//                                                       Q4.12
//  3     PRESET  [5:0]    band          rw      0/S     band for a start without
//                                                       calibration
//                [15:6]   fine          rw      512/S   fine and integral at that start
//                [19:16]  step          rw      0       phase step, signed DCO periods
//                [23:20]  offset        rw      0/S     loop-close offset, signed DCO
//                                                       periods, -4 to 4
//                [24]     skip_cal      rw      W       start from PRESET with the LOOP
//                                                       gains, no band search or gain
//                                                       normalisation
//  4     TIMING  [7:0]    bias_wait     rw      75/1    REF cycles from bias_en to dco_en
//                [15:8]   dco_wait      rw      16/1    REF cycles from dco_en to
//                                                       calibration or loop close
//  5     STATUS  [0]      lock          r       0
//                [1]      lol           r/w1c   0       sticky loss of lock
//                [2]      cal_fail      r       0       calibration failed, DCO parked
//                [3]      word_error    r       0       FREQ and mode give N outside 8
//                                                       to 16 or N + F above 16
//                [7:4]    state         r       0       sequencer state
//                [8]      byp_sel       r       1       CLK_OUT on REF
//                [9]      frac_unused   r       0       F is not 0 in integer mode
//                [10]     cal_write     r/w1c   0       sticky, a write came during
//                                                       calibration
//                [11]     apply_wait    r       0       an apply is pending
//                [12]     kdco_fail     r       0       the failure was KDCO out of
//                                                       range
//  6     CAL     [15:0]   kp            r       4654    proportional gain in use
//                [31:16]  ki            r       582     integral gain in use
//  7     DEBUG   [15:0]   error         r       0       phase error, signed, 1/256 step,
//                                                       held at +-128 steps
//                [25:16]  fine          r       0       fine code
//                [31:26]  code          r       0       raw TDC code
//  8     KDCO    [9:0]    kdco          r       288     fine-code gain in use, in
//                                                       50 MHz / 2^17 (381.5 Hz)
//                [15:10]  band          r       0       band of the last calibration
//                [25:16]  fine          r       0       target fine code of the last
//                                                       calibration
//
//  W follows the warm_start strap and S is the strap's value when warm_start is
//  high; x/1 is the value with warm_start low and high. The straps are loaded
//  on the first REF cycle after reset. warm_start must be low at power-up:
//  the straps assume that the bias and the ring already run at the strapped
//  codes.
//
//  w1p: write 1 for a one-cycle pulse, reads 0. Unused bits and addresses 9 to
//  31 read 0. Only modes 0 and 1 set the divider's mode; hold and reference
//  bypass keep it. A write of LOOP sets the gains in use, and a finished gain
//  normalisation replaces them. Sequencer states: 0 off, 1 bias wait, 2 DCO
//  wait, 3 band search, 4 gain normalisation, 5 loop close, 6 run, 7 hold,
//  8 shutdown, 9 calibration failed, 10 word change. DEBUG.error reads 0 from
//  loop close until the first valid TDC sample.

module semra_regs
    import semra_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,

    // straps
    input  logic        warm_load,
    input  logic [5:0]  warm_band,
    input  logic [9:0]  warm_fine,
    input  logic [3:0]  warm_offset,

    // bus
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    // control fields
    output logic        enable,
    output logic [1:0]  mode,
    output logic        frac_select,
    output logic        apply,
    output logic        phase_step,
    output logic        gear_off,
    output logic [15:0] freq_f,
    output logic [4:0]  freq_n,
    output logic        word_legal,
    output logic [5:0]  preset_band,
    output logic [9:0]  preset_fine,
    output logic [3:0]  preset_step,
    output logic [3:0]  preset_offset,
    output logic        skip_cal,
    output logic [7:0]  bias_wait,
    output logic [7:0]  dco_wait,

    // gains and KDCO in use
    input  logic        cal_load,
    input  logic [15:0] cal_kp,
    input  logic [15:0] cal_ki,
    input  logic [9:0]  cal_kdco,
    input  logic [5:0]  cal_band,
    input  logic [9:0]  cal_fine,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [9:0]  kdco,

    // status sources
    input  logic        lock,
    input  logic        lol_event,
    input  logic        cal_fail,
    input  logic        kdco_fail,
    input  logic        calibrating,
    input  logic        apply_pending,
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

    // FREQ, LOOP, PRESET and TIMING are stored at once, and an apply waits for
    // the loop close, so a write during calibration is only reported.
    logic cal_write_event;

    assign cal_write_event = calibrating
                          && (write_freq || write_loop || write_preset || write_timing
                              || (write_ctrl && reg_wdata[3]));

    logic        cal_write;
    logic [15:0] loop_kp, loop_ki;
    logic [5:0]  kdco_band;
    logic [9:0]  kdco_fine;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            mode          <= MODE_INTEGER;
            frac_select   <= 1'b0;
            apply         <= 1'b0;
            phase_step    <= 1'b0;
            gear_off      <= 1'b0;
            freq_f        <= 16'd0;
            freq_n        <= 5'd16;
            loop_kp       <= 16'(KP_DEFAULT);
            loop_ki       <= 16'(KI_DEFAULT);
            kp            <= 16'(KP_DEFAULT);
            ki            <= 16'(KI_DEFAULT);
            kdco          <= 10'(KDCO_NOMINAL);
            kdco_band     <= 6'd0;
            kdco_fine     <= 10'd0;
            preset_band   <= 6'd0;
            preset_fine   <= FINE_MID;
            preset_step   <= 4'd0;
            preset_offset <= 4'd0;
            skip_cal      <= 1'b0;
            bias_wait     <= 8'(BIAS_WAIT_DEFAULT);
            dco_wait      <= 8'(DCO_WAIT_DEFAULT);
            lol           <= 1'b0;
            cal_write     <= 1'b0;
        end else if (warm_load) begin
            enable        <= 1'b1;
            gear_off      <= 1'b1;
            preset_band   <= warm_band;
            preset_fine   <= warm_fine;
            preset_offset <= warm_offset;
            skip_cal      <= 1'b1;
            bias_wait     <= 8'(WARM_WAIT);
            dco_wait      <= 8'(WARM_WAIT);
        end else begin
            apply      <= write_ctrl && reg_wdata[3];
            phase_step <= write_ctrl && reg_wdata[4];

            if (write_ctrl) begin
                enable   <= reg_wdata[0];
                mode     <= reg_wdata[2:1];
                gear_off <= reg_wdata[5];
                if (!reg_wdata[2]) frac_select <= reg_wdata[1];
            end
            if (write_freq) begin
                freq_f <= reg_wdata[15:0];
                freq_n <= reg_wdata[20:16];
            end
            if (write_preset) begin
                preset_band   <= reg_wdata[5:0];
                preset_fine   <= reg_wdata[15:6];
                preset_step   <= reg_wdata[19:16];
                preset_offset <= reg_wdata[23:20];
                skip_cal      <= reg_wdata[24];
            end
            if (write_timing) begin
                bias_wait <= reg_wdata[7:0];
                dco_wait  <= reg_wdata[15:8];
            end

            // gains in use: the later of a LOOP write and a calibration
            if (write_loop) begin
                loop_kp <= reg_wdata[15:0];
                loop_ki <= reg_wdata[31:16];
                kp      <= reg_wdata[15:0];
                ki      <= reg_wdata[31:16];
            end else if (cal_load) begin
                kp <= cal_kp;
                ki <= cal_ki;
            end
            if (cal_load) begin
                kdco      <= cal_kdco;
                kdco_band <= cal_band;
                kdco_fine <= cal_fine;
            end

            // a new event wins over a clear in the same cycle
            if (lol_event)                          lol <= 1'b1;
            else if (write_status && reg_wdata[1])  lol <= 1'b0;

            if (cal_write_event)                     cal_write <= 1'b1;
            else if (write_status && reg_wdata[10])  cal_write <= 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Word check
    //--------------------------------------------------------------------------
    // In integer mode F is not used, so only N counts.
    assign word_legal = (freq_n >= 5'd8) && (freq_n <= 5'd16)
                     && !(frac_select && freq_n == 5'd16 && freq_f != 16'd0);

    //--------------------------------------------------------------------------
    // Reads
    //--------------------------------------------------------------------------
    logic [31:0] status_word;

    assign status_word = {19'd0, kdco_fail, apply_pending, cal_write,
                          !frac_select && freq_f != 16'd0, byp_sel, state,
                          !word_legal, cal_fail, lol, lock};

    always_comb begin
        reg_rdata = 32'd0;
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {26'd0, gear_off, 2'b00, mode, enable};
            ADDR_FREQ:   reg_rdata = {11'd0, freq_n, freq_f};
            ADDR_LOOP:   reg_rdata = {loop_ki, loop_kp};
            ADDR_PRESET: reg_rdata = {7'd0, skip_cal, preset_offset, preset_step, preset_fine,
                                      preset_band};
            ADDR_TIMING: reg_rdata = {16'd0, dco_wait, bias_wait};
            ADDR_STATUS: reg_rdata = status_word;
            ADDR_CAL:    reg_rdata = {ki, kp};
            ADDR_DEBUG:  reg_rdata = {debug_code, debug_fine, debug_error};
            ADDR_KDCO:   reg_rdata = {6'd0, kdco_fine, kdco_band, kdco};
            default:     reg_rdata = 32'd0;
        endcase
    end

endmodule

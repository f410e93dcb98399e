//------------------------------------------------------------------------------
// semra_pkg.sv  shared constants for the SEMRA logic
//------------------------------------------------------------------------------

package semra_pkg;

    //--------------------------------------------------------------------------
    // Loop filter defaults
    //--------------------------------------------------------------------------
    localparam int unsigned KP_DEFAULT = 4654;  // Q6.10, 0.080 x 50 MHz / (8 x 110 kHz)
    localparam int unsigned KI_DEFAULT = 582;   // Q4.12, 0.0025 x 50 MHz / (8 x 110 kHz)
    localparam real KDCO_NOMINAL_HZ = 110.0e3;
    localparam real FREF_HZ = 50.0e6;

    //--------------------------------------------------------------------------
    // Sequencer timing defaults (REF cycles)
    //--------------------------------------------------------------------------
    localparam int unsigned BIAS_WAIT_DEFAULT = 75;
    localparam int unsigned DCO_WAIT_DEFAULT  = 16;
    localparam int unsigned WARM_WAIT         = 1;
    localparam int unsigned CLOSE_CYCLES      = 4;
    localparam int unsigned SHUTDOWN_CYCLES   = 16;
    localparam int unsigned SWITCH_CYCLES     = 2;

    //--------------------------------------------------------------------------
    // Acquisition gear
    //--------------------------------------------------------------------------
    // For GEAR_CYCLES after each loop close the filter runs at twice the
    // proportional and four times the integral gain. With one cycle of
    // latency that gives 2.4 MHz and 2.2 dB at nominal KDCO, and at most
    // 3.3 dB of peaking from half to twice the nominal KDCO (model/loop_gain.py).
    localparam int unsigned GEAR_CYCLES       = 48;
    localparam int unsigned GEAR_KP_SHIFT     = 1;
    localparam int unsigned GEAR_KI_SHIFT     = 2;

    //--------------------------------------------------------------------------
    // Phase error format
    //--------------------------------------------------------------------------
    // The phase error, TDC positions and the phase-spacing correction are
    // signed two's complement in 1/256 TDC step (ERROR_FRACTION fraction bits).
    localparam int          ERROR_FRACTION    = 8;
    localparam int          ERROR_WIDTH       = 18;     // +-512 steps
    localparam int          SETPOINT          = 8064;   // 31.5 steps
    localparam int          LOCK_WINDOW       = 512;    // 2 steps
    localparam int          LOL_WINDOW        = 4096;   // 16 steps
    localparam int unsigned LOCK_CYCLES       = 64;
    localparam int unsigned LOL_CYCLES        = 4;
    localparam int          DEBUG_ERROR_WIDTH = 16;     // DEBUG.error, +-128 steps

    //--------------------------------------------------------------------------
    // Phase-spacing correction
    //--------------------------------------------------------------------------
    // One signed entry a phase, in 1/256 step, from a code-density count over
    // 2^CORRECTION_WINDOW_LOG2 samples in fractional lock.
    localparam int          CORRECTION_WIDTH       = 10;    // +-2 steps
    localparam int          CORRECTION_WINDOW_LOG2 = 16;

    //--------------------------------------------------------------------------
    // Feed-forward step
    //--------------------------------------------------------------------------
    // ff_step is signed, in fine codes with FF_FRACTION fraction bits. A
    // frequency-word change of dN (in units of the reference) asks for
    // dN x FREF_HZ / KDCO fine codes.
    localparam int          FF_FRACTION       = 8;
    localparam int          FF_WIDTH          = 20;     // +-2048 codes

    //--------------------------------------------------------------------------
    // Start of the divider
    //--------------------------------------------------------------------------
    // The first 1 + MMD_LATENCY intervals after a restart, the interval set by
    // the cleared MASH and the two of its pipeline fill carry no part of F.
    // Their lag of (MMD_LATENCY + 4) x F periods is put back as whole periods
    // in the three MASH intervals, each adding what the lag has grown to by
    // its end, rounded, less what the ones before added. The replica starts
    // with the rest, so the locked code sits on the set point for every F.
    function automatic logic [18:0] start_lag(input logic [15:0] frac, input logic [2:0] intervals);
        start_lag = {16'd0, intervals} * {3'd0, frac};
    endfunction

    function automatic logic [2:0] start_rounded(input logic [15:0] frac, input logic [2:0] intervals);
        start_rounded = 3'((start_lag(frac, intervals) + 19'h08000) >> 16);
    endfunction

    function automatic logic [2:0] start_periods(input logic [15:0] frac, input logic latency);
        start_periods = start_rounded(frac, 3'd4 + {2'd0, latency});
    endfunction

    function automatic logic [1:0] start_extra(input logic [15:0] frac, input logic latency,
                                               input logic [1:0] interval);
        logic [2:0] earlier;
        earlier     = (interval == 2'd0) ? 3'd0
                    : start_rounded(frac, 3'd1 + {2'd0, latency} + {1'b0, interval});
        start_extra = 2'(start_rounded(frac, 3'd2 + {2'd0, latency} + {1'b0, interval}) - earlier);
    endfunction

    //--------------------------------------------------------------------------
    // Frequency measurement
    //--------------------------------------------------------------------------
    // Count windows read the TDC's early and late flags with the divider at
    // N. Drift windows read the TDC code with the divider at DRIFT_MODULUS,
    // which keeps every interval inside the TDC's eight periods.
    localparam int unsigned COUNT_CYCLES      = 32;
    localparam int unsigned DRIFT_CYCLES      = 16;
    localparam int unsigned GAIN_CYCLES       = 32;
    localparam int unsigned SKIP_SAMPLES      = 3;
    localparam logic [4:0]  DRIFT_MODULUS     = 5'd8;

    //--------------------------------------------------------------------------
    // Band search and gain normalisation
    //--------------------------------------------------------------------------
    // KDCO is held as the drift between fine codes 256 and 768 over a gain
    // window, in TDC steps, which is KDCO in units of 50 MHz / 2^17 (381.5 Hz).
    localparam logic [5:0]  BAND_START        = 6'd32;
    localparam int unsigned LOCAL_STEPS       = 4;
    localparam int          EDGE_LIMIT        = 96;      // 3 periods a cycle, in 1/32 period
    localparam logic [9:0]  FINE_MID          = 10'd512;
    localparam logic [9:0]  FINE_LOW          = 10'd256;
    localparam logic [9:0]  FINE_HIGH         = 10'd768;
    localparam int unsigned KDCO_NOMINAL      = 288;     // 110 kHz
    localparam int unsigned KDCO_MIN          = 64;      // 24 kHz
    localparam int unsigned KDCO_MAX          = 1023;    // 390 kHz
    localparam int unsigned KP_NUMERATOR      = 1342177; // kp x KDCO, 0.080 x 2^17 x 1024 / 8
    localparam int unsigned FINE_USABLE_MIN   = 32;
    localparam int unsigned FINE_USABLE_MAX   = 991;

    //--------------------------------------------------------------------------
    // Fine code at either end in lock
    //--------------------------------------------------------------------------
    localparam int unsigned FINE_END_MARGIN   = 8;
    localparam int unsigned FINE_END_CYCLES   = 16;

    //--------------------------------------------------------------------------
    // Register addresses
    //--------------------------------------------------------------------------
    localparam logic [4:0] ADDR_CTRL   = 5'd0;
    localparam logic [4:0] ADDR_FREQ   = 5'd1;
    localparam logic [4:0] ADDR_LOOP   = 5'd2;
    localparam logic [4:0] ADDR_PRESET = 5'd3;
    localparam logic [4:0] ADDR_TIMING = 5'd4;
    localparam logic [4:0] ADDR_STATUS = 5'd5;
    localparam logic [4:0] ADDR_CAL    = 5'd6;
    localparam logic [4:0] ADDR_DEBUG  = 5'd7;
    localparam logic [4:0] ADDR_KDCO   = 5'd8;

    //--------------------------------------------------------------------------
    // Operating modes (CTRL.mode)
    //--------------------------------------------------------------------------
    localparam logic [1:0] MODE_INTEGER    = 2'd0;
    localparam logic [1:0] MODE_FRACTIONAL = 2'd1;
    localparam logic [1:0] MODE_HOLD       = 2'd2;
    localparam logic [1:0] MODE_BYPASS     = 2'd3;

    //--------------------------------------------------------------------------
    // Sequencer states (STATUS.state)
    //--------------------------------------------------------------------------
    localparam logic [3:0] STATE_OFF         = 4'd0;
    localparam logic [3:0] STATE_BIAS_WAIT   = 4'd1;
    localparam logic [3:0] STATE_DCO_WAIT    = 4'd2;
    localparam logic [3:0] STATE_BAND_SEARCH = 4'd3;
    localparam logic [3:0] STATE_GAIN_CAL    = 4'd4;
    localparam logic [3:0] STATE_LOOP_CLOSE  = 4'd5;
    localparam logic [3:0] STATE_RUN         = 4'd6;
    localparam logic [3:0] STATE_HOLD        = 4'd7;
    localparam logic [3:0] STATE_SHUTDOWN    = 4'd8;
    localparam logic [3:0] STATE_CAL_FAIL    = 4'd9;
    localparam logic [3:0] STATE_WORD_CHANGE = 4'd10;

endpackage

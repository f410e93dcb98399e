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
    // For GEAR_CYCLES after each loop close the filter runs at four times the
    // proportional and sixteen times the integral gain. That is four times the
    // bandwidth at the same damping, so the pull-in from a PRESET offset ends
    // in about 20 cycles instead of leaving a slow tail past the lock window.
    localparam int unsigned GEAR_CYCLES       = 32;
    localparam int unsigned GEAR_KP_SHIFT     = 2;
    localparam int unsigned GEAR_KI_SHIFT     = 4;

    //--------------------------------------------------------------------------
    // Phase error thresholds (1/16 TDC step)
    //--------------------------------------------------------------------------
    localparam int          ERROR_FRACTION    = 4;
    localparam int          SETPOINT_X16      = 504;
    localparam int          LOCK_WINDOW_X16   = 32;
    localparam int          LOL_WINDOW_X16    = 256;
    localparam int unsigned LOCK_CYCLES       = 64;
    localparam int unsigned LOL_CYCLES        = 4;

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

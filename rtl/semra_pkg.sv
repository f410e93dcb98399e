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
    localparam int unsigned CLOSE_CYCLES      = 4;
    localparam int unsigned SHUTDOWN_CYCLES   = 16;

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
    localparam int          SETPOINT_X16      = 504;
    localparam int          LOCK_WINDOW_X16   = 32;
    localparam int          LOL_WINDOW_X16    = 256;
    localparam int unsigned LOCK_CYCLES       = 64;
    localparam int unsigned LOL_CYCLES        = 4;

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

endpackage

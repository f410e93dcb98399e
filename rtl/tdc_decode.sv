//------------------------------------------------------------------------------
// tdc_decode.sv  TDC word decode and falling-edge capture
//------------------------------------------------------------------------------

module tdc_decode
    import semra_pkg::*;
(
    input  logic                               clk,
    input  logic [7:0]                         ph_q,
    input  logic [2:0]                         cnt_a,
    input  logic [2:0]                         cnt_b,
    input  logic                               early,
    input  logic                               late,
    input  logic [7:0][CORRECTION_WIDTH-1:0]   correction,
    output logic [7:0]                         phase_now,
    output logic [5:0]                         code,
    output logic signed [ERROR_WIDTH-1:0]      position,
    output logic                               early_q,
    output logic                               late_q
);

    // The TDC outputs settle within 4 ns of the REF rising edge. The word is
    // decoded as it arrives and captured on the falling edge, so only the
    // loop filter's last sums are left for the half cycle that follows.

    //--------------------------------------------------------------------------
    // Phase table
    //--------------------------------------------------------------------------
    // A three-input majority removes single bubbles first, then the nearest
    // legal pattern (four adjacent ones) gives the phase. Ties resolve to the
    // lower phase, a one-step error that the count selection keeps at one
    // step. The search runs at elaboration and leaves a 256-entry table.
    function automatic logic [2:0] nearest_phase(input logic [7:0] word);
        logic [7:0] filtered;
        logic [7:0] pattern;
        int         distance;
        int         best;
        filtered = '0;
        for (int i = 0; i < 8; i++)
            filtered[i] = (word[(i + 7) % 8] & word[i]) | (word[i] & word[(i + 1) % 8])
                        | (word[(i + 7) % 8] & word[(i + 1) % 8]);
        nearest_phase = 3'd0;
        best          = 9;
        for (int p = 0; p < 8; p++) begin
            for (int i = 0; i < 8; i++) pattern[i] = (((p - i) % 8 + 8) % 8) < 4;
            distance = 0;
            for (int i = 0; i < 8; i++) if (filtered[i] != pattern[i]) distance++;
            if (distance < best) begin
                best          = distance;
                nearest_phase = 3'(p);
            end
        end
    endfunction

    function automatic logic [255:0] phase_table(input logic [2:0] phase);
        phase_table = '0;
        for (int word = 0; word < 256; word++)
            phase_table[word] = (nearest_phase(8'(word)) == phase);
    endfunction

    localparam logic [255:0] PHASE_0 = phase_table(3'd0);
    localparam logic [255:0] PHASE_1 = phase_table(3'd1);
    localparam logic [255:0] PHASE_2 = phase_table(3'd2);
    localparam logic [255:0] PHASE_3 = phase_table(3'd3);
    localparam logic [255:0] PHASE_4 = phase_table(3'd4);
    localparam logic [255:0] PHASE_5 = phase_table(3'd5);
    localparam logic [255:0] PHASE_6 = phase_table(3'd6);
    localparam logic [255:0] PHASE_7 = phase_table(3'd7);

    //--------------------------------------------------------------------------
    // Code
    //--------------------------------------------------------------------------
    // The phase is kept one-hot for the selections that follow. Capture B
    // serves phases 0 to 3 and capture A phases 4 to 7. Each was strobed a
    // quarter period away from its counter's transition, so neither needs a
    // correction.
    logic [2:0] phase_binary;
    logic [5:0] code_now;

    assign phase_now = {PHASE_7[ph_q], PHASE_6[ph_q], PHASE_5[ph_q], PHASE_4[ph_q],
                        PHASE_3[ph_q], PHASE_2[ph_q], PHASE_1[ph_q], PHASE_0[ph_q]};

    always_comb begin
        phase_binary = {|phase_now[7:4],
                        |{phase_now[7:6], phase_now[3:2]},
                        |{phase_now[7], phase_now[5], phase_now[3], phase_now[1]}};
    end

    assign code_now = {phase_now[7:4] != 4'd0 ? cnt_a : cnt_b, phase_binary};

    //--------------------------------------------------------------------------
    // Capture on the falling edge
    //--------------------------------------------------------------------------
    // These registers load on every falling edge and nothing reads them
    // before the loop runs, so they carry no reset.
    logic signed [CORRECTION_WIDTH-1:0] trim_now, trim;

    always_comb begin
        trim_now = '0;
        for (int p = 0; p < 8; p++) trim_now |= {CORRECTION_WIDTH{phase_now[p]}} & correction[p];
    end

    always_ff @(negedge clk) begin
        code    <= code_now;
        trim    <= trim_now;
        early_q <= early;
        late_q  <= late;
    end

    //--------------------------------------------------------------------------
    // Position
    //--------------------------------------------------------------------------
    // The code in 1/256 step plus the spacing correction of its phase
    assign position = $signed({{(ERROR_WIDTH - 6 - ERROR_FRACTION){1'b0}}, code,
                               {ERROR_FRACTION{1'b0}}})
                    + ERROR_WIDTH'(trim);

endmodule

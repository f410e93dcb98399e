//------------------------------------------------------------------------------
// tdc_decode.sv  TDC word capture and phase-code decode
//------------------------------------------------------------------------------

module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        ph_q,
    input  logic [2:0]        cnt_a,
    input  logic [2:0]        cnt_b,
    input  logic              early,
    input  logic              late,
    input  logic [7:0][4:0]   phase_offset,
    output logic [5:0]        code,
    output logic signed [10:0] position,
    output logic              early_q,
    output logic              late_q
);

    //--------------------------------------------------------------------------
    // Capture on the falling edge
    //--------------------------------------------------------------------------
    // The TDC outputs settle within 4 ns of the REF rising edge, so the
    // falling edge 10 ns later samples a quiet word.
    logic [7:0] phase_word;
    logic [2:0] count_a, count_b;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_word <= 8'h0F;
            count_a    <= 3'd0;
            count_b    <= 3'd0;
            early_q    <= 1'b0;
            late_q     <= 1'b0;
        end else begin
            phase_word <= ph_q;
            count_a    <= cnt_a;
            count_b    <= cnt_b;
            early_q    <= early;
            late_q     <= late;
        end
    end

    //--------------------------------------------------------------------------
    // Phase from the sampled ring
    //--------------------------------------------------------------------------
    // A three-input majority removes single bubbles first, then the nearest
    // legal pattern (four adjacent ones) gives the phase. Ties resolve to the
    // lower phase, a one-step error that the count selection keeps at one step.
    function automatic logic [7:0] legal_pattern(input logic [2:0] phase);
        case (phase)
            3'd0:    legal_pattern = 8'hE1;
            3'd1:    legal_pattern = 8'hC3;
            3'd2:    legal_pattern = 8'h87;
            3'd3:    legal_pattern = 8'h0F;
            3'd4:    legal_pattern = 8'h1E;
            3'd5:    legal_pattern = 8'h3C;
            3'd6:    legal_pattern = 8'h78;
            default: legal_pattern = 8'hF0;
        endcase
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] bits);
        ones = '0;
        for (int i = 0; i < 8; i++) ones = ones + {3'b000, bits[i]};
    endfunction

    logic [7:0] filtered;
    logic [2:0] phase;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            filtered[i] = (phase_word[(i + 7) % 8] & phase_word[i])
                        | (phase_word[i] & phase_word[(i + 1) % 8])
                        | (phase_word[(i + 7) % 8] & phase_word[(i + 1) % 8]);
        end
    end

    always_comb begin
        logic [3:0] best_distance;
        logic [3:0] distance;
        phase         = 3'd0;
        best_distance = 4'd15;
        for (int p = 0; p < 8; p++) begin
            distance = ones(filtered ^ legal_pattern(3'(p)));
            if (distance < best_distance) begin
                best_distance = distance;
                phase         = 3'(p);
            end
        end
    end

    //--------------------------------------------------------------------------
    // Count selection and code
    //--------------------------------------------------------------------------
    // Capture B serves phases 0 to 3 and capture A phases 4 to 7. Each was
    // strobed a quarter period away from its counter's transition, so neither
    // needs a correction.
    logic [2:0] count;

    assign count = phase[2] ? count_a : count_b;
    assign code  = {count, phase};

    //--------------------------------------------------------------------------
    // Phase spacing correction
    //--------------------------------------------------------------------------
    // Position is the code in 1/16 step plus a per-phase trim (signed, 1/16
    // step) that the calibration will fill. The trim is zero until then.
    assign position = $signed({1'b0, code, 4'b0000})
                    + 11'($signed(phase_offset[phase]));

endmodule

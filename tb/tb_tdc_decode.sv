//------------------------------------------------------------------------------
// tb_tdc_decode.sv  decoder and spacing-correction testbench
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_tdc_decode;

    `include "tdc_model.svh"

    import semra_pkg::*;

    logic                             clk = 1'b1;
    logic [7:0]                       ph_q = 8'h0F;
    logic [2:0]                       cnt_a = '0, cnt_b = '0;
    logic                             early = 1'b0, late = 1'b0;
    logic [7:0][CORRECTION_WIDTH-1:0] correction = '0;
    logic [7:0]                       phase_now;
    logic [5:0]                       code;
    logic signed [ERROR_WIDTH-1:0]    position;
    logic                             early_q, late_q;

    tdc_decode dut (
        .clk        (clk),
        .ph_q       (ph_q),
        .cnt_a      (cnt_a),
        .cnt_b      (cnt_b),
        .early      (early),
        .late       (late),
        .correction (correction),
        .phase_now  (phase_now),
        .code       (code),
        .position   (position),
        .early_q    (early_q),
        .late_q     (late_q)
    );

    always #10 clk = ~clk;

    //--------------------------------------------------------------------------
    // Spacing correction on its own
    //--------------------------------------------------------------------------
    // Fed with the phases of a sub-period position that steps by a fixed
    // fraction of a period each cycle, as in fractional mode without a loop.
    localparam int WINDOW_LOG2 = 12;

    logic                             rst_n = 1'b0;
    logic                             count_enable = 1'b0;
    logic [2:0]                       sample_phase = '0;
    logic [7:0][CORRECTION_WIDTH-1:0] entries;

    tdc_correct #(
        .WINDOW_LOG2 (WINDOW_LOG2)
    ) spacing (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (count_enable),
        .phase      (sample_phase),
        .correction (entries)
    );

    int passed = 0;
    int failed = 0;

    // phase p starts at p + offsets[p] steps of the period
    real   offsets [8];
    real   planted [3][8] = '{'{0.0, 0.0,  0.0,  0.0, 0.0,  0.0,  0.0,  0.0},
                              '{0.0, 0.05, -0.05, 0.05, 0.0, 0.05, -0.05, 0.05},
                              '{0.0, 0.5,  -0.3,  0.2, -0.5, 0.4,  -0.1,  0.3}};
    string planted_name [3] = '{"correction_uniform", "correction_small", "correction_large"};

    task automatic density_run(input real step, output real worst);
        real position, common, expected [8], residual;
        int  phase;
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);
        position     = 0.1234;
        count_enable = 1'b1;
        repeat ((1 << WINDOW_LOG2) + 40) begin
            phase = 0;
            for (int p = 1; p < 8; p++) if (position >= real'(p) + offsets[p]) phase = p;
            sample_phase = 3'(phase);
            position     = position + step;
            if (position >= 8.0) position = position - 8.0;
            @(negedge clk);
        end
        count_enable = 1'b0;
        common = 0.0;
        for (int p = 0; p < 8; p++) begin
            expected[p] = (offsets[p] + ((p == 7) ? 0.0 : offsets[p + 1])) / 2.0;
            common      = common + expected[p] / 8.0;
        end
        worst = 0.0;
        for (int p = 0; p < 8; p++) begin
            residual = real'($signed(entries[p])) / 256.0 - (expected[p] - common);
            if (residual < 0.0) residual = -residual;
            if (residual > worst) worst = residual;
        end
    endtask

    string wrap_name [2] = '{"wrap_7_to_0", "wrap_3_to_4"};
    real   wrap_point[2] = '{8.0, 4.0};

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // present a word before the falling edge and read the decode after it
    task automatic decode(input logic [7:0] phases, input logic [2:0] a, input logic [2:0] b,
                          output int result);
        @(posedge clk);
        ph_q  <= phases;
        cnt_a <= a;
        cnt_b <= b;
        @(negedge clk);
        #1 result = code;
    endtask

    function automatic logic [7:0] legal(input int phase);
        logic [7:0] bits;
        for (int i = 0; i < 8; i++) bits[i] = (((phase - i) % 8 + 8) % 8) < 4;
        return bits;
    endfunction

    // the decoder's rule, searched here word by word: majority filter, then
    // the nearest legal pattern, ties to the lower phase
    function automatic int nearest_phase(input logic [7:0] word);
        logic [7:0] filtered, pattern;
        int distance, best, phase;
        for (int i = 0; i < 8; i++)
            filtered[i] = (word[(i + 7) % 8] & word[i]) | (word[i] & word[(i + 1) % 8])
                        | (word[(i + 7) % 8] & word[(i + 1) % 8]);
        best  = 9;
        phase = 0;
        for (int p = 0; p < 8; p++) begin
            pattern  = legal(p);
            distance = 0;
            for (int i = 0; i < 8; i++) if (filtered[i] != pattern[i]) distance++;
            if (distance < best) begin
                best  = distance;
                phase = p;
            end
        end
        return phase;
    endfunction

    function automatic int circular(input int value);
        int wrapped;
        wrapped = ((value % 8) + 8) % 8;
        return (wrapped > 4) ? wrapped - 8 : wrapped;
    endfunction

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    initial begin
        int result, errors, jumps, checked;
        real tau, skew, deviation, worst_deviation, worst;
        logic [7:0] phases;
        logic [2:0] a, b;

        #16;

        // every legal pattern and count
        errors = 0;
        for (int count = 0; count < 8; count++) begin
            for (int phase = 0; phase < 8; phase++) begin
                decode(legal(phase), 3'(count), 3'(count), result);
                if (result != 8 * count + phase) errors++;
            end
        end
        report("legal_patterns", errors == 0, $sformatf("64 words, %0d wrong", errors));

        // capture skew of up to one step around the 7/0 and 3/4 wraps
        foreach (wrap_name[w]) begin
            jumps = 0;
            checked = 0;
            worst_deviation = 0.0;
            for (int period = 0; period < 8; period++) begin
                for (int tenth = -20; tenth <= 20; tenth++) begin
                    tau = 8.0 * period + wrap_point[w] + 0.05 * tenth;
                    if (tau < 0.0 || tau >= 63.0) continue;
                    for (int s = -4; s <= 4; s++) begin
                        skew = 0.25 * s;
                        if (tau + skew < 0.0 || tau + skew >= 64.0) continue;
                        tdc_word(tau, skew, phases, a, b);
                        decode(phases, a, b, result);
                        deviation = real'(result) - tau;
                        if (deviation < 0.0) deviation = -deviation;
                        if (deviation > worst_deviation) worst_deviation = deviation;
                        if (deviation >= 4.0) jumps++;
                        checked++;
                    end
                end
            end
            report(wrap_name[w], jumps == 0,
                   $sformatf("%0d captures, %0d with a jump of 4 steps or more, worst %.2f steps",
                             checked, jumps, worst_deviation));
        end

        // single bubbles on every legal pattern
        errors = 0;
        for (int phase = 0; phase < 8; phase++) begin
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                phases = legal(phase);
                phases[bit_index] = !phases[bit_index];
                decode(phases, 3'd3, 3'd3, result);
                if (circular(result - 24 - phase) > 1 || circular(result - 24 - phase) < -1)
                    errors++;
                if ((result >> 3) != 3) errors++;
            end
        end
        report("single_bubbles", errors == 0, $sformatf("64 patterns, %0d off by more than one phase", errors));

        // double bubbles, one inside the run and one outside it
        errors = 0;
        for (int phase = 0; phase < 8; phase++) begin
            phases = legal(phase);
            phases[(phase + 7) % 8] = 1'b0;
            phases[(phase + 2) % 8] = 1'b1;
            decode(phases, 3'd5, 3'd5, result);
            if (circular(result - 40 - phase) > 1 || circular(result - 40 - phase) < -1) errors++;
        end
        report("double_bubbles", errors == 0, $sformatf("8 patterns, %0d off by more than one phase", errors));

        // every word against the search, one-hot phase included
        errors = 0;
        for (int word = 0; word < 256; word++) begin
            decode(8'(word), 3'd2, 3'd5, result);
            if ((result & 7) != nearest_phase(8'(word))) errors++;
            if (phase_now != 8'(1 << nearest_phase(8'(word)))) errors++;
            if ((result >> 3) != ((nearest_phase(8'(word)) >= 4) ? 2 : 5)) errors++;
        end
        report("phase_table", errors == 0, $sformatf("256 words, %0d wrong", errors));

        // position carries the correction of the decoded phase
        for (int p = 0; p < 8; p++) correction[p] = CORRECTION_WIDTH'(37 * p - 150);
        errors = 0;
        for (int phase = 0; phase < 8; phase++) begin
            decode(legal(phase), 3'd4, 3'd4, result);
            if (position != ERROR_WIDTH'((32 + phase) * 256 + 37 * phase - 150)) errors++;
        end
        correction = '0;
        report("position_correction", errors == 0, $sformatf("8 phases, %0d wrong positions", errors));

        // spacing correction: a uniform TDC gives zero entries, planted
        // patterns come back within 0.015 step once the loop does not move
        // the samples
        foreach (planted[k]) begin
            foreach (offsets[p]) offsets[p] = planted[k][p];
            density_run(8.0 * 24248.0 / 65536.0, worst);
            report(planted_name[k], worst <= 0.015 && (k != 0 || entries == '0),
                   $sformatf("planted errors up to %.2f step, worst residual %.4f steps",
                             planted[k][1], worst));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

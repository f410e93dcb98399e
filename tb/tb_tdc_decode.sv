//------------------------------------------------------------------------------
// tb_tdc_decode.sv  decoder, spacing correction and loop filter tests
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
    // The windows grow from 2^8 samples, so the last full one ends after
    // about 2^(WINDOW_LOG2 + 1) samples.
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

    //--------------------------------------------------------------------------
    // Loop filter on its own
    //--------------------------------------------------------------------------
    logic                          filter_update = 1'b0, filter_preset = 1'b0, gear = 1'b0;
    logic [15:0]                   kp = 16'(KP_DEFAULT), ki = 16'(KI_DEFAULT);
    logic                          ff_load = 1'b0;
    logic signed [FF_WIDTH-1:0]    ff_step = '0;
    logic [7:0]                    tdc_phase = 8'h01;
    logic [2:0]                    tdc_count = '0;
    logic [7:0][CORRECTION_WIDTH-1:0] trims = '0;
    logic signed [ERROR_WIDTH-1:0] offset_next = '0;
    logic [9:0]                    fine;

    loop_filter filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (1'b0),
        .preset      (filter_preset),
        .preset_fine (10'd512),
        .update      (filter_update),
        .settle      (1'b0),
        .gear        (gear),
        .kp          (kp),
        .ki          (ki),
        .ff_load     (ff_load),
        .ff_step     (ff_step),
        .phase_now   (tdc_phase),
        .cnt_a       (tdc_count),
        .cnt_b       (tdc_count),
        .correction  (trims),
        .offset_next (offset_next),
        .fine        (fine)
    );

    int passed = 0;
    int failed = 0;

    // The reference integral and code follow the filter's equations in real
    // numbers: gains, gear and offset act a cycle after they are presented,
    // the TDC word and the feed-forward in the cycle they are presented. A
    // feed-forward step outside the loop moves the integral and sets the code
    // to it.
    real integral_model;
    int  filter_checks, filter_errors;

    function automatic real clamp(input real value, input real low, input real high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    // Called just after a rising edge; each cycle presents new inputs, models
    // the update at the next rising edge and compares just after it.
    task automatic filter_cycles(input int cycles, input bit random_gear, input bit check);
        real kp_used, ki_used, offset_used, error_steps, base, fine_model;
        bit  gear_used;
        int  phase;
        kp_used     = real'(kp) / 1024.0;
        ki_used     = real'(ki) / 4096.0;
        gear_used   = gear;
        offset_used = real'(offset_next) / 256.0;
        repeat (cycles) begin
            if (random_gear && $urandom_range(0, 6) == 0) gear = !gear;
            phase       = $urandom_range(0, 7);
            tdc_phase   = 8'(1 << phase);
            tdc_count   = 3'($urandom_range(0, 7));
            ff_load     = ($urandom_range(0, 9) == 0);
            ff_step     = FF_WIDTH'($signed($urandom_range(0, 25600)) - 12800);
            offset_next = ERROR_WIDTH'($signed($urandom_range(0, 6000)) - 8064);

            error_steps = real'(8 * tdc_count + phase) + real'($signed(trims[phase])) / 256.0
                        + offset_used;
            base        = clamp(integral_model, 0.0, 1023.0)
                        + (ff_load ? real'(ff_step) / 256.0 : 0.0);
            if (filter_update) begin
                fine_model = base - (kp_used * (gear_used ? 2.0 : 1.0)
                                     + ki_used * (gear_used ? 4.0 : 1.0)) * error_steps;
                integral_model = base - ki_used * (gear_used ? 4.0 : 1.0) * error_steps;
            end else begin
                fine_model     = clamp(base, 0.0, 1023.0);
                integral_model = fine_model;
            end
            fine_model = clamp($floor(fine_model + 0.5), 0.0, 1023.0);

            @(posedge clk);
            #1;
            if (check) begin
                filter_checks++;
                if ((filter_update || ff_load) && real'(fine) != fine_model) filter_errors++;
                if (real'(filter.integral) / 65536.0 - integral_model > 0.001
                    || integral_model - real'(filter.integral) / 65536.0 > 0.001)
                    filter_errors++;
            end
            // each cycle is judged on its own step, so rounding does not add up
            integral_model = real'(filter.integral) / 65536.0;
            kp_used     = real'(kp) / 1024.0;
            ki_used     = real'(ki) / 4096.0;
            gear_used   = gear;
            offset_used = real'(offset_next) / 256.0;
        end
        ff_load = 1'b0;
    endtask

    // phase p starts at p + offsets[p] steps of the period
    real   offsets [8];
    real   planted [3][8] = '{'{0.0, 0.0,  0.0,  0.0, 0.0,  0.0,  0.0,  0.0},
                              '{0.0, 0.05, -0.05, 0.05, 0.0, 0.05, -0.05, 0.05},
                              '{0.0, 0.5,  -0.3,  0.2, -0.5, 0.4,  -0.1,  0.3}};
    string planted_name [3] = '{"correction_uniform", "correction_small", "correction_large"};

    task automatic density_run(input real step, input int samples, output real worst);
        real position, common, expected [8], residual;
        int  phase;
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);
        position     = 0.1234;
        count_enable = 1'b1;
        repeat (samples) begin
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
        // loop filter against its equations: random codes, offsets, gear and
        // feed-forward steps, then spacing trims, then feed-forward alone
        // the filter's trim tables reset to 0, right for the zero correction
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);
        filter_preset = 1'b1;
        @(negedge clk) filter_preset = 1'b0;
        integral_model = 512.0;
        filter_checks  = 0;
        filter_errors  = 0;
        @(posedge clk) #1;
        filter_update = 1'b1;
        filter_cycles(2, 1'b0, 1'b0);
        filter_cycles(400, 1'b1, 1'b1);
        report("filter_arithmetic", filter_errors == 0 && filter_checks == 400,
               $sformatf("%0d cycles with gear and feed-forward, %0d off the model",
                         filter_checks, filter_errors));

        for (int p = 0; p < 8; p++) trims[p] = CORRECTION_WIDTH'(29 * p - 110);
        filter_errors = 0;
        filter_checks = 0;
        gear          = 1'b1;
        filter_cycles(20, 1'b0, 1'b0);
        filter_cycles(100, 1'b0, 1'b1);
        gear = 1'b0;
        filter_cycles(20, 1'b0, 1'b0);
        filter_cycles(100, 1'b0, 1'b1);
        report("filter_trims", filter_errors == 0 && filter_checks == 200,
               $sformatf("%0d cycles with spacing trims, geared and not, %0d off the model",
                         filter_checks, filter_errors));
        trims = '0;

        filter_update = 1'b0;
        filter_errors = 0;
        filter_checks = 0;
        filter_cycles(100, 1'b0, 1'b1);
        report("filter_feed_forward_held", filter_errors == 0 && filter_checks == 100,
               $sformatf("%0d cycles outside the loop, %0d off the model", filter_checks,
                         filter_errors));

        foreach (planted[k]) begin
            foreach (offsets[p]) offsets[p] = planted[k][p];
            density_run(8.0 * 24248.0 / 65536.0, (1 << (WINDOW_LOG2 + 1)) + 80, worst);
            report(planted_name[k], worst <= 0.015 && (k != 0 || entries == '0),
                   $sformatf("planted errors up to %.2f step, worst residual %.4f steps",
                             planted[k][1], worst));
        end

        // the first window of 2^8 samples already writes the entries, to
        // within the count's resolution of 8/256 step
        foreach (offsets[p]) offsets[p] = planted[2][p];
        density_run(8.0 * 24248.0 / 65536.0, 256 + 40, worst);
        report("correction_first_window", worst <= 0.05,
               $sformatf("planted errors up to %.2f step, worst residual %.4f steps after 296 samples",
                         planted[2][1], worst));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// tb_analog.sv  behavioural DCO, divider and TDC for the logic bench
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_analog #(
    parameter int MMD_LATENCY = 1,
    parameter int START_EDGES = 3
) (
    input  logic       clk_ref,
    input  logic [5:0] band,
    input  logic [9:0] fine,
    input  logic [4:0] m,
    input  logic       mmd_rst,
    input  logic       bias_en,
    input  logic       dco_en,
    input  logic       byp_sel,
    output logic       fdiv,
    output logic [7:0] ph_q,
    output logic [2:0] cnt_a,
    output logic [2:0] cnt_b,
    output logic       early,
    output logic       late,
    output logic       clk_out
);

    `include "tdc_model.svh"

    localparam real T_REF_PS   = 20000.0;
    localparam real UPDATE_PS  = 100.0;      // fine-to-frequency delay after REF
    localparam real TDC_OUT_PS = 2000.0;     // TDC outputs settle after REF

    //--------------------------------------------------------------------------
    // Knobs
    //--------------------------------------------------------------------------
    // The frequency of band b at fine code c is
    //   f_top (1 + span kdco_scale (c - 512) / 1023) / (1 + band_step b)
    //   x (1 + drift (temperature - 25)) + offset_hz
    // so the fine span is span x kdco_scale of the band's mid frequency.
    real         f_top          = 0.995e9;
    real         band_step      = 0.0537;
    real         span           = 0.15;
    real         kdco_scale     = 1.0;
    real         drift          = -0.0008;   // per degree
    real         temperature    = 25.0;
    real         ramp_per_cycle = 0.0;       // degrees a REF cycle
    real         ramp_end       = 25.0;
    real         offset_hz      = 0.0;
    real         jitter_rms     = 0.01;      // DCO periods per REF cycle, random walk
    int unsigned random_state   = 32'h5E3A_0001;
    int          interval_glitch = 0;        // extra CKV periods forced into one interval
    real         sample_delay   = 0.0;       // TDC steps from REF to the TDC's sample
    bit          clock_output   = 1'b0;      // make CLK_OUT edges

    function automatic real frequency_of(input int band_code, input real fine_code);
        real f;
        f = f_top * (1.0 + span * kdco_scale * (fine_code - 512.0) / 1023.0)
          / (1.0 + band_step * real'(band_code));
        return f * (1.0 + drift * (temperature - 25.0)) + offset_hz;
    endfunction

    //--------------------------------------------------------------------------
    // Random source
    //--------------------------------------------------------------------------
    // A local xorshift keeps Icarus and Verilator on the same sequence.
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
    endfunction

    //--------------------------------------------------------------------------
    // DCO
    //--------------------------------------------------------------------------
    // phase (in DCO periods) is linear between updates, which come UPDATE_PS
    // after each REF edge. ph[0] and the CKV edges sit on integer phase.
    real  phase_base = 0.0;
    real  time_base  = 0.0;
    real  frequency  = 0.0;       // periods per ps
    bit   running    = 1'b0;
    event dco_updated;

    function automatic real phase_now();
        return phase_base + frequency * ($realtime - time_base);
    endfunction

    always @(posedge clk_ref) begin
        #(UPDATE_PS);
        if (ramp_per_cycle > 0.0 && temperature < ramp_end)
            temperature = temperature + ramp_per_cycle;
        running    = bias_en && dco_en;
        phase_base = phase_now() + (running ? jitter_rms * gaussian() : 0.0);
        time_base  = $realtime;
        frequency  = running ? frequency_of(band, real'(fine)) * 1.0e-12 : 0.0;
        if (frequency < 0.0) frequency = 0.0;
        -> dco_updated;
    end

    //--------------------------------------------------------------------------
    // Divider
    //--------------------------------------------------------------------------
    // The release counts as edge 0. With MMD_LATENCY = 0 the m present after
    // edge k sets the interval from k to k + 1, with MMD_LATENCY = 1 the one
    // from k + 1 to k + 2. The first edge is the (m + START_EDGES)th CKV edge
    // after the release.
    bit  divider_running = 1'b0;
    bit  next_known      = 1'b0;
    real next_edge_phase = 0.0;
    real last_edge_phase = -1.0e9;
    int  edge_total      = 0;
    int  pending_m       = 0;

    initial fdiv = 1'b0;

    // One process starts, stops and steps the divider, so the order of the
    // DCO update and the divider's reaction is the same in every simulator.
    always begin
        real wait_ps;
        @(dco_updated);
        if (mmd_rst || frequency <= 0.0) begin
            divider_running = 1'b0;
            next_known      = 1'b0;
        end else if (!divider_running) begin
            divider_running = 1'b1;
            pending_m       = m;
            next_edge_phase = $ceil(phase_base) + real'(m + START_EDGES - 1);
            next_known      = 1'b1;
        end
        while (divider_running && next_known) begin
            wait_ps = (next_edge_phase - phase_now()) / frequency;
            if (wait_ps < 0.0) wait_ps = 0.0;
            if ($realtime + wait_ps >= time_base + T_REF_PS - 1.0) break;
            #(wait_ps);
            if (mmd_rst) next_known = 1'b0;
            else         divider_edge();
        end
    end

    task automatic divider_edge();
        int interval;
        edge_total      = edge_total + 1;
        last_edge_phase = next_edge_phase;
        next_known      = 1'b0;
        fdiv            = 1'b1;
        fdiv           <= #(2.0 / frequency) 1'b0;
        #1;
        if (MMD_LATENCY == 0) begin
            interval = m;
        end else begin
            interval  = pending_m;
            pending_m = m;
        end
        interval        = interval + interval_glitch;
        interval_glitch = 0;
        next_edge_phase = last_edge_phase + real'(interval);
        next_known      = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // TDC
    //--------------------------------------------------------------------------
    int  sampled_total = 0;
    real tau_steps     = 0.0;

    initial begin
        ph_q  = 8'h0F;
        cnt_a = 3'd0;
        cnt_b = 3'd0;
        early = 1'b0;
        late  = 1'b0;
    end

    always @(posedge clk_ref) begin
        real        phase_ref, last_phase;
        int         total, since;
        logic [7:0] phases;
        logic [2:0] a, b;
        phase_ref  = phase_now() + sample_delay / 8.0;
        total      = edge_total;
        last_phase = last_edge_phase;
        if (divider_running && next_known && next_edge_phase <= phase_ref) begin
            total      = total + 1;
            last_phase = next_edge_phase;
        end
        since         = total - sampled_total;
        sampled_total = total;
        tau_steps     = 8.0 * (phase_ref - last_phase);
        if (tau_steps > 1000.0) tau_steps = 1000.0;
        tdc_word(tau_steps, 0.0, phases, a, b);
        ph_q  <= #(TDC_OUT_PS) phases;
        cnt_a <= #(TDC_OUT_PS) a;
        cnt_b <= #(TDC_OUT_PS) b;
        early <= #(TDC_OUT_PS) (since >= 2);
        late  <= #(TDC_OUT_PS) (since == 0);
    end

    //--------------------------------------------------------------------------
    // Output clock
    //--------------------------------------------------------------------------
    // A glitch-free select of two enables, each set on its own clock's
    // falling edge once the other is off. DCO edges are made only when
    // clock_output is set, because they cost one event a half period, and
    // without them CLK_OUT is REF or low.
    logic dco_clock  = 1'b0;
    logic ref_enable = 1'b1;
    logic dco_enable = 1'b0;

    always begin
        real half_wait;
        int  half;
        if (!(clock_output && running && frequency > 0.0)) begin
            dco_clock = 1'b0;
            @(dco_updated);
        end else begin
            half_wait = (($floor(2.0 * phase_now()) + 1.0) / 2.0 - phase_now()) / frequency;
            if ($realtime + half_wait < time_base + T_REF_PS - 1.0) begin
                #(half_wait + 0.001);
                half      = $rtoi($floor(2.0 * phase_now()));
                dco_clock = (half % 2 == 0);
            end else begin
                @(dco_updated);
            end
        end
    end

    always @(negedge clk_ref)   ref_enable <= byp_sel && !dco_enable;
    always @(negedge dco_clock) dco_enable <= !byp_sel && !ref_enable;

    assign clk_out = clock_output ? ((clk_ref && ref_enable) || (dco_clock && dco_enable))
                                  : (byp_sel && clk_ref);

endmodule

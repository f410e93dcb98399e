//------------------------------------------------------------------------------
// tdc_model.svh  behavioural TDC capture for the testbenches
//------------------------------------------------------------------------------
// Times are in TDC steps (1/8 DCO period) from the last fdiv edge. ph[i]
// rises at step i of every period, the counter steps on ph[0] and saturates
// at 7, the shadow copies it on ph[4], capture B samples the counter on the
// first ph[6] after ref and capture A samples the shadow on the first ph[2].

function automatic real wrap8(input real value);
    return value - 8.0 * $floor(value / 8.0);
endfunction

function automatic logic [2:0] counter_at(input real time_steps);
    // before the fdiv edge the counter still holds the old saturated count
    if (time_steps < 0.0)  return 3'd7;
    if (time_steps >= 56.0) return 3'd7;
    return 3'($rtoi($floor(time_steps / 8.0)));
endfunction

task automatic tdc_word(
    input  real        tau,
    input  real        skew,
    output logic [7:0] phases,
    output logic [2:0] count_a,
    output logic [2:0] count_b
);
    real sample, strobe_b, strobe_a;
    sample = tau + skew;
    for (int i = 0; i < 8; i++) phases[i] = (wrap8(sample - real'(i)) < 4.0);
    strobe_b = 6.0 + 8.0 * ($floor((tau - 6.0) / 8.0) + 1.0);
    strobe_a = 2.0 + 8.0 * ($floor((tau - 2.0) / 8.0) + 1.0);
    count_b  = counter_at(strobe_b);
    count_a  = counter_at(strobe_a - 6.0);
endtask

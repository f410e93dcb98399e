..
   ------------------------------------------------------------------------------
   ci_budget.rst  CPU time of each bench and of the loop bench's runs
   ------------------------------------------------------------------------------

SEMRA CI time budget
====================

1 Budget
--------

CI runs ``signoff run`` on ``signoff/semra.toml``, which runs every bench at
the three corners, about eight ngspice runs at a time, one thread each. CI
must take at most 45 minutes on 8 cores and 180 CPU minutes in all, and no
ngspice run may take more than 30 CPU minutes. The table below gives each
bench's CPU minutes at each corner as the bench printed them in the
fresh-clone CI run of commit 259d115 (empty HOME, nothing else on the
machine). All figures are schematic. That run spent 48 minutes in its spec
check and was stopped in its faults check. The next fresh-clone run, of
commit d46bb5c, printed 60.1 minutes of wall time and 315.4 CPU minutes in
all (spec check 45 minutes, faults check 13), so CI is over its budget
(``ci-budget`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - ``dco`` (192 points, two common-mode starts, two starts from en and
       the logic-supply ripple case)
     - 8.2
     - 8.2
     - 8.8
   * - ``tdc`` (band search, calibration, 104-reference sweep with the real
       divider, fill run)
     - 11.2
     - 10.9
     - 16.1
   * - ``mmd`` (top DCO frequency, then moduli 5 to 20 and the crossing
       sequence at 1.1 times it)
     - 2.1
     - 2.0
     - 2.8
   * - ``model`` (fits with the DCO noise run, then 23 model runs)
     - 14.2 (noise 1.7)
     - 13.2 (noise 1.7)
     - 15.8 (noise 1.8)
   * - ``loop`` (fit, step run, behavioural settling run; section 2)
     - 50.4 (6.9, 16.2, 27.3)
     - 52.4 (11.6, 15.6, 25.3)
     - 56.6 (7.7, 19.9, 28.9)

The ``bias``, ``d2s`` and ``clk_switch`` decks were not run, because no row
uses them. The ``logic`` bench (``tb/run.sh``, Icarus and Verilator) and its
planted fault take about 6 CPU minutes each, and ``tests/`` under 1 minute;
the ``model`` bench runs once more at each corner for the model-row fault.
The plan's shares are dco 4, tdc 5, mmd 1, model 8 and loop 15 CPU minutes a
corner, and logic 3.

2 The loop bench
----------------

The loop bench makes its runs in the order below; the step run and the
settling run go side by side, so the bench's wall time is the fit's plus the
longer of the two. The table gives each run's CPU minutes as the bench
prints them (``fit_cpu_min``, ``step_cpu_min``, ``settle_cpu_min``), from
runs loop_tt_step and loop_tt_settle at tt, loop_ss_hot1 at ss_hot, and
loop_ff_cold_step and loop_ff_cold_settle at ff_cold. Runs that made the
step or the settling run alone repeat the fit, and the fit given is that of
the step run, which fits both bands. Every run shared the machine with six
to eight other ngspice processes.

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - tt
     - ss_hot
     - ff_cold
   * - Fit
     - band run (four bands at fine 512 in one 58 ns run), fine 512 of the
       chosen band from the ring kick (147 ns, state saved), fine 256 and
       768 from that state (63 ns each), the step run's state at the code
       of 0.8 GHz (63 ns, saved again); DCO, d2s_buffers and TDC held still
     - 4.5
     - 5.9
     - 6.9
   * - Step run
     - whole analog top on transistors from the saved state, logic warm
       start, 28 REF cycles (570 ns) at 25 ps steps
     - 16.2
     - 15.1
     - 19.0
   * - Settling run
     - behavioural DCO and divider, TDC, d2s_buffers, clock switch and
       their kit buffers on transistors, fractional 15.37, until the lock
       flag (1.9 us after loop close at each corner) at 26 ps steps
     - 23.5
     - 23.3
     - 26.7
   * - Whole bench
     -
     - 44.2
     - 44.3
     - 52.6

The bench is three times over its share of 15 CPU minutes a corner at every
corner, and no single run is over 30 minutes. The whole settling run on
transistors is not in CI: ``make loop-settle`` made it at tt in 72.7 CPU
minutes, beside a behavioural run with the same waits that took 78.8 CPU
minutes to its 200-cycle bound without locking (run loop_settle_tt, design
notes 6.23 and 6.24).

3 What sets the loop's time
---------------------------

The closed-loop deck cost 2.7 CPU s a simulated ns before this change and
costs about 1.4 now at 50 steps a DCO period (design notes 6.13 and 6.14).
The main cause was ngspice's own rule that cuts trtol to 1 for the whole deck
when any XSPICE device is present; with the default of 7 restored, the deck
steps at its cap. What remains is the device count (about 1,000 MOSFETs,
each with five equations and evaluated at every Newton iteration),
5.2 iterations a point with the ring running, and the cap of 25 ps that
frequency figures need.

The settling run's length is set by the lock flag. At tt the loop pulled in
within 30 REF cycles, but six single samples after that read 8 to 25 steps
off (TDC count errors, review D6) and each restarted the 64-cycle lock count,
so the run took 176 samples instead of about 95 and twice its CPU time.
With the behavioural phases at the ring's swing (design note 6.18) no such
sample appears, and the flag comes 1.9 us after the loop close at each
corner. The settling run then costs 23 to 27 CPU minutes for 2.4 us, or
0.6 to 0.7 CPU s a simulated ns, and the step run 1.6 to 2.0 CPU s a
simulated ns at the outer corners against 1.35 at tt in an earlier run
(loop_tt1), all on the loaded machine.

..
   ------------------------------------------------------------------------------
   ci_budget.rst  CPU time of each bench and of the loop bench's runs
   ------------------------------------------------------------------------------

SEMRA CI time budget
====================

1 Budget
--------

CI runs ``signoff run`` on ``signoff/semra.toml``, which starts every bench
at the three corners at once, one ngspice thread each. CI must take at most
45 minutes on 8 cores and 180 CPU minutes in all, and no ngspice run may take
more than 30 CPU minutes. The table below gives each bench's CPU minutes at
tt and at the outer corners, with the run that gave them. All figures are
schematic, measured on the shared machine with six to eight busy cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Other corners
     - Run
   * - ``dco`` (192 points, two common-mode starts, two starts from en and
       the logic-supply ripple case)
     - 6.1 min
     - 5.8 min (ss_hot), 5.6 min (ff_cold)
     - ``cpu_s`` printed by ``signoff sim`` at each corner, with about six
       other ngspice runs on the machine; the bench before these cases took
       6.8, 6.8 and 6.6 min in similar conditions, against 3.6 min in CI
   * - ``tdc`` (band search, calibration, 104-reference sweep with the real
       divider, fill run)
     - 10.3 and 11.7 min in two runs
     - 10.6 min (ss_hot), 15.7 min (ff_cold)
     - ``cpu_s`` printed by ``signoff sim`` at each corner, with six to seven
       other ngspice runs on the machine; the bench before this one took
       9.6 min at tt on the same machine against 4.1 min in CI
   * - ``model/dco_noise.py`` near 0.8 GHz (30 kicks, 16 bias points), part
       of the ``model`` bench's fit
     - 1.7 min
     - 1.3 min (ss_hot), 1.2 min (ff_cold)
     - ``noise_cpu_s`` printed by the tool, with about six other ngspice
       runs on the machine
   * - ``mmd`` (top DCO frequency, then moduli 5 to 20 and the crossing
       sequence at 1.1 times it)
     - 2.5 min
     - 1.9 min (ss_hot), 2.9 min (ff_cold)
     - ``cpu_s`` printed by ``signoff sim`` at each corner, with six to seven
       other ngspice runs on the machine
   * - ``bias``, ``d2s``, ``clk_switch`` decks
     - under 1 min each
     - under 1 min each
     - ``signoff sim`` at each corner
   * - ``loop`` (section 2)
     - 44.2 min
     - 44.3 min (ss_hot), 52.6 min (ff_cold)
     - ``signoff sim signoff/semra.toml loop`` at each corner, runs named in
       section 2; over its 15-minute share
   * - ``model``, fits (DCO run of 270 ns, warm run, TDC and divider run)
       and 23 model runs
     - 8.1 min (fits), 0.07 min (model runs)
     - 7.8 min (ss_hot), 11.0 min (ff_cold) for the fits; model runs
       under 0.1 min
     - ``fit_cpu_min`` and ``model_cpu_s`` printed by ``signoff sim ...
       model`` at each corner, one corner at a time on a machine shared with
       other runs; over its 8-minute share
   * - ``tests/`` (pytest) and ``tb/run.sh``
     - under 1 min and about 3 min
     - none
     - CI log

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

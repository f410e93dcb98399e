..
   ------------------------------------------------------------------------------
   ci_budget.rst  CPU time of each bench and of the loop bench's runs
   ------------------------------------------------------------------------------

SEMRA CI time budget
====================

1 Budget
--------

CI runs ``signoff run`` on ``signoff/semra.toml``, which runs the block and
model benches at the five corners and the loop bench at tt, ss_cold and
ff_hot, about eight ngspice runs at a time, one thread each. CI must take at
most 45 minutes on 8 cores and 240 CPU minutes in all, faults included, and
no ngspice run may take more than 30 CPU minutes.

Run S1, ``signoff run signoff/semra.toml`` on commit 5bf5b14 in the working
tree (build and ``tests/`` not included), took 31.3 minutes of wall time and
124.5 CPU minutes: spec check 19.4 minutes, faults check 11.9. About 16
minutes of its wall time went to the settling run at ss_cold, which stopped
advancing after 4.9 CPU minutes and was stopped with a kill (design note
6.33). The loop bench's time-out is now 45 minutes.

The fresh-clone run of ``.ci/run`` on commit 909b486 (empty HOME, nothing
else on the machine) took 29.0 minutes of wall time and 135.8 CPU minutes in
all: spec check 14.7 minutes, faults check 13.2, the rest the build and
``tests/``. It ended SIGNOFF OPEN with every failing row on the pending list
and the three faults caught. The fresh-clone run of commit 7eb5497 took
28.5 minutes and 123.2 CPU minutes, with two to four bench runs outside CI
beside it for part of the time. Both are within the budget on this machine.

The table below gives the CPU time that each bench printed at each corner in
run S1, in minutes. The ``loop`` bench printed its fit, step and settling
runs separately; at ss_cold its settling run came from run i5_loop_ss_cold.
The ``model`` bench printed its fit and its whole run (``fit_cpu_min``,
``cpu_min``).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``dco`` (sweep with the real next stages, starts, drift)
     - 5.3
     - 4.8
     - 5.3
     - 6.9
     - 5.1
   * - ``band_settle``
     - 4.0
     - 3.8
     - 4.0
     - 4.9
     - 4.1
   * - ``tdc``
     - 0.8
     - 0.8
     - 0.9
     - 1.3
     - 1.0
   * - ``mmd``
     - 0.25
     - 0.23
     - 0.24
     - 0.30
     - 0.25
   * - ``model`` (fit, whole bench)
     - 2.0, 2.0
     - 1.9, 2.0
     - 2.1, 2.1
     - 1.8, not run
     - 2.1, 2.1
   * - ``loop`` (fit, step, settling)
     - 0.7, 1.2, 3.7
     - not run
     - 0.8, 1.2, 9.3
     - not run
     - 0.8, 1.2, 7.0

The faults check reran the ``model`` bench at five corners for
``tdc_sampler_phase``, the ``band_settle`` bench at five corners for
``band_plate_floating`` and the ``logic`` bench once.

The three-corner CI of the earlier ring, the fresh-clone run of commit
3966381, took 24.8 minutes and 131.0 CPU minutes, and six such runs spread
from 122.8 to 173.3 CPU minutes with the host's speed.

1.1 Run S2 on a slower host
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI on the landing's host took 364 CPU minutes and 94 minutes of wall time
for commit a0e8049, against 136 and 29 here for commit 909b486, and failed
because the ``band_settle`` bench passed its 15-minute time-out (design
note 6.37). The host of run S2 was slower still. Alone it took 55 CPU s
for the ``mmd`` bench at tt (15 in run S1) and 588 for ``band_settle`` at
ss_hot, and with all eight runs side by side a run took about twice its
CPU time alone (``band_settle`` at ss_hot 1,276 s). Its figures are
therefore not comparable with section 1's, and the budget of 45 minutes
and 240 CPU minutes, set for the host of section 1, was not measured on
it.

Two changes cut the cost of the benches that load the ring. The TDC's
input stage stands for the whole TDC as the ring's load in the ``dco``
and ``band_settle`` benches and the model's DCO fit (design note 1.28),
which halved a ``band_settle`` settling run (118.9 against 247.7 CPU s,
runs ``front/full`` and ``front/front``), and the band search of
``band_settle`` ends at band 28. With the TDC fix of design note 4.21 the
settling run at ss_cold now stops at the lock flag like the others. The
time-outs are 90 minutes for ``loop`` and 60 for ``dco``, ``band_settle``,
``model`` and ``tdc``.

Run S2, ``signoff run signoff/semra.toml`` started on commit 1f3cfcf, took
62.3 minutes for the spec check. The table gives the CPU time that each
bench printed there, in minutes, all eight slots busy. The ``loop`` bench
printed its fit, step and settling runs separately.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``dco``
     - 15.2
     - 13.9
     - 15.3
     - 22.7
     - 13.7
   * - ``band_settle``
     - 22.8
     - 21.3
     - 21.3
     - 25.1
     - 21.4
   * - ``tdc``
     - 6.0
     - 5.8
     - 6.5
     - 12.1
     - 8.0
   * - ``mmd``
     - 1.1
     - 1.0
     - 1.1
     - 1.3
     - 1.0
   * - ``model`` (whole bench)
     - 12.6
     - 11.9
     - 12.8
     - 17.2
     - 14.1
   * - ``loop`` (fit, step, settling)
     - 4.6, 9.2, 29.9
     - not run
     - 5.0, 9.1, 29.0
     - not run
     - 5.2, 9.3, 30.2

The fresh-clone run of ``.ci/run`` on commit 07c8c89 (empty HOME, on the
host of run S2 with nothing beside it) took 100.0 minutes of wall time and
537.9 CPU minutes: spec check 62.2 minutes, faults check 36.4. It ended
SIGNOFF OPEN with exit 0, every failing row on the pending list, the three
faults caught and 478 tests passed. On this host that is over the budget
of 45 and 240, and under the landing's limit of 120 minutes. Commit
d6a1998 then added ``patience = 2``.

The fresh-clone run of ``.ci/run`` on commit 46111d1 (empty HOME, on an
8-core host with nothing beside it) took 60.8 minutes of wall time and
301.0 CPU minutes: spec check 31.1 minutes, faults check 28.8. It ended
SIGNOFF OPEN with exit 0, every failing row on the pending list, the three
faults caught and 481 tests passed. The longest runs were the loop bench's
settling runs, 11.1 to 11.7 CPU minutes, and its whole bench took 18.1 to
18.9 at tt, ss_cold and ff_hot; the model bench took 5.8 to 7.4 at each
corner. The same run on commit 7d00f60 took 59.7 minutes and 312.6 CPU
minutes (spec check 33.1, faults check 25.6), with the same verdict. Both
are over the budget of 45 minutes and 240 CPU minutes (``ci-budget`` in
``signoff/pending``), and under the landing's limit of 120 minutes.

Run S2's faults check took 60 minutes and stopped the ``band_plate_floating``
fault at signoff's time-out with its fifth corner running, after a
fresh-clone CI had started beside it (design note 6.37).

The settling runs took 29 to 30 CPU minutes each there, at the limit of
30 for one run, on a host where the same run took 3.7 CPU minutes at tt in
run S1.

2 The loop bench
----------------

The figures of this section and the next were taken on the machine of the
earlier CI runs, 2.2 to 2.5 times slower a run than that of section 1. The
loop bench makes its runs in the order below. The settling run starts as
soon as its band is fitted, and the step run's fit and the step run go on
beside it (design note 6.28). Ahead of the divider's release both closed-loop runs use
short REF cycles, which only step the logic through its start, and each
differs from a regular cycle by whole DCO periods (design note 6.26).

The table gives each run's CPU minutes as the bench prints them
(``fit_cpu_min``, ``step_cpu_min``, ``settle_cpu_min``), before and after
that change. At tt they come from run base_tt (commit 7df27c1) and run
loopcost_tt. At ff_cold they come from run loopcost_ff_cold, and the
landed bench's fit and settling run from run base_ff_cold_settle, which ran
beside it, and its step run from run base_ff_cold_step. The other runs
shared the machine with five to seven other heavy processes. Run
base_ff_cold_step ran later beside one to three, so its figure is low
against the others, and the whole bench before at ff_cold is the sum of
the three runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - Fit
     - band run (four bands at fine 512 in one 58 ns run), fine 512 of the
       chosen band from the ring kick (147 ns, state saved), fine 256 and
       768 from that state (67 ns each), the step run's state at the code
       of 0.8 GHz (67 ns, saved again); DCO, d2s_buffers and TDC held
       still; unchanged
     - 6.4
     - 6.6
     - 6.2
     - 7.4
   * - Step run
     - whole analog top on transistors from the saved state, logic warm
       start with REF edges 0 to 8 about 5 ns apart, 27 REF edges (430 ns,
       570 ns before) at 25 ps steps
     - 17.0
     - 12.5
     - 19.7
     - 15.4
   * - Settling run
     - behavioural DCO and divider, TDC, d2s_buffers, clock switch and
       their kit buffers on transistors, fractional 15.37, REF edges 0 to
       15 4.5 to 5.7 ns apart, until 1.5 REF cycles after the lock flag
       (2.16 us, 2.40 us before) at 26 ps steps
     - 28.5
     - 25.6
     - 32.7
     - 29.1
   * - Whole bench
     -
     - 51.8
     - 44.7
     - 58.6
     - 51.8

The step run with the final REF placement took 12.4 CPU minutes at tt (run
loopcost_arm_tt) and 10.4 at ss_hot beside one other heavy process (run
loopcost_ss_hot_step, whose fit took 12.1 for two bands). The change saves
27% of the step run at tt and at least 22% at ff_cold, and 10 to 11% of the
settling run, and the bench stays about three times over its share of 15 CPU
minutes a corner. What is left is the settling run's 2.1 us from the
divider's release to the lock flag, which the pull-in from its 16-step start
and the logic's own 64-cycle lock count set, at about 0.7 CPU s a simulated
ns, and the step run's 19 regular REF cycles, which the logic's loop close
and the 12 samples after the step need (design note 6.25). No single run is
over 30 minutes.

The whole settling run on transistors is not in CI: ``make loop-settle``
made it at tt in 34.7 CPU minutes on the machine of section 1, its last 15
minutes beside a CI run, which is over the 30 that one run may take in CI.
The behavioural run beside it, with the same waits, took 11.7 (run
loop_settle_tt of commit 7e01261, design note 6.30).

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
corner. The settling run then cost 23 to 27 CPU minutes for 2.4 us, or
0.6 to 0.7 CPU s a simulated ns, and the step run 1.6 to 2.0 CPU s a
simulated ns at the outer corners against 1.35 at tt in an earlier run
(loop_tt1), all on the loaded machine. With the short REF cycles of
section 2 the settling run simulates 2.16 us and the step run 430 ns.

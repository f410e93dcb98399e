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
ngspice run may take more than 30 CPU minutes.

The fresh-clone CI run of commit 3966381 (empty HOME, nothing else on the
machine) took 24.8 minutes of wall time and 131.0 CPU minutes in all: spec
check 17.4 minutes, faults check 6.2, the rest the build and ``tests/``.
The longest single run, the settling run at ff_cold, took 10.4 CPU minutes.
CI is within its budget on this machine.

The run of commit b274646, before the loop and model benches made their
independent runs side by side (design notes 6.28 and 7.51), took 24.7
minutes and 122.8 CPU minutes (spec check 17.2, faults 6.4), with two bench
runs outside CI beside it for its last 7 minutes. In CI the side-by-side
runs put more runs on the machine than it has cores, so they saved no wall
time. The CPU time rose from 122.8 to 131.0 minutes, which lies within the
spread between runs of one commit given below, so no cost of theirs was
shown either way. They shorten a bench run alone, as while designing. The run of commit 7a8e266 took 27.8 and 149.3, because
the two transistor runs of ``make loop-settle`` shared the machine for the
first 14 minutes of its spec check. The run of commit 2aa53da, which
changed only documents after commit 3966381 and had the machine to itself,
took 32.9 minutes and 173.3 CPU minutes (spec check 24.1, faults 7.5). Every
bench took about 35% more CPU time there than in the run of 3966381,
including those whose simulations did not change, so the machine's own
speed moves these figures by that much from run to run, and the budget is
met with 4% to spare in the slowest run. All four printed the same figure
for every row.

The table below gives each bench's CPU minutes at each corner as the bench
printed them in the run of commit 3966381, beside those of the run of
commit 5c06e8e on the machine of the earlier runs. The benches did the same
simulations in both, and that machine took 2.2 to 2.5 times the CPU time
for each, so its CI took 54 to 60 minutes and 282 to 293 CPU minutes. All
figures are schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Earlier machine (tt, ss_hot, ff_cold)
   * - ``dco`` (192 points, two common-mode starts, two starts from en and
       the logic-supply ripple case)
     - 2.9
     - 2.9
     - 3.0
     - 7.5, 7.4, 7.7
   * - ``tdc`` (band search, calibration, 104-reference sweep with the real
       divider and fill run, both from the calibration's state)
     - 3.5
     - 3.3
     - 5.7
     - 8.7, 8.7, 12.8
   * - ``mmd`` (top DCO frequency, then moduli 5 to 20 and the crossing
       sequence at 1.1 times it)
     - 0.7
     - 0.7
     - 0.9
     - 2.1, 2.0, 2.6
   * - ``model`` (fits with the DCO noise run, then 23 model runs)
     - 6.1 (noise 1.1)
     - 5.5 (noise 1.0)
     - 6.9 (noise 0.8)
     - 13.4, 12.4, 14.9
   * - ``loop`` (fit, step run, behavioural settling run; section 2)
     - 17.8 (2.0, 5.9, 9.9)
     - 18.6 (3.8, 5.5, 9.2)
     - 20.6 (3.2, 6.9, 10.4)
     - 42.9, 44.5, 48.8

The benches sum to 99 CPU minutes, the loop bench alone to 57. The
``bias``, ``d2s`` and ``clk_switch`` decks were not run, because no row
uses them. The ``logic`` bench (``tb/run.sh``, Icarus and Verilator) took
4.0 CPU minutes in a run of its own beside one other, and its planted fault
reruns it. The ``model`` bench runs once more at each corner for the
model-row fault, about 18 CPU minutes. The plan's shares are dco 4, tdc 5,
mmd 1, model 8 and loop 15 CPU minutes a corner, and logic 3, so the loop
bench alone stays above its share. The spec check's wall time is set by the
loop bench: its fit, then the settling run, with the step run's fit and the
step run beside it. The faults check comes after it and is set by the three
model runs.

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

..
   ------------------------------------------------------------------------------
   ci_budget.rst  CPU time of each bench at the typical corner
   ------------------------------------------------------------------------------

SEMRA CI time budget
====================

1 Budget
--------

CI runs ``signoff run`` on ``signoff/semra.toml``, which starts every bench at
the three corners at once, one ngspice thread each. The wall time of CI is set
by the longest bench, the ``loop`` bench at tt, whose settling run is the whole
transistor deck. The table below gives the CPU minutes of each bench at tt, as
printed by the bench or read from its log, with the run that gave them. All
figures are schematic.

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
   * - ``loop``, lean fit (nine DCO runs)
     - 2.9 min
     - 2.6 min (ss_hot), 3.1 min (ff_cold)
     - ``fit_cpu_min`` printed by ``signoff sim ... loop`` at each corner
   * - ``loop``, transistor step run (2.67 us, DCO running from 0.81 us)
     - 60 min
     - 58 min (ss_hot)
     - ``step_cpu_min`` printed by ``signoff sim ... loop`` with three corners
       running at once (four ngspice threads)
   * - ``loop``, transistor settling run at tt (stops 2 cycles after the lock
       flag, 2.9 us)
     - about 64 min (67 min wall)
     - not run in CI
     - the same run; its printed ``settle_cpu_min`` (124) also counted the
       step run, which ended while it ran, and the bench now takes each run's
       own resource usage
   * - ``model``, fits (DCO run of 270 ns, warm run, TDC and divider run)
       and 23 model runs
     - 8.1 min (fits), 0.07 min (model runs)
     - 7.8 min (ss_hot), 11.0 min (ff_cold) for the fits; model runs
       under 0.1 min
     - ``fit_cpu_min`` and ``model_cpu_s`` printed by ``signoff sim ...
       model`` at each corner, one corner at a time on a machine shared with
       other runs; over its 8-minute share
   * - ``tests/`` (pytest) and ``tb/run.sh``
     - 3 s and about 2 min
     - none
     - CI log

The step and settling runs of the ``loop`` bench run side by side, so the wall
time of CI is set by the settling run at tt, about 70 minutes with the fit
(an estimate: the two fresh-clone CI runs of this change shared the machine
and took 87 and 91 minutes).
That misses the aim of 30 minutes. The closed-loop deck costs about 19 CPU
minutes for each us with the DCO running (KLU, no bypass), and the settling
run needs about 2 us of it: 0.4 us from DCO enable to loop close, about 0.3 us
of pull-in and 1.28 us of lock count. The cost per time step is the item to
bring down next.

2 What sets the loop's time
---------------------------

ngspice evaluates every device whose terminals move at every time step, and the
ring forces steps of 25 ps (50 a DCO period). The cost of the deck is therefore
the number of devices on DCO-rate nets, times about four Newton iterations a
step. ``.options bypass=1`` skipped devices whose terminals were still, but it
also gave a false operating point (design note 6.12) and is no longer used;
without it the deck costs about 20% more. The first-cut TDC (430 devices) and divider (785 devices,
mostly kit flip-flops) cost 0.4 and 1.2 s of CPU per simulated ns against
0.09 s for the whole DCO with its bias and output buffers, which would have made
the settling run take hours. Both were redrawn as lean transistor-level cells.

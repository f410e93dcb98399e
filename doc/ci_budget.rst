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
   * - ``dco`` (192 points and two common-mode starts)
     - 3.2 min
     - 3.3 min (ss_hot), 3.3 min (ff_cold)
     - ``cpu_s`` printed in the CI run of this commit
   * - ``tdc`` (16-period sweep, vernier and fill runs)
     - 4.2 min
     - 4.4 min (ss_hot), 5.8 min (ff_cold)
     - ``cpu_s`` printed in the CI run of this commit
   * - ``mmd`` (moduli 5 to 20 and the crossing sequence)
     - 0.7 min
     - 0.6 min (ss_hot), 1.1 min (ff_cold)
     - ``cpu_s`` printed in the CI run of this commit
   * - ``bias``, ``d2s``, ``clk_switch`` decks
     - under 1 min each
     - under 1 min each
     - ``signoff sim`` at each corner
   * - ``loop``, lean fit (nine DCO runs)
     - 3.2 min
     - 2.8 min (ss_hot), fails at ff_cold
     - ``fit_cpu_min`` printed in the CI run of this commit
   * - ``loop``, transistor step run (2.5 us)
     - about 42 min
     - about 42 min (ss_hot)
     - time between the step deck's and its log's file times in the CI run
       of this commit (one ngspice thread at full load)
   * - ``loop``, transistor settling run at tt
     - 21 to 27 min for each us with the DCO running, about 6 min for the
       first 1 us with the DCO off, so about 80 to 95 min for a lock near
       3 us
     - not run in CI
     - progress of a copy of CI's deck, read off ngspice's output; an
       estimate, not a finished run
   * - ``tests/`` (pytest) and ``tb/run.sh``
     - 3 s and about 2 min
     - none
     - CI log

The step and settling runs of the ``loop`` bench run side by side, so the wall
time of CI is set by the settling run at tt, estimated above at 85 to 100
minutes. That misses the aim of an hour; the loop deck's cost per time step is the item to bring down
next (46 kit buffers at the logic boundary and 232 TDC devices are evaluated at
every step).

2 What sets the loop's time
---------------------------

ngspice evaluates every device whose terminals move at every time step, and the
ring forces steps of 25 ps (50 a DCO period). The cost of the deck is therefore
the number of devices on DCO-rate nets. With ``.options bypass=1`` a device whose
terminals are still is skipped, so logic that moves only at the 50 MHz reference
rate is nearly free. The first-cut TDC (430 devices) and divider (785 devices,
mostly kit flip-flops) cost 0.4 and 1.2 s of CPU per simulated ns against
0.09 s for the whole DCO with its bias and output buffers, which would have made
the settling run take hours. Both were redrawn as lean transistor-level cells.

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

BUDGET_TABLE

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

=====================================
SEMRA Plan Review Findings and Cases
=====================================

1. Design
=========

SEMRA is a fractional-N all-digital PLL for the SKY130 PDK. It synthesises
0.4 to 0.8 GHz from a 50 MHz reference in 763 Hz steps, with a ring DCO, an
8-phase TDC with a CKV counter, a multi-modulus divider driven by a MASH 1-1-1
and a PI loop filter in the logic. It runs from 1.8 V ±5% over -40 to 125 °C.

The plan review raised twelve findings (R1 to R12). A second reading of the
plan raised five further failing cases (C1 to C5), none of which had been
simulated when they were written. The review of the first transistor loop
raised rows D1 to D18 (section 3), and the review after calibration, model
and corners raised rows E1 to E9 (section 6). This record keeps each one
with its fix and the test or run that covers it.

2. Findings and Cases
=====================

The table below lists every finding and case. A covering test is named only
where it is in the repository; "not built yet" marks a part that is still
pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 32 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - PI gains set from the open-loop crossover (0.126 of the error per
       cycle) close the loop at 1.5 to 2.1 MHz for 0 to 2 cycles of latency,
       with up to 3.2 dB of peaking. The 2.4 to 3.3 MHz noise bandwidth lets
       TDC quantisation alone reach 14 to 16 ps.
     - The latency is fixed at one REF cycle. The TDC word is captured on the
       falling REF edge and the filter output is registered on the next
       rising edge. The proportional and integral paths remove 0.080 and
       0.0025 of the error per cycle, which gives 1.00 MHz, 1.9 dB of
       peaking, a 1.6 MHz noise bandwidth and 0.91 to 1.09 MHz over KDCO
       ±10%.
     - ``tests/test_loop_gain.py`` computes the closed loop from KP_DEFAULT
       and KI_DEFAULT in ``rtl/semra_pkg.sv`` with KDCO at 0.9, 1.0 and 1.1 of
       nominal. The ``model`` bench measures ``bandwidth`` and ``peaking`` at
       0.4, 0.6 and 0.8 GHz, KDCO x0.9 to x1.1, at tt, ss_hot and ff_cold.
   * - R2
     - high
     - In integer mode the DCO jitter (about 0.6 ps per REF cycle) is tiny
       next to the 156 ps TDC step. With the set point on a code the error
       reads 0 across a whole step, and the phase wanders in band for about
       40 ps rms.
     - The set point is placed on a code boundary (31.5), so the quantised
       error is never 0 and the loop dithers across one threshold, for about
       9 to 11 ps before DCO noise. The jitter figure is taken from a
       time-domain run with the quantiser, not from a formula.
     - The logic bench's ``cold_start_*`` cases assert that codes 31 and 32
       both appear in integer lock and that every error is exactly 0.5 step
       over 300 cycles. The ``model`` bench's ``jitter_integer`` run is the
       time-domain run with the quantiser.
   * - R3
     - high
     - A single counter capture on REF retimed by CKV decides on the CKV edge
       where the counter steps and the phase code wraps. At the old set point
       (code 32) 10 to 20% of integer-lock samples carry an 8-step error. The
       retiming delay also costs 2 to 3 counts of the 3-bit range, so codes
       above about 40 saturate under the MASH wander.
     - The counter is captured twice, on REF retimed by ph[2] and by ph[6],
       half a CKV period apart. ``tdc_decode`` uses the capture taken at
       least a quarter period away from its counter transition and corrects
       for that strobe's known delay, which keeps the full range 0 to 63.
     - ``benches/tdc.py`` moves REF against the ring in 0.075-code steps and
       prints ``transfer_errors`` and ``codes_seen``. ``tb/tb_tdc_decode.sv``
       cases ``wrap_7_to_0`` and ``wrap_3_to_4`` skew the captures around the
       counter wraps.
   * - R4
     - high
     - After a cycle slip (a Hold that drifts into ``late``, an ``early``, or
       a missed apply) the divider MASH has taken one step more than the REF
       replica, and nothing realigns them. The cancelled error keeps the raw
       MASH wander (about 10 codes rms) and lock never returns.
     - Leaving Hold, and every ``early`` or ``late`` in fractional mode, runs
       the loop-close step again. The divider is held in reset (FDIV
       stopped), both MASHes are cleared, the restart is phase-aligned and
       the replica starts on the matching REF cycle. ``lol`` stays sticky for
       firmware while ``lock`` returns by itself.
     - Logic bench cases ``hold_50us`` and ``hold_1000us`` (fractional lock
       at F = 0.37, Hold for 2,500 or 50,000 cycles with the DCO one code
       slow, relock within 8 µs) and
       ``forced_late`` (one forced ``late``, one loop close, lock back within
       8 µs). A comparison of the two MASH states in the model is not built
       yet.
   * - R5
     - high
     - A switch from integer to fractional mode changes the ratio by F (up
       to 12.5% at N = 8) with no feed-forward. At N = 8 and F = 0.9 the
       phase error peaks near 6 periods, outside the TDC range, and lock is
       lost.
     - A mode change between integer and fractional with nonzero F is
       handled as a frequency-word change of ±F, with feed-forward, a band
       check and an aligned replica start.
     - Logic bench cases ``mode_*``: switches at (N = 8, F = 0.9) and
       (N = 15, F = 0.99) in both directions, in lock and during the loop
       close.
   * - R6
     - high
     - The spur budget at F = 1/64 left out TDC quantisation. The sub-period
       phase at each REF edge is frac(nF), so the quantisation error is a
       one-step sawtooth at 6.25 MHz (0.25 rad) that the old gains pass at
       -32 dBc. An uncorrected phase-spacing error of ±0.05 step already
       gives -30 to -33 dBc at 781 kHz.
     - With the R1 gains the 6.25 MHz spur is about -37 dBc. The 8-entry
       phase-spacing correction in ``tdc_decode`` (background code-density
       count in fractional mode) must hold the residual within 0.015 step
       (2.3 ps at 0.8 GHz). If it cannot, the design is changed and the
       limit is kept.
     - ``rtl/tdc_correct.sv``. ``tb/tb_fractional.sv`` plants spacing
       errors in fractional lock and prints the residual (the 0.5-step
       pattern is a listed miss, see ``signoff/pending``). The ``model``
       bench's ``fractional_spur`` run at F = 1/64 with the fitted
       thresholds at every corner.
   * - R7
     - high
     - If the transistor settling run is replaced by the two-run form, the
       agreement row has no transistor trajectory after a phase step, and
       comparing the behavioural run with the model compares the model with
       itself.
     - The ``loop`` bench always ends with a transistor run started in lock
       at 0.8 GHz, given a 16-step phase step and run for 48 REF cycles.
       Agreement, the count and correction sign, and power are taken from it.
       The settling run is on transistors wherever it fits in 30 minutes at
       the corner, and otherwise uses a behavioural DCO and MMD fitted there.
       Every figure names its run.
     - ``benches/loop.py``: the transistor step run started in lock with
       the warm start (``step_code_error_lsb``, ``step_correction_ratio``,
       ``samples_after_step``, ``power_mw``), the model run from the same
       start (``agreement``), and the settling run with
       ``settle_on_transistors`` and the CPU minutes of each run.
   * - R8
     - medium
     - The TDC word window (valid until 1.5 ns after the next REF) holds only
       for the counter. The phase samples change a few hundred ps after each
       REF, so an SDC minimum input delay of 1.5 ns hides a hold race into
       the logic.
     - The logic captures the whole TDC word on the falling REF edge, in the
       middle of a window in which every TDC output is stable (all changes
       fall within 4 ns after REF). The SDC gives each TDC input its real
       delays from the ``tdc`` bench.
     - ``benches/tdc.py`` prints the latest and earliest output change
       after REF at every corner. ``flow/semra.sdc`` states the TDC inputs'
       delays and ``make timing`` times the logic at ss_100C_1v60 (not in
       CI). The flow's timing rows are not built yet.
   * - R9
     - medium
     - The duty budget gave all of ±4% to ``d2s_buffer``, but the row is
       measured at CLK_OUT after ``clk_switch``. A kit mux2 alone shifts the
       duty cycle by +6 to +17% at 0.8 GHz.
     - The budget is split into ±2% for ``d2s_buffer`` into the
       ``clk_switch`` input and ±2% for ``clk_switch`` into 100 fF.
       ``clk_switch`` is built from NAND gating and clock inverters whose
       rise and fall delays differ by less than 20 ps.
     - ``benches/d2s.sp`` and ``benches/clk_switch.sp`` print the duty
       figures at every corner. The ``duty`` bench at CLK_OUT and its ten
       mismatch samples are not built yet.
   * - R10
     - medium
     - A word change that leaves the band restarted the band search from mid
       band with CLK_OUT live. Trials reach 0.97 GHz at ``ff_cold`` and
       output periods as short as 0.64 of the new period.
     - CLK_OUT is moved to REF by the glitch-free ``clk_switch`` for every
       band search (cold start and band change) until lock.
     - Logic bench cases ``band_change_*`` (``byp_sel`` on REF through the
       search, lock back). The model case with the shortest output period
       at each corner and the glitch-free ``clk_switch`` are not built
       yet.
   * - R11
     - medium
     - A 16-period TDC sweep, a DCO fit of every band and code, an ISF at 200
       steps a cycle and a 200-cycle transistor lock at every corner need 80
       to 140 minutes of CI on 8 cores, and a run that times out fails.
     - The fits are kept lean: the TDC over one DCO period plus each counter
       boundary, the DCO at three codes in each band and the ISF from 20
       kicks. The full transistor lock is a make target with a recorded
       result where it exceeds 30 minutes, ``minutes`` is set on long
       benches and a CI time budget is kept in ``doc/``.
     - ``.ci/run`` prints its wall and CPU time, ``signoff/semra.toml`` sets
       ``minutes`` on the benches and ``doc/ci_budget.rst`` gives each
       bench's CPU minutes at each corner.
   * - R12
     - medium
     - A 5-bit binary MIM bank with 7% steps and a fine span capped near 15%
       gives at most 3.65 of tuning ratio at a corner, against the 3.125
       needed for 0.32 to 1.0 GHz. That leaves about ±4% for process, supply,
       temperature and MIM spread together.
     - The bank is 6-bit binary (band[5:0]) with an LSB of one 1 x 1 µm MIM
       unit, and the node capacitance is chosen so that the top band step is
       at most 5%, with a tuning ratio of at least 3.6 at every corner. The
       band search is a 6-step SAR.
     - ``benches/dco.py`` prints ``tuning_ratio``, ``overlap_min_pct`` and
       ``top_step_pct`` at every corner on the schematic. The SAR band
       search is in ``rtl/calibration.sv`` and every logic bench cold start
       runs it. The extracted run is not built yet.
   * - C1
     - high
     - The band search can leave the target at 80% of a 14% fine span, so
       only 2.8% of frequency remains before the DAC saturates. After lock
       at -40 °C the die heats to 125 °C and the ring drifts (170 ppm/°C is
       enough, with supply changes on top) until ``fine`` reaches its end.
       The error then passes 16 steps and ``lol`` is set, but the sequencer
       repeats only the loop-close step in the same band, which fails again
       and again while CLK_OUT runs off frequency.
     - Budget the DCO and bias drift over temperature and supply against
       the fine margin. When ``fine`` saturates, move CLK_OUT to REF and
       repeat the band search. A model case locks at one temperature
       extreme and ramps to the other.
     - Logic bench case ``drift_ramp_c1``: lock at -40 °C in the band that
       leaves the least fine margin, then a ramp to 125 °C over 200 µs with
       the fit's drift. It passes with at least one new band search, CLK_OUT
       on REF through every search, and lock at the end with ``fine``
       inside 32 to 991.
   * - C2
     - high
     - Moduli 8 to 15 bypass the fourth divider cell and 16 to 31 use it,
       and the bypassed cell's state is not controlled. At N + F = 15.37 the
       MASH often steps M from 15 to 16, and a cell that rejoins in the wrong
       state ends that period about 8 CKV cycles early or late, a 64-step
       error unknown to the replica. The third cell has the same hazard at
       7/8 near 0.4 GHz, and no bench changes the modulus on transistors.
     - Force every bypassed cell into the state from which it rejoins
       correctly. ``wrong_moduli`` checks every period of a changing M
       sequence on transistors, crossing 7/8 and 15/16 in both directions.
     - ``benches/mmd.py`` prints ``wrong_periods_sequence`` for a transistor
       divider run through a modulus sequence that crosses 7/8 and 15/16 in
       both directions.
   * - C3
     - high
     - With CLK_OUT on the DCO, clearing CTRL.enable or asserting rst_n makes
       ``byp_sel`` select REF while ``dco_en`` and ``bias_en`` fall. The
       glitch-free switch must release its DCO side on a DCO edge that never
       comes, so the REF side stays blocked and the cluster loses its clock
       for as long as the IP stays disabled. At power-up the switch can also
       wake with the DCO side selected before any DCO edge exists.
     - Give ``clk_switch`` a reset that forces the REF path without DCO
       edges, and keep the DCO running on disable until the switch has moved
       to REF. Power-up, reset and disable are tested with the DCO stopped.
     - Not built yet.
   * - C4
     - high
     - With stages 1 to 4 set to both outputs high, low, high and low, every
       main inverter agrees with its input and the crossed pair at the end
       changes nothing. Only the cross-coupled latches oppose this
       common-mode state. Where they are too weak it is stable, so a ring
       that oscillates after a differential kick can settle there as
       ``vring`` ramps, giving no CKV and then CAL_FAIL.
     - The latches must make the common-mode state unstable at every corner
       and band extreme. A ``dco`` case starts from that state with only
       small mismatch and must oscillate within the start-up time.
     - ``benches/dco.py`` prints ``cm_start_ns`` for starts from the
       common-mode state in bands 0 and 63, with 1 mV of mismatch.
   * - C5
     - medium
     - In Hold from lock at 0.8 GHz the frozen code can be half an LSB
       (55 kHz) from the target, so the phase drifts 0.0088 TDC step per REF
       cycle and passes 16 steps after about 1,800 cycles (36 µs). The
       ``lol`` rule has no Hold exception, so the sticky flag is set and the
       loop closes again, or restarts repeatedly with a frozen filter, and
       firmware sees a false loss of lock.
     - In Hold, the ``early``, ``late`` and phase-error triggers for ``lol``
       and loop close are masked, and the state shown by ``lock`` is
       defined. They are re-armed after the loop-close step on exit. A Hold
       of at least 1 ms is tested.
     - Logic bench cases ``hold_50us`` (Icarus) and ``hold_1000us``
       (Verilator): no ``lol`` and no loop close over 2,500 and 50,000 REF
       cycles of Hold with the DCO one code slow.

3. Review of the First Transistor Loop
======================================

The first loop to land was reviewed a second time, by reading its netlists,
benches, logic and tests, by measuring the cost of the loop deck and by
short logic runs at other fractional words. Rows D14 to D18 come from a
reading of the revised plan. The table below keeps each row with its fix and
the test or run that covers it now; "not built yet" marks what is pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Fractional lock failed for F above about 0.7. The locked code sat
       near 31.5 + 24F steps, so the MASH wander pushed it past 63, where the
       counter saturates.
     - The first intervals after a loop close carry no F, so the divider
       fell behind the replica (design notes 5.14 and 5.33). That lag is now
       put back as whole periods in the first MASH intervals and the replica
       starts with the rest, so the locked code is centred on 31.5.
     - ``tb/tb_fractional.sv`` cases ``fractional_8_*`` and
       ``fractional_15_*`` (F = 0.01, 0.37, 0.5, 0.7, 0.8, 0.99), at both
       divider latencies, and the logic bench's ``fractional_*`` cases: raw
       code within 16 to 47, lock within the cold-start budget, no slips.
   * - D2
     - high
     - CI took 87 to 124 minutes and once failed on the ``loop`` bench's
       110-minute time-out, with transistor runs of 60 to 95 CPU minutes.
     - The XSPICE boundary's time-step cut removed (design notes 6.13 to
       6.16), the step run started from a saved state in lock, and the
       settling run on the behavioural DCO and divider fitted at each corner.
       The full transistor settling run at tt is ``make loop-settle``.
       Short REF cycles ahead of the divider's release, block benches from
       saved states and without source breakpoints, and shorter fit
       windows (design notes 1.16, 3.8, 4.16, 6.26, 7.44 and 7.47).
     - ``.ci/run`` prints its wall and CPU time. ``doc/ci_budget.rst`` gives
       each bench's CPU minutes at each corner. The fresh-clone CI run of
       commit 3966381 took 24.8 minutes and 131.0 CPU minutes, and that of
       commit 2aa53da, with the same benches, 32.9 and 173.3, with no run
       over 30 CPU minutes. On the machine of the earlier runs the same
       benches took 54 to 60 minutes and 282 to 293 CPU minutes.
   * - D3
     - high
     - The top frequency after extraction at ``ss_hot`` may fall to 0.67
       to 0.76 GHz, because the ``dco`` bench loaded the ring with 3 fF and
       the MIM model has no bottom-plate parasitic.
     - The ring is loaded by its real next stages and the schematic reaches
       1.0 GHz at ``ss_hot`` before drawing.
     - Not built yet. The drawn core and its extracted range come with the
       layout (``layout-dco_core`` in ``signoff/pending``).
   * - D4
     - high
     - The main source's gate was fed unfiltered from the bias chain, which
       put the DCO near -84 to -87 dBc/Hz at 1 MHz and the integer jitter
       above 15 ps.
     - Gate filters of kit resistors into the gate capacitance on the main
       source and the DAC, with a bypass for start-up (design notes 1.9 to
       1.11).
     - ``model/dco_noise.py`` gives L(1 MHz) of -98.3, -101.4 and -96.8
       dBc/Hz near 0.8 GHz at tt, ss_hot and ff_cold (schematic, estimate
       from ``.noise`` and the ISF). The ``model`` bench's ``jitter_integer`` read 7.42 ps at tt
       (7.27 and 7.33 ps at ss_hot and ff_cold) in that CI run (model,
       estimate from simulated sensitivities and device noise).
   * - D5
     - medium
     - ``xcomp`` coupled the logic supply into the main source's gate.
     - ``xcomp`` is driven from a ``vdda`` copy of ``en`` (design note
       1.12).
     - ``dco`` bench figure ``ripple_fm_pct`` with 20 mV of 6.25 MHz ripple
       on the logic supply: 0.007, 0.009 and 0.004% at tt, ss_hot and
       ff_cold (schematic), row ``supply_ripple_fm``.
   * - D6
     - high
     - TDC transfer errors at tt and ss_hot, and a two-period step at
       ss_hot that read codes 0, 0, 57, 0, 59.
     - Sample and strobe in one delayed domain, buffered capture clocks,
       static captured counts.
     - ``tdc`` bench row ``tdc_transfer`` at every corner. It read 0 transfer errors at tt, ss_hot and ff_cold in the
       CI run of commit 259d115 (schematic, revised cell of design note 4.11).
   * - D7
     - medium
     - The ``mmd`` bench divided at a fixed 1.1 GHz with a kit clock
       buffer, not at 1.1 times the corner's own top frequency through a
       ``d2s_buffer``.
     - The bench measures the corner's top frequency and divides at 1.1
       times it through a ``d2s_buffer``.
     - ``mmd`` bench: the top frequency (band 0, fine 1023, the ring loaded by
       four ``d2s_buffer`` inputs and the TDC) read 0.986, 0.906 and 1.073 GHz
       at tt, ss_hot and ff_cold, and the divider, clocked through a
       ``d2s_buffer`` at 1.1 times that, gave 0 wrong moduli and 0 wrong
       periods at every corner (runs mmd_tt5, mmd_ss1, mmd_ff1, schematic).
   * - D8
     - medium
     - Reference bypass switched a fractional loop to integer.
     - The divider's mode follows modes 0 and 1 only; Hold and bypass keep
       it.
     - Logic bench case ``bypass_and_back`` at N = 8, F = 0.9: no loop
       close, no ``early`` or ``late``.
   * - D9
     - medium
     - An ``apply`` in the second to fourth cycle of a loop close was lost.
     - ``apply`` is held pending until the loop close takes it.
     - Logic bench cases ``two_applies_60ns`` and ``apply_after_lol_close``.
   * - D10
     - high
     - The half-cycle path from the TDC capture took 56.7 ns against 10 ns,
       the MASH missed its FDIV cycle and the reset missed recovery.
     - Terms that do not depend on the new TDC word computed a cycle ahead,
       table decode, a pipelined MASH with its replica matched, a buffered
       reset tree (design notes 5.10 to 5.13).
     - ``make timing`` at ss_100C_1v60 with 5% derate, unplaced: half cycle
       +0.53 ns, FDIV +1.85 ns, recovery +7.33 ns, hold +0.23 ns (Yosys
       netlist, not in CI). The flow's setup row is not built yet
       (``flow_setup`` in ``signoff/pending``).
   * - D11
     - medium
     - Tests that could not fail: a zero-error count in integer lock, a
       gear test against its own limit, fractional cases at two words.
     - Integer lock asserts codes 31 and 32 and errors of exactly 0.5 step,
       the D1 cases, and the gear's closed loop computed with its latency.
     - Logic bench ``cold_start_*`` cases, ``tb/tb_fractional.sv``, and
       ``tests/test_loop_gain.py`` (gear at 2x proportional and 4x integral
       for 48 cycles: 1.2 to 6.3 MHz, 1.6 to 3.3 dB over KDCO x0.5 to x2).
   * - D12
     - medium
     - The MASH known-answer test accepted F + 1 over 2^16 cycles for odd F.
     - Half- and quarter-LSB offsets into the second and third stages make
       the sum exact (design note 5.16), with the -3 to +4 range and the
       shaping kept.
     - ``tests/test_mash.py`` and ``tests/test_mash_rtl.py``: exactly F for
       odd and even F, bit-exact against the Python reference.
   * - D13
     - low
     - ``d2s.sp`` drives the buffer with ideal complementary pulses.
     - The ``duty`` bench drives the output path from the ring.
     - Not built yet (``duty-bench`` in ``signoff/pending``).
   * - D14
     - high
     - A ``step_correction`` ratio taken from the logic's own words is 1 +
       Ki/Kp by construction.
     - The numerator is the DCO frequency change at the output buffer, the
       denominator the proportional gain in use times the error change times
       the fitted DCO gain.
     - ``loop`` bench figure ``step_correction_ratio`` at every corner. A
       copy with the fine bus reversed in the analog top gave -7.41 at tt
       (``make loop-fault-fine``, outside CI, design note 6.19), failing the
       row as it must.
   * - D15
     - high
     - A step requested two cycles into a ten-cycle run left one or two
       corrected samples.
     - The step reaches the TDC at the first sample and at least 12 samples
       follow it.
     - ``loop`` bench figure ``samples_after_step``. It read 13 at every corner in the CI run of commit 259d115.
   * - D16
     - high
     - The logic could not start in lock: it dropped the enables, closed the
       loop 8.5 steps off the set point and kept the acquisition gear.
     - A warm start: enables on from the first cycle, preset codes, short
       waits, the gear off by a register bit, the restart offset onto the
       set point.
     - Logic bench cases ``warm_start``, ``warm_start_offset_2``,
       ``warm_outputs_in_reset`` and ``warm_after_release``; the ``loop``
       bench's step run starts with it.
   * - D17
     - high
     - The revised budget added up to 193 to 225 CPU minutes.
     - Lean fits and runs, the transistor settling run outside CI.
     - ``.ci/run`` prints its CPU total, and ``doc/ci_budget.rst``. Met on this machine: see D2.
   * - D18
     - medium
     - An extracted top band that reaches 0.8 GHz only at the end of its
       fine span passes the range rows but locks with no room for drift.
     - The drawn core's own row: 0.8 GHz by 90% of the top band's fine span
       and 0.4 GHz from 10% of the lowest band's.
     - Not built yet; it comes with the drawn core and
       ``dco_core.limits.toml``.


4. State of the Cases
=====================

The state of each case C1 to C5 is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - ID
     - State
     - Basis
   * - C1
     - fixed in the logic
     - When ``fine`` saturates in RUN the sequencer moves CLK_OUT to REF and
       repeats the band search. ``drift_ramp_c1`` passes under Icarus and
       Verilator around the model package. The DCO's drift over temperature
       against its fine span is judged on the drawn core.
   * - C2
     - fixed
     - A bypassed divider cell is held in reset, which is the state every
       active cell is in just after a launch, so it rejoins correctly. The
       ``mmd`` bench runs 16, 15, 16, 8, 7, 8, 20, 5, 20 on the transistor
       divider at 1.1 GHz and reported ``wrong_periods_sequence`` = 0 at tt,
       ss_hot and ff_cold (schematic). The project's own row
       ``divider_sequence`` holds it at every corner.
   * - C3
     - not built yet
     - ``cells/clk_switch.spice`` is a plain gated select with no reset
       port, and the glitch-free switch comes later.
   * - C4
     - fixed
     - The latches are 0.6 of the inverter width. The ``dco`` bench starts
       the ring from the common-mode state with 1 mV of imbalance in bands 0
       and 63 and reported ``cm_start_ns`` of 4.46 (tt), 9.65 (ss_hot) and
       2.92 (ff_cold) on the schematic. The project's own row
       ``ring_common_mode_start`` holds it under 100 ns at every corner.
   * - C5
     - fixed
     - In Hold the ``early``, ``late`` and phase-error triggers are masked.
       The logic bench's ``hold_50us`` (Icarus, both divider latencies) holds
       2,500 REF cycles and ``hold_1000us`` (Verilator, latency 1) holds
       50,000 REF cycles, 1 ms, each with the DCO one code slow, and both
       pass (``bash tb/run.sh``). At one code slow the phase passes 16 steps
       after about 18 µs, so both runs cross the point where an unmasked
       trigger fires. The 1 ms Hold runs under Verilator alone because it
       adds 90 CPU seconds to each Icarus run.

5. Loop Gain Check
==================

The closed-loop transfer from reference phase to DCO phase is computed in
``model/loop_gain.py`` with one REF cycle of latency. The table below gives
its figures for the package gains (KP_DEFAULT 4654, KI_DEFAULT 582, KDCO
110 kHz, REF 50 MHz) with the fine code formed from the integrator after it
has taken the current error, as ``rtl/loop_filter.sv`` does. The noise
bandwidth is the integral of the squared closed-loop gain from DC to 25 MHz.

=========  ======  ========  =========  =======  ==========
KDCO/code  alpha   beta      Bandwidth  Peaking  Noise BW
=========  ======  ========  =========  =======  ==========
99 kHz     0.0720  0.002251  0.908 MHz  2.08 dB  1.47 MHz
110 kHz    0.0800  0.002501  0.998 MHz  1.94 dB  1.61 MHz
121 kHz    0.0880  0.002751  1.091 MHz  1.82 dB  1.75 MHz
=========  ======  ========  =========  =======  ==========

These figures agree with the plan to the stated rounding. If the fine code
were formed from the integrator before its update, the nominal loop would
close at 0.977 MHz with 2.03 dB of peaking and a 1.58 MHz noise bandwidth.
``tests/test_loop_gain.py`` accepts 0.65 to 1.35 MHz and less than 2.5 dB
for either order.


6. Review after Calibration, Model and Corners
==============================================

The loop with its calibration, real-number model and three-corner lock was
reviewed by a fresh-clone CI run, a reading of the cells, benches, logic
and model, a run of the ring at a fixed code for 1.5 µs, the timing netlist
at the kit's slow-cold Liberty corner and the fractional testbench at new
words. The locked limits gained the corners ``ss_cold`` and ``ff_hot``. The
table below keeps each row with its fix and the test or run that covers it.
Figures are schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The ring ran +1566 ppm/°C at tt and +3390 ppm/°C at ss, 1.71 V and
       -40 °C, because its constant-gm bias gives a PTAT current. No band
       reached 0.8 GHz there, and about 48 °C of drift at tt ran the fine
       code to its end in lock.
     - The bias sums fingers from a PTAT core on xhigh_po and a CTAT core
       (the Vgs of a weak-inversion NMOS on n diffusion), 16 of 32 from
       each, so the ring drifts +7 to +147 ppm/°C over the five corners
       (``dco`` bench runs i3_dco_CORNER).
     - ``dco`` bench ``drift_ppm_per_c`` at five corners, project row
       ``ring_drift`` (±400 ppm/°C). The model's temperature ramps
       (``temp_ramp_lock_losses``, ``temp_ramp_band_searches``) print their
       counts, a listed miss in ``signoff/pending`` until they read 0.
   * - E2
     - high
     - The bottom plates of the open band units floated, were pumped below
       ground and crept for microseconds, and the ring moved +2,800 ppm
       over 1.35 µs after a band change.
     - While a bit is open a minimum PMOS on its band bit ties each bottom
       plate to its own phase, so the plate stays between 0 V and vring.
       MOS capacitors on the DAC's filtered gates hold them when vring
       moves with the band. The band_settle bench read 4.6 ppm at tt and
       41 and 42 ppm at ss_cold and ss_hot (runs i1_bs_tt, i3_bs_ss_cold,
       i3_bs_ss_hot).
     - Project row ``band_settle`` (100 ppm, every corner) and its planted
       fault ``band_plate_floating``. ``settle-transistor-frequency`` stays
       pending until ``make loop-settle`` is run again on the new ring.
   * - E3
     - high
     - The range rows read a ring loaded with 3 fF a phase.
     - The ``dco`` bench, the noise tool and the model's fit load the ring
       with four ``d2s_buffer`` inputs with their loads, the clock switch,
       a stand-in for the divider's ckv gates and the real ``tdc``. The
       core carries 0.27 fF a unit of bottom-plate estimate, and the ring
       and its current were resized. The top code reaches 1.014 GHz at
       ss_cold and the bottom code 0.382 GHz at ff_hot (runs
       i3_dco_CORNER).
     - ``range_low``, ``range_high``, ``band_overlap`` at five corners, and
       the D18 rows ``top_band_reach`` and ``low_band_reach`` on the
       schematic until the core is drawn.
   * - E4
     - high
     - The settling run measured the 64 samples that set the lock flag, and
       the behavioural DCO has no DAC dynamics.
     - The settling run goes on for the 64 REF cycles after the flag and
       measures those. The behavioural DCO's DAC step response and bypass
       release are not built yet.
     - ``lock_phase`` and ``lock_frequency`` at tt, ss_cold and ff_hot;
       the behavioural DCO's dynamics are pending.
   * - E5
     - high
     - The agreement row could not see a wrong model.
     - Not built yet.
     - ``agreement_half_time`` is pending.
   * - E6
     - medium
     - Calibration state was not renewed when the frequency moved.
     - Not built yet.
     - Pending.
   * - E7
     - medium
     - ``make corners-wide`` and the locked ``ff_hot`` corner gave
       different step and spur figures, and every bench stopped at
       ss_cold.
     - The headers were the same. The step followed the fit (a band that
       topped out below the stepped word) and the spur the older logic's
       spacing correction (design note 7.52). Where a search fails, the
       ``dco``, ``tdc``, ``mmd``, ``loop`` and ``band_settle`` benches
       print every figure they measured and each row figure they could not
       as failed, and exit 0 unless a simulation failed, so signoff judges
       the rest (design note 6.35), and so does the ``model`` bench. The
       benches serve a ring up to about 1.7 GHz. The
       TDC's false early flag at -40 °C (design note 6.34) came from a
       precharge pulse too short at ss_cold, now lengthened (design note
       4.21), and the loop locks there (design note 6.36).
     - Every block, model and loop row at ss_cold and ff_hot in CI, with
       the ``tdc`` bench's closing references in lock. The report tests
       of the benches in ``tests/`` check the failed lines and the exit
       status.
   * - E8
     - high
     - The logic's half-cycle path misses at ``ss_n40C_1v60``.
     - Not built yet. It comes with the flow script.
     - ``flow_setup``, pending.
   * - E9
     - low
     - The bias's pbias sink had 0.12 V across it at ss and 1.71 V.
     - The sink now runs at low density with l = 4 and stays saturated,
       with 0.06 V over its saturation voltage at ss_cold (scratch
       operating-point runs). The bias deck settles within 842 ns at every
       corner.
     - ``bias`` deck at five corners, outside CI.
   * - E10
     - low
     - A warm start read unwritten spacing-correction table entries: an
       unknown fine code and no lock.
     - The tables reset to 0 with the loop filter (design note 5.43).
     - ``tb_warm_start`` in the logic bench, at eight TDC delays.

..
   ------------------------------------------------------------------------------
   design_notes.rst  design failures met, with cause and fix
   ------------------------------------------------------------------------------

SEMRA design notes
==================

Each note records a failure met while designing a block, what caused it and
how it was fixed. Figures are schematic and come from the named bench at the
typical corner unless a note says otherwise.

1 DCO
-----

1.1 Band-switch parasitics
   One minimum switch for each MIM unit left 63 switch junctions on every ring
   node with the bank off, and the ring reached only 0.53 GHz at 300 uA.
   Sharing one switch between four units from bit 2 up brought it to 0.73 GHz.

1.2 Common-mode state of the ring
   With latches at 0.3 of the inverter width the ring stayed in its
   common-mode state (stage outputs high, low, high, low on both sides) for
   100 ns at tt, and a latch of 0.4 at l = 0.15 left the state stable at
   ss_hot. The latches are now 0.6 of the inverter width at l = 0.15, and the
   ``dco`` bench starts a ring from that state at every corner
   (``cm_start_ns``).

1.3 Undersized DAC switches
   A single 0.42 um switch on the large DAC cells pushed their sources out of
   saturation, so a unary cell gave 28 uA instead of 43 uA. Switch fingers now
   grow by one for every 16 LSB.

1.4 Stacked LSB sources
   LSBs built from 16 to 20 stacked l = 2 devices gave a 1.5% weight error and
   about 190 devices. A separate low-density DAC diode now makes every weight a
   multiple of one device.

1.5 pbias compliance
   pbias sits near 0.25 V, so a w = 2, l = 2 mirror lost 6% by 1.4 V on vring
   and squeezed the fine span. The main source now has its own diode at 2 uA a
   unit. The span at ss_hot is still short (11.0% against the 14% aim).

1.6 Fine span against LSB size
   The frequency rises more slowly than the current, and the span varies across
   bands, so 14% of span and 0.015% of LSB leave little room. The DAC full
   scale was trimmed (its diode from 60 to 66 units) to meet both at tt.

1.7 Bench CPU time
   The first ``dco`` bench took 341 s at a corner. Groups of four bands with
   their own step limits, KLU, two settling cycles and one cycle of slack brought
   it to about 200 s.

1.8 Ring starved after enable
   The first fine_dac held the main source's gate (pmain) at vdda while
   disabled. After dco_en only the 20 uA of the main diode's sink pulled the
   gate of the 285-unit source down, so the ring had no supply for several
   hundred ns, and vring was dragged below 0.3 V through the source's
   gate-drain capacitance. In stand-alone schematic decks that start like the
   product (bias first, dco_en through a kit buffer; not project benches) the
   ring had not started 100 ns after enable at any corner, and at tt it
   started after 171 ns. The references now run
   whenever the bias runs, and en opens a series switch (xfeed) from the
   sources to vring and a dump path for the off cells. A 0.29 pF MIM capacitor
   from en to pmain returns the charge that the falling source drain pulls
   out of pmain, and two assists speed up pmain and pfine at bias start. The
   ring now starts 2.5 to 8.8 ns after enable in bands 0, 32 and 63 at all
   three corners, at 0.03% lower frequency and 20 uA more current at tt, in
   the same decks. The ``dco`` bench with the new cell gives the range,
   overlap and common-mode start figures of the README.

1.9 Reference chain noise
   With the gates of xmain and the DAC sources on their diodes, the DCO
   noise measurement (``model/dco_noise.py``) gave L(1 MHz) = -74.5, -79.5
   and -73.1 dBc/Hz near 0.8 GHz at tt, ss_hot and ff_cold. The bias core
   and the 10 uA reference copy (xbias.xn1, xrdio and xmsnk lead), carried
   into xmain by a mirror ratio of 57, gave -74.9 dBc/Hz at tt on their own,
   and the ring itself -104.9 dBc/Hz. The gates now sit behind
   res_xhigh_po resistors of 530 and 740 kohm into their own gate
   capacitance. The pole, read from the noise runs, lies near 50 kHz at tt
   rather than the 100 kHz of the plan, because at 100 kHz the chain alone
   would still give about -94 dBc/Hz at ff_cold. The same measurement now
   gives -98.3, -101.4 and -96.8 dBc/Hz (table in the README). The largest
   part left is the filtered chain at ff_cold (-98.7 dBc/Hz), and the ring
   gives -104 to -106 dBc/Hz at every corner, so no current was added to
   the ring or its sources.

1.10 PMOS filter bypass never conducted
   The first filtered cell shorted the resistors with PMOS switches while
   en was low. The gates sit near 0.6 V, because the kit's long PMOS needs
   about 1.2 V of gate drive at 2 uA a unit, so the switches never turned
   on. In a stand-alone start-up deck gmain stayed 0.18 V above pmain and
   the ring ran at a third of its frequency. The bypasses are NMOS
   switches.

1.11 Filter engaged before the diodes settled
   With the bypass opened by a ramp about 120 ns after en, the charge that
   the en edge pulls out of the DAC gates was still being replaced through
   pfine, and 19 mV were left on gfine. At tt in band 32 the ring then
   drifted by 1% over 2 us while the filter removed it. The bypasses now
   stay fully on until a ramp of 0.5 uA into 0.8 pF crosses an inverter
   threshold, 1.4, 1.7 and 1.8 us after en at ff_cold, tt and ss_hot, when
   the gates are within 0.01 mV of their diodes. Opening the switches left
   0.21 mV on the gates at ss_hot. Half-width dummy switches on the gate
   side now take back that charge, which leaves 0.05 to 0.09 mV at the
   three corners, a step of about 0.05% in the ring current. These figures
   come from stand-alone schematic decks that start like the product (not
   project benches). The ring still starts 3.9 to 10.2 ns after en at the
   three corners (``en_start_ns`` of the ``dco`` bench, bands 0 and 63).

1.12 Logic supply ripple on the main source gate
   xcomp coupled en, a kit buffer output on vddd, straight into the gate of
   xmain. With 20 mV (amplitude) of 6.25 MHz ripple on that buffer's supply
   the ``dco`` bench measured 0.33% peak frequency deviation near 0.8 GHz at
   tt, against 0.02%. xcomp and xdump are now driven from ena, a copy of en
   made by two inverters on vdda, and the same case gives 0.004 to 0.009%
   at the three corners (row ``supply_ripple_fm``).

1.13 Too few steps a period in the dco bench
   The ``dco`` bench set its step limit from the mean period of a group of
   points, which left about 38 steps a period at the fastest point, under
   the project's 50. The limit now follows the fastest point with slack for
   its estimate, and a group whose fastest point got fewer than 50 steps is
   run again with a wider margin. Four periods are measured at each point
   instead of ten. On the shared machine, with about six ngspice runs at
   once, the bench took 338 to 366 CPU seconds a corner with its new cases,
   against 394 to 410 s before these changes.

1.14 Gates frozen at the operating point in bench runs
   A bench deck that starts from an operating point with en high has the
   filters engaged from the start, and the ring's own start then moves feed
   and couples charge into the gates, which the filters hold for some us.
   The noise run at tt read its carrier 0.3% low that way, and a ``dco``
   bench run that started so read the span of band 5 at tt 2.5% short (a
   code change couples charge into gfine through the switched cells, which
   the filter now removes over a few us instead of the diode within about
   100 ns, so a fast code step reaches the ring about 2.5% short). The
   sweep, common-mode start and noise decks now hold ramp at vdda at the
   start, as after en in the IP, so the diodes set the gates while the ring
   runs. The ripple case keeps the filters engaged.

2 Bias, output buffer and clock switch
--------------------------------------

2.1 Bias core in triode
   A textbook constant-gm core with pbias as its diode left the core NMOS with
   about 0.1 V, because a w = 2, l = 2 PMOS at 10 uA needs 1.55 V of Vsg. The
   core now runs in weak inversion at low current density, and pbias and nbias
   come from separate output diodes.

2.2 Start-up never released
   Sensing the core gate (about 0.65 V) left the start-up device on at high
   resistor values. The start-up now senses nbias (about 1 V).

2.3 Multiplied devices and mismatch
   The kit's mismatch model reads only ``mult``, so ``m=N`` alone gives N copies
   that share one random draw. The bias showed about 9% of spread that way and
   3.3% with ``mult=N``. Every multiplied device repeats ``m`` as ``mult``.

2.4 d2s_buffer duty at ss_hot
   Taking the output from one latch node gave 45% duty, because the latch flips
   later in one direction. Two drivers now share the output, one inverter from
   one latch node and two from the other.

2.5 d2s_buffer at a 0.8 V ring swing
   A regular-Vt input NMOS of 1.5 um gave 21 uA at 0.8 V of gate drive, and
   some mismatch samples stuck at 0 or 100% duty. The input NMOS is now 4 um
   wide, which costs 6.6 fF of input load on every ring phase.

2.6 Duty read at the wrong level
   Reading the duty at a fixed 0.9 V rather than half the supply misread it by
   about 0.3% at ss_hot. Every duty measurement now uses half the supply.

3 Divider
---------

3.1 Swallow too early for a latency of one
   A plain 2/3 cell decides its swallow when it fires, up to eight CKV periods
   before the interval it shapes, so the modulus could not take effect exactly
   one interval after it was set. Every swallow now happens in the ripple that
   launches fdiv.

3.2 Bypassed cells rejoining wrong
   Cells frozen at arbitrary points, or enables switched on the launch edge,
   raced the launch ripple at the 7/8 and 15/16 crossings. A bypassed cell is
   now held in reset, which is the state every active cell is in just after a
   launch, and the ``mmd`` bench runs a modulus sequence across both crossings
   in both directions.

3.3 Kit flip-flops made the loop unaffordable
   The first divider used kit flip-flops for its reset synchroniser, parking and
   retiming, 785 devices in all, and cost 1.2 s of CPU per simulated ns in the
   loop deck, against 0.09 s for the whole DCO. It also needed rst held for 160
   CKV periods. It was redrawn as TSPC cells with an asynchronous reset, 188
   devices that reach their reset state in under 1 ns without CKV edges.

3.4 Charge sharing in the TSPC first stages
   With the clocked PMOS at the supply end, the pull-up's internal node dumped
   charge onto the dynamic node during evaluation, and the first cell divided
   by 11 instead of 16. The clocked PMOS now sits next to the dynamic node.

3.5 Modulus latch too slow at ss_hot
   A 0.42 um pass gate left the latch nodes near 0.87 V when the latch closed,
   so the later cells read the old bits. The pass gates are now 0.84 um, with
   low-threshold inverters and a long keeper.

3.6 fdiv too early at ff_cold
   fdiv followed the CKV edge by 0.12 ns, so a late modulus change fell after
   the time the logic allows. An output buffer with a long first inverter puts
   fdiv 0.29 to 0.53 ns after the launch edge over the corners.

4 TDC
-----

4.1 Level-shifter delay
   The level shifters that make the counter clocks add about 1.6 eighths of a
   period, and with the samplers on the raw phases the reference retiming fired
   a cycle off near phases 0 and 4. The samplers now read the shifted nodes, so
   the delay is common to both.

4.2 Even inverter chain on the reference
   The reference delay chain had an even number of inversions, so the captures
   clocked on the falling edge. The chain is now odd, because the capture
   flip-flop inverts.

4.3 Clock overlap at ff_cold
   The first TDC's counter flip-flops used the opposite ring clock as their
   inverted clock, which overlaps by the shifter's slow edge, and at ff_cold
   the counts raced through. The redrawn TDC derives both clocks locally.

4.4 Bench period drift
   The DCO period drifts by about 0.5% over the first 150 ns after start-up,
   so a vernier step computed at the start missed codes. The bench presets
   vring from a short start run, calibrates under reference activity, and
   fills codes that fall between vernier lines.

4.5 Reference clock buffer delay
   The kit clock buffer on the reference adds about 93 ps (0.8 code), which
   pushed targeted references into the next code. The bench measures it in its
   calibration run and subtracts it.

4.6 The first TDC was too costly for the loop
   The first TDC had 430 devices and cost about 0.4 s of CPU per simulated ns
   in the loop deck. It was redrawn with 232 devices: four PMOS-input StrongARM
   samplers on the raw ring pairs, reset by a short pulse after the reference
   edge, one level shifter for each clock pair, a ripple counter of TSPC stages
   whose clock stops at 7, and captures gated by a window. In ngspice a device
   that never switches still costs about 60% of one that does, so the device
   count, not the activity, sets the cost.

4.7 Sampler equalise pulse
   A 0.5 um delay inverter made the samplers' equalise pulse 0.45 ns long, so
   they decided four codes late, and a pulse built from a slow-edged delayed
   reference never reached full swing. The pulse is now a NAND of the
   reference with a sharp two-stage delayed copy, 0.14 ns long.

4.8 Sampler output level and captures
   The PMOS-input StrongARM's high output charged only through its tail and
   input, reaching 1.1 to 1.5 V, and transmission-gate captures from the
   dynamic shadow node shared charge with the output load. A weak PMOS cross
   pair to the rail makes the decided sampler a static latch, and the captures
   are clocked inverters.

4.9 Capture window at ss_hot
   One point of the ss_hot sweep read count 5 instead of 7, as if the capture
   window had not opened and the value from two periods earlier was kept. The
   cause is not found, and the ``tdc_transfer`` row stays open.

4.10 Counter capture at count 7
   A plain capture of the counter on the ph[2] strobe reads one count high for
   phases 4 to 7, and at count 7 the saturation loses that count, so codes 60
   to 63 would fold back. Capture A samples a copy of the counter taken on
   ph[4], half a period later, so neither capture needs a correction and the
   full range 0 to 63 is kept.

5 Logic
-------

5.1 Wide d_cosim ports corrupt silently
   ngspice's Verilator shim sets and reads port bits with an ``int`` shift, so
   bits 32 and up of a port alias to bit i - 32. semra_cosim uses ports of 28
   bits or fewer.

5.2 d_cosim pin order
   Verilator groups a model's ports by storage width (8, 16, 32 bits), and the
   shim takes them in that order, not in declaration order. The loop bench
   reads the order from the headers that vlnggen generates.

5.3 One net as asynchronous reset and synchronous data
   Verilator flagged the divider's run flag as both. A duplicate REF flip-flop
   now drives the FDIV domain's reset.

5.4 Icarus 13 limits
   Icarus rejects array parameters, so the decoder's legal-pattern table is a
   case function. Its ``$isunknown`` reported a fully known 60-bit
   concatenation as unknown, so the reset testbench uses an XOR reduction
   compared with ``1'bx``.

5.5 Testbench hang on divider reset
   When mmd_rst rose during a scheduled divider edge, the behavioural divider
   looped on ``#0``. The pending edge is now dropped when reset is seen.

5.10 Half-cycle path from the TDC capture
   The falling-edge capture fed the nearest-pattern search, the error sum,
   two 17 x 13 multipliers and the clamps, which all had to settle in the
   10 ns before the next rising edge. A first version of ``flow/timing.sh``
   (Yosys with its default abc script, no buffering, OpenSTA on
   ss_100C_1v60, unplaced, 5% derate) gave -46.1 ns on that path for the
   landed logic, and the final script still gives -25.2 ns there and
   -10.0 ns on the REF-to-REF paths. The word is now decoded by a 256-entry
   table as it arrives and the gains' multiples of the code are picked
   before the capture, while every term of the replica's wander and set point
   is multiplied a cycle ahead. Only two four-operand sums and the code clamp
   remain in the half cycle, and the integral is clamped where it is read
   rather than where it is stored. The final script gives +0.53 ns for the
   half cycle, +1.31 ns from the TDC inputs (4 ns after REF) to the falling
   edge and +3.73 ns REF to REF.

5.11 Prefix adders folded into ripple chains
   With abc's default script the mapped adders were chains of maj3 cells, each
   about 0.9 ns at ss_100C_1v60, whatever structure Yosys had built. The
   timing script maps Yosys's Brent-Kung trees with a plain delay map
   (``strash; map``) followed by sizing, which keeps them logarithmic. The
   stock flow's own abc script does the same folding, so its synthesis needs
   a care of the same kind.

5.12 MASH carry chain on FDIV
   The three accumulators of the MASH added in series within one FDIV cycle,
   16.3 ns against 10 ns with ripple adders and 9.5 ns with prefix adders.
   Each stage now adds the registered residue of the stage before, and the
   carries are delayed to match (Y = z^-2 F + (1 - z^-1)^3 E3). The replica
   is the same module, so it stays matched, and the FDIV domain has
   +1.85 ns.

5.13 Reset recovery into the falling-edge flip-flops
   One synchroniser flip-flop drove the asynchronous reset of every register,
   and the falling-edge captures had half a cycle for it: the recovery check
   missed by 5.1 ns. The captures now load on every falling edge without a
   reset, and five reset branches, one a block, take the synchronised reset
   on the falling edge, so each branch has half a cycle to spread and every
   register still leaves reset on the same rising edge. The sequencer's
   branch alone drives 442 flip-flops, which no synthesis step buffers, so
   the timing script has the flow's repair_design buffer the high-fanout
   nets on a trial placement before it times the netlist unplaced. Recovery
   then has +7.33 ns, and no pin breaks the slew or load limits.

5.14 Locked code off the set point in fractional mode
   The first 1 + MMD_LATENCY intervals after a loop close are set by the
   sequencer and the next by the cleared MASH, so none of them carries F, and
   the divider fell 3F periods behind the replica's ideal. The loop absorbed
   that as phase, so the code locked near 31.5 + 24F and folded past 63 above
   F = 0.7. The pipelined MASH adds two more such intervals. The lag of
   (MMD_LATENCY + 4) F periods is now put back as whole periods in the three
   MASH intervals (at most two each) and the replica starts with the rest,
   which replaces the start value of note 5.33. Each MASH interval adds what
   the lag has grown to by its end, rounded, less what the ones before
   added: the first spreading, up to two periods an interval, ran one
   period ahead of the lag at N = 15, F = 0.99 with latency 0 and made early
   and late samples in the logic bench. Around the model package
   (``tb_fractional``, latency 1, and the logic bench's own model for
   latency 0) the raw code stays within 16 to 47 at N = 8 and 15 for F from
   0.01 to 0.99, and cold starts lock 11.9 to 12.5 us after reset.

5.15 First modulus clamped at N = 8
   With MMD_LATENCY = 0 the sequencer asks for a first modulus of N - 8, which
   the divider's lower limit of 4 raises at N = 8, so the first interval was 4
   periods longer than the replica's lead assumed and the code locked near
   zero. The replica now takes its start from the first modulus actually set.

5.16 MASH sum not exact over 2^16 edges
   For an odd F the second and third accumulators of a 16-bit MASH 1-1-1 do
   not return after 2^16 edges, and the output summed to F + 1. For odd F the
   second stage now takes half an LSB and the third a quarter LSB on every
   edge (17 and 18-bit accumulators). Every accumulator then returns to zero,
   the sum over any 2^16 outputs after the two of the pipeline fill is exactly
   F, the output keeps -3 to +4, and the error lies under the 60 dB per decade
   envelope for every code tested (``tests/test_mash.py``).

5.17 Acquisition gear peaking
   Four times kp and sixteen times ki gave 6.7 MHz and 3.3 dB at nominal KDCO
   and 11.3 dB at twice KDCO, because the same damping holds only in
   continuous time. The gear is now twice kp and four times ki for 48 cycles:
   1.2 to 6.3 MHz and at most 3.3 dB of peaking from half to twice KDCO, and a
   16-step phase error settles within 2 steps in half the cycles it takes
   without the gear (model, ``tests/test_loop_gain.py``). In the behavioural
   loop bench of that time (``tb_loop``, before the logic bench replaced it)
   the fractional lock came 2.0 us after loop close, against 2.7 us without
   the gear.

5.18 Spacing correction biased by the loop
   The code-density count assumes the sub-period phase at each REF edge is
   spread evenly. In lock the proportional path moves each later sample by a
   share of the last quantisation error, which depends on where that sample
   fell in its step, so unequal steps are sampled unequally. Fed without a
   loop, the correction meets 0.015 step with a 0.5-step planted pattern
   (0.0023 step, ``tb_tdc_decode``). In fractional lock at 15.37 around the
   model package, with the pattern added to its thresholds, it leaves
   0.003 step from a 0.05-step pattern but 0.027 (Icarus) to 0.031 step
   (Verilator) from a 0.5-step one (``tb_fractional``), which stays in as a
   listed miss. Attempts, the first
   three with the testbench's own DCO before the model package landed: the
   plain count with phase 0 as reference (0.034 step); entries free of their
   common part, which is only a phase offset (0.023 to 0.025 step); in a
   REF-rate Python model of the loop, a refinement by the mean error of each
   phase (0.021 to 0.026 step) and first-order corrections for the samples
   that the last proportional kick moved across an edge (worse). With
   spacing errors of 0.1 step, about what the ``tdc`` bench reports, two
   patterns around the model leave 0.014 and 0.015 step, so the correction
   has no margin even there.

5.19 Testbench divider start raced the DCO update
   In the first ``tb_fractional``, around its own DCO, the divider model
   started in one process and fired in another, both woken by the DCO
   update. Verilator woke them in the other order, the first divider edge
   came a REF cycle late, and the replica was a cycle out of step at N = 8.
   One process then started, stopped and fired the divider. The testbench
   now closes the loop around the model package instead.

5.20 More Icarus 13 limits
   Icarus rejects packed array parameters, unpacked array ports of tasks and
   whole unpacked array assignments, so the phase table is eight 256-bit
   constants and arrays are copied element by element. It also carries X
   through the loop filter until its trim tables have filled, 16 cycles after
   reset, which the unit tests wait for.
5.30 First sample one period above the set point
   With a divider latency of one, the value on m at the release sets the
   first two intervals, so their lead is odd, and with the DCO on the phase
   at which it had locked, the first samples after a loop close read one
   period (8 steps) above the set point. A warm start could therefore not
   start on the set point. Every loop close now sends LEAD - 4 periods, plus
   PRESET.offset, through the phase-step handshake at the release, and the
   loop waits for the sample after that interval. In the logic bench
   (tb/run.sh) the first sample used after a warm start reads code 31 or
   32, and 15 with warm_offset = +2.

5.31 Straps lost before the first REF edge
   In the d_cosim run the Verilator model applied its asynchronous reset
   only at the first REF edge, so with warm_start high the enables stayed
   low for the first 10 ns, a quarter of the 40 ns in which a saved ring
   state decays. The reset pin now also selects the straps for the DCO
   controls, and in a small digital d_cosim deck (not a project bench) the
   enables are high 0.4 ns after time 0.

5.32 Divider latency 0 at N = 8
   With MMD_LATENCY = 0 the first interval alone carries the lead, and a
   lead of five periods asks for a first modulus of N - 8, below the
   divider's 4 for N under 12, so the cold starts at 0.4 GHz never locked.
   For latency 0 the lead is now one period and the alignment of note 5.30
   takes three periods off a later interval.

5.33 Fractional code locked 24F steps high (review D1)
   The first three intervals after a loop close carry no MASH term (the two
   set by m at the release and the one after the MASH's first output, which
   is always 0), while the wander subtracts F for each, so it held -3F
   periods on average and the code locked near 31.5 + 24F. At F = 0.8 and
   0.99 the MASH wander then folded the code past 63. The wander now starts
   at LEAD + (2 + MMD_LATENCY) F, and the logic bench's raw codes at N = 8
   and 15 and F from 0.01 to 0.99 lie within 17 to 46.

5.34 Icarus and Verilator apart in the logic bench
   The bench's divider started on the DCO update event in one process and
   stepped in another, and the two simulators woke them in a different
   order, so the first interval and some results differed. One process now
   starts, stops and steps the divider, and the checks sample 1 ps after
   the falling REF edge, where the TDC word that the loop uses next has been
   captured. Icarus and Verilator then pass and fail the same cases.

5.35 Verilator build time of the logic bench
   Verilator copies a task into every place that calls it, and the bench
   called its case tasks with literal arguments, about 40 times: 23 MB of
   C++ and 110 CPU seconds to build at -O0. Each case task is now called
   from one loop over a table, which gives 9 MB and 55 s.

5.36 A forced late that was not late
   Moving one reference sample five DCO periods early did not make a late
   sample in fractional lock, because the raw code sat near 46 steps there.
   The bench now moves the sample by the present code plus three periods.

5.40 Spacing correction not in use during the spur run
   The correction wrote its first entries after 2^16 locked samples, 1.3 ms
   after lock, while the model bench's spur run ends 0.36 ms after reset. Every
   model spur figure before this note was therefore taken with the entries at
   zero, and so was the comparison of note 7.18 with and without the 1.5 um
   fault. The first window now holds 2^8 samples and each later one twice the
   one before, up to 2^16, with the counts of a short window scaled to the
   long one. The first entries are written about 5.4 us after lock, and the
   long windows still set the final accuracy. In ``tb_tdc_decode`` the
   correction on its own leaves 0.0031 step from the 0.5-step pattern
   (0.0023 with one window), and 0.023 step from the first window of 2^8
   samples alone. With the entries in use the model spur at ff_cold went
   from -33.1 to -38.1 dBc (note 7.40).

5.41 Further attempts at an unbiased spacing estimate
   Note 5.18 gives the bias and attempts 1 to 4. At F = 0.37 a sample lies
   2.96 steps on from the one before, three bins on and 0.04 step back
   within its bin, so the loop's proportional kicks follow a slow beat of the
   quantisation error and the bins are sampled unevenly. Near F = 1/64 the
   position moves 0.125 step a sample and the same happens more strongly. The
   attempts below ran in a REF-rate Python model of the loop with DCO noise
   (not part of the project). The figure is the worst entry error from the
   0.5-step pattern of ``tb_fractional`` at F = 0.37 and near 1/64
   (F = 1031/65536).

   5. Thresholds tracked by stochastic approximation against the position
      predicted from the replica's offset and the loop's known response to
      past errors: 0.042 and 0.033 step, and 0.017 and 0.012 without DCO
      noise. The DCO noise integrated over the prediction's memory is
      missing from the prediction.
   6. The plain count less the bias of a noiseless copy of the loop run on
      the estimated thresholds: the iteration diverged at F = 0.37 (0.030,
      0.014, 0.021 and 0.037 step over four windows) and stayed near 0.1
      step near 1/64.
   7. Each sample weighted by the phase advance to the next sample: with the
      true advance, 0.004 instead of 0.025 step near 1/64 at the exact
      entries, but 0.026 step unchanged at F = 0.37.
   8. Attempt 5 with a tracker of the unpredicted phase, moved by half of
      any excursion of the predicted position outside the bin of the code:
      0.006 to 0.013 step at F = 0.37 and 0.001 to 0.013 step near 1/64
      over the three patterns (0.05, 0.5 and the ff_cold half-period 0.1
      step), with the thresholds averaged over the last 37k samples. With
      the loop gain 20% off its normalised value the entries at the end of
      the run were up to 0.039 step off. It was not built, because it
      rests on the normalised gain and the density count does not.

   The density count therefore stays. ``tb_fractional`` now plants both
   patterns at N = 8 and 15 and F = 0.37 and 1/64 and reads the entries of
   the window of 2^15 samples. The table below gives the worst entry error
   in steps from its Verilator run around the model package (latency 1).

   .. list-table::
      :header-rows: 1

      * - Pattern
        - N = 8, F = 0.37
        - N = 15, F = 0.37
        - N = 8, F = 1/64
        - N = 15, F = 1/64
      * - 0.05 step
        - 0.0056
        - 0.0083
        - 0.0218
        - 0.0143
      * - 0.5 step
        - 0.0339
        - 0.0378
        - 0.0515
        - 0.0476

   The 0.5-step cases and both cases at F = 1/64 are listed misses. At
   F = 1/64 the samples fall on 64 positions a period, 8 a step, which only
   the loop's noise spreads, so the count resolves a threshold to about an
   eighth of a step. The model spur at that word is still met (note 7.40).

5.42 Spacing entries from a word with few positions
   With the short first windows of note 5.40 the logic bench's band change
   at latency 0 failed on its leg from 0.80 to 0.70 GHz. That leg starts in
   fractional mode at F = 0, where every sample falls at one sub-period
   position, so the count wrote entries from a single occupied step within
   6 us of lock, and the case failed after the relock. With the single
   window of 2^16 samples the same entries would have come after 1.3 ms,
   beyond every test. The count now runs only for a word with a bit set in
   its low eleven bits, which gives at least 64 positions a period, 8 a step
   (F = 1/64 is the coarsest word that is counted).

6 Loop simulation
-----------------

6.1 d_source times must increase
   Register writes on successive REF cycles put a write's release and the next
   write's set-up at the same time, and d_source then read nothing and held its
   first row. The release now comes a quarter cycle after the edge.

6.2 VCD identifier codes
   ngspice names VCD variables with printable characters, ``$`` among them, so
   splitting the header on ``$`` lost a variable. The reader now walks the
   header word by word.

6.3 Odd start count with a modulus latency of one
   The divider's first fdiv comes m + 3 CKV edges after its reset is released,
   and with a latency of one the same m sets the first two intervals, so the
   lead of the first two intervals is always odd. With a lead parameter of 4
   the locked TDC code sat a whole period (8 steps) below the set point, and
   with 3 the first interval reached the reference edge in integer mode, which
   read as a missing divider edge. The lead is now 5 periods, which locks the
   code on the set point, and the first sample reads 8 steps of error before
   any offset.

6.4 Simulation cost of the loop deck
   The first-cut deck cost about 2 s of CPU per simulated ns, so the 4 us
   settling run would have taken over two hours. ``.options bypass=1`` halved
   the cost of logic that moves only at the reference rate, the time step was
   capped at 25 ps (50 a DCO period) rather than forced to 10 ps, and the TDC
   and divider were redrawn lean, which brought the deck to about 0.6 s per ns.
   The step and settling runs of the ``loop`` bench now run side by side.
   bypass was later dropped again, because it gave a false operating point
   (note 6.12).

6.5 Two behavioural models in one process
   Two d_cosim instances with the same ``irreversible`` value crash ngspice 45,
   and two libraries built by vlnggen export the same classes and collide. The
   behavioural divider runs in Icarus with its own ``irreversible`` value, and
   the logic in Verilator.

6.6 Quadrature behavioural DCO off frequency
   Trapezoidal integration shortens each step's phase advance by about
   (wh)^2/12, so a quadrature pair ran 1313 ppm slow at 50 steps a cycle. The
   behavioural DCO integrates its phase in cycles with one integrator, which is
   exact for a constant frequency (within 0.2 ppm).

6.7 Preset codes from an unsettled ring
   The loop bench's first fit measured the DCO in the first 30 ns, while vring
   was still settling (time constant about 40 ns). The preset fine code came
   out 54 codes (0.7%) high at tt and about 115 codes high at ss_hot, so after
   loop close the integrator took over 50 cycles to remove it and the phase
   error sat at 6 to 7 steps meanwhile. The runs that set the preset codes and
   the gain now measure 20 periods from 110 ns on.

6.8 First loop close after power-up
   In the transistor step run at tt the first sample after the first loop
   close read 58 steps, and an early or late flag set ``lol``, which ran the
   loop-close step again. The likely cause is the late ring start of note
   1.8: in a debug run of the same deck the TDC codes began to move about
   100 ns before the loop closed, while vring still settled. The cause was
   not isolated further. With the fine_dac that starts the ring at
   enable and DCO_WAIT at its default of 16 cycles, the step runs at tt and
   ss_hot and the settling run at tt close once, with first errors of 9.5,
   5.5 and 13.5 steps.

6.9 Slow tail after the pull-in
   At the design gains (0.08 and 0.0025 a cycle, damping 0.8) the integral
   gathered during the pull-in from a 16-step phase error had to be paid back
   by an error of about 1.5 to 2.5 steps over some 60 cycles, which kept the
   lock counter from running. The transistor step run at tt sat at -2.5 steps
   for six cycles after the first pull-in. For 32 cycles after each loop
   close the filter now runs at four times the proportional and sixteen times
   the integral gain (four times the bandwidth, same damping). The logic
   testbench's fractional lock came 1.66 us after loop close instead of 2.7
   to 3.1 us, and the testbench case ``acquisition_gear`` holds it.

6.10 Register writes lost at reset release
   The loop bench wrote FREQ on the REF edge on which the reset synchroniser
   released the registers, so the write was lost and the settling run ran at
   the reset word (N = 16, integer) instead of 15.37. The lock came at the
   fine code of 0.8 GHz, which showed the fault. The writes now start one
   edge later, and the bench reads every written register back and fails on a
   mismatch.

6.11 Sparse solver cost
   The closed-loop deck ran with ngspice's Sparse 1.3 solver, at about 40 CPU
   minutes a simulated us with the DCO running. In a profiling copy of the
   settling deck at tt (1 us, outside CI) KLU took 615 s where Sparse had not
   finished after 1500 s, so every loop deck now uses KLU.

6.12 False operating point with bypass
   With ``.options bypass=1`` the fit decks, whose bias and DCO start
   together, settled through gmin stepping on an operating point that is no
   solution (208 mA from vdda at tt, pmain at 1.58 V with the DCO enabled at
   ff_cold). The transient then pulled pbias to 0.05 V, starved the ring, and
   at ff_cold the ring never started. bypass is off in every loop deck, and
   the fit decks give ``.nodeset`` hints for the bias and the DAC references,
   without which the operating point at ff_cold does not converge. Without
   bypass the closed-loop operating point failed at tt and ss_hot, and the
   transient then ran with every register-file output unknown, so the logic
   never started. ``rshunt=1e12`` (at most 1.8 pA a node) lets it converge at
   all three corners, and the loop bench now fails a run whose source
   stepping failed or whose register writes do not read back.


7 Model
-------

The real-number model ``semra_analog_model`` (``model/semra_analog_model.sv``)
stands for the DCO, the TDC, the divider and the output select on the logic
side of ``semra_analog``. ``semra_model_top`` wraps it around the real
``semra_digital`` with a REF source and the register writes of a run. It
builds in Icarus and in Verilator (``--binary --timing``), and both give the
same trace bit for bit (``tests/test_model_package.py``). ``make model`` builds
the Verilator binary once, and every run reads its fit file and knobs at run
time. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk_ref
     - in
     - REF as the logic sees it; the TDC samples on its rising edge
   * - band[5:0], fine[9:0]
     - in
     - DCO codes, read 100 ps after each REF edge
   * - m[4:0], mmd_rst
     - in
     - divider modulus and asynchronous divider reset
   * - bias_en, dco_en, byp_sel
     - in
     - enables and output select
   * - fdiv
     - out
     - divider output, mmd_delay_ps after its launching CKV edge
   * - ph_q[7:0], cnt_a[2:0], cnt_b[2:0], early, late
     - out
     - TDC word, changing tdc_out_ps after REF
   * - clk_out
     - out
     - DCO or REF through a glitch-free select

The DCO holds its phase in periods as a real number, with ph0 rising at each
integer. Its frequency comes from the fit's period table, a + b x + c x^2
seconds at fine code x for each band, times the temperature drift term. After
each update it moves to the new value with the DAC's time constant, and a
seeded noise term is held for the REF cycle. The divider launches on CKV
edges (phase n + 0.25), follows the first-edge rule of ``cells/mmd.spice``
(CKV edge m + 3 after the reset, each interval set by the m found one CKV
period before its launch edge) and clears the TDC counter on the next ph0.
The TDC applies the eight fitted thresholds, counts ph0 edges to a
saturating 7, and takes its two captures on the first ph6 and the first ph2
after REF, as ``cells/tdc.spice`` does. The noise sequences come from a local
xorshift, so Icarus and Verilator draw the same numbers.

The fit file holds the keys listed below, one a line, with one ``dco_band``
row a band and one ``tdc_threshold`` row a phase. A missing, doubled or
unknown key, a cut-short file and thresholds out of order are fatal in the
model and in ``model/fit_file.py``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - dco_band B a b c
     - period of band B at fine code x, a + b x + c x^2 seconds
   * - dco_temp_coeff
     - relative frequency change per degree C
   * - dco_tau_ps
     - time constant of the frequency after a fine-code step
   * - dco_start_ps, dco_start_drift, dco_start_tau_ps
     - ring start after enable, and the frequency drift after start
   * - bias_settle_ps
     - bias_en to a running DCO
   * - tdc_threshold P t
     - position (TDC steps in a period) where the phase code becomes P
   * - tdc_out_ps
     - latest TDC output change after REF
   * - mmd_delay_ps, mmd_ckv_phase
     - fdiv after its launching CKV edge, and that edge's phase
   * - noise_white_hz2, noise_flicker_hz2
     - DCO frequency noise, S(f) = h0 + h1 / f one-sided, Hz^2/Hz
   * - noise_placeholder
     - 1 while the DCO noise is not a measurement

The knobs are plusargs, and a testbench may also set the same variables
hierarchically. They are listed below.

.. list-table::
   :header-rows: 1

   * - Knob
     - Effect
   * - +semra_fit=FILE
     - fit file (default ``tests/cases/semra_fit_tt.txt``)
   * - +noise_seed=N, +noise_on, +white_scale, +flicker_scale
     - DCO noise sequence and its terms
   * - +kdco_scale=S
     - scales each band's frequency about fine code 512
   * - +temp_offset_c, +temp_ramp_c_per_us
     - temperature step and ramp from the fit's temperature
   * - +ref_step_ps, +ref_step_at_ps
     - reference phase step seen by the TDC
   * - +tones=FILE, +tone_at_ps
     - up to 16 sinusoidal reference phase modulations (Hz and ps a line)
   * - +clk_out_on=0
     - stops the output clock, which long runs do not need

``semra_model_top`` asserts, on every REF cycle in lock, that the TDC's ideal
code lies within 0 to 63, the fine code is off its ends, the modulus lies
within 5 to 20 and the sample saw exactly one divider edge. With +hold_lock=1
a lock flag that drops after it was first raised is a failure too.

7.1 The corner fit
   ``model/fit_corner.py`` simulates the blocks through ``$SIGNOFF_HEADER``
   and ``$SIGNOFF_NETLIST`` and writes the fit into ``$SIGNOFF_DIR``. One DCO
   run, with the ring loaded by four d2s_buffer inputs and the TDC, settles
   for 50 ns in band 0 and then steps through bands 1, 3, 7, 31 and 63 at
   code 512, taking fine codes 0 and 1023 in band 7 on the way, so that no
   bank bit ever opens. The step back from 1023 to 512 gives the DAC's time
   constant (0.86 ns at tt, 1.14 ns at ss_hot, 0.80 ns at ff_cold), and a
   second run 20 C warmer gives the drift term. The band bank is fitted as f = G(fine) /
   C(band), with C = 1 + the unit weights of the set bits: bits 0 and 1
   each carry their own unit weight, and bits 2 to 5, which share one
   switch between four MIM units, one weight between them. One run of the
   TDC with the divider (modulus 16) and the ring near 0.8 GHz sweeps REF
   across one ring period in steps of 0.125 code, two periods apart, and
   gives the eight thresholds, the latest output change and the divider's
   delay from its CKV edge. The committed typical fit
   (``tests/cases/semra_fit_tt.txt``) is the one that ``signoff sim
   signoff/semra.toml model --corner tt`` wrote. ``model/dco_noise.py`` is not in the project
   yet, so the fit carries the plan's -92 dBc/Hz at 1 MHz with a 200 kHz
   flicker corner as a placeholder, and the bench prints jitter only under
   names that no row judges (``jitter_int_placeholder_ps``).

7.2 Bandwidth and peaking
   The reference phase is modulated by sixteen tones from 0.05 to 3 MHz,
   each a whole number of periods in a 4096-cycle window, at 0.8 TDC steps
   each. The tones add to about 2.3 steps rms, so the error crosses many
   thresholds on every cycle and the quantiser acts as a unit gain plus
   noise that does not correlate with any tone. Each tone's transfer is the
   DFT of the DCO's phase at its bin over the DFT of the modulation. The
   -3 dB point is interpolated between the tones that bracket it, and the
   peak from a quartic through the five tones around the largest. On a
   second-order loop with 1.7 to 2.6 dB of peaking the reader is within 3% in
   bandwidth and 0.1 dB in peaking (``tests/test_measure.py``). A step
   response was not used, because with a 0.125-period quantiser a step small
   enough to stay linear is a few steps, and the response is then read
   through the quantiser's dither.

7.3 Settling, spur and jitter
   The settling time runs from the FREQ and apply writes to the last
   16-cycle window whose mean frequency, from the DCO's own phase, lies
   outside 200 ppm of the new word. The spur is read from the DCO phase at
   the REF edges over 256 repeats of the 64-cycle pattern of F = 1/64, as
   20 log10(b / 2) for a phase tone of b radians. It therefore sees
   sidebands up to 25 MHz only. Jitter is the DCO phase at the REF edges,
   less N + F periods a cycle, integrated from 10 kHz to 25 MHz over 50,000
   cycles after a 1,500-cycle settle, by Welch averaging of 16384-point Hann
   segments.

7.4 Noise budget
   ``model/noise_budget.py`` runs a REF-rate model of the integer loop with
   the fitted thresholds, the gains that the logic's normalisation sets
   (0.080 of the error a cycle at the KDCO between fine codes 256 and 768,
   the integral a 32nd of it) and one cycle of latency. For small errors the quantiser acts as a bang-bang detector, so
   taking one source out changes the loop: with the nominal typical fit a
   linear detector gives 14.2 ps where the quantiser gives 9.6 ps. The budget therefore
   linearises the loop at the detector's effective gain, the regression of
   its output on its input in the full run (6.4 times the linear gain at
   tt), and passes each source's recorded sequence through that loop: the
   quantisation error left over, the DAC's rounding, and the DCO's white
   and flicker FM terms. With the typical fit the shares' rss (9.64 ps with
   the placeholder DCO noise) lies 2% below the full REF-rate run (9.84 ps)
   and 3% below the time-domain model (9.94 ps). ``doc/noise_budget_tt.png``
   shows each share's phase noise and the full run's, drawn by ``python3
   model/noise_budget.py --fit tests/cases/semra_fit_tt.txt --png
   doc/noise_budget_tt.png``.

7.5 Divider restarted by its own release
   The first model restarted its divider a few ns after every release of
   mmd_rst. The process that runs the divider woke on the falling edge before
   the block that counts releases, took the old count, and then saw it change
   and started again from a later phase, so the first sample read late and
   the logic ran loss of lock. The divider now waits for a release count that
   only the reset's own block moves.

7.6 Output clock stuck at one time
   The output clock waited for the phase of its next edge, and the wake-up,
   rounded to 1 fs, could land a hair before it. The next edge was then the
   same one, and the simulation looped at one time. Each edge now follows
   from the last one by half a period.

7.7 Icarus limits in the model
   Icarus cannot switch on a string, so the fit keys are compared in turn,
   and its ``$isunknown`` is not trusted (note 5.4), so the checks use an XOR
   reduction compared with ``1'bx``.

7.8 Cost of the DCO fit
   The first DCO fit measured eight bands at three codes each, 120 ns of
   settling per code, in windows sized for the slowest band, and took 857
   CPU seconds for one code (1.0 us simulated at 0.85 s a ns on a loaded
   machine). vring moves by 6 mV over the whole bank, so one run now serves
   all codes and bands. The settle is 50 ns, and the rest of the start drift
   (0.6% of the period with a 37 ns time constant at tt) is fitted from the
   first segment and removed from the later ones.

7.9 Band bank not quite additive
   A bank with one weight for each bit fits the eight tt bands of the first
   run within 0.07%, except band 0 at 0.36%: the open bits' floating bottom
   plates swing with the ring, so the bank is not exactly additive. The
   three-weight bank fits the same points within 0.36% and needs three bank
   bands instead of seven. A bit that opens leaves a floating bottom plate
   that takes many cycles to pump up: with bands that opened bit 2 before
   band 0 the ss_hot fit missed band 0 by 1.9%, so the run now only adds
   bits (worst error 0.25% at tt, 1.0% at ss_hot, 0.08% at ff_cold).

7.10 Temperature option ignored
   The first warm run set ``.option temp`` after the header's ``.temp 25``
   card, which kept the card's temperature, and the drift came out 0 ppm/C.
   A second ``.temp`` card wins, and the warm run now uses one.

7.11 TDC thresholds depend on the REF spacing
   With REF edges 1.5 ring periods apart the tt thresholds differed from a
   sweep two periods apart by up to 0.17 step (phase 5: 5.10 against 5.27),
   because each sampler decision depends on the one before it. The fit uses
   two periods, as the tdc bench's vernier does. Neither is the 20 ns of the
   loop, so the fitted nonlinearity is known to about 0.1 step, and the spur
   moves by about 1 dB for 0.1 step on one threshold.
   With edges two periods apart, a period error of 0.1% moves every edge by
   0.016 code, an eighth of the step. A sweep planned from the bank table,
   with the ring still in its start drift, covered only 5.3 of the 8 codes
   at tt and failed. The edges now follow the measured period of a band
   that the DCO run measured and the start drift fitted there.

7.12 Fractional words above F = 0.7 in the model
   Before the logic's replica start moved to the actual first modulus, the
   model showed its fractional offset: the locked code sat near 31.5 + 24F
   steps, so with the MASH wander on top it passed 63 for F above about 0.7.
   After a word step to 15.96 x REF the code sat near 55, the TDC code passed
   63 in lock (an assertion), and lock never returned; the fractional jitter
   run at 15.9 x REF passed 63 too. With the current logic both lock.

7.13 The counter's clock is not ph0
   The first fit placed the TDC's counter clears on the ph0 edge after fdiv
   and removed the common offset of the sampler thresholds. The TDC run gives
   the code's zero against fdiv as well (0.75 steps before the fdiv crossing
   at tt, 3.0 steps before it at ss_hot, both in the time of REF at the
   TDC's input), and with the thresholds as measured that puts the counter's
   clock at 0.82 of a ring period at tt and 0.75 at ss_hot, where the fit
   had assumed 0. The fit now keeps the raw thresholds and writes the
   counter's phase (``tdc_counter_phase``), and the model takes its strobes
   in that clock's domain, as the TDC takes them from the shifted nodes.

7.14 First sample after loop close at the edge of the TDC's range
   The logic's restart placed the first TDC sample near code 0 (an error of
   8 LEAD - 31.5 steps). With the divider's delay (0.84 ns from the ring's
   ph2 crossing to fdiv at tt, 1.10 ns at ss_hot) and the counter's phase of
   note 7.13, the model's first sample after a loop close came 3.4 steps
   before the code's zero at ss_hot (band 1, fine 556, 0.8 GHz) and in one
   tt run at 0.75 GHz (band 4, fine 445), depending on where the release
   falls in the ring period. That sample reads as a missing divider edge,
   its saturated code drives the fine code down, the next sample sees two
   edges, and each loop close repeats it until the fine code sits at 0. The
   transistor step run at ss_hot also read code 0 and lost lock, which this
   may explain; that was not checked. The bench closed its preset runs two
   periods late (PRESET.offset = -2) while the logic's restart still did
   this. The current logic calibrates from reset and spreads its first
   periods, the bench now starts every run from reset with the offset at 0,
   and no run at tt, ss_hot or ff_cold showed the missing edge.

7.15 DCO frequency rises with temperature
   The warm runs of the fit (20 C above the corner, same start) gave
   +1570 ppm/C at tt, +496 ppm/C at ss_hot and +2435 ppm/C at ff_cold, so
   the ring speeds up by 3% from 25 to 45 C at tt. At a DCO gain of about
   0.015% of the frequency a code, that is about 10 fine codes a degree, and
   the fine span of one band covers about 90 C. Where it comes from (the
   bias's resistor or the ring's devices) was not looked into. The model
   carries the term, and the temperature ramp knob exercises it.

7.16 Results
   The table below gives the ``model`` bench's figures from ``signoff sim
   signoff/semra.toml model --corner C`` at each corner, with the logic's own
   cold start (band search, gain normalisation, feed-forward and the TDC's
   phase-spacing correction). All are model figures on fits from schematic
   block runs with the placeholder DCO noise, so the jitter figures are
   printed under placeholder names and no row judges them. Each range runs
   over the three frequencies and the three DCO gain scales.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - Bandwidth, 0.4 to 0.8 GHz, KDCO x0.9 to x1.1
        - 0.99 to 1.03 MHz
        - 1.01 to 1.03 MHz
        - 0.99 to 1.00 MHz
      * - Peaking, same runs
        - 1.84 to 1.91 dB
        - 1.81 to 1.97 dB
        - 1.86 to 1.93 dB
      * - Cold start from reset to lock, 0.4 / 0.6 / 0.8 GHz
        - 12.4 / 12.0 / 12.5 us
        - 12.1 / 12.8 / 13.3 us
        - 11.9 / 11.9 / 12.0 us
      * - Word step settling, up / down
        - 1.80 / 1.64 us
        - 1.80 / 1.68 us
        - 1.44 / 1.44 us
      * - Shortest output period over the new period, up / down
        - 0.990 / 0.952
        - 0.990 / 0.952
        - 0.999 / 0.952
      * - Fractional spur at F = 1/64
        - -35.9 dBc
        - -37.4 dBc
        - -33.1 dBc
      * - Integer / fractional (15.9 x REF) jitter, placeholder DCO noise
        - 9.94 / 15.7 ps
        - 9.83 / 15.5 ps
        - 10.1 / 16.0 ps
      * - Noise budget, rss of the shares, and its distance from the
          time-domain figure
        - 9.64 ps, 3.0%
        - 9.64 ps, 1.9%
        - 9.81 ps, 2.8%
      * - Fits and whole bench, CPU minutes (machine shared with other runs)
        - 8.1, 8.2
        - 7.8, 7.9
        - 11.0, 11.1

   No run lost lock. The fractional spur at ff_cold misses -35 dBc: the
   thresholds of phases 4 to 7 sit about 0.1 step below those of phases 0 to
   3, a pattern that repeats every period and lands on the 781 kHz
   fundamental, inside the loop, and gave -33.1 dBc because the logic's
   spacing correction was not yet in use during the spur run (notes 5.40 and
   7.40). Before the calibration logic was merged, the
   default gains gave 0.47 to 0.66 MHz and up to 3.6 dB at 0.4 GHz.

7.17 Crossing corners
   ``make corners-wide`` runs the same bench at the two crossings that the
   configuration's corners leave out, with a kit header written by
   ``model/corners_wide.py`` (resistors and capacitors follow the devices, as
   in ss_hot and ff_cold). They are not part of CI. The table below gives
   their figures; all are model figures on schematic block fits with the
   placeholder DCO noise, run before the logic's calibration was merged, so
   with its default gains and without band search. They were not run again
   with the current logic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold (ss, 1.71 V, -40 C)
        - ff_hot (ff, 1.89 V, 125 C)
      * - DCO range from the bank fit, lowest / highest
        - 0.112 / 0.683 GHz
        - 0.357 / 1.258 GHz
      * - Temperature drift, DAC time constant
        - +3397 ppm/C, 1.17 ns
        - +176 ppm/C, 0.80 ns
      * - Divider delay from CKV, first edge after reset
        - 1.15 ns, CKV edge 19 (m + 3)
        - 0.66 ns, CKV edge 18 (m + 2)
      * - Bandwidth / peaking at 0.4 GHz (KDCO x1.0)
        - 0.70 MHz / 2.58 dB
        - 0.50 MHz / 3.46 dB
      * - Bandwidth / peaking at 0.6 GHz (KDCO x1.0)
        - 0.99 MHz / 1.97 dB
        - 0.68 MHz / 2.57 dB
      * - Bandwidth / peaking at 0.8 GHz (KDCO x1.0)
        - failed: no band reaches 0.8 GHz
        - 0.84 MHz / 2.07 dB
      * - Cold start, 0.4 / 0.6 / 0.8 GHz
        - none / 3.67 us / none
        - none in 50 us
      * - Word step settling up / down, shortest period ratio
        - failed: no band holds 0.76 to 0.80 GHz
        - none in 10 us / 1.0 us, 0.981 / 0.953
      * - Fractional spur at F = 1/64
        - failed: no band holds 0.75 GHz
        - -39.4 dBc
      * - Integer jitter at 0.8 GHz, placeholder DCO noise
        - failed: no band reaches 0.8 GHz
        - 9.24 ps (budget 9.17 ps)
      * - Fits and whole bench, CPU minutes
        - 7.9, 7.9
        - 8.9, 8.9

   At ss_cold the ring reaches only 0.68 GHz in its top band at full fine
   code, so the output range misses 0.8 GHz there. The ring is slower cold
   (note 7.15) as well as with slow devices and the low supply, and the
   ss_hot corner, whose heat speeds the ring up, hides it. That is a finding
   for the DCO, not for the model. The first ss_cold run failed in the fit
   itself, because its windows, planned for 1.3 times the typical period,
   held five periods of band 0 where six were required; three now suffice.
   At ff_hot the first divider edge after reset came on CKV edge m + 2, one
   earlier than the model's rule, which the divider's synchroniser allows.

7.18 Planted fault for the model rows
   ``tests/faults/tdc_sampler_width.patch`` draws the ph1 input device of
   TDC sampler 1 4 um wide where its partner is 1 um, and the ``[[fault]]``
   entry expects ``fractional_spur`` to fail. The first version, 1.5 um,
   moved the thresholds of phases 1 and 5 by 0.06 to 0.09 step and the tt
   spur from -37.9 to -33.8 dBc before the logic's spacing correction was
   merged, but with the correction the same fit gave -35.8 dBc against
   -35.9 dBc without the fault. At 4 um, on a patched copy at tt
   (``signoff sim signoff/semra.toml model --corner tt``, outside CI), the
   phase-1 threshold moved by 0.24 step and the spur rose from -35.9 to
   -34.2 dBc, a miss by 0.8 dB. The faults check needs the row met at every
   corner without the patch, which ff_cold does not yet give (note 7.16).

7.40 Fractional spur with the spacing correction in use
   With the correction's first windows shortened (note 5.40) the entries are
   in use from about 18 us after reset, well before the spur run's window.
   The table below gives the spur at F = 1/64 from ``signoff sim
   signoff/semra.toml model --corner C``. These are model figures on fits
   from schematic block runs. The runs were made on a copy of the branch
   without ``model/dco_noise.py``, so the fit took the placeholder DCO noise
   as before that file landed, because the corner fit on this branch stops
   at its DCO-noise stub. The spur run has the DCO noise off in any case.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Spur, entries at zero (note 7.16)
        - Spur, entries in use
        - Whole bench, CPU minutes
      * - tt
        - -35.9 dBc
        - -38.1 dBc
        - 10.3
      * - ss_hot
        - -37.4 dBc
        - -38.2 dBc
        - 9.7
      * - ff_cold
        - -33.1 dBc
        - -38.1 dBc
        - 13.4

   The largest line is now the eighth harmonic of 781 kHz at every corner,
   where before it was the fundamental at ff_cold. At F = 1/64 the position
   within the period advances 0.125 step a sample, one step in eight
   samples, so the quantisation error of equal steps repeats at 6.25 MHz
   and sets the floor once the entries have removed the spacing pattern.
   The windows of 2^10 to 2^13 samples end inside the spur window and
   rewrite the entries there, so the figures include the steps they make.
   The other rows of the bench did not move beyond their spread (bandwidth
   0.97 to 1.03 MHz, peaking 1.79 to 1.95 dB, no loss of lock).

7.41 Planted fault for the model rows, second version
   With the correction in use (note 5.40) the 4 um sampler of note 7.18
   moves the thresholds of phases 1 and 5 by about 0.24 step, which the
   entries remove. In the REF-rate Python model of note 5.41 such a pattern
   gives -38 dBc with the entries in use, against -34 dBc with them at
   zero, so that fault can no longer move the row. It was not rerun in the
   model bench. ``tests/faults/tdc_sampler_phase.patch`` replaces it: the
   ph5 input device of sampler 1 has its gate on ph6, a wrong net name in
   the schematic. Unequal steps stay unequal after the
   correction, which only centres each step, so their quantisation error
   repeats with the position's 64-sample cycle at F = 1/64. On a patched
   copy at tt (``signoff sim signoff/semra.toml model --corner tt``, outside
   CI, on the copy without ``model/dco_noise.py`` of note 7.40) the
   thresholds of phases 1 and 5 moved by 0.50 and 0.56 step, the spur rose
   from -38.1 to -32.0 dBc (the second harmonic of 781 kHz), a miss by
   3.0 dB, and bandwidth and peaking stayed within their rows (0.98 to
   1.01 MHz, 1.92 to 2.07 dB). At ff_cold, the same way, the thresholds
   moved by 0.49 and 0.53 step and the spur rose from -38.1 to -31.3 dBc, a
   miss by 3.7 dB. At ss_hot the two thresholds moved by 0.50 and 0.65 step
   against phase 0 and the spur rose from -38.2 to -32.3 dBc, a miss by
   2.7 dB, with bandwidth and peaking within their rows (0.98 to 1.04 MHz,
   1.88 to 2.04 dB).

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

1.15 Where the dco bench spends its time
   At tt the ``dco`` bench took 471 CPU s (run ``base_dco_tt``, with five to
   eight other ngspice runs on the machine). Its 16 sweep runs took 375 s,
   each at its step limit with 5,000 to 7,400 time points and 3.6 to 4.0
   Newton iterations a point, the first the longest because its windows
   carry the prior's margin. The two common-mode starts took 12 s (40 ns
   each), the two starts from en 14 s (42 ns each) and the ripple case 41 s
   (214 ns). The sweep deck has 1,160 equations and spends 70% of its time
   in device evaluation.

   The sweep was left as it is. A copy of the run of bands 4 to 7 at tt
   with its waveform written out showed that after a code change the
   period settles by about a factor of four a period: the first period is
   1.2 to 8.6% off the settled one, the third 0.09 to 0.4% and the sixth
   up to 0.07%. The four measured periods (about the third to the sixth)
   therefore read up to 0.14% from the settled period, more than a
   unit in the fourth digit of the frequency figures, and a shorter settle
   or window would add to that. Groups of points with nearly equal periods
   would bring each point nearer 50 steps a period (about 11% fewer points),
   but that changes the point before each point, and so its settling
   error, and the step count itself moves the ring period (0.4% between 36
   and 144 steps a period in the ``tdc`` deck, note 4.17).

1.16 Start runs longer than the starts
   The common-mode and en starts take 4.5 to 10 ns, but each run went on
   to 40 ns. A start run now stops at 20 ns and runs again to 40 ns (and to
   100 ns for the common-mode start) only when the ring has not reached
   full swing, so a slow start gives the same figure as before. At tt the
   four start runs took 12.8 CPU s against 25.9 (runs ``new_dco_tt`` and
   ``base_dco_tt``) and at ss_hot 9.1 against 18.7 (``new_dco_ss`` and
   ``base_dco_ss``), and every figure of the bench is the same digit for
   digit at both corners. The whole bench took 461 and 448 CPU s at tt and
   ss_hot against 471 and 445, because its sweep runs, which did not
   change, took 2 and 8 s more on the loaded machine (five to eight other
   ngspice runs beside each).

1.17 Ring read on a stand-in load (review E3)
   The ``dco`` bench and the noise tool loaded each phase with 3 fF in place
   of the ring's next stages. They now carry the stages of the analog top:
   four ``d2s_buffer`` inputs, ``clk_switch`` on clk_v with 100 fF on its
   output, an inverter with the mmd's whole ckv gate width (8.78 um P and
   6 um N) on ckv, kit inverters on the dummies, and the ``tdc`` with ref
   and fdiv held low through 100 ohm. The model fit's DCO run carries the
   same loads. At tt the top frequency fell from 1.067 to 0.979 GHz and the
   768.5 MHz band moved from 6 to 4 (runs ``dco_tt_before`` and
   ``dco_tt_final``). The bench's CPU time at tt rose from 53 to 240 s. Its
   deck has 3,402 equations against 1,160 and takes 5.0 Newton iterations a
   time point against 3.9, and a copy of the run of bands 4 to 7 without the
   TDC took 4.4 s against 8.4 s with it. With two benches side by side the
   bench took 240, 222, 207, 238 and 335 CPU s at tt, ss_hot, ff_hot,
   ss_cold and ff_cold (runs ``dco_CORNER_final``), so ff_cold is over the
   bench's share of 240 s. Its sweep runs take 7.5 Newton iterations a time
   point against 5.2 to 5.9 at the other corners, and at ff_cold a copy of
   the run of bands 4 to 7 took 4.9 iterations a point without the four
   ``d2s_buffer`` loads against 6.1 with them.

1.18 Sweep step too coarse for a fast corner (review E7)
   At ff_hot the bench stopped on its first group. That group's step came
   from the tt prior and served a ring up to 1.24 GHz, and its retries
   widened the windows but not the step, which follows the estimated period
   and not the margin. A short run of band 0 now scales the prior to the
   corner before the sweep, with a step that serves 1.7 GHz, and a retry
   takes its periods from the windows that held their cycles. The first
   group then ran once at ff_hot and at ss_cold (runs ``dco_ff_hot_final``
   and ``dco_ss_cold_final``), where ss_cold had needed a retry without the
   probe. A failed search no longer stops the bench. It prints every figure
   it measured and exits non-zero at the end.

1.19 Common-mode start without an operating point at ss_cold
   The common-mode state holds both inputs of the TDC's ph1/ph5 and ph3/ph7
   shifters low, where each shifter keeps any state. At ss_cold the
   operating point of that deck failed gmin and source stepping, and the
   transient operating point ran for over 8 CPU minutes without an end. The
   deck now sets those shifters as the ring's last differential state left
   them, and the operating point converges at once.

1.20 Drift read in the start transient
   After the kick the ring's period settles with a time constant of about
   45 ns. At tt in band 3, code 512, it was 0.26% longer at 40 ns and 0.07%
   longer at 100 ns than over the run's last 20 periods, which end at
   167 ns. The drift figure reads 20 periods after 60 ns at both
   temperatures, so the transient cancels in the difference. The two tt runs
   gave 1649 ppm/C that way against 1655 ppm/C from an exponential fit to
   each run's whole 167 ns.

1.21 Floating bottom plates of the open band units
   An open unit's bottom plate had no DC path. The ring's swing pumped it
   below ground through the switch's drain junction, and it then crept for
   microseconds, and the ring's frequency with it (review E2). In a scratch
   run of the first core with the real next stages (``base_tt``, band 0,
   code 1023, tt) the plates of the open bits swung from -0.52 to 0.88 V.
   While a bit is open, a minimum PMOS whose gate is the band bit now ties
   its bottom plates to the phase they hang on, so each plate is refreshed
   to the phase's top every cycle and stays within 0 V to vring. In the
   scratch runs ``R2_tt``, ``R2f_ssc`` and ``R2f_ffh`` the open plates of
   bits 0 and 5 stay between 0.10 and 1.46 V at tt, ss_cold and ff_hot.
   A closed plate ripples by at most -0.12 to 0.09 V on its switch (bit 0
   near 1 GHz at ss_cold), which forward-biases no junction to any current.
   The open unit then adds its bottom-plate load from the first cycle after
   a band change, and the ``band_settle`` bench measures what is left.

1.22 Range lost to the real next stages and the bottom plates
   The first core was sized on 3 fF a phase. With the four d2s_buffers, the
   TDC, the 15 fF wire loads and a bottom-plate estimate of 0.26 fF a unit
   (reviews D3 and E3), scratch runs at band 0, code 1023 gave 0.98 GHz at
   tt without the estimate (``base_tt``), 0.77 GHz with it (``p1_tt``) and
   0.73 GHz with the plate holds as well (``h1_tt``). With a flat 10 uA in
   place of pbias the same core gave 0.64 GHz at ss_cold (``h1f_ssc``),
   against the 1.0 GHz wanted before extraction. About 45 fF of every node
   is fixed load, so the ring was scaled up with its current. Scratch
   variants with a flat 10 uA showed that scaling the ring alone lowers the
   tuning ratio, because the open bank's plates and the larger ring raise
   the band-0 capacitance, so the frequency at ss_cold, code 1023, and at
   ff_hot, band 63, code 102, could not both be met with single-unit steps.
   The ring is now 5.5 times the first cut, a band step is four 1 x 1 um
   units, and the fine DAC carries 5.3 times the current with its main
   source and cells at l = 1 and the area per unit of the first cut, so the
   sources keep their headroom at ss_cold (a first try at l = 2 lost 5% of
   its current at 1.45 V on vring in a DC sweep at ss_cold, ``dcsweep``).
   With fine 0 at 75% of full scale the fine span fell to 13.8% at ss_hot
   and ff_hot (sweeps ``W_ssh_flat`` and ``W_ffh_flat``), so fine 0 is now at
   73%, which also lowers f(63, 102). The table gives the full sweeps of
   this design (schematic, real next stages, bottom-plate estimate) with a
   flat 10 uA in place of pbias (``X_*_flat``) and with the present bias
   cell (``Y_*_bias``), with f(0, 921) and f(63, 102) read from each band's
   fit through codes 0, 512 and 1023. The present cell gives 6.9 uA at
   ss_cold and 15.3 uA at ff_hot, so with it the top falls short at ss_cold
   and the bottom is too high at ff_hot. No ring meets both with a current
   that moves by a factor of 2.2 between those corners.

   =========  =======  ======  ======  ========  =========  =======  =====  =====  =====  ======  =====
   Corner     Unit     f low   f high  f(63,     f(0, 921)  Overlap  Ratio  Top    Fine   LSB     vring
              current  (GHz)   (GHz)   102)      (GHz)      (%)             step   span   max     max
                                       (GHz)                                (%)    min    (%)     (V)
                                                                                   (%)
   =========  =======  ======  ======  ========  =========  =======  =====  =====  =====  ======  =====
   tt         10 uA    0.268   1.138   0.275     1.120      81.8     4.24   3.39   19.5   0.0250  1.352
   ss_cold    10 uA    0.189   1.023   0.195     1.005      79.6     5.40   4.45   21.3   0.0283  1.448
   ss_hot     10 uA    0.209   1.021   0.214     1.007      75.2     4.89   4.18   16.8   0.0231  1.372
   ff_cold    10 uA    0.344   1.245   0.354     1.222      86.7     3.62   2.48   21.7   0.0276  1.315
   ff_hot     10 uA    0.374   1.218   0.382     1.200      84.4     3.26   2.24   17.1   0.0219  1.225
   tt         bias     0.270   1.142   0.276     1.124      81.9     4.24   3.26   19.4   0.0250  1.355
   ss_cold    bias     0.140   0.795   0.145     0.778      82.6     5.66   4.53   25.0   0.0314  1.345
   ss_hot     bias     0.217   1.052   0.222     1.038      74.8     4.86   4.11   16.3   0.0229  1.394
   ff_cold    bias     0.349   1.260   0.359     1.237      86.3     3.61   2.49   21.7   0.0274  1.321
   ff_hot     bias     0.477   1.506   0.486     1.487      82.2     3.16   2.29   15.3   0.0202  1.405
   =========  =======  ======  ======  ========  =========  =======  =====  =====  =====  ======  =====

   Runs at 9 and 11 uA (``PCF_*``) give the frequency's power of the unit
   current: 0.53 to 0.61 at band 0, code 1023 and 0.60 to 0.77 at band 63
   (tt, ss_cold, ff_hot). At 10 uA the main source carries 2.73 mA and the
   DAC up to 1.00 mA. With a flat unit current, f(0, 1023) at ss_cold
   reaches 1.0 GHz from about 9.6 uA and 1.05 GHz from about 10.4 uA, and
   f(63, 102) at ff_hot stays under 0.4 GHz up to about 10.8 uA. The unit
   current at ff_hot may then exceed that at ss_cold by at most about 12%,
   or 3% for the 1.05 GHz aim.

1.23 Start state of the band settling run
   Runs started as the sweep decks are, with ramp at vdda, read 350 to 390
   ppm over 2 us with no band change at all (scratch runs ``E1_tt`` to
   ``E3_tt``, with and without the gate filters and the next stages),
   because ramp was still falling through the run and pulled nref. Started
   with ramp discharged and vring preset to 1.305 V, a run without a band
   change still read 62 ppm (``F2_tt``), because a ring that starts away
   from its mean vring moves the gates through the main source's
   drain-gate capacitance, and the filters hold that for microseconds.
   About 40 ppm of drift follow from each mV of error in the preset. The
   bench now presets vring from a search run and corrects it by a short
   first run with the filters engaged, and then changes band.

1.24 Band changes pulled the DAC gates
   A band change moves vring by up to about 10 mV (band 63 to band 3 at
   ss_cold), and the main source and the DAC cells couple that into their
   filtered gates through their drain-gate capacitance. With a flat 10 uA
   in place of the bias cell, the ``band_settle`` bench read 350 ppm at
   ss_cold with a steady drift of 206 ppm/us (run ``BSF_ss_cold``), and a
   scratch run with the filter resistors nearly shorted (``G3_ssc``) showed
   the same step decaying from -406 ppm at 200 ns within about 0.5 us. MOS
   capacitors of 108 pF on gmain and 30 pF on gfine, 2.3 and 3.5 times the
   gate area they load, cut the step and slow its decay.
   The bench then read 3.7 ppm at ss_cold and 4.8 ppm at tt (``BSF_ss_cold_cap``
   and ``BSF_tt_cap``). The capacitors also lower the noise that reaches
   the ring from the reference chain: ``model/dco_noise.py`` (with its 3 fF
   stand-in loads) gave L(1 MHz) = -99.5 dBc/Hz at tt near 0.8 GHz before
   and -105.5 dBc/Hz after (runs ``noise_tt`` and ``noise2_tt``).
   With the DAC as it now stands the bench reads 4.4, 14.8, 5.7 and 2.8 ppm
   at tt, ss_hot, ff_cold and ff_hot with the bias cell (runs ``bs6_tt`` and
   ``bs7_*``), and 40.4 ppm at ss_cold with a flat 10 uA
   (``BSF_ss_cold_final``). At ss_cold the bias cell leaves no band that
   holds 0.8 GHz at code 512, and the bench fails there (``bs7_ss_cold``).
   The planted fault, bit 5 without its holds, reads 452.9 ppm at tt
   (``fault3_tt``).

1.25 Slow enable after the feed switch grew
   The feed switch and xcomp grew with the current, but the inverters that
   drive them from en kept their minimum size, and the ``dco`` bench read
   an enable start of 18.6 ns at ss_cold against 20 (run ``dco_ss_cold``).
   The inverters are now five times the minimum, and the same bench reads
   14.4 ns (``dco2_ss_cold``), and 13.6 ns with the DAC as it now stands
   (``dco4_ss_cold``).

1.26 The dco bench's prior is slower than the ring
   With the present bias the ring reaches about 1.5 GHz at ff_hot and
   1.26 GHz at ff_cold with the real next stages (sweeps ``W_ffh_bias`` and
   ``W_ffc_bias``), and more on the bench's 3 fF. The ``dco`` bench sets the
   step limit of its first group from a prior of 0.99 ns at band 0, which
   allows 50 steps a period only up to about 1.24 GHz, and at both corners
   it stopped with "bands 0 to 3 did not oscillate steadily" (runs
   ``dco_ff_hot`` and ``dco3_ff_cold``). The prior has to follow the larger
   ring. At tt, ss_hot and ss_cold the bench meets all six of its rows (runs
   ``dco4_tt``, ``dco3_ss_hot`` and ``dco4_ss_cold``).

1.27 Range at ff_hot with the flat bias
   Merged with the PTAT plus CTAT bias, the resized ring ran 0.994 GHz at
   the top code at ss_cold and 0.409 GHz at the bottom code at ff_hot, with
   the lowest band reaching only 0.418 GHz at fine 102 there (runs
   i1_dco_CORNER, schematic, real loads). The flat bias still gives a unit
   current 23% higher at ff_hot than at ss_cold, more than the ring's
   tuning ratio absorbed. The main source now sets fine 0 at 66% of the
   full-scale current instead of 73%, the full scale is 6% higher, and the
   bank unit is 1.03 x 1.03 um. The top code then reaches 1.014 GHz at
   ss_cold, and the lowest band 0.382 GHz at fine 0 and 0.393 GHz at fine
   102 at ff_hot, with the top band step at most 4.6% (runs i3_dco_CORNER).
   The wider fine span raises KDCO near 0.77 GHz to 176 to 223 kHz a code
   and the largest LSB to 0.041% of f, above the 0.015% design aim.


1.28 The TDC's input stage as the ring's load
   The ``dco`` and ``band_settle`` benches and the model's DCO fit loaded
   the ring with the whole TDC, 302 devices, although the ring touches only
   the gates of its eight shifters. With REF and fdiv held low the other
   devices still cost a model evaluation at every time step, about 40% of
   the deck. These benches now build ``tdc_front`` from the netlist under
   test (``benches/tdc_front.py``). It keeps every TDC device whose gate is
   a ring phase or a node that such a device drives: the shifters, the
   clock buffers, the samplers' inputs and the dummy loads, 38 devices. The
   instance keeps the name ``xtdc``, so the common-mode deck still presets
   the shifted nodes.

   Two copies of the band_settle deck at ss_hot, band 63 to band 3 at code
   512, cut to 0.7 us (runs ``front/full`` and ``front/front``, schematic),
   gave window frequencies within 1 ppm of each other, before the change
   (212.736 MHz) and through the settling (785.924 to 788.401 MHz). The run
   with the input stage took 118.9 CPU s against 247.7. The divider bench
   and the TDC's own benches keep the whole TDC.

   In run S2 every range, reach, overlap, KDCO, drift, ripple and power
   figure of the ``dco`` bench repeated run S1's to the digits the README
   gives. The start from dco_en moved, to 3.7, 4.9, 8.3, 2.7 and 2.3 ns
   from 3.2, 5.3, 4.9, 2.3 and 2.0 ns (tt, ss_hot, ss_cold, ff_cold,
   ff_hot). That start grows from the operating point's own small
   imbalance, so any change of the matrix moves it. It stays under the
   20 ns row. The common-mode start, which a 1 mV seed sets, repeated.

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

2.7 PTAT bias drift (review E1)
   The constant-gm core alone gave a PTAT unit current, and the ring ran
   +1586 ppm/C from 25 to 45 C at tt (scratch run ``base_tt``, schematic).
   A CTAT core now drives the Vgs of a weak-inversion NMOS into a resistor,
   and each output sums fingers from both cores, ``ctat`` of them from the
   CTAT core. With both resistors of high_po the sum was nearly linear in
   temperature, and the drift spread from +568 ppm/C at ss_cold to -467 ppm/C
   at ff_hot, which no single coefficient covers. The PTAT resistor is now
   xhigh_po and the CTAT resistor n diffusion, so that the sum falls at the
   cold end and rises at the hot end.

2.8 Trim step too coarse
   With 16 output fingers of 2.5 uA, one finger moved the drift by about
   200 ppm/C, and the best setting left -172 ppm/C at ff_cold (scratch runs
   ``final2``). The outputs now sum 32 half-width fingers. With ``ctat`` = 16
   the drift is -43, +82, -130, +28 and -26 ppm/C at tt, ss_cold, ff_cold,
   ss_hot and ff_hot (scratch runs ``final3``, schematic, present ring at
   band 3, code 512), and one finger more moves it by 67 to 112 ppm/C
   towards negative (``final3c15`` and ``final3c17``).

2.9 CTAT loop oscillation
   The CTAT loop oscillated at about 1 MHz (``b7_bias_tt``), because its
   compensation MOS capacitor had its drain rather than its gate on the loop
   node. With the gate on the node, 0.85 pF leaves over 50 degrees of phase
   margin at every corner (ac runs of the opened loop).

2.10 Start-up released late
   When nbias was copied from pbias, nbias rose only after pbias had slewed
   its 400-unit load, and the bias settled in 1261 ns at ss_cold
   (``b8_bias_ss_cold``). nbias now sums its own fingers from both cores, and
   the kick also lifts the CTAT loop node. A low-Vt lift of l = 0.5 overshot
   at ff_cold, and the loop took 944 ns to recover from the undershoot that
   followed (``m16_bias_ff_cold``). Low-Vt devices are kept for the delay
   cells and the first divider cell, so the lift is a regular-Vt follower of
   w = 2, l = 0.5. The bias deck then settles within 842 ns at every corner,
   the worst being the power-up case at ss_cold (runs ``biasrv2_ss_cold``,
   ``biasrv_CORNER``, schematic).

2.11 pbias sink against its diode
   pbias sits at 0.12 V at ss_cold while the sink's diode sits at 0.65 V, and
   at l = 2 the sink carried 11% less than its diode (scratch operating-point
   runs). At l = 4 it carries 7% less, and the pbias and nbias units read
   9.44 and 10.16 uA (``bias_ss_cold``).

2.12 d2s_buffer too slow at ss_cold above 1.0 GHz
   The level shifter lifted each level node through two minimum PMOS in
   series against the drain of a 4 um pull-down. At ss_cold a node then
   needed more than a period to reach the latch's trip point, and ckv
   stopped above about 1.0 GHz (note 3.10). Since the ring now swings at
   least 1.0 V, the pull-downs are 3 um and the series pull-ups 1 um wide.
   Scratch runs ``fast`` drive the buffer as the divider bench does (100 ohm
   sources, edges at 0.18 of the period, swings of 1.0 and 1.5 V, the
   divider as load at modulus 16). ckv follows every input edge up to 2.2,
   2.6, 3.0, 3.6 and at least 4.0 GHz at ss_cold, ss_hot, tt, ff_cold and
   ff_hot, against about 1.0 GHz at ss_cold before. Its first edge comes
   within one input period at 1.25 GHz and within three at the highest
   frequencies. At ss_cold it still works at 1.25 GHz with edges of 0.4 of
   the period, and at 1.6 GHz with a 1.0 V swing and edges of 0.25 of the
   period on each of the ten mismatch samples of ``d2s_b5_mc_ss_cold``. The
   least swing that works at 1.25 GHz at ss_cold is 0.9 V.

   Larger cross-coupled pull-ups (w = 2, l = 0.3) widened the duty spread
   under mismatch, and restoring inverters of l = 0.3 failed at 1.6 GHz at
   ss_cold. Doubling the width of the restoring NMOS narrowed the spread
   over ten samples at tt from 49.1 to 51.9% (``d2s_a2_mc_tt``) to 49.0 to
   50.8% (``d2s_final_mc_tt``), against 48.5 to 52.7% for the old cell
   (``d2s_base_mc_tt``). Over ten samples at each of the other corners it
   stays within 47.8 to 51.9% (``d2s_final_mc_CORNER``, and
   ``d2s_b5_mc_ss_cold`` with the same sizes). The d2s deck now sweeps
   swings of 1.0, 1.2 and 1.5 V. Its duty lies between 49.2% (ss_cold) and 50.4% (ss_hot), the
   input load falls from 6.57 to 5.88 fF at tt, and the delay from 434 to
   278 ps (runs ``d2s_final_CORNER`` and ``d2s_base_CORNER``, schematic).

   The divider deck of the mmd bench at ss_cold, with ring edges scaled to
   the clock (folder build/mmd_fast), now divides correctly at 1.0 GHz.
   At 1.05 and 1.155 GHz ckv follows its sources evenly, but 13 moduli
   divide wrongly, each wrong interval holding the modulus due one
   interval later. A behavioural comparator in place of the buffer gives
   the same 13 at 0.95 and 1.0 GHz, so this limit lies in the divider or
   in the bench's plan, not in ckv.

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

3.7 Divider bench below the corner's top frequency
   The ``mmd`` bench divided at a fixed 1.1 GHz from a kit clock buffer with
   60 ps edges, with a loosened ``reltol``. The bench now starts the DCO at
   band 0 and fine code 1023 with the loads it has in the IP (four
   d2s_buffers and the TDC), measures the period in a second run preset to
   the first run's vring, and divides at 1.1 times that frequency. ckv comes
   from a d2s_buffer whose inputs copy the measured swing and edge time of
   ph2 and ph6, and the modulus changes move with the clock period. With these
   loads the top frequency is 0.986, 0.906 and 1.073 GHz at tt, ss_hot and
   ff_cold, below the 1.07, 0.97 and 1.18 GHz that the ``dco`` bench gives
   with 3 fF a phase. The
   divider is unchanged and divides every modulus and sequence correctly at
   1.085, 0.996 and 1.18 GHz at tt, ss_hot and ff_cold (runs ``mmd_tt5``,
   ``mmd_ss1``, ``mmd_ff1``). The bench takes 148, 113 and 177 CPU s there,
   over its one-minute share. The two ring runs (32 ns of the DCO with its
   loads and the TDC) take about a third of it and the divider run of about
   370 CKV periods the rest, and the rst hold before release is now 16 CKV
   periods instead of 48.

3.8 Breakpoints in the divider run
   At tt the ``mmd`` bench took 134 CPU s (run ``base_mmd_tt``): about 50 s
   for the two ring runs and 85 s for the divider run. The divider run took
   11,568 time points where its step limit of 80 ps allows 4,521, and 825
   were rejected, because the pwl sources of ph2 and ph6 put four
   breakpoints on every CKV period, after each of which ngspice cuts the
   step to a tenth. The table below gives the divider run's figures from
   copies of the tt deck (folder ``build/mmd_probe``) and from the bench.

   .. list-table::
      :header-rows: 1

      * - ph2 and ph6 sources, step limit
        - Time points
        - ``retime_margin_pct``
        - ``start_edges``
        - ``power_uw``
        - CPU s
      * - pwl, 80 ps (bench before)
        - 11,568
        - 41.55
        - 20
        - 112
        - 85
      * - pwl, 20 ps (reference)
        - 22,891
        - 45.94
        - 20
        - 110.2
        - 128
      * - B source, 80 ps
        - 5,412
        - 38.33
        - 19
        - 115.0
        - 54
      * - B source, 40 ps (bench now)
        - 9,300
        - 45.35
        - 20
        - 110.2
        - 62

   The bench's own retiming margin and power were 4.4 points and 2 uW off
   the 20 ps reference. B sources at 80 ps moved them further off and lost
   a start edge, so they were not kept. At 40 ps they come within 0.6
   point and 0.1 uW of the reference, and the bench now uses them. At tt it
   takes 107 CPU s against 134 (runs ``new_mmd_tt`` and ``base_mmd_tt``).
   At ss_hot it takes 116 CPU s against 119 (runs ``new_mmd_ss`` and
   ``base_mmd_ss``), where the divider run went from 12,657 points (1,551
   rejected) to 9,971 and took about the same time, and it reads a
   retiming margin of 44.53% against 43.98%, 19 start edges as before and
   104.4 uW against 104.5. All four runs had five to eight other ngspice
   runs beside them. The moduli and sequence checks read no wrong period
   before and after, and the top frequency is unchanged (0.9861 GHz at tt,
   0.9056 GHz at ss_hot). At ff_cold (run ``new_mmd_ff``, no run before the
   change) the bench reads 1.073 GHz, no wrong period, 20 start edges, a
   retiming margin of 46.01% and 119.9 uW in 133 CPU s.

3.9 Divider stimulus planned on the source edges
   At ss_cold the ``mmd`` bench stopped with "moduli 5 to 20 were not all
   checked" and gave no figure (run mmd_ss_cold_pre), though every period it
   read was right. ckv reaches the divider 0.80 ns after its source edges
   there, 0.61 of the 1.30 ns test period (0.54 ns at tt), because of the
   ring's slow edge and the d2s_buffer. rst was released on the sources'
   timing, so the first fdiv followed the ckv edge before the planned one,
   and the window of the modulus phase missed the first modulus. The bench
   now makes a probe run up to the second fdiv, measures the lag and the
   edge that launches the first fdiv, and plans the modulus changes and the
   phases on ckv at the divider. The full run checks both against the plan.
   Its time step is 40 ps up to a 1.14 GHz test clock and a 22nd of the
   test period above it, for a ring up to 1.6 GHz at ff_hot. Each figure
   that can be read is printed and the bench exits non-zero if any could
   not be. With the present cells the divider divides every modulus and
   sequence correctly at 1.085, 1.419 and 0.770 GHz at tt, ff_hot and
   ss_cold (runs mmd_tt, mmd_ff_hot, mmd_ss_cold, 12 to 14 CPU s each), with
   retiming margins of 45.3, 44.6 and 46.5%.

3.10 ckv lost at ss_cold above 0.95 GHz
   The redesigned ring is to reach 1.0 to 1.05 GHz at ss_cold, so the
   divider rows will be judged there at 1.1 to 1.16 GHz. Runs of the
   bench's divider deck at ss_cold outside the bench (folder
   build/mmd_fast_ss_cold), with the present ring's swing and its edge
   time scaled to the clock, gave correct division at 0.85 and 0.95 GHz.
   At 1.0 GHz ckv started 17 periods late, and at 1.05 and 1.155 GHz it
   never toggled: the d2s_buffer's level shifter swung from -0.14 to
   1.26 V, but its latch never flipped (full_p stayed below 0.56 V). At
   ff_hot the same deck divided correctly at 1.6 and 1.76 GHz (folder
   build/mmd_fast_ff_hot). The bench now names this case ("ckv did not
   toggle at the divider", or a lag of whole periods); the d2s_buffer is
   not changed here.

3.11 Modulus latch too slow at ss_cold
   Runs of the bench's divider deck at ss_cold at a forced clock, with ckv
   through the d2s_buffer and the ring's edge scaled to the clock (folder
   build/mmd_fast_from_d2s), divided correctly at 0.98 and 1.0 GHz. At
   1.05 and 1.155 GHz 13 moduli and 7 sequence periods were wrong, and at
   1.25 GHz the check stopped with "moduli 5 to 20 were not all checked". With a behavioural comparator in
   place of the d2s_buffer the same 13 and 7 appeared at 1.0 GHz. Each wrong
   interval held the modulus due one interval later, but only one interval
   at each crossing into a longer chain was really wrong. At the step from
   7 to 8 the divider divided by 4 (run ``base_ss_cold_1.155`` in folder
   build/fast), and since the bench places its modulus changes on the
   planned launches, every later interval then read as one early.

   The NMOS pass gate of the m3 latch left a3 between 0.80 and 0.86 V while
   e0 was high, because the kit's NMOS threshold is highest cold. The
   latch flipped through its keeper only 1.0 ns after e0 rose, and hold2
   fell 0.13 ns after the launch ripple had clocked the third cell, so that
   cell joined one interval late. The wider pass gates of note 3.5 only
   charged the node faster to the same level. The m1 to m4 latches now have
   transmission gates, with one inverter making e0b. A rising bit now
   settles at most 65 ps (ff_hot) to 118 ps (ss_cold) after e0 rises, and
   hold2 and hold3 fall at least 0.495 ns before the ripple clocks the cell
   they enable, where they fell up to 0.18 ns after it before the change
   (runs ``tgp_*`` at 1.25 GHz at ss_cold, 1.2 at ss_hot, 1.5 at tt and
   ff_cold and 1.9 at ff_hot, and ``base_ss_cold_1.155``).

   The table gives the forced-clock runs of the changed cells (schematic,
   folder build/fast). A run at ss_cold with a behavioural comparator read
   no wrong period at 0.95, 1.0, 1.25 and 1.6 GHz, and so did a run at
   1.25 GHz with every late modulus change moved to 3 ns after fdiv
   (4.3 periods after the launch edge, run ``tg_late4.3_ss_cold_1.25``).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Clock (GHz)
        - Wrong moduli
        - Wrong sequence periods
        - ``retime_margin_pct``
        - ``power_uw``
      * - ss_cold
        - 1.25
        - 0
        - 0
        - 43.5
        - 96.9
      * - ss_cold
        - 1.6
        - 0
        - 0
        - 42.5
        - 97.0
      * - ss_hot
        - 1.2
        - 0
        - 0
        - 44.6
        - 105.9
      * - tt
        - 1.5
        - 0
        - 0
        - 44.5
        - 113.0
      * - ff_cold
        - 1.5
        - 0
        - 0
        - 43.9
        - 120.7
      * - ff_hot
        - 1.9
        - 0
        - 0
        - 42.8
        - 151.2
      * - ff_hot
        - 2.0
        - 0
        - 0
        - 42.3
        - 151.0

   With the present ring the ``mmd`` bench tests at 1.096, 0.937, 0.959,
   1.292 and 1.257 GHz at tt, ss_hot, ss_cold, ff_cold and ff_hot, and reads
   no wrong modulus or sequence period, retiming margins of 44.8 to 45.5%
   and 96.0 to 151.3 uW (runs ``mmd_tt``, ``mmd_ss_hot``, ``mmd_ss_cold``,
   ``mmd_ff_cold``, ``mmd_ff_hot``). Before the change ss_cold and ff_hot
   read 95.3 and 150.3 uW (runs ``mmd_ss_cold_pre``, ``mmd_ff_hot_pre``).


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

4.11 Samplers and strobes in two timing domains
   The lean TDC of note 4.6 had lost the fix of note 4.1. Its samplers read
   the raw ring phases, while the counter, the fdiv latch and the capture
   strobes ran from the level-shifted nodes about 1.6 codes later, the
   captures were clocked straight from the ratioed nodes ls2 and ls6, and
   cnta and cntb were dynamic nodes without keepers. Near one phase the
   capture window shrank to a runt and a stale count was read, which fits
   the count of note 4.9 and the 2 transfer errors at tt and at ss_hot. The
   TDC now has one ratioed shifter on each of the four ring pairs and the
   samplers read the shifted nodes, so a phase boundary, a count edge and a
   strobe all carry the same shifter delay. Six clock buffers (ck0, ck1,
   ck2, ck4, ck5, ck6) drive every clocked gate, and ls3 and ls7 carry a
   gate of a buffer's area, so the eight ring nodes are loaded alike. The
   counter counts ck1, fdiv is sampled on ck2, the shadow copies the count
   from ck5 to ck0, and capture B takes the counter at the first ck6 edge
   after ref_d5 and capture A the shadow at the first ck2 edge. Each capture
   is a static latch, open from ref_d3 to its strobe, whose feedback holds
   the count while it is shut. The ``tdc`` bench reads no transfer error at
   tt, ss_hot or ff_cold (runs ``tdc_tt5``, ``tdc_ss5``, ``tdc_ff5``). The
   cell grew from 232 to 294 devices, so its cost in the loop deck grows by
   about a quarter (note 4.6). The ss_hot step run of the ``loop`` bench,
   whose codes 0, 0, 57, 0, 59 against 16 due point to the same stale
   count, has not been repeated with this cell.

4.12 Bench divider planned for the wrong modulus
   The ``tdc`` bench now runs the real divider, clocked through the IP's
   d2s_buffer, at the slowest band that reaches 0.8 GHz. Two runs of an
   intermediate bench read 35 and 24 codes missing at tt and ff_cold,
   because its modulus was 9 while the references were laid out for 10, so
   they fell on lines 2.3 codes apart. The bench now fails when the
   reference spacing does not divide the modulus or when a divider interval
   differs from it.

4.13 Gate filters at the start of the benches
   With the fine_dac of note 1.8 an operating point with en high leaves the
   gate filters engaged, and the ring's start then leaves the DAC gates off
   by a few mV for some microseconds.
   The ``tdc`` and ``mmd`` benches start with the filter's ramp node at vdda,
   as the ``dco`` bench does, so the diodes set the gates as after en in the
   IP. The ``mmd`` bench's first ring run also missed the ring, because it
   looked for four edges in the last 3 ns at about 1 GHz, and now looks in
   the last 6 ns.

4.14 tdc bench over its CPU share
   With the real divider and 104 references near 0.81 GHz, the ``tdc`` bench
   took 700, 635 and 941 CPU s at tt, ss_hot and ff_cold (runs ``tdc_tt5``,
   ``tdc_ss5``, ``tdc_ff5``) and 616 s in a second run at tt (``tdc_tt6``),
   with six to seven other ngspice runs on the machine. Main's bench had
   taken 574 s at tt in an earlier run on the same machine. The sweep deck simulates about 400 ns. Short 30 ns
   copies of the tt sweep deck took 43 s as built, 36 s without the divider
   and 29 s without the TDC, so the DCO with its loads and the kit buffers
   cost about two thirds of every simulated ns. The sweep length is set by
   the vernier's coverage of codes 0 to 80, and it has not been shortened.

4.15 Phase thresholds that moved at ff_cold
   The lean threshold fit (``phase_thresholds`` in the ``tdc`` bench) places
   a reference every DCO period, first a quarter code apart and then four
   more inside each bracket, with the divider loading ckv but held in reset.
   With the sweep's step of a 36th of a period (34 ps) its thresholds lay
   inside or within 0.06 step of the sweep's brackets at tt and ss_hot (runs
   ``fit_tt3`` and ``fit_ss7``), but at ff_cold they did not settle. The
   threshold of phase 2 lay between 1.64 and 1.71 steps after the ph0 edge
   in the sweep and between 1.78 and 1.89 steps in five fits that differed
   in the reference timing and in whether the divider ran, and within one
   fit single samples read either way over up to 0.15 step. The same fit
   with a 72nd of a period (17 ps, run ``fit_ff7``) gave clean brackets
   (largest half-width 0.027 step), an even ladder within 0.035 step and
   thresholds 0.09 to 0.18 step later than the sweep's, in 392 CPU s. The
   time step, not the TDC, made the spread, so the fit now uses 72 steps a
   period. At tt and ss_hot it then gives an even ladder within 0.026 and
   0.044 step in 307 and 302 CPU s (runs ``fit_tt4`` and ``fit_ss8``), over
   the one or two CPU minutes planned for it. The DNL and INL that the
   sweep prints at 36 steps carry errors of up to about 0.2 step at
   ff_cold. A threshold whose samples read either way over less than 0.18
   step is still bracketed across all of them, so its resolution figure
   shows any spread.

4.16 Where the tdc bench spends its time
   Every run of the ``tdc`` deck has 4,986 equations, takes 4.9 to 7.7
   Newton iterations a time point (the most at ff_cold) and spends about 78% of its time in
   device evaluation, so its cost follows its number of time points. At tt
   the bench took 662 CPU s (run ``base_tdc_tt``, with five to eight other
   ngspice runs on the machine). The table below splits it by run.

   .. list-table::
      :header-rows: 1

      * - Run
        - Simulated
        - Time points (step limit allows)
        - CPU s
      * - Start, bands 3 and 9
        - 16 ns
        - 590 (576)
        - 26
      * - Calibration
        - 27 ns
        - 857 (778)
        - 39
      * - Sweep
        - 395 ns
        - 12,933 (11,403)
        - 532
      * - Fill, code 63
        - 44 ns
        - 1,308 (1,279)
        - 60

   The sweep took 13% more points than its step limit of a 36th of a period
   allows, because every corner of the pwl reference source is a breakpoint
   after which ngspice cuts the step to a tenth. Of its 395 ns, 12 ns settled
   the ring from its kick and 25 ns waited for the divider, released two
   periods after settling, and the fill run repeated that start before its
   one reference. At ss_hot (run ``base_tdc_ss``) the bench took 648 CPU s,
   with a fill run of 49 ns for codes 0, 13 and 60. Code 0 or code 63 is
   often missed, because a point counts only between 0.6 code after a clear
   and 0.6 code before saturation, which leaves 0.4 code of each.

4.17 Sweep and fill from the calibration's state
   The calibration now releases the divider two periods after settling, as
   the sweep did, runs 18 periods instead of 12 so that the divider's first
   edge falls inside it, and writes every node at its last point. The sweep
   and the fill run start from that state (an ``.ic`` for every node) with
   the divider running, and their first reference comes 3.5 periods in. The
   calibration's divider edges locate the references ahead of the sweep's
   own first edge, and the divider check spans both runs. The reference now
   comes from a B source that draws the same pwl waveform and sets no
   breakpoints. In a copy of the tt calibration deck, the time from the
   source edge to the reference at the TDC was 121.03 to 121.04 ps with the
   pwl source at a quarter of the bench's step, 121.3 to 124.2 ps with the
   pwl source at the bench's step and 122.0 to 122.4 ps with the B source,
   so the B source costs no accuracy there. The same copies put the ring
   period at 1,243.7 ps at 36 steps a period and 1,238.7 ps at 144.

   At tt the bench now takes 538 CPU s (run ``new_tdc_tt``): start 29,
   calibration 49 (34 ns), sweep 431 (363 ns, 10,487 points against 10,477
   allowed) and fill 14 (10 ns). At ss_hot it takes 530 CPU s against 648
   (run ``new_tdc_ss``, fill of 32 ns for codes 0, 16, 33 and 47), and at
   ff_cold 731 against 902 (runs ``new_tdc_ff`` and ``base_tdc_ff``). At
   ff_cold every operating point from a kick took 17 to 19 CPU s, and the
   sweep and the fill run from the saved state now take about 1 s for it.
   All pairs of runs had five to eight other ngspice runs beside them. The
   table below gives the figures before and after at tt and ss_hot.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss_hot before
        - ss_hot after
      * - ``transfer_errors``, ``codes_seen``
        - 0, 64
        - 0, 64
        - 0, 64
        - 0, 64
      * - ``f_ghz``, ``band``
        - 0.8052, 3
        - 0.8052, 3
        - 0.8125, 1
        - 0.8124, 1
      * - ``dnl_max_lsb``, ``inl_max_lsb``
        - 0.035, 0.039
        - 0.068, 0.064
        - 0.127, 0.115
        - 0.037, 0.046
      * - Largest bracket half-width (step)
        - 0.088
        - 0.107
        - 0.144
        - 0.135
      * - ``t_out_early_ns`` (phq, cnta, cntb, flag)
        - 0.234, 0.379, 0.414, 0.321
        - 0.236, 0.380, 0.415, 0.322
        - 0.320, 0.514, 0.562, 0.441
        - 0.320, 0.515, 0.561, 0.443
      * - ``t_out_late_ns`` (phq, cnta, cntb, flag)
        - 0.833, 1.091, 1.370, 0.372
        - 0.649, 1.092, 1.489, 0.373
        - 0.781, 1.338, 1.729, 0.493
        - 0.785, 1.375, 1.653, 0.493

   At ff_cold the figures are 0 and 64, 0.8107 GHz and band 6 before and
   after, DNL and INL 0.114 and 0.073 before and 0.183 and 0.170 after
   (largest bracket half-width 0.107 and 0.175 step, and up to about 0.2
   step from the time step at that corner, note 4.15), earliest outputs
   0.177 and 0.176 ns, and latest outputs 1.187 and 1.213 ns.

   The references now fall at other sub-positions of the period, because
   the ring and the divider run on from the calibration. Each threshold's
   bracket before and after overlaps or touches at every corner, so the DNL
   and INL moved within the brackets' resolution. The latest output times are set
   by the reference that falls nearest a sampler's threshold, where the
   sampler decides slowly (at tt the latest phq output came 0.833 ns after
   a reference inside the bracket of threshold 7 before, and 0.649 ns after
   one inside the bracket of threshold 5 after), so they move with the
   placement, by up to 0.18 ns in these runs. The earliest times agree within 2 ps.

4.18 B-source waveform past its last point
   The first run of note 4.17 failed. The ``pwl()`` function of a B source
   continues along its last segment, so after the last falling edge the
   reference source ran to tens of volts below ground. The sweep could not
   read its last reference, the fill run saw a reference edge it had not
   planned, and the calibration saved that state. Every B-source waveform
   of the ``tdc`` and ``mmd`` benches now ends on a level point one second
   after its last edge.

4.19 No band at the target at ss_cold
   At ss_cold no band reaches 0.8 GHz at fine code 512 (band 0 ran at
   0.637 GHz in its start run), and the bench stopped with no figure. It
   now runs the sweep at band 0 and fine code 1023, the highest frequency
   the ring reaches, prints its count as ``transfer_errors_below_target``
   with the other figures, leaves the row's figure unprinted and exits
   non-zero. At 0.7010 GHz the sweep read all 64 codes with no transfer
   fault and no flag mismatch in 96 cases (run tdc_ss_cold, 53 CPU s). A
   first version swept band 0 at fine 512, 0.6425 GHz, where one of 98
   flag cases disagreed (run tdc_ss_cold_fine512); that case was not
   traced further. The band search now also runs the next slower band when
   the first guess reaches the target, so the chosen band is the slowest
   that does, the start runs take 50 steps a 0.8 GHz period, and the
   second band of the first run lasts 6 ns, two periods of a slow band at
   ss_cold. At ff_hot it chose band 15 at 0.8076 GHz, with no transfer
   error, 64 codes, DNL 0.145 and INL 0.105 steps (run tdc_ff_hot, 49 CPU s).

4.20 Counter clear and flags at ss_cold
   With the faster ring, the ``tdc`` bench at ss_cold runs at band 0 and fine
   code 1023, 0.874 GHz, and read 8 transfer errors (run ``tdc_ss_cold_a``).
   Codes 0 to 3 read 32 to 35. The clear, launched by ck2, pulled c1_y and
   c2_y high against their 0.42 um discharge, which stayed on until the bit
   below had cleared, so the clear rippled and c2 fell 3.7 codes after ck2.
   Capture B, strobed by ck6 half a period after ck2, closed before the low
   c2 had passed through it and kept count 4. The flags, read at the end of
   the equalise pulse, saw a clear only from a point between 4.6 and 4.9
   codes after code zero (3.7 and 4.7 at tt, run ``tdc_tt_base``), where the
   bench expects three codes with 1.5 either way. A clear seen by one
   reading was then still high when the precharge ended, so the next
   reading saw it again. These gave 3 flag mismatches in 94 cases.

   A series NMOS on clr_n now cuts the discharge of bits 1 and 2 while the
   clear is on, so the three bits fall within 0.14 code of each other. The
   NOR and the clr_n inverter are twice as wide and the fdv_h pull-up is
   0.84 um. In a copy of the final ss_cold sweep deck with internal nodes
   saved (``probe_v5``), c2 falls 3.0 codes after ck2 and capture B closes
   2.4 codes after that. The flags are now clocked by ref_d7, two inverters
   of twice the minimum width after ref_d5, and precharged from ref_d7 to
   ref_d8, with the long channel moved to ref_d8. In the same copy they are
   read 3.1 codes after the reference instead of 1.8, and a clear that
   starts just before a reading is still high at the end of the precharge
   for references in a band of about 0.3 code, inside the band that the
   bench does not judge. The flags now see a clear from between 3.5 and
   3.9 codes after code zero at ss_cold, 2.5 and 3.5 at ss_hot, 2.7 and
   3.7 at tt, 2.4 and 3.3 at ff_cold and 2.2 and 3.1 at ff_hot. They
   change 0.14 to 0.18 ns later than before at ss_cold and tt. The strobes
   and captures are as before, so ``tdc_decode`` keeps its selection and
   needs no correction.

   A first version clocked the flags by ref_d5 and so took eight gates off
   eq_n. Its equalise pulse ended earlier, code zero moved by 0.46 code, and
   at ss_cold with band 12, 0.458 GHz, the samplers kept the phases of the
   previous reference at one reference and gave a pattern with no single
   edge at another (3 errors, run ``ss_cold_f450``, the bench with
   ``TARGET_HZ`` at 0.45 GHz). The original cell read no error there (run
   ``ss_cold_f450_base``), and so does the final one (run
   ``ss_cold_f450_v5``), where a dummy gate pair on eq_n stands for the
   flag clocks it drove. So the equalise pulse has little margin at ss_cold
   at a low ring frequency, and a load change on eq_n needs that check.
   The final cell has 302 devices instead of 294.

   One step down was left at ss_cold, between points 0.06 code apart. The
   earlier one came 13 ns into the sweep, where the ring's period was
   1,146.9 ps against the sweep's median of 1,144.3 ps, so its position was
   placed about 0.08 code too late. Measured from the ring's own edges the
   two lay in order (sub-positions 4.972 and 5.020, reading phases 5 and 6).
   The bench now counts every position on the ring's edges. Applied to the
   ss_cold run before the fix, it still finds the four missing codes, the
   step down and the 3 flag mismatches.

   The table gives the bench's figures with the final cell (runs
   ``tdc_*_v5``) and before the fix. The ss_hot row before the fix comes
   from the bench run on the original cell at the same band (run
   ``ss_hot_base``). The bench run at ss_cold with band 0 and fine code 512,
   0.811 GHz, also reads no error (run ``ss_cold_f800_v5``). There a
   reference 3.17 codes after code zero, at the flags' clear point, left
   the late output at 0.45 V for its whole cycle, and the buffer after it
   switched 1.12 ns after the reference. The flag stages can hold such a
   level after a reading that meets the clear, as they could before.

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``f_ghz``, band, fine
        - ``transfer_errors``, codes
        - DNL, INL (step)
        - Earliest, latest output (ns)
      * - ss_cold before
        - 0.8739, 0, 1023
        - 8, 60
        - 0.114, 0.122
        - 0.318, 1.617
      * - ss_cold
        - 0.8739, 0, 1023
        - 0, 64
        - 0.137, 0.095
        - 0.323, 1.595
      * - ss_hot before
        - 0.8527, 0, 1023
        - 0, 64
        - 0.198, 0.125
        - 0.324, 1.692
      * - ss_hot
        - 0.8527, 0, 1023
        - 0, 64
        - 0.198, 0.160
        - 0.332, 1.646
      * - tt before
        - 0.8134, 3, 512
        - 0, 64
        - 0.108, 0.072
        - 0.236, 1.478
      * - tt
        - 0.8134, 3, 512
        - 0, 64
        - 0.121, 0.085
        - 0.240, 1.274
      * - ff_cold
        - 0.8154, 9, 512
        - 0, 64
        - 0.063, 0.056
        - 0.180, 1.157
      * - ff_hot
        - 0.8203, 9, 512
        - 0, 64
        - 0.153, 0.106
        - 0.206, 1.192

4.21 Precharge pulse of the flag stage at ss_cold
   At ss_cold the loop's settling run never locked, because the early flag
   rose at every reference after the loop closed (note 6.34). The flag
   stage's precharge pulse, pz_n low from ref_d7 until ref_d8 falls, was
   too short there. pz_n fell to its lowest point only about 60 ps before it
   rose again, and z1, which is precharged through z1_n and an inverter in
   the same pulse, fell 75 ps after that point. Until z1 fell, z1 and the
   parallel fdv_n and fdv_h pair held the pull-down of zd_n on against its
   precharge. Where every reference interval held one clear, as in lock,
   zd_n reached only 0.61 V, zd stayed high, and the next clear set the
   second-clear node, so early rose.

   The ``tdc`` bench now ends its sweep with eight references 10.5 periods
   apart, one divider edge in each interval as in lock. On the cell before
   the fix it read 8 flag mismatches in 106 cases at ss_cold, all of them
   this false early (run ``tdc_locked_base_ss_cold``, schematic). A flag
   stage deck (the TDC alone, ideal phases at 0.818 GHz swinging 1.4 V,
   REF at 2.53 and then 10.5 periods, runs ``flagtb``) gave the same 9
   false early readings in 60 CPU s.

   The fix doubles the channel of the ref_d8 inverter to 1.2 um, which
   lengthens the pulse (pz_n under half the supply) from 82 to 198 ps over
   the five corners to 170 to 354 ps, so z1 falls well inside it. In the
   flag deck zd_n now reaches 1.74 V at ss_cold and the pulse drives pz_n to
   ground at every corner, with no wrong flag. A foot on the zd_n pull-down
   gated by pz_n was tried first (run ``tdc_foot_ss_cold``). Its gate load
   left pz_n at 0.42 V in the short pulse, so the late flag failed as well
   and 28 cases disagreed.

   The table gives the ``tdc`` bench with the fix and the eight closing
   references at the five corners (runs ``tdc_v1_CORNER``, schematic,
   ``signoff sim``). Every flag case agreed, 106 at ss_cold, and the band
   holding 0.8 GHz at code 512 ran from band 2 to band 19.

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``f_ghz``, band
        - ``transfer_errors``, codes
        - DNL, INL (step)
        - Flags change (ns)
      * - ss_cold
        - 0.8181, 2
        - 0, 64
        - 0.118, 0.080
        - 0.643 to 0.694
      * - ss_hot
        - 0.8203, 2
        - 0, 64
        - 0.130, 0.066
        - 0.624 to 0.688
      * - tt
        - 0.8243, 7
        - 0, 64
        - 0.074, 0.052
        - 0.470 to 0.519
      * - ff_cold
        - 0.8142, 17
        - 0, 64
        - 0.072, 0.040
        - 0.363 to 0.407
      * - ff_hot
        - 0.7991, 19
        - 0, 64
        - 0.114, 0.063
        - 0.380 to 0.430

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
   constants and arrays are copied and reset element by element.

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

5.43 Warm start read unwritten trim-table entries
   The loop filter's spacing-correction tables had no reset and were filled
   one entry a REF cycle, all 16 only 16 cycles after reset. A warm start
   reaches RUN about 14 cycles after reset, so a first TDC sample on eighths
   4 to 7 added an unwritten trim_integral entry to the integral: an unknown
   fine code and no lock in Icarus, an arbitrary kick on silicon, where
   flip-flops power up at any value. The Verilator runs start every
   flip-flop at 0, and tb_reset reads the warm outputs before any TDC
   sample, so neither showed it. The tables now reset to 0 with the filter,
   the right value for the TDC correction's entries, which the same reset
   clears. In tb_warm_start (logic bench, Icarus, TDC sample 0 to 7 steps
   after REF) the delays whose first samples fell on eighths 4 to 7 carried
   an unknown fine code from cycle 17 and never locked before the change
   (tb/run.sh on commit da8ab73, logic); after it (tb/run.sh on commit
   f44c4dc) all eight lock 82 to 93 cycles after reset with no unknown
   output, and every other case line of the logic bench, the six
   spacing-correction misses among them, prints as before. The reset adds
   741 cells and 1,403 um2 and takes the reset recovery slack from +6.72 to
   +5.60 ns (``make timing`` on commits da8ab73 and f44c4dc, Yosys netlist,
   not in CI).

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


6.13 XSPICE lowers trtol for the whole deck
   Any XSPICE device makes ngspice cut the truncation-error factor trtol from
   its default of 7 to 1 for the whole circuit (its log says "Reducing trtol
   to 1 for xspice 'A' devices"). This was the main cost of the closed loop.
   In profiling copies of the loop deck at tt (DCO at band 3, fine 581, 50 ps
   step cap, loop open, outside CI) 200 ns took 13,500 accepted and 5,500
   rejected time points (14.8 ps a step) and 2.7 CPU s per simulated ns. The
   same deck with ``set xtrtol=7`` took 4,300 and 340 points (47 ps) and
   1.0 s per ns, and with the loop closed 0.98 s per ns against 2.8. The
   analog top alone with static codes and no XSPICE device took 4,600 and 920
   points (0.92 s per ns), and one adc_bridge added to it, its outputs
   unused, took 14,500 and 6,200 points (2.6 s per ns). A five-stage test
   ring of kit devices stepped 4,500 times in 200 ns alone and 14,400 times
   with any XSPICE instance beside it, a bridge on a DC node or a digital
   source driving a gate. Every loop deck now sets ``xtrtol=7``, the value
   every block bench runs with.

   The step run's deck was run from the same saved state with both values
   at the same 25 ps cap, to 310 ns (outside CI). With trtol 7 the DCO ran
   101 to 164 ppm below the trtol 1 run in windows from 10 to 280 ns
   (138 ppm over the whole span, within 0.02%), and 347 ppm below it in the
   cycle after the first fine update. The logic read the same TDC codes,
   phase errors and fine codes at every used sample but one, the second
   sample after the step, which read 13 against 14; the REF edges had drifted
   48 ps apart by then. trtol 3 ran 460 to 710 ppm below trtol 1 and differed
   in eight of sixteen samples, so the frequency at this cap moves by a few
   hundred ppm with any change of the step pattern, and trtol 7 is the
   closest of the three to trtol 1.

6.14 What the rest of the loop deck costs
   With trtol restored the loop deck steps at its cap except within about
   1 ns after each REF edge, where the TDC's samplers, pulse generators and
   the reference buffer add about 16 points a REF cycle (2% at 25 ps). The
   analog top without XSPICE shows the same, so the logic boundary (d_cosim
   outputs, bridge edges, d_source) adds no time points of its own. The
   cost is set by the device count, the points and the Newton iterations:

   * About 4 to 6 us of CPU a device and iteration on this machine under
     load. The kit's models carry a body-resistance network, five circuit
     equations a device.
   * 5.2 Newton iterations a point with the ring running at 25 ps steps,
     3.5 with it stopped. abstol or vntol a hundred times looser changed
     them by less than 4% (diagnostic runs only), and ``rshunt`` not at
     all, so no near-floating node in the divider or the TDC drives them.
   * Saving every node instead of four vectors changed neither the points
     nor the CPU time beyond the machine's load noise.
   * The divider's 188 devices add 22% to the DCO deck at a 25 ps cap and
     58% at 50 ps, at the same time points, about in proportion to its
     devices. The threefold cost noted for it in the review was not found.
   * The 50-steps rule (25 ps at 0.8 GHz) doubles the points against the
     former 50 ps cap.

   At tt the closed loop now costs about 1.4 CPU s a simulated ns and the
   DCO deck of the fits about 0.5 to 0.7, on a machine with six to eight
   busy cores.

6.15 Logic outputs low until the first REF edge
   d_cosim drives every output low until the logic's first evaluation, which
   comes 0.4 ns after the first REF edge. A step run started from a saved
   state therefore had bias_en, dco_en, band and fine low for its first
   7 ns: pbias rose to 1.65 V, the ring fell to 245 MHz at 160 ns and came
   back to 0.8 GHz only after 400 ns, and the first loop close read codes
   18, 27, 9 and 60, where 39 was due, and set lol. Each logic output whose
   reset level is high now passes an XSPICE OR with a pulse that ends 1.5 ns
   after the first REF edge, by which time the logic drives the same level.
   The ring then keeps its 1.25 ns period from the first point.

6.16 Slow settling of the DCO at a fixed code
   In the fit deck at band 3, fine 581 (tt, fine_dac before its gate
   filters, started from the ring kick, run to 800 ns outside CI) the
   frequency over 50 ns windows read +3490 ppm at 100 ns, +358 at 150, -745
   at 250, -387 at 450 and -4 at 700 ns against its value over 650 to
   800 ns. vring moved by +-5 mV over the same time while pbias, pmain and
   pfine stayed within 0.1 mV from 150 ns on. Two runs of the same deck that
   differ only in their stop time started differently (+1.3% and -0.4% at
   50 ns). With the gate filters (their bypass on, as after en) the step
   runs' DCO still rose by 0.06% at tt and 0.11% at ss_hot over the 260 ns
   ahead of the step (runs loop_tt2 and loop_ss_hot1). Its cause lies in the
   DCO and is not isolated. A frequency read in the first few hundred ns is
   therefore off by up to about 0.1%, and the step run's DCO drifts on after
   its state. The loop bench reads the step's frequency change across one
   REF cycle and the gain from codes 512 apart, so neither figure carries
   the drift, and the model of the agreement run takes the frequency that
   the transistor DCO showed ahead of the step.

6.17 Step run started in lock
   The step run starts from the fit's state run at the preset code (bias,
   vring and ring run on from a settled state, every node of the ring, the
   TDC and the d2s_buffers saved at its last point). The node voltages are
   read back with ``.ic``, so the operating point holds them and solves the
   rest of the deck (divider held in reset, kit buffers, logic side). The
   logic starts with warm_start, the strap offset of +2 periods as the step,
   and the LOOP gains from the fitted DCO gain. REF rises a quarter of a DCO
   period after an output edge of the saved ring. At tt the divider is
   released at REF edge 9, the samples of edges 10 to 12 read code 39 and
   the first used sample, that of edge 13, reads 15: a change of -24 steps,
   of which -8 are the warm start's alignment period and -16 the step. With
   REF on the output edge instead, the samples read 37 and 13, 2.5 steps low,
   so the landing follows the REF placement and the DCO's drift after the
   state (note 6.16), while the code change does not.

6.18 Behavioural settling run
   With the whole analog top around the behavioural DCO and divider (627
   MOSFETs) the settling run cost 0.93 to 1.0 CPU s a simulated ns at 26 ps
   steps (tt, profiling copy). Its top now leaves out what only feeds the
   two models or loads a transistor ring alike: the bias, the band, fine,
   modulus, divider-reset and enable buffers, and the d2s dummies. The REF
   buffer, the TDC with its output buffers, both d2s_buffers and the clock
   switch stay, 416 MOSFETs at 0.42 s per ns. The bench writes that top from
   ``cells/semra_analog.spice`` at each run.

   The behavioural phases first swung to 1.2 V, where the ring swings to
   vring (1.34 V at tt). At tt the loop pulled in within 30 REF cycles, but
   five single samples after that read 8 to 25 steps off, each restarting
   the 64-cycle lock count: the lock flag came 3.5 us after the loop close
   and the run took 30.6 CPU minutes. With the phases swinging to the state
   run's vring, the same start gave no such sample, the flag came 1.64 us
   after the loop close, and the run took 15.7 CPU minutes (rms error
   0.46 LSB, 98 ppm). The TDC's counter captures lose their margin when the
   phases swing 10% lower, which the review's finding D6 predicts for the
   captures clocked from the ratioed level-shifter nodes.

   In both runs the acquisition gear turned a first error of 17.5 steps into
   a fine-code step of about 300 codes, which clipped the code at 0 for four
   REF cycles and grew the error to 24.6 steps before the pull-in.

6.19 Fine bus reversed in the analog top
   A copy whose analog top wires fine0 to fine9 into the DCO in reverse
   order (``tests/faults/fine_bus_reversed.patch``, ``make loop-fault-fine``,
   run loop_fault_fine_tt at tt, outside CI, with the fine_dac before its
   gate filters) read the preset code 581 as 649, so the DCO ran at
   808.7 MHz. The samples ahead of the step read 7.5 steps above their
   target and the first used sample -7.5 steps. The proportional step of
   +33 codes took the DCO from 808.71 to 780.94 MHz, so
   ``step_correction_ratio`` read -7.41 against 0.75 to 1.33 and the row
   fails; ``step_code_error_lsb`` read 1, within its limit.

6.20 The ss_hot step run of the landed design
   The landed bench's step run at ss_hot read codes 0, 0, 57, 0 and 59 after
   the two-period step where 16 was due, and set lol. The counter reads 0,
   or saturates at 7 (codes 56 to 63), only when the divider edge falls
   after REF or more than eight periods before it, so the code had left the
   TDC's range: the phase error ahead of the step was already more than 15
   steps below the set point. That run started cold from a preset code about
   115 codes (1.3%) high at ss_hot (note 6.7) and requested the step 40
   cycles after the loop close, while the integrator was still removing
   that frequency error; the run's trace was not kept and the run was not
   repeated, so whether that error alone or also a TDC count error (review
   D6) took the code there is not settled.

   The step run of this bench at ss_hot (run loop_ss_hot1) starts from a
   state at the preset code and lands through the warm start, so the step
   meets a DCO within 0.15% of 0.8 GHz and a code on its target: the samples
   ahead of the step read 41 and 42, the first used sample 18, a change of
   -24 of which -16 is the step, and the loop pulled in with no early, late
   or lol (``step_code_error_lsb`` 0, ``step_correction_ratio`` 0.95).

6.21 DCO response to a fine-code step
   From the state of the fit at ss_hot (band 1, fine 512, run loop_ss_hot1)
   two DCO decks ran 300 ns, one at fine 512 and one at 576 (outside CI);
   their difference removes the drift of note 6.16. Over 10 ns windows the
   gain read 73 kHz a code in the first 10 ns, 85 at 10 to 30 ns, 89 to 97 at
   30 to 60 ns and 92 to 105 from 100 ns on (97 on average). The fit reads
   the gain from codes 256 and 768, 30 to 63 ns after the jump from 512,
   91 kHz a code at ss_hot, 6% below that average. The step run reads the
   frequency change 2 to 20 ns after the update, where the DCO has made 80
   to 85% of its change, and gave a ratio of 0.95 against the fitted gain,
   0.89 against the 300 ns gain.

6.22 Model agreement and the DCO's drift
   The agreement run first gave the model the fit's frequency law as it
   stood. At ss_hot (run loop_ss_hot1) the transistor DCO had drifted to
   801.26 MHz ahead of the step (note 6.16) where the law gave 798.93 at the
   preset code, so the model's phase fell behind during the pull-in and the
   two trajectories were 4 steps apart 13 samples after the step (25%
   against the 20% limit). The model's law is now moved to the frequency
   that the transistor DCO showed in the REF cycle ahead of the step. The
   bench's agreement code, rerun on the same step data outside CI, then gave
   6.25% at ss_hot, and 6.25% at tt (run loop_tt2). A linear law of the
   fitted gain gave the same 6.25% at ss_hot, and so did a gain 6% higher or
   a drift of 3.5 MHz a us added to the model, so neither the gain's time
   scale (note 6.21) nor the drift within the 260 ns of the comparison
   moves the figure.

   The model package merged since then reads one more fit value, the phase
   of the TDC counter's clock, and the bench's fit file lacked it, so every
   agreement run stopped before the model started. The bench now writes 0,
   which keeps the model's earlier counter timing beside the ideal
   thresholds it already uses. The bench then gave 6.25% at tt, ss_hot and
   ff_cold (runs loop_tt_step, loop_ss_hot_step, loop_ff_cold_step).

6.23 Whole settling run on transistors at tt
   ``make loop-settle`` (run loop_settle_tt) ran the settling run with the
   whole analog top on transistors and the product waits. The first used
   samples read 13.5 steps, the acquisition gear took the fine code from 320
   to 199 and back, and the lock flag came 1.70 us after the loop close, at
   2.99 us. Over the 64 samples that qualified the flag the rms phase error
   was 0.84 LSB and the frequency from the output buffer's edges 395 ppm
   off, against 200 ppm. Across that window the phase error still rose
   from -1.7 to +0.9 steps as the integrator finished its pull-in. A line
   through those samples gives 2.5 steps over 63 cycles, about 320 ppm, so
   most of the figure is the tail of the pull-in seen by the TDC as well.
   The run took 72.7 CPU minutes.

   The bench stops 2.5 REF cycles after the flag and takes the 64 samples
   that set it. The revised plan runs until the flag has held for 64 cycles
   and fits the last 64, which would read the frequency after this tail at
   the cost of 1.3 us more in every settling run. That change was not made
   or run here.

   The lock window's samples show a sawtooth of +0.039 steps a cycle with
   a one-step drop every 25 cycles in the transistor and the behavioural
   runs alike. It is the TDC's quantisation error against the replica
   MASH's exact fraction (8F = 2.96 steps a cycle), not a frequency error.

6.24 Behavioural settling run from the transistor run's start
   Beside the transistor run, ``make loop-settle`` ran the behavioural top
   with the same product waits. Its first used samples read 24.5 steps
   where the transistor run read 13.5. The loop never locked. Its trace
   repeated every ten REF cycles, with four samples of no error, codes of
   56 to 63 (the counter at the top of its range) and the fine code about
   4 codes lower each time. It ran to the 200-cycle bound, 78.8 CPU
   minutes. The
   CI settling runs use the short waits, and there the behavioural path
   read first errors of 14.5 to 15.5 steps and locked at all three corners
   (runs loop_ss_hot1, loop_ff_cold_settle). The difference therefore lies
   in how the behavioural DCO and divider go through the long waits, and
   it is not isolated. Until it is, the behavioural path is not validated
   against transistors.


6.25 Where the loop bench spends its time
   A profiling copy of the settling deck at tt (behavioural DCO on a table
   of three codes of band 4 typed in for the profile, outside CI, beside
   about seven other heavy processes) stepped at its 26 ps cap throughout.
   Its first 180 ns, with the DCO still off, took 7,045 time points, 3.0
   Newton iterations a point and 79 CPU s (0.44 s a ns). A second copy,
   with its first eight REF cycles short (note 6.26) and run to 460 ns, the
   DCO running for the last 390 ns, took 18,304 points at 4.7 iterations a
   point, about 21 ms a point (0.83 s a ns) with the DCO running. Fewer
   than 0.3% of the points were rejected. Device evaluation took 77% of the
   time and the matrix factor and solve 11%. The TDC holds 294 of the
   deck's 416 MOSFETs, and with bypass off every device is evaluated at
   every iteration whether it switches or not. In a small probe deck an
   adc_bridge on a 768 MHz clock added no time points, while a dac_bridge
   output toggling at that rate added 29%. The behavioural divider's only
   analog output, fdiv, moves twice a REF cycle, so it adds no points. Both
   closed-loop runs therefore cost a fixed amount a simulated ns, and only
   their simulated time is left to cut.

   The two runs of the landed bench (run base_tt, commit 7df27c1) spend
   their time as the table below gives.

   .. list-table::
      :header-rows: 1

      * - Run
        - REF edges
        - What happens
        - Time
      * - Step
        - 0 to 8
        - reset synchroniser (0, 1), warm straps loaded (2), bias and DCO
          waits of one cycle (3, 4), loop close (5 to 8); the divider
          leaves reset after edge 8
        - 168 ns
      * - Step
        - 8 to 28
        - samples 9 to 12 with the divider running, the first used sample
          13, where the alignment period and the step arrive, and 13
          samples after it
        - 402 ns
      * - Settling
        - 0 to 9
        - register writes (2 to 6), bias wait (7, 8), DCO off
        - 190 ns
      * - Settling
        - 9 to 15
        - DCO wait and loop close with the DCO running; the divider
          leaves reset after edge 15
        - 120 ns
      * - Settling
        - 15 to the end
        - alignment, first used error at edge 22, pull-in and the 64
          samples that set the lock flag, then 2.5 cycles
        - 2,091 ns

   The gain write at edge 4 and its read-back at edge 6 fall within the
   warm start's waits and delay nothing. The logic's reset gains are not
   the fitted ones, so the write stays. The first used sample cannot come
   before edge 13 without a change of the logic.

6.26 Short REF cycles ahead of the divider's release
   Ahead of the divider's release REF only steps the logic through its
   start: the divider is held in reset, no TDC sample is used and the ring
   or the behavioural DCO runs on by itself. These REF cycles are now
   short. In the step run edges 0 to 8 come T_REF less 12 periods of the
   state run's ring apart (5.0 ns at tt). In the settling run the cycles
   ahead of dco_en last 4.5 ns and those from dco_en to the release T_REF
   less 11 periods of the behavioural DCO at the preset code (5.7 ns at
   tt). A cycle shorter by whole DCO periods leaves the REF edges where
   they were against the DCO, which holds exactly for the behavioural DCO.
   The bench fails a run whose divider leaves reset within the short
   cycles.

   At tt the settling run then gave the same trajectory sample for sample
   and the same figures (runs base_tt and loopcost_tt). The step run's
   samples ahead of the step read code 38 where they had read 39, and the
   first used sample -17.5 steps where it had read -16.5 (run
   loopcost_step_tt), while the code change stayed at -24. The transistor
   ring runs 0.07% above the state run's frequency from the first point of
   the step run and drifts up by about 0.1% more (note 6.16), so in the
   120 ns taken out it ran about 0.15 of a period more than the whole
   periods removed, and REF fell that much earlier against it from edge 8
   on (0.42 to 0.46 of a period after an output edge at edges 10 to 12,
   against 0.57 to 0.62). ARM_PHASE, which is set at tt, went from 0.25 to
   0.40 of a period, and the samples ahead of the step read 39 again (run
   loopcost_arm_tt). At ff_cold they read 39 where the landed bench read
   38, so the landing there moved by one step toward the middle of its
   code. At ss_hot they read 40 (run loopcost_ss_hot_step, step run
   alone), with a code change of -24, a ratio of 0.99, 3.07 mW and 6.25%
   agreement.

   Both runs also end earlier. The step run stops after 27 REF edges
   instead of 28, which leaves 12 samples after the step, the least the
   bench accepts. The settling run stops 1.5 REF cycles after the lock flag
   instead of 2.5, which still records the word that shows it. The step
   run now simulates 430 ns instead of 570, and the settling run 2.16 us
   instead of 2.40 at tt.

   The figures of the bench before and after these changes are given in
   the table below (before: runs base_tt, base_ff_cold_settle and
   base_ff_cold_step of commit 7df27c1; after: runs loopcost_tt for the
   settling run, loopcost_arm_tt for the step run and loopcost_ff_cold).
   The fit's decks did not change, and it gave the same band, fine code and
   KDCO.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ff_cold before
        - ff_cold after
      * - band, fine, KDCO (kHz) at 768.5 MHz
        - 4, 484, 116.99
        - 4, 484, 116.99
        - 7, 354, 132.27
        - 7, 354, 132.27
      * - band, fine, KDCO (kHz) at 0.8 GHz
        - 4, 757, 113.41
        - 4, 757, 113.41
        - 7, 595, 129.52
        - 7, 595, 129.52
      * - ``step_code_error_lsb``, ``step_code_change``
        - 0, -24
        - 0, -24
        - 0, -24
        - 0, -24
      * - ``step_landing_lsb``, ``step_first_error_lsb``
        - -0.5, -16.5
        - -0.5, -16.5
        - -1.5, -17.5
        - -0.5, -16.5
      * - ``step_correction_ratio``
        - 0.9637
        - 0.9627
        - 0.986
        - 0.9874
      * - ``samples_after_step``
        - 13
        - 12
        - 13
        - 12
      * - ``power_mw``
        - 3.1519
        - 3.1518
        - 3.2935
        - 3.2893
      * - ``agreement_pct``
        - 6.25
        - 6.25
        - 6.25
        - 6.25
      * - ``phase_error_lsb``, ``freq_error_ppm``, ``lock_flag``
        - 0.5, 132.88, 1
        - 0.5, 132.88, 1
        - 0.492, 111.04, 1
        - 0.492, 111.03, 1
      * - ``initial_phase_error_lsb``, ``lock_time_us``
        - 14.539, 1.94
        - 14.539, 1.94
        - 13.539, 1.94
        - 13.539, 1.94

6.27 Fit left as it was
   At tt and ff_cold one band serves both targets (band 4, fine 484 for
   768.5 MHz and 757 for 0.8 GHz at tt), so the fit makes the band run (58
   ns), fine 512 from the ring kick (147 ns), fine 256 and 768 from its
   state (67 ns each) and the step state (67 ns), 6.2 to 7.4 CPU minutes.
   At ss_hot 768.5 MHz needs band 2 and 0.8 GHz band 1, and the fit of both
   took 12.1 CPU minutes (run loopcost_ss_hot_step). Shorter settles were
   not tried, because the frequency still moves by 0.1 to 0.4% in the first
   150 to 250 ns after a start (notes 6.7 and 6.16), and the step state is
   the step run's start, so a change of it moves the landing again (note
   6.26). Stopping the fine 256 and 768 runs, which save no state, at their
   21st edge instead of at the time that 22 periods take at 0.6 GHz would
   save about 8 ns of each, 4% of the fit. The fit was left as it was.


6.28 Fit runs and the settling run side by side
   The bench made its fit's runs one after another, and both closed-loop
   runs waited for the step state. The fine 256 and 768 runs start from the
   same saved state, and the settling run needs only the fit of its own
   band. The two fine runs now go side by side, and the settling run starts
   as soon as its band is fitted, while the step run's fit and state run
   go on beside it. At tt every figure printed the same as in the CI run of
   commit b274646, CPU figures aside (run par_loop_tt, outside CI, beside
   two to four other runs). The bench took 10.7 minutes of wall time there
   against 13.2 in the CI run, where eight runs shared the machine. At
   ss_hot, where the step needs a second band, its fit now overlaps the
   settling run too. In the CI run of commit 3966381, where these runs and
   those of note 7.51 put more runs on the machine than it has cores, the
   bench took 13.6 to 14.4 minutes and the whole CI the same wall time as
   before (24.8 minutes against 24.7). Its CPU time, 131.0 minutes against
   122.8, lies within the spread of about 35% between CI runs of one commit
   on this machine. The change serves a bench run alone, as while
   designing.

6.29 Time-out of make loop-settle
   ``make loop-settle`` gives the loop bench three hours in a copy of the
   configuration, but it changed the line ``minutes = 60``, which by then
   was the model bench's, and the loop bench kept its 100 minutes. The
   target now changes the minutes line of the loop bench's own entry and
   checks it there.


6.30 Whole settling run on transistors with the revised TDC cell
   ``make loop-settle`` was run again at tt on the benches of commit
   7e01261, with the revised TDC cell (run loop_settle_tt, outside CI). The
   transistor run's first used sample read 16.5 steps and the lock flag came
   1.88 us after the loop close. Over the 64 samples that set the flag the
   rms phase error was 0.655 LSB and the frequency error 244.8 ppm, against
   200. Across that window the fine code still fell from 482 to 471 as the
   loop followed the ring's own slow drift (note 6.16), so the figure again
   holds the tail of the pull-in. The run took 34.7 CPU minutes, its last
   15 minutes beside a CI run.

   The behavioural run beside it, with the same product waits, now locks:
   first sample 15.5 steps, flag 1.92 us after the loop close, 0.541 LSB and
   173.9 ppm, 11.7 CPU minutes. Sample for sample its phase error lies
   within 1 step of the transistor run's (0.36 step on average over 95
   samples), and its fine code about 10 codes above, which is the 0.15% by
   which the transistor ring runs above the fitted one. The run of note
   6.24, which never locked, was made with the earlier TDC cell, and the
   logic and the benches have changed since as well, so which change cured
   it was not isolated.


6.31 Settling run at a coarser step cap
   The behavioural DCO's phase is exact at any step (note 6.6), so the
   settling run's 26 ps cap was tried at 52 ps on a copy of the tt deck of
   run par_loop_tt (outside CI, beside one other run). It took 46,327 time
   points against 85,806 but 8.5 CPU minutes against 9.2, because the
   transistor parts then needed more Newton iterations a point. The
   logic's debug words and the lock flag's time moved, and the output
   frequency over 1.5 to 2.1 us read 83 ppm off the 26 ps run. The same
   deck with no cap ran slower than either and was stopped at 1.6 us. The
   cap stays at 50 steps a period.


6.32 Loop bench at the corners of the slowest and fastest ring
   At ss_cold the bench stopped in its band search ("768.5 MHz lies in no
   band's fine range") and printed nothing (review E7). Each band fit that
   misses its target now names the next band from its own settled
   frequency at fine 512 and the band run's slope, with the band run's
   common error taken out, at least one band toward the target, and a
   target beyond band 0 or band 63 ends the search. The band run takes 50
   steps a period of a 1.6 GHz ring. The settling run needs a band for
   768.5 MHz, and the step run, its power and the agreement need one for
   0.8 GHz. A run without its band is left out, every figure that was
   measured is printed, and the bench exits non-zero. At ss_cold (run
   loop_ss_cold) band 0 reached 671.1 MHz at fine 768, so neither run was
   made, and the bench printed the fits' highest settled frequency.

   A trial that ran the settling run at the highest word with the same
   fraction that band 0 holds, 13.37 (668.5 MHz at fine 746), did not lock
   in the run's 267 REF cycles: the first error read 30.5 steps, and the
   fine code fell from 746 to 653 while the output fell from 665.4 to
   656.1 MHz, below the target throughout (run loop_ss_cold_below_target,
   behavioural, 8.7 CPU minutes). The cause was not traced, so the bench
   does not run at another word.

   The locked rows now read the phase and frequency error over the 64
   REF cycles that follow the first rise of the lock flag. The flag read
   before REF edge j + 2 first rose after edge j + 1, so the window is the
   samples of edges j + 2 to j + 65, and the settling run goes on for
   HOLD_CYCLES + 2.5 REF cycles after the flag. Where the flag never rises
   the bench prints the flag and the first error, and no window figures or
   lock time. At ff_hot (run loop_ff_hot, 4.5 CPU minutes) every loop row
   with a figure was met: 0.308 LSB, 14.7 ppm, flag 1, step code error 0,
   correction ratio 0.945, agreement 6.25% and 4.31 mW, at band 17 with
   KDCO 95.8 kHz. No bench prints ``half_time_diff_pct`` yet.

6.33 Settling run at ss_cold
   With the redesigned ring the settling run at ss_cold has its band (band
   3, fine 455 for 768.5 MHz), but its first samples read 30.5 steps off,
   where tt reads 14.5 and ff_hot 13.5 with the same two-period offset at
   loop close, and the loop did not lock in the run's 267 REF cycles (run
   i5_loop_ss_cold, behavioural DCO and divider, 9.3 CPU minutes). The
   restart lands two DCO periods later there, close to the end of the TDC's
   range. The transistor step run at ss_cold starts where tt's does (first
   error -16.5 against -17.5 steps, run S1), so the shift comes from the
   behavioural DCO or divider at ss_cold. Note 6.34 gives the cause. In the
   ``signoff run`` of commit 5bf5b14 the first settling run at ss_cold
   stopped advancing after 4.9 CPU minutes, with ngspice waiting on a lock
   and no process on the machine running, and was stopped with a kill; the rerun
   of the same deck (i5_loop_ss_cold) ran through. The loop bench's time-out
   is now 45 minutes, so such a stop cannot hold CI for 100.

6.34 Settling run restarted after its end
   The two extra periods of note 6.33 came from the bench, not from the
   behavioural DCO or divider. The settling run stops on the lock flag and
   then resumes for the lock window. When the flag never rises, the first
   transient runs to its end, and the resume starts the whole transient
   again. libvvp runs once a process, so in the second transient the Icarus
   divider had no ports and fdiv stayed low. The log said "This VVP
   simulation has already run and can not be reused", and the bench read the
   second transient's samples. The log of i5_loop_ss_cold holds both
   messages.

   Copies of the i5_loop_ss_cold deck cut to 0.42 us showed this. With the
   resume (runs orig_sscold and origsave) the second transient had no fdiv
   edge and the first used sample read 30.5 steps, as in i5_loop_ss_cold.
   With one transient (runs base_sscold and base_sscold2) the first divider
   edge came 14 CKV edges after the release (m of 11 plus 3), and the first
   used sample read 14.5 steps, as at tt. One more copy (run orig2) stopped
   at the start of its second transient after 25 CPU s, with its three
   threads waiting on condition variables in ivlng. That is the stop of note
   6.33.

   A transistor divider deck at ss_cold and tt (run mmdstart, CKV at 768.5
   MHz, m of 15, releases at eight phases an eighth of a period apart, tt at
   1.8 V and 27 C) gave the first fdiv m + 3 edges after the release at
   every phase. fdiv rose 0.396 ns (ss_cold) and 0.333 ns (tt) after its CKV
   edge and stayed high 1.85 and 1.70 ns. The model's start_edges of 3
   therefore holds at ss_cold. Its tdelay of 0.2 ns and its two periods high
   differ, but a tdelay of 0.396 ns or one period high (runs tdelay_sscold,
   width1_sscold) changed no code and no flag, so both stay.

   The bench now resumes only a run that stopped on the flag, and a log with
   either Icarus message fails the run. Both settling runs below are
   behavioural, with the short waits.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt (settle_tt)
        - ss_cold (settle_ss_cold)
      * - Band, fine code, KDCO
        - 9, 480, 205.4 kHz
        - 3, 455, 225.2 kHz
      * - initial_phase_error_lsb
        - 14.539
        - 14.539
      * - lock_flag
        - 1
        - 0
      * - lock_time_us
        - 1.92
        - none
      * - phase_error_lsb
        - 0.305
        - none
      * - freq_error_ppm
        - 12.604
        - none
      * - Settling run, CPU minutes
        - 3.17
        - 4.69

   At ss_cold the loop still does not lock. From the second sample after
   each release the TDC's early flag is high, so lol_event closes the loop
   again every ten REF cycles, through the whole run. Copies of the settling
   decks saving the TDC's flag nodes to 160 ns (runs zdn_sscold and zdn_tt)
   show the cause. The precharge pulse (pz_n low) lasts 175 ps at ss_cold
   and 147 ps at tt, and it begins while z1 is still high, with the sampled
   fdiv holding fdv_n or fdv_h high, so the pull-down of zd_n through z1 and
   the parallel pair stays on until z1 falls, 92 ps into the pulse at
   ss_cold and 69 ps at tt. In the pulse zd_n reached 1.33 V at tt but only
   0.56 to 0.64 V at ss_cold. The first-clear-over node zd therefore stayed
   high after the first clear, and each later clear set the second-clear
   node. At 27 C with the ss models and 1.71 V (run t27_ss, 0.25 us) no
   early flag rose, and at -40 C and 1.8 V (run v18_ss) it rose two samples
   later. Phases swinging to 1.71 V or with edges of 0.3 periods (runs
   swing171_sscold, edge03_sscold) did not change it. The fault lies in the
   TDC's flag circuit at ss_cold, which the transistor settling run uses as
   well. That run has not been made at ss_cold. The behavioural runs of note
   6.24 and the 13.37 trial of note 6.32 ran to their ends too and may have
   met the same restart. Their logs were not checked.

6.35 Figures of a bench where a search fails (review E7)
   The ``dco``, ``tdc``, ``mmd`` and ``loop`` benches printed every figure
   they measured where a search or run failed, and then exited non-zero
   (notes 1.18, 3.9, 4.19 and 6.32). signoff takes no figure from a command
   bench that exits non-zero, so at ss_cold, where the settling run never
   raises the lock flag (note 6.34), every loop row read no value, the step
   run's rows and the power among them.

   The four benches now end alike. Each prints every figure it measured,
   then ``NAME = failed: REASON`` for each figure that a sign-off row reads
   and that it could not measure, and exits 0. signoff then reads no value
   for those rows alone and judges the others. A figure without a row gets
   no failed line, and its reason goes to the log. Where the ring does not
   reach 0.8 GHz the ``tdc`` bench keeps its count under
   ``transfer_errors_below_target`` and prints ``transfer_errors`` as
   failed. The ``loop`` bench prints ``half_time_diff_pct`` as failed until
   the comparison of review E5 is built.

   A bench still exits non-zero when an ngspice or model run ends in an
   error, when a build or the sign-off environment is missing, and when an
   exception leaves the bench, because signoff's help asks a command bench
   to exit non-zero when a simulation fails. The failed lines are printed
   first. A row figure that
   is neither measured nor given a reason can only come from a fault of the
   bench, so it also gives a non-zero exit. The ``loop`` bench makes the
   same runs in the same order as before. The ``band_settle`` bench ends
   the same way. The ``model`` bench already printed a failed line for
   each figure it could not measure, but then exited non-zero when any
   had failed (note 7.55). It now exits 0 there, and non-zero only when an
   ngspice run of its fit (``SimulationError`` in ``model/fit_corner.py``)
   or a run of the model binary failed.

   The ``mmd`` bench at tt (run mmd_tt, ``signoff sim``, schematic,
   53 CPU s) printed 0 wrong moduli and 0 wrong periods in the sequence,
   and signoff read both rows. The other three benches were not run whole.
   Unit tests with stand-in runs cover their failed lines and exit status.


6.36 Lock at ss_cold after the TDC fix
   With the flag stage's longer precharge pulse (note 4.21) the settling run
   at ss_cold locks as at tt (run ``loop_settle_v1_ss_cold``, ``LOOP_RUNS=settle``,
   behavioural DCO and divider, the rest schematic). It starts 14.539 steps
   off at band 3, fine 455, KDCO 225.2 kHz, raises the lock flag 1.92 us
   after the loop closes, and reads 0.305 LSB rms and 14.9 ppm over the 64
   cycles after it. The step run there (run ``loop_step_v1_ss_cold``,
   ``LOOP_RUNS=step``) reads a code error of 0 LSB, a correction ratio of
   1.015, 7.73 mW and an agreement with the model of 6.25%. In run S1, on
   the cell before the fix, the same step run read 106.25%. The step run
   itself is unchanged, so the flag stage is the likely cause, but its
   flags in that run were not traced.

6.37 Time-outs on a slower host
   CI on the landing's host failed on the ``band_settle`` bench, which was
   killed at its 15-minute time-out, and its fault could then catch nothing.
   That host took 364 CPU minutes for the run that took 136 here in the
   fresh-clone CI of commit 909b486. The host of this session was slower
   again. The ``mmd`` bench at tt took 55 CPU s against 15, and the ``tdc``
   bench at ss_cold 329 CPU s against 54, and ``band_settle`` at ss_hot was
   killed after 15 minutes in its settling run (run ``bs_ss_hot``).

   Every bench's time-out now allows for a host five times slower than the
   one of the CI budget under CI's load: 90 minutes for ``loop``, 60 for
   ``dco``, ``band_settle``, ``model`` and ``tdc``. The benches that load
   the ring also cost about half as much with the TDC's input stage standing
   for the TDC (note 1.28), and the band search of ``band_settle`` stops at
   band 28 instead of 40. ``band_settle`` at ss_hot then took 588 CPU s on
   this host and read 38.92 ppm (run ``bs_front_ss_hot``), against 40.0 ppm
   in run S1.

   In run S2 the faults check ran each planted fault in its own copy with
   two benches at a time (signoff's ``-j 2``). The ``band_settle`` runs of
   ``band_plate_floating`` took about 20 minutes each with the other faults
   and a fresh-clone CI beside them, and the fault was stopped at signoff's
   60-minute limit with its fifth corner running, although its first four
   had read 216.8 to 941.1 ppm. The configuration now sets ``patience = 2``,
   which doubles every time-out of signoff, the faults' among them.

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
period before its launch edge) and clears the TDC counter on the edge of the
counter's clock nearest to the fdiv arrival (note 7.19). The TDC applies the eight fitted thresholds, counts ph0 edges to a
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
     - 1 while the DCO noise is not a measurement (the stand-in fits of
       the logic bench and the nominal fit)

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
   constant (0.93 ns at tt, 1.26 ns at ss_hot, 0.65 ns at ff_cold), and a
   second run 20 C warmer gives the drift term. The band bank is fitted as f = G(fine) /
   C(band), with C = 1 + the unit weights of the set bits: bits 0 and 1
   each carry their own unit weight, and bits 2 to 5, which share one
   switch between four MIM units, one weight between them. One run of the
   TDC with the divider (modulus 16) and the ring near 0.8 GHz sweeps REF
   across one ring period in steps of 0.125 code, two periods apart, and
   gives the eight thresholds, the latest output change and the divider's
   delay from its CKV edge. The committed typical fit
   (``tests/cases/semra_fit_tt.txt``) is the one that ``signoff sim
   signoff/semra.toml model --corner tt`` wrote. The DCO noise comes from
   ``model/dco_noise.py`` at the band and fine code that the 0.8 GHz runs
   use (note 7.20).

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
   and flicker FM terms. Each DCO term is split into the four device groups
   of ``model/dco_noise.py`` by that group's share of the term, which the
   fit writes beside the fit file (``semra_fit_tt_noise.json``). Every
   figure of the budget is an estimate from simulated sensitivities and
   device noise. With the typical fit the shares' rss (6.96 ps) lies 3.8%
   below the time-domain model (7.22 ps). ``doc/noise_budget_tt.png`` shows
   each share's phase noise (a group's white and flicker terms as one
   curve) and the full run's, drawn by ``python3 model/noise_budget.py
   --fit tests/cases/semra_fit_tt.txt --cycles 51500 --png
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
   +1566 ppm/C at tt, +498 ppm/C at ss_hot and +2435 ppm/C at ff_cold, so
   the ring speeds up by 3% from 25 to 45 C at tt. At a DCO gain of about
   0.015% of the frequency a code, that is about 10 fine codes a degree, and
   the fine span of one band covers about 97 C (note 7.21). Where it comes from (the
   bias's resistor or the ring's devices) was not looked into. The model
   carries the term, and the temperature ramp knob exercises it.

7.16 Results
   The table below gives the ``model`` bench's figures from ``signoff sim
   signoff/semra.toml model --corner C`` at each corner, with the logic's own
   cold start (band search, gain normalisation, feed-forward and the TDC's
   phase-spacing correction), the counter rule of note 7.19 and the DCO
   noise measured in the fit (note 7.20). All are model figures on fits
   from schematic block runs, and every jitter figure is an estimate from
   simulated sensitivities and device noise. Each range runs over the three
   frequencies and the three DCO gain scales.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - Bandwidth, 0.4 to 0.8 GHz, KDCO x0.9 to x1.1
        - 0.97 to 1.01 MHz
        - 0.98 to 1.03 MHz
        - 1.00 to 1.01 MHz
      * - Peaking, same runs
        - 1.83 to 1.95 dB
        - 1.79 to 1.97 dB
        - 1.85 to 1.94 dB
      * - Cold start from reset to lock, 0.4 / 0.6 / 0.8 GHz
        - 12.4 / 11.9 / 12.0 us
        - 11.9 / 12.0 / 12.7 us
        - 12.4 / 11.9 / 11.9 us
      * - Word step settling, up / down
        - 1.64 / 1.30 us
        - 1.50 / 1.22 us
        - 1.56 / 1.08 us
      * - Shortest output period over the new period, up / down
        - 0.999 / 0.952
        - 0.999 / 0.952
        - 0.998 / 0.952
      * - Fractional spur at F = 1/64
        - -37.1 dBc
        - -38.5 dBc
        - -33.6 dBc
      * - DCO noise: band, fine, L(1 MHz) in the noise tool's fixture
        - 3, 591, -97.5 dBc/Hz
        - 1, 612, -100.2 dBc/Hz
        - 6, 549, -96.2 dBc/Hz
      * - Integer jitter at 0.8 GHz / fractional jitter at 15.9 x REF
        - 7.22 / 10.2 ps
        - 6.96 / 8.96 ps
        - 7.43 / 10.9 ps
      * - Noise budget, rss of the shares, and its distance from the
          time-domain figure
        - 6.95 ps, 3.8%
        - 6.79 ps, 2.5%
        - 7.30 ps, 1.7%
      * - Fits and whole bench, CPU minutes (machine shared with other runs)
        - 13.0, 13.1
        - 12.0, 12.1
        - 14.1, 14.2

   No run lost lock. The fractional spur at ff_cold misses -35 dBc: the
   thresholds of phases 4 to 7 sit about 0.1 step below those of phases 0 to
   3, a pattern that repeats every period and lands on the 781 kHz
   fundamental, inside the loop, and gave -33.6 dBc because the logic's
   spacing correction was not yet in use during the spur run (notes 5.40 and
   7.40). Before the calibration logic was merged, the
   default gains gave 0.47 to 0.66 MHz and up to 3.6 dB at 0.4 GHz.

7.17 Crossing corners
   ``make corners-wide`` runs the same bench at the two crossings that the
   configuration's corners leave out, with a kit header written by
   ``model/corners_wide.py`` (resistors and capacitors follow the devices, as
   in ss_hot and ff_cold). They are not part of CI. The table below gives
   their figures from the run with the current logic (band search, gain
   normalisation, feed-forward, spacing correction), the counter rule of
   note 7.19 and the DCO noise in the fit (note 7.20). All are model figures
   on schematic block fits, and the jitter figures are estimates from
   simulated sensitivities and device noise. Runs that fail print
   ``failed`` with their reason, and those failures are listed too.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold (ss, 1.71 V, -40 C)
        - ff_hot (ff, 1.89 V, 125 C)
      * - DCO range from the bank fit, lowest / highest
        - 0.112 / 0.679 GHz
        - 0.356 / 1.254 GHz
      * - Temperature drift, DAC time constant
        - +3390 ppm/C, 1.06 ns
        - +176 ppm/C, 0.86 ns
      * - Divider delay from CKV, first edge after reset
        - 1.15 ns, CKV edge 19 (m + 3)
        - 0.66 ns, CKV edge 18 (m + 2)
      * - Bandwidth / peaking at 0.4 GHz (KDCO x0.9 to x1.1)
        - 1.01 MHz / 1.79 to 1.88 dB
        - 1.00 to 1.02 MHz / 1.92 to 1.94 dB
      * - Bandwidth / peaking at 0.6 GHz
        - 1.00 MHz / 1.88 to 1.95 dB
        - 0.99 to 1.00 MHz / 1.88 to 1.95 dB
      * - Bandwidth / peaking at 0.8 GHz
        - failed: no band holds 0.8 GHz
        - 0.97 to 0.98 MHz / 1.88 to 1.96 dB
      * - Cold start, 0.4 / 0.6 / 0.8 GHz
        - 12.0 / 12.7 us / no lock in 50 us
        - 12.5 / 11.9 / 12.1 us
      * - Word step settling up / down, shortest period ratio
        - failed: no band holds 0.76 GHz
        - not settled in 10 us / 1.30 us, 1.050 / 0.952
      * - Fractional spur at F = 1/64
        - failed: no band holds 0.75 GHz
        - -33.5 dBc
      * - DCO noise: band, fine, carrier in the noise tool, L(1 MHz)
        - 0, 1023, 0.762 GHz, -97.5 dBc/Hz
        - 15, 594, 0.871 GHz, -99.1 dBc/Hz
      * - Integer / fractional jitter
        - failed: no band holds 0.8 GHz
        - 6.91 / 9.50 ps (budget 6.85 ps, 0.9%)
      * - Fits and whole bench, CPU minutes
        - 14.5, 14.5
        - 12.0, 12.0

   At ss_cold the ring reaches only 0.68 GHz in its top band at full fine
   code, so the output range misses 0.8 GHz there. The ring is slower cold
   (note 7.15) as well as with slow devices and the low supply, and the
   ss_hot corner, whose heat speeds the ring up, hides it. That is the
   ring's range, a finding for the DCO redesign, not for the model. With no
   band for 0.8 GHz the fit takes the DCO noise at band 0, fine 1023. At
   ff_hot the word step up (15.2 to 15.96 x REF) did not settle within
   10 us, as in the run before the calibration logic, its shortest period
   was 1.050 of the new one, and the spur at F = 1/64 reads -33.5 dBc,
   above the -35 dBc that the corners in CI are held to. Neither was looked
   into further in this round. The first ss_cold run, long ago, failed in
   the fit itself, because its windows, planned for 1.3 times the typical
   period, held five periods of band 0 where six were required; three now
   suffice. At ff_hot the first divider edge after reset came on CKV edge
   m + 2, one earlier than the model's rule, which the divider's
   synchroniser allows (note 7.19). Note 7.52 traces the ff_hot step and spur
   to the fit and the logic of that commit.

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

7.19 Warm start a period off the transistors
   After the typical fit was refitted from the block runs, the logic bench's
   warm start read code 23 at its first used sample with warm_offset 0, and
   7 with +2, where the loop bench's transistor step run reads 13 to 15 with
   +2 (loop branch, note 6.17). The model was a whole period late. The
   divider was not the cause: the tt TDC run puts its first edge on CKV edge
   19 (m + 3), as the model does. The counter was. The TDC run measures the
   code's zero against the fdiv crossing directly (1.04 steps before it at
   tt, 3.06 before at ss_hot, 0.41 after at ff_cold), but the fit kept only
   its phase in the ring period (``tdc_counter_phase``, 0.78 at tt), and the
   model put the clear on the first counter edge after the fdiv arrival,
   6.9 steps after it at tt. In ``cells/tdc.spice`` fdiv is sampled on ck0
   and the code counts from the ph0 edge ahead of that sample, so the zero
   may lie before the crossing. The model now takes the counter edge nearest
   to the arrival, which gives the measured zero at all three corners
   (-1.06 steps at tt, band 3, fine 512, in ``tests/cases/tdc_zero_tb.sv``).
   The logic's alignment constant was not changed. The logic bench's
   stand-in fits for its outer corners had been written before the
   counter's phase was a key, so the model stopped on them with a fatal
   error after the tt cases; ``tb/logic_fits.py`` wrote them again with
   the phase at 0. With the tt fit then committed ``bash tb/run.sh`` read
   code 31 (e -0.5 steps) with warm_offset 0 and 16 with +2, and ended
   with failures = 0. With the refitted tt fit of note 7.23 it reads 32
   (e +0.5 steps) and 16.

   At ss_hot and ff_hot the TDC run puts the divider's first edge on CKV
   edge 18 (m + 2), which the synchroniser allows, while the model keeps
   m + 3. The fit file has no key for it, so at those corners the model's
   first interval after a release is one period longer than the
   transistors' for now. The logic's phase-aligned close takes that as
   8 steps of first error, and the cold-start figures include it.

7.20 DCO noise in the fit
   The corner fit calls ``model/dco_noise.py`` (``measure``) at the band and
   fine code that ``model/fit_file.py`` picks for 0.8 GHz from the bank fit,
   the same rule by which the bench's 0.8 GHz runs place their start. The
   white and flicker FM terms, fitted from 0.3 to 10 MHz, become the fit's
   ``noise_white_hz2`` and ``noise_flicker_hz2``, and each device group's
   share of each term goes into the file beside the fit. The placeholder
   path of the fit and its stub are gone; a failed noise run fails the fit.
   The model's seeded white and flicker sequences take their size from
   these two terms, and the jitter runs (1,500 cycles to settle, then
   50,000 REF cycles) print ``jitter_int_ps`` and ``jitter_frac_ps``.

   The table below gives the tt figures of ``signoff sim
   signoff/semra.toml model --corner tt``. They are model figures on
   schematic block fits, and every jitter figure is an estimate from
   simulated sensitivities and device noise.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
      * - Noise run: band, fine code, carrier in the noise tool's fixture
        - 3, 591, 0.884 GHz
      * - L(1 MHz), white FM, flicker FM
        - -97.5 dBc/Hz, 68.3 Hz^2/Hz, 3.18e8 Hz^2
      * - Shares of the white / flicker term: ring, main source, DAC, bias
          chain
        - 8.7 / 5.5%, 13.8 / 13.6%, 2.5 / 0.9%, 75.0 / 80.0%
      * - Integer jitter at 0.8 GHz, fractional jitter at 15.9 x REF
        - 7.22 ps, 10.22 ps
      * - Budget: TDC quantisation, fine-DAC steps
        - 5.92 ps, 2.40 ps
      * - Budget: DCO white FM, ring / main source / DAC / bias chain
        - 0.56 / 0.70 / 0.30 / 1.63 ps
      * - Budget: DCO flicker FM, ring / main source / DAC / bias chain
        - 0.46 / 0.73 / 0.19 / 1.76 ps
      * - rss of the shares, distance from the time-domain figure
        - 6.95 ps, 3.8%
      * - Noise run, CPU minutes
        - 1.73

   The TDC's quantisation dominates, and of the DCO's own noise the bias
   chain gives three quarters. Note that the noise tool loads each ring
   phase with the dco bench's 3 fF stand-in, where the fit's runs load it
   with the d2s_buffers and the TDC. At band 3, fine 591 its ring runs at
   0.884 GHz, 10% above the 0.80 GHz of the fit. A ring's frequency noise
   scales about as the square of its frequency, so the terms are about 20%
   high for the loaded ring, and the DCO shares of the jitter about 10%
   high, which moves the integer figure by about 0.1 ps. The terms were
   not scaled.

7.21 Temperature drift and lock
   At tt the fitted drift is +1566 ppm/C (band 0, a warm run 20 C above the
   corner), and one band's fine span is 15.1% of its frequency in the tt
   fit (fine 0 to 1023, the same in every band), so a band covers about
   97 C of drift. A band chosen at calibration near mid-span holds lock for
   about 48 C either way, less the margin that the logic keeps from the
   ends. Over -40 to 125 C the frequency at fixed codes moves by about 26%,
   1.7 fine spans, so no single band holds lock over the whole range. The
   logic has no band change in lock: the fine code runs into its end, lock
   is lost, and the band search runs again with CLK_OUT on REF. The logic
   bench's case C1 shows that. Around the model package (latency 1) it reads
   the committed tt fit, so it ramps with the fitted drift: from -40 to
   125 C over 200 us it made two band searches and locked again (band 8 to
   band 14, fine 263). The latency 0 run of the same case uses the logic
   bench's own DCO in ``tb/tb_analog.sv`` with -800 ppm/C, the opposite
   sign, and made two band searches as well. A clock that must stay locked
   through a temperature change of more than about 48 C needs either a
   wider fine span, a lower drift or a band step in lock, which is a matter
   for the DCO and the logic.

7.22 Cost of the fit
   With the DCO noise in it the fit took 12.0 to 14.1 CPU minutes a corner
   (the whole bench 12.1 to 14.2), against 8 in the plan. The model runs
   cost seconds, so the fit is the bench's cost. The fit now logs each
   run's CPU time. At ff_cold, on a machine shared with other runs, the DCO
   run of 270 ns took 4.4 minutes, the warm run of 59 ns 1.3, the TDC and
   divider run of 179 ns 6.3 and the noise run 2.2; at ss_hot the DCO and
   warm runs took 4.5 and 0.9, and the noise run 1.7.

   The TDC run was tried with its step at the ring's own period over 50
   (25 ps at 0.79 GHz, ``model/fit_corner.py``'s ``fit_tdc`` alone on the tt
   DCO run's data, outside CI). It cost 4.6 CPU minutes, but the phase-0
   threshold moved from -1.52 to -1.74 steps, the latest output change from
   1.26 to 1.02 ns and the code's zero from -1.01 to -0.57 steps, so the
   20 ps step stays. The same run at 15 ps (6.8 CPU minutes) gave
   thresholds within 0.05 step of the 20 ps run's for phases 0 to 6 and
   0.10 step above it for phase 7, and the code's zero at -0.71 steps, so
   the thresholds of the 20 ps run carry an error of a few hundredths to a
   tenth of a step from the time step alone. That is the size of the
   spacing pattern behind the ff_cold spur (note 7.16). Fewer REF points
   would coarsen the thresholds (0.125 code apart now).

   A leaner DCO plan was tried on the tt data as well (``fit_dco`` alone,
   outside CI): four measured periods a window instead of six and a 30 ns
   settle in band 0 instead of 50 ns cut the DCO run from 270 to 212 ns
   and the two runs to 4.4 CPU minutes (3.7 and 0.7). The bank's
   frequencies moved by at most 0.04% (the bank model's own error is
   0.25%), the drift by 0.2% (+1569 ppm/C) and the DAC time constant by
   2.6% (0.95 ns), but the start drift's time constant fell from 26 to
   17 ns, because its window shrank with the settle. It saves about one
   CPU minute a corner, and it was not taken in this round, because the
   bench was not run again at the three corners with it. No cut found here
   reaches the plan's 8 minutes. The tdc bench's lean threshold fit, once
   it is on main, is the candidate to replace the model's TDC run, which is
   the largest part.

7.23 Typical fit refitted with the current cells
   ``tests/cases/semra_fit_tt.txt`` and ``semra_fit_tt_noise.json`` are now
   the fit that ``signoff sim signoff/semra.toml model --corner tt`` wrote
   with the current cells and the DCO noise measured (white FM 68.3 instead
   of the placeholder's 1262 Hz^2/Hz). The cells had moved since the last
   refit (the fine DAC's gate filters among them): band 3 at fine 512 runs
   at 788.7 MHz instead of 791.7 MHz, the DAC time constant is 0.93 ns
   instead of 0.86 ns, and the thresholds moved by up to 0.10 step. Around
   this fit the logic bench passes every case, but the fractional
   testbench's spacing correction leaves 0.0169 step from the planted
   0.05-step pattern (0.015 allowed), where the former fit gave 0.0086. The
   cause was checked with the same Verilator build and the fit's two parts
   swapped: the new thresholds with the placeholder noise gave 0.0126 step,
   the former thresholds with the measured noise 0.0095 step, and only the
   two together miss. Less DCO noise dithers the loop less, so the code
   density follows the loop's own response to the quantisation error more
   closely. The case stays in as a listed miss, with the 0.5-step case
   (0.034 step), and the miss is open in ``signoff/pending``.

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

7.42 Planted fault redrawn on the revised TDC cell
   The revised TDC cell (note 4.11) samples the shifted nodes, so the patch
   of note 7.41 no longer applied. It now puts the gate of sampler 1's ls5
   input device on ls6, the same slip on the node the sampler reads. On a
   patched copy at tt (``signoff sim signoff/semra.toml model --corner tt``,
   outside CI, with the measured DCO noise in the fit and the spacing
   correction's growing windows) the largest threshold error read 0.74
   step and the spur -30.3 dBc, with bandwidth and peaking within their
   rows (0.96 to 0.97 MHz, 2.10 to 2.15 dB). Without the patch the same
   bench read -37.7 dBc at tt on the commit before the growing windows were
   merged. The other corners are judged by CI's faults check.

7.43 Where the fit's time goes
   The fit's runs were timed in ``signoff sim signoff/semra.toml model``
   at tt and ff_cold (runs fitcost_base_tt and fitcost_base_ff), side by
   side, with about five other heavy processes on the machine. The decks
   now end with ``rusage all``, and the fit logs each run's accepted and
   rejected time points and Newton iterations a point. The table below
   gives each run's CPU minutes, its length in simulated ns and its
   accepted time points. No run rejected a time point.

   .. list-table::
      :header-rows: 1

      * - Run
        - tt
        - ff_cold
        - Length, time points at tt
      * - DCO run
        - 4.88
        - 5.57
        - 270 ns, 13,556
      * - Warm run
        - 1.18
        - 1.51
        - 59 ns, 2,963
      * - TDC and divider run
        - 5.95
        - 6.83
        - 176 ns, 9,599
      * - DCO noise run
        - 2.03
        - 2.14
        - probe 100 ns, kicked run 372 ns
      * - Whole bench
        - 14.1
        - 16.1
        -

   The DCO and warm runs step at their 20 ps cap in every segment (19.8 to
   20.0 ps on average), so their cost follows the simulated length. The
   TDC run averages 18.3 ps, because each REF edge is a breakpoint. The
   later runs of note 7.48, whose decks match these, counted 4.7 to 4.9
   Newton iterations a point in the DCO and warm runs and 5.0 in the TDC
   run at tt, and 5.4 to 5.7 at ff_cold. The TDC run costs about 37 ms a
   point against 21 ms for the DCO run,
   with the divider, the TDC and twenty kit buffers switching. Of the noise
   run's 122 s of wall time the kicked transient took 86 s, the probe about
   25 s and the 32 ``.noise`` sweeps 9 s. The 23 model runs took 6 CPU s.
   In the DCO run the bands 31 and 63 take 92 ns of the 270, because their
   rings run at 0.37 and 0.23 GHz and cost as much a ns as the fastest band
   under the same 20 ps cap. A coarser cap there would move their
   frequency, since a 50 ps cap put a 0.78 GHz ring 0.7% slow against
   10 ps, so it was not tried.

7.44 Shorter windows in the DCO run
   From the edges of fitcost_base_tt, each window's frequency was taken
   again over its first three, four and five periods. After the settle the
   frequency moves by 10 to 50 ppm from one period to the next, and three
   periods instead of six moved every point by at most 20 ppm at tt. At
   ff_cold band 3 is still settling through its window (300 ppm over ten
   periods), and four periods moved it by 78 ppm and the bank fit's worst
   error from 0.0805 to 0.0843%. A run with four-period windows for bands
   1 to 63 and all fine codes (270 to 228 ns, outside CI) gave the DAC's
   time constant as 930 ps against 884 ps at tt, because the ring's
   phase at the fine step moved: the first edge came 757 ps after the step
   instead of 324 ps, and the fit of the periods' midpoints depends on it.
   Within one run, 12 to 21 edges after the step gave the same 884 ps at
   tt and 703 ps at ff_cold. Every segment up to the end of the fine step
   now keeps its length, and the bands 31 and 63, which come after it, take
   four periods instead of six. A step window of 12 periods instead of 16
   kept the time constant at tt and ff_cold, but at ss_hot, where the
   slower ring leaves fewer edges in it, it gave 1293 ps against 1261 ps
   (runs fitcost_final_ss and fitcost_old_ss side by side, stopped after
   their DCO runs), one step of the fit's grid of time constants, so the
   step keeps 16 periods. The run is 252 ns instead of 270. Up to the step
   the deck and so every figure is the same as before, and on the
   baseline's edges the two bands moved by at most 10 ppm with four
   periods. At ss_hot the two runs side by side also show the machine's
   spread: the warm run, the same deck in both, took 1.04 and 0.94 CPU
   minutes.

7.45 TDC thresholds from two runs
   The TDC run's 64 REF edges two periods apart set its length. A first
   run with REF every 2 + 1/32 periods (0.25 code) and a second run, from
   the first run's last point (all node voltages written at its end and
   read back as ``.ic``), with one edge midway between each pair of samples
   that decoded to different phases, gave every threshold from 41 edges in
   two runs of 98 and 30 ns. Run on the baseline's DCO figures outside CI,
   the thresholds came within 0.11 step of the single sweep's at tt and
   within 0.05 at ff_cold, but the code's zero moved by 0.23 step at
   ff_cold, because the second run's samples sit at the steps' edges. With
   the zero taken from the first run alone, the first run had exactly 10
   samples with codes 8 to 48 at both corners, the least the fit accepts.
   With 40 edges at 0.2 code in the first run (13 such samples) the
   thresholds moved by up to 0.09 step at tt and 0.07 at ff_cold, and the
   zero from 0.23 to 0.00 step at tt and from 1.46 to 1.65 at ff_cold. In
   the whole bench at tt (run fitcost_tt, with shorter DCO windows as
   well) the fit took 12.6 CPU minutes instead of 14.0, the TDC runs 5.40
   against 5.95, the spur read -38.17 dBc against -38.27, the integer
   jitter 7.44 ps against 7.42, and the word step down settled in 1.36 us
   against 1.54 us. This was not kept, because the TDC figures moved.

   Both sets of thresholds are midpoints of the brackets that their own
   samples leave, and the brackets overlap for every threshold (phase 2 at
   tt: 1.449 to 1.573 codes in the sweep, 1.375 to 1.473 in the two runs),
   so the thresholds are known to about 0.06 step either way in both. The
   code's zero is less certain than its two decimals suggest. With a
   modulus of 16 and REF 2 + 1/64 periods apart, the REF edge advances by
   exactly one code against fdiv from one divider cycle to the next, so the
   single sweep's 22 samples with codes 8 to 48 fall on three positions
   within a step (offsets 0.08 to 0.43 at tt). The 0.2-code run spread its
   samples over a whole step (-0.40 to 0.43), and their median of 0.00
   lies 0.23 step from the sweep's. A zero taken from the thresholds
   themselves would not depend on where the samples fall.

7.46 Noise run from the probe's last point
   The kicked run repeats the probe's 60 ns warm-up. Started instead from
   the probe's last point (100 ns, read back as ``.ic``), with the first
   period after the restart left out, the noise run at tt took 1.69 CPU
   minutes, but the white FM term moved from 67.02 to 63.69 Hz^2/Hz, the
   flicker term from 3.09e8 to 3.00e8 Hz^2 and the carrier by 0.09%. It was
   not kept. Trimming the probe's 40 ns after its warm-up to what 0.8 GHz
   needs would save about 4 CPU s and was not made. The ``.noise`` sweeps
   (9 s) are not worth shortening.

7.47 TDC run ended at its read-out edge
   The TDC run's last REF edge only reads out the sample before it, and the
   run went on for three ring periods after it. It now ends 0.5 ns after
   that edge, once the edge has passed the kit clock buffer (0.11 to
   0.13 ns). Every sample lies before the new end, so the thresholds, the
   latest output change, the divider's delay and first edge and the code's
   zero came out exactly as before at tt and ff_cold (note 7.48), from
   9,428 time points instead of 9,599 at tt and 9,558 instead of 9,733 at
   ff_cold.

7.48 Cost of the fit after notes 7.44 and 7.47
   The table below gives the model bench before and after the cuts of
   notes 7.44 and 7.47, from ``signoff sim signoff/semra.toml model`` at tt
   and ff_cold. The runs before (fitcost_base_tt, fitcost_base_ff) went
   side by side, and so did the runs after (fitcost_final2_tt,
   fitcost_final2_ff), each pair beside one to five other heavy processes.
   All figures are schematic block fits and model figures on them.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ff_cold before
        - ff_cold after
      * - DCO run, CPU minutes (time points)
        - 4.88 (13,556)
        - 4.48 (12,630)
        - 5.57 (13,556)
        - 5.09 (12,630)
      * - TDC and divider run, CPU minutes (time points)
        - 5.95 (9,599)
        - 6.33 (9,428)
        - 6.83 (9,733)
        - 7.00 (9,558)
      * - Warm run, noise run, CPU minutes
        - 1.18, 2.03
        - 1.13, 1.86
        - 1.51, 2.14
        - 1.46, 1.75
      * - Whole bench, CPU minutes
        - 14.1
        - 13.8
        - 16.1
        - 15.3
      * - ``dco_fit_error_pct``, ``kdco_khz_800``
        - 0.25, 121.2
        - 0.25, 121.2
        - 0.0805, 134.4
        - 0.0807, 134.4
      * - Drift (ppm/C), DAC time constant (ps), start drift
        - 1569, 884, 0.272% / 26 ns
        - the same
        - 2440, 703, 0.186% / 26 ns
        - the same
      * - ``tdc_inl_lsb``, divider delay, code zero (steps)
        - 0.0721, 835 ps, 0.23
        - the same
        - 0.0947, 653 ps, 1.46
        - the same
      * - DCO noise, white FM (Hz^2/Hz) and flicker FM (Hz^2)
        - 67.02, 3.09e8
        - the same
        - 56.25, 4.097e8
        - the same
      * - Bandwidth (MHz), peaking (dB)
        - 0.983 to 1.009, 1.83 to 1.97
        - 0.984 to 1.006, 1.87 to 1.96
        - 1.017 to 1.034, 1.83 to 1.91
        - 1.018 to 1.032, 1.80 to 1.92
      * - Cold start, word step settling (us)
        - 11.93 to 12.03, 1.26 and 1.54
        - 11.93 to 12.03, 1.24 and 1.48
        - 11.93 to 12.43, 1.30 and 1.14
        - 11.93 to 12.43, 1.58 and 1.24
      * - Spur (dBc), integer and fractional jitter (ps)
        - -38.27, 7.42, 10.03
        - -38.06, 7.43, 10.17
        - -38.71, 7.33, 10.86
        - -38.98, 7.31, 10.80
      * - ``budget_agreement_pct``
        - 4.13
        - 4.71
        - 5.07
        - 4.25

   Every segment of the DCO run up to the end of the fine step gave the
   same edges as before, so the drift terms, the DAC time constant and the
   bank points of bands 0 to 7 are the same. Bands 31 and 63 moved by at
   most 0.01 MHz, and the fitted table by at most 25 ppm (band 63) and
   3 ppm at the bands that hold 0.8 GHz. The TDC and noise decks gave the
   same figures as before, and their CPU minutes show the machine's load:
   the TDC run's CPU minutes rose although its time points fell. The cuts
   remove 6.8% of the DCO run's time points and 1.8% of the TDC run's,
   about 0.3 and 0.1 CPU minutes a corner at the per-point costs of note
   7.43, so the bench stays near 14 to 15 CPU minutes a corner on a loaded
   machine, against the share of 8. The model rows moved, although the
   fit hardly did (note 7.49). The figures in the README were not updated.

7.49 Model rows against a few ppm in the fit
   The model's runs are seeded and repeat exactly on one fit file: the
   model runs alone on the fit of fitcost_base_tt and fitcost_base_ff gave
   every row of those runs again. With the period of the band that holds
   0.8 GHz scaled by 1 and 3 ppm up and 3 ppm down, and nothing else
   changed (the model's runs alone, outside CI), the integer jitter read
   7.42 to 7.48 ps at tt (7.42 before), the fractional jitter 10.09 to
   10.12 ps (10.03), the slower word step 1.36 to 1.54 us (1.54), and at
   ff_cold ``budget_agreement_pct`` read 4.6 to 11.7 (5.1) with the
   fine-DAC share at 2.88 to 3.25 ps (2.90) and the word steps at 1.30 to
   1.32 us (1.14 and 1.30). The loop's quantisers turn a change of a few
   ppm in the DCO gain into another sequence of codes, so these rows carry
   a spread of that size from a change far below the fit's own resolution.
   The same 3 ppm on the band that ``model/fit_file.py`` picks for the
   spur's word (band 5 at tt, band 9 at ff_cold) moved the spur to -38.30
   and -38.11 dBc at tt (-38.27 before) and to -38.75 dBc at ff_cold
   (-38.71), and on bands 7 and 8 at ff_cold it moved the word step down
   to 1.16 and 1.32 us (1.14). The jitter, bandwidth, peaking, cold-start
   and agreement figures and the tt spur and word steps of note 7.48 moved
   within this spread. The ff_cold spur (-38.98 against -38.71 dBc) and
   word step up (1.58 against 1.30 us) moved further than any single band's
   3 ppm moved them, where the cut moved every band by up to 3 ppm at
   once, and that was not tried. No row came near its limit.

7.50 The model refused the sampler fault's TDC at ff_cold
   In the fresh-clone CI run of commit d46bb5c the model-row fault (sampler
   1's ls5 input on ls6) gave the thresholds -0.246, 1.754, 1.878, 2.876,
   3.754, 5.144, 5.91 and 6.808 steps at ff_cold. They rise, but the first
   code is 2.000 steps wide, and the fit file and the model refused any code
   wider than 2 steps, so the bench stopped before ``fractional_spur``. That
   bound was arbitrary: the sampler model needs only the eight thresholds in
   order within one period, since sampler i reads 1 from threshold i to
   threshold i + 4. The fit file and ``semra_analog_model`` now check exactly
   that. On a patched copy, ``signoff sim signoff/semra.toml model --corner
   ff_cold`` read -27.88 dBc against -35 (16.2 CPU minutes), so the row
   catches the fault at ff_cold as it did at tt (-30.3 dBc) and ss_hot
   (-28.47 dBc in the CI run).

7.51 Fit runs side by side
   The fit made its four runs one after another. The warm run needs nothing
   from the DCO run, and the TDC run and the noise run need only the DCO
   fit, so each pair now runs side by side. Runs that share the fit's
   folder replace ``.spiceinit`` whole, so that a starting ngspice never
   reads it half written. The noise tool took its CPU time from the usage
   of all the process's children, which would now count the TDC run too,
   and takes it from its own children instead. At tt every model figure
   printed the same as in the CI run of commit b274646, CPU figures aside,
   and the bench took 4.5 minutes of wall time against 6.2 there (run
   par_model_tt, outside CI, beside two to four other runs).

7.52 Crossing corners against the locked corners
   Note 7.17 gave, at ff, 1.89 V and 125 C, a word step up that did not
   settle within 10 us and a spur of -33.5 dBc at F = 1/64, where the
   locked corner ff_hot now gives 1.36 and 1.52 us and -38.2 dBc. The two
   kit headers are the same. At commit 1c68dda ``signoff sim
   signoff/semra.toml model --corner ff_hot`` (run model_ff_hot_base) and
   ``model/corners_wide.py ff_hot`` (run cw_base) wrote headers that differ
   only in their comment line, with resistors and capacitors low and
   ``.temp 125``, and a deck of that header alone read 125 C from
   ``temper`` (105 C with a second ``.temp 105`` card). The two fit files
   were the same, and so was every figure. The difference lies between
   commits. The same script on an export of commit 116d1e6, the tree of
   note 7.17 (run old116), gave the unsettled step and -33.47 dBc again.
   Each tree's model binary was then run on each tree's fit, the spur and
   step runs only (run e7swap).

   .. list-table::
      :header-rows: 1

      * - Logic and model / fit
        - Spur, largest line
        - Word step up
        - Loop gain after calibration
      * - 116d1e6 / 116d1e6
        - -33.47 dBc at 781 kHz
        - band search in the step
        - 1.017 of nominal
      * - 116d1e6 / 1c68dda
        - -34.12 dBc at 781 kHz
        - 1.38 us
        - 1.007
      * - 1c68dda / 116d1e6
        - -38.04 dBc at 6.25 MHz
        - band search in the step
        - 1.017
      * - 1c68dda / 1c68dda
        - -38.22 dBc at 6.25 MHz
        - 1.36 us
        - 1.007

   The loop gain is kp times the fit's KDCO at the locked codes, over the
   default product, so the gain normalisation was right in every run and
   the spur does not come from a gain 1.5 times too high. The spur follows
   the logic. Its line at the 781 kHz fundamental is the TDC's uneven
   phase spacing, which repeats every period and which the spacing
   correction of commit 116d1e6 had not yet taken out within the spur
   window, as at ff_cold in notes 7.17 and 7.40. With the older fit's
   thresholds evenly spaced, the older logic gave -37.81 dBc at 6.25 MHz
   (run e7swap). With the growing windows (commit 6c82b7f) the correction
   is in use and the quantisation sawtooth at 6.25 MHz sets the level. The step follows
   the fit. In the older fit band 17 tops out at 797.2 MHz, below the new
   word's 798 MHz, and the calibration at 760 MHz chose band 17 at fine 567.
   The step therefore ran the fine code into its end, and the band search
   ran again with CLK_OUT on REF, which takes about 12 us. In the present
   fit band 17 reaches 808.7 MHz and the step ends at fine 886. At ff_hot
   one band spans 12.8% of its frequency and the step is 5%, about 440
   codes, so it stays within one band only when the calibration lands at
   or below about fine 550. It holds on the present cells with 105 codes
   to spare below the usable top (991), and a change of the band layout
   can move it again. The
   model bench now logs the band and code at the end of each step and
   whether a band search ran in it.

   ``model/corners_wide.py`` now takes the crossings from the locked
   limits, so its header cannot leave them. It also passed a relative
   ``--out`` folder on, which the model binary, started in that folder,
   could not resolve, and every model run stopped on its fit file. The
   folder is now made absolute, in the script and in the fit's
   environment.

7.53 Temperature drift at the band and code for 0.8 GHz
   The warm run repeated band 0, fine 512 at 20 C above the corner, which
   is 145 C at the hot corners and outside the range. The fit now runs the
   band and code that hold 0.8 GHz (band 0 at fine 1023 where none does)
   twice, at the corner's temperature and 20 C into the range, and the
   model's frequency follows f(T) = f(T0) (1 + drift (T - T0)). The law is
   linear as a first cut, and the coefficient is not constant. At ff_hot
   (run drift_sides, on the fit of run model_ff_hot) band 0, fine 512 gave
   +357 ppm/C towards 105 C and +179 ppm/C towards 145 C, and band 15,
   fine 467 (0.802 GHz) +546 and +349 ppm/C. The figure of note 7.17,
   +176 ppm/C, was therefore a third of the drift at 0.8 GHz. The model
   bench prints ``dco_drift_ppm_per_c``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Band, fine
        - Temperatures
        - Drift
      * - tt
        - 3, 466
        - 25 and 45 C
        - +1659 ppm/C
      * - ss_hot
        - 1, 452
        - 125 and 105 C
        - +722 ppm/C
      * - ff_cold
        - 6, 439
        - -40 and -20 C
        - +2589 ppm/C
      * - ff_hot
        - 15, 467
        - 125 and 105 C
        - +546 ppm/C
      * - ss_cold
        - 0, 1023
        - -40 and -20 C
        - +3100 ppm/C

   The two runs cost 0.09 to 0.12 CPU minutes each, and the whole bench
   1.19 to 1.46 CPU minutes a corner (runs model_tt, model_ss_hot,
   model_ff_cold, model_ff_hot and model_ss_cold, schematic fits).

7.54 Temperature ramps after one calibration
   The model bench calibrates once at 0.8 GHz and, 30 us after reset (some
   18 us after lock), runs the temperature linearly to 125 C over 200 us
   and holds it for 30 us,
   and does the same to -40 C in a second run. It counts falls of the lock
   flag and entries into the band search from the start of the ramp, and
   checks both against the trace (a band search is a switch of CLK_OUT to
   REF there). ``temp_ramp_lock_losses`` and ``temp_ramp_band_searches``
   are the sums over both ramps. The aim is none of either. They gate no
   row and stay a listed miss until met. These are model figures on the
   schematic fits of the runs in note 7.53.

   .. list-table::
      :header-rows: 1

      * - Corner
        - To 125 C: losses, searches
        - To -40 C: losses, searches
        - Sums
      * - tt
        - 1, 1
        - 1, 1
        - 2, 2
      * - ss_hot
        - 0, 0 (no change)
        - 2, 2, not locked at the end
        - 2, 2
      * - ff_cold
        - 7, 3
        - 0, 0 (no change)
        - 7, 3
      * - ff_hot
        - 0, 0 (no change)
        - 1, 1
        - 1, 1
      * - ss_cold
        - failed, no band for 0.8 GHz
        - failed
        - failed

   Cooled from 125 C at ss_hot, the ring ends in band 0 short of 0.8 GHz,
   as at ss_cold. At ff_cold the flag also falls without a band search.
   The ramp moves the frequency by about 1.7 MHz a microsecond, and the
   loop follows it with the code near 34.2 steps against its set point of
   31.5, outside the lock window of 2 steps, while lol stays low. Both
   findings belong to the DCO's drift (review E1).

7.55 Bank windows at ss_cold, and figures where a search fails
   At ss_cold the DCO fit stopped (run model_ss_cold_base): band 63 ran at
   0.55 of the nominal frequency, and its window, planned for 1.3 times the
   nominal period, held two periods where three are needed. Bands 31 and
   63 come last in the run, so their windows are now planned for 2.5 times
   the nominal period without moving any other segment. Their later
   windows moved the tt band table by -14 to +52 ppm, and the tt figures
   moved within the spread of note 7.49 (run model_tt_base against
   model_tt): word steps 1.24 and 1.48 us to 1.26 and 1.50 us, spur -38.06
   to -38.09 dBc, jitter 7.43 and 10.17 ps to 7.41 and 10.35 ps.

   A fit run that fails no longer stops the bench. The DCO fit's figures
   print, and so do those of the TDC, noise and drift runs that worked. The
   model runs go ahead once the TDC and noise fits have written the fit
   file, and each figure that cannot be measured prints as ``failed`` with
   its reason, as does a cold start without lock or a step that does not
   settle, which printed the run's length before. The bench exits
   non-zero at the end when any figure failed. At ss_cold (run
   model_ss_cold) no band holds 0.8 GHz: the bench printed the fit, drift,
   TDC and noise figures, the cold starts at 0.4 and 0.6 GHz (12.43 and
   12.73 us), bandwidth and peaking at both, and ``failed`` for the 0.8 GHz
   cold start (calibration failed), transfer, word steps, spur, jitter,
   budget and ramps. Signoff takes no figure from a bench that exits
   non-zero, so its rows read "not measured" there, and the figures stand
   in the bench's log.

7.56 Noise probe refused a recovered operating point
   With the flat bias the noise tool's probe run at ff_cold printed
   "Dynamic gmin stepping failed", then "True gmin stepping completed", and
   ran on. The tool took the first line for a failure, so the DCO noise and
   every jitter figure at ff_cold read failed, and the model bench gave no
   row a value there (``signoff run`` of commit 5bf5b14). Only a failed
   true gmin or source stepping, or an aborted run, now counts as a
   failure. The model bench then met every model row at ff_cold (run
   i4_model_ff_cold).

7.57 A code that no sample hits
   With the redesigned ring, the planted sampler fault leaves one TDC code
   at ff_cold narrower than the fit's sample spacing of 0.125 step, so the
   decoded phase went from 0 to 2 and the fit refused the TDC. The model
   bench then gave no figure at ff_cold, the spur row read "no value"
   rather than a failure, and the faults check counted the fault as not
   caught (fresh-clone CI of commit 7eb5497). The fit now shares such a gap
   evenly among the skipped phases, because the code is real and narrower
   than the spacing. A backward step or a phase entered twice still fails.

7.58 Integer jitter and budget at tt in run S2
   In run S2 the model at tt read an integer jitter of 5.92 ps against 8.0
   in run S1, a budget of 9.82 ps from the TDC, 6.22 from the DAC and
   11.8 rss against 5.2, 4.1 and 6.8, a fitted drift of +65 ppm/C at band
   8, fine 568, against +82, and -106.4 dBc/Hz at 1 MHz against -105.5.
   At ss_hot the fitted drift moved from +12 to -29 ppm/C and at ff_cold
   the spur from -38.9 to -40.0 dBc. At the other corners the jitter
   repeated run S1 within 0.12 ps and the DCO noise within 0.2 dB. Between the
   runs the DCO fit and the noise tool's transient took the TDC's input
   stage (note 1.28, about 1 ppm on the ring) and the TDC's flag clock
   moved (note 4.21). Note 7.49 showed the integer-mode rows and the
   budget's split moving this far on a few ppm of the fit, because the
   quantisers then settle into other code sequences. The cause at tt was
   not traced further, and the fit files of run S1 were not kept to
   compare. Every row stays met, ``jitter_integer`` with 9 ps to spare.

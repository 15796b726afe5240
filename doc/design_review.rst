Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
A second reading of the plan added cases S1 to S3. The first transistor cut and the revised plan
were reviewed again, which added V1 to V18, and the drawn core, the model and the first bit cell
added V19 to V34. This table keeps each failing case, the fix that
went into the design and the run or test that covers it. "Not covered yet" means that the part
that would show the case is not built, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Five binary decisions on 16/8/4/2/1/1 Cu end on the lower bin edge, so the residue runs from
       0 to +0.75 V and a 12 mV comparator offset clips stage 2.
     - The dummy unit is held complementary during the SAR and parked at VCM from the last DAC
       update, a half-step shift with no common-mode step (``cells/cdac1.spice``).
     - ``dc16`` converts the inputs ±46.9 mV, which sit on stage-1 bin edges, and the weight-fit
       pairs sit on the edges 7/8, 15/16 and 23/24. ``settle`` drives residues of ±0.375 V.
   * - R2
     - serious
     - Skew between smp2 opening and the reset, bottom-plate return and enable pulls the sampled
       residue toward VCM or kicks it through Cf.
     - smp2 and amp fall on edge 18 alone. The reset, the bottom-plate return and en follow on edge
       19. The stage-1 dummy returns with the bottom plates, not on edge 18.
     - ``convert`` at typical near Nyquist. The ``seq`` bench (``benches/seq.py``) and
       ``tests/test_seq_rtl.py`` check the phase table edge by edge, amp and smp2 falling alone.
   * - R3
     - serious
     - References sized for the attenuated DAC give ±0.832 V full scale and overlap swing past the
       headroom.
     - VREFP and VREFN are VCM ± 0.375 V at every corner in every bench.
     - ``dc16`` prints ``gain_err_pct`` and the codes at ±0.72 V (``code_low``, ``code_high``).
   * - R4
     - serious
     - cdac2 keeps the previous residue through cycles 6 to 10 and shares it onto the output.
     - smp2 closes on edge 6 while the outputs are held at VCM, which resets cdac2's top plates.
     - ``settle`` runs +0.75 V after -0.75 V with cdac2 switched as in the converter. cdac2 now
       samples on its bottom plates, and its top-plate switch still resets the array at edge 6.
   * - R5
     - serious
     - The auto-zero leaves kT/C on CC as a per-sample offset, 356 µV at 100 fF.
     - CC is 0.5 pF per side.
     - ``noise`` adds the integrated ``.noise`` of the auto-zero loop. The model term is not
       built yet.
   * - R6
     - serious
     - A trim search that accepts a code on ripple alone misses a slow limit cycle and favours a
       wide dead zone.
     - Acceptance on ripple, hold and mismatch with half the limit to spare, the next narrower code
       passing ripple, and ranking against a straight-line fit.
     - ``make trim`` (``benches/trim.py``) writes ``cal/dz_trim.sp`` with the figures of every code,
       and of the two best codes over six mismatch samples at tt, ff_hot and fs_cold, run on the
       extracted core. On the present core no code passes that rule at any corner, so the record
       takes the better of the two checked codes and says so (``trim_acceptance`` in
       ``signoff/pending``). The 100 ns hold of ``settle`` catches a slow limit cycle.
   * - R7
     - minor
     - The input slews 42 mV/ns near Nyquist, so the clock edge is the wrong sampling instant.
     - ``convert`` reads the instants from the falling edge of the top-plate switch gate.
     - ``convert``, ``ringadc/waveform.py`` crossings with their test.
   * - R8
     - serious
     - d_cosim and bridge delays default to 1 ns, so every decision returns a bit late.
     - d_cosim delay 200 ps, adc_bridge 1 ps, dac_bridge edges 50 ps (``benches/converter.inc``).
     - ``dc16`` and ``convert``. The ``flow`` bench times the comparator-to-register path with the
       routed comparator clock and the decision time. A co-simulation with routed delays is not
       built yet.
   * - R9
     - minor
     - The settle bench had no comparators and swept residues only to ±0.7 V.
     - Both comparators load the top plates, residues reach ±0.75 V.
     - ``settle`` instantiates the whole analog chain.
   * - R10
     - serious
     - The planned benches cost about 280 CPU-minutes.
     - Five residues in ``settle``, 200 ps steps and loosened tolerances in whole-converter runs.
     - ``.ci/run`` prints its elapsed and CPU time. The first clean-clone run took 24.5 minutes
       and 173 CPU-minutes on 8 cores. With the extracted core and the planted faults the
       clean-clone run of commit e27155a took 34 minutes and 197.3 CPU-minutes, after the event
       clock in dc16 and the longer step limits in bias and lpsettle, so the budget holds with
       little margin.
   * - R11
     - minor
     - Offset, noise, kickback and DAC settling use 22.5 of the 23.4 mV overlap.
     - Comparator 3σ offset at most 6 mV, DAC settled to 2 mV at the compare instant.
     - ``cmp`` bench (offset over six samples) and ``dc_linearity_mismatch``.
   * - R12
     - minor
     - A weight from three integer differences carries one code rms of error.
     - Least squares over the pairs 7/8, 15/16 and 23/24 at two levels half a step apart.
     - ``dc16``, ``ringadc/backend.py`` with ``tests/test_backend.py``.
   * - R13
     - minor
     - At 5 MS/s the power budget had no lever.
     - en rises 20 cycles ahead of the auto-zero, bias within 1% in 50 ns.
     - ``power_lp`` and ``bias_startup_lead`` (``bias.err50_pct``).
   * - R14
     - minor
     - Stage-2 comparator noise was budgeted inconsistently.
     - Cell noise at most 0.9 mV rms.
     - ``noise`` carries the budget value, not a simulation, and says so.
   * - R15
     - minor
     - ``.noise`` in the amplify configuration has no operating point.
     - ``.noise`` at the reset operating point, labelled an estimate.
     - ``noise``.
   * - R16
     - serious
     - An off-by-one trim slip selects a neighbour that also passes, and a schematic patch never
       reaches a drawn core.
     - Planted fault ``trim_polarity``: the bypass gates take the buffered trim bits instead of
       their complements, which maps code c to 7 - c (V26). The layout script draws the core from
       ``cells/ramp_core.spice`` and the fault's build step (``make -B gds``) redraws it, so the
       patch reaches the drawn core.
     - ``trim_polarity`` (``tests/faults/trim_polarity.patch``) on ``ramp_stability``: tt's code 0
       acts as code 7, which holds a 1.63 mV limit cycle at tt (settle, extracted). The clean-clone
       run of af182c0 caught it at tt and fs_cold (2.36 mV at fs_cold).
   * - S1
     - serious
     - The comparator-to-sequencer path leaves 50 ps for logic and setup, and d_cosim needs no
       setup, so a late decision passes every bench.
     - The comparator is sized for a decision well inside 1.0 ns at ss_cold. The flow must
       constrain the comparator loop with external delays.
     - ``cmp`` prints the decision time at each corner (622 ps at ss_cold). The ``flow`` bench sets
       the comparator inputs' delay to the routed comparator clock path plus 0.65 ns and misses
       setup at the slow corner, so ``flow_setup`` stands in ``signoff/pending``.
   * - S2
     - serious
     - At 5 MS/s the auto-zero opens 50 ns after enable while the bias row allows 100 ns, and after
       a change to fast speed the second conversion is not flagged.
     - The bias is held to 1% at 50 ns (own row), and every fast conversion whose auto-zero opens
       less than 100 ns after enable is flagged invalid.
     - ``bias_startup_lead``, ``residue_settle_lp`` and ``residue_ripple_lp`` at every corner,
       ``tests/test_seq_rtl.py`` for the flags.
   * - S3
     - serious
     - The trim search needs waveforms and the corner, which a die does not have.
     - The die-level procedure uses only cal mode and raw2 (V12).
     - Not covered yet: ``make dietrim`` is pending.
   * - V1
     - serious
     - With a register in the comparator loop a bit needs 2.58 ns against 2.5 ns at the slow corner, and d_cosim has no setup, so dc16 passes regardless.
     - Decision and trial latches in a bit cell per DAC bit, the sequencer drives one-hot pointers and reads the words back.
     - Partly: the bit cell and its loop bench are built (``sarloop``), but the cells are not yet inside
       cdac1 and cdac2 and the sequencer still closes the loop, so ``flow_setup`` stands in
       ``signoff/pending``.
   * - V2
     - serious
     - Sequencer register paths miss at the slow Liberty corner on their own (count to cal_word).
     - Decode the boundary one cycle early, register the code a cycle after the last decision.
     - Not covered yet: ``flow_setup`` is pending.
   * - V3
     - serious
     - err_mv and ripple_mv compare a residue with its own end value, so a wrong or offset residue reads well.
     - ``settle`` fits a line to the five end values and prints ``lin_mv``.
     - ``residue_linearity`` at every corner and ``residue_linearity_mismatch`` over six samples at tt, ff_hot and fs_cold.
   * - V4
     - serious
     - Core current spreads 3.2x over the corners, the stage-1 tail is in triode at ss_cold, no code meets at ss_cold and several limit-cycle at ff_hot.
     - Stage-1 tail kept in saturation at ss_cold (wider MN1, tails 5.6x a 2 um diode), current spread 1.95x, output devices doubled.
     - ``settle`` rows at every corner, ``make trim``, the attempts in ``doc/ramp_core.md``. With stage 2 at 0.6x of stage 1 for the drawn wiring, tt and fs_cold meet every settling row on the extracted core; residue_settle and residue_ripple still miss at ss_hot (2.47 mV), ss_cold and ff_hot (ripple) and stand in ``signoff/pending``.
   * - V5
     - serious
     - smp high in reset and at t = 0, so the bootstrap capacitors never charge before the first sample.
     - smp low in reset, every bench that starts from zero holds for at least 10 ns first.
     - ``lpsettle`` (``residue_lead_lp``), ``bias``, ``settle``, ``tests/test_seq_rtl.py`` (reset state and a bench that must fail with smp high in reset).
   * - V6
     - serious
     - The 16-sample sine at 20 MS/s, tt, leaves about 49 dB against 0.2 LSB worst at 5 MS/s.
     - Project row convert_sndr, at least 56 dB at both speeds. The cause was the slope-dependent top-plate offset of cdac1 (``doc/failures/slope_offset.md``). A bridge switch from xp to xn now carries the array current.
     - ``convert`` (``convert_sndr``), 59.5 dB at 20 MS/s and 60.7 dB at 5 MS/s at tt on the extracted core (``signoff sim`` at commit 441cff0).
   * - V7
     - serious
     - d_cosim gives every output 200 ps while the routed outputs arrive up to 0.99 ns late.
     - XSPICE buffers add each output group's routed delay, the loop itself moves into transistors.
     - Not covered yet: pending with the bit cells (``sar_loop``).
   * - V8
     - minor
     - The settle and lpsettle measurements, the post scripts and the code-reading helper have no
       tests. A sampling instant taken at the rising smpe edge, a reversed raw2 bit order, a zeroed
       Nyquist bin and dropped count checks pass every test, and ``fit_sndr_db`` returns NaN for a
       NaN residual.
     - The measurement lines of settle and lpsettle are placed in ``benches/settle_measure.inc`` and
       ``benches/lpsettle_measure.inc``, which the decks include. The measurement functions and the
       post scripts refuse a NaN, empty or garbled input with a message, and a post script that
       fails prints no figure. The spectrum SNDR counts the Nyquist bin of an even record once; it
       counted it twice, which read 3 dB low for an error at Nyquist.
     - ``tests/test_settle_measure.py`` (PWL waveforms through both includes),
       ``tests/test_post_scripts.py`` and ``tests/test_conversions.py`` (known answers, worst values
       in both orders, refused records). Each of the four slips is a patch in ``tests/cases/slips/``
       that a test applies to a copy, and the test must catch it there.
   * - V9
     - minor
     - README and datasheet give no run times, result locations, latency or plots.
     - README gives the commands with run times and result locations. The datasheet is rewritten with the next part.
     - README. The datasheet is not covered yet (``datasheet`` in ``signoff/pending``).
   * - V10
     - serious
     - MSB trial set when smp opens leaves 0.49 ns before cmp1 fires, 15 mV short.
     - MSB trial preset while tracking, first step tau at most 110 ps.
     - ``sarloop`` (row ``sar_margin``, schematic): the bit cell presets the MSB trial, but cdac1's
       first step is still moving when cmp1 fires (0.005 ns of margin at ss_cold, 0.517 at ff_hot),
       so the row stands in ``signoff/pending`` until cdac1's drivers are faster.
   * - V11
     - serious
     - A decision that never raises rdy stalls the trial chain.
     - An undecided bit keeps its trial, d reads the applied bits.
     - ``sarloop`` (rows ``sar_readback`` and ``sar_codes``): one conversion with the top plates
       shorted and one with cmp1 held in reset, so it never decides; read-back and codes checked at
       every corner. The cells are not yet inside cdac1 and cdac2.
   * - V12
     - serious
     - A die-level trim on raw2 spread cannot see a limit cycle.
     - Rule on the W plateau alone.
     - Not covered yet: ``make dietrim`` is pending.
   * - V13
     - serious
     - Holding model codes to the transistors' codes fails at random.
     - Compare unquantised residues in mV inside convert.
     - Not covered yet: the model (``ringadc/model.py``, ``model`` bench, row ``sndr_model``) is
       built, and the comparisons inside convert and in the ``agree`` bench are pending.
   * - V14
     - serious
     - The CI budget with the bit cells, the model and the faults exceeds 200 CPU-minutes.
     - Shorter records (dc16 on trap with a 500 ps step, checked against 50 ps gear), an event clock in dc16, longer step limits in bias, corebias and lpsettle where no figure moves (``doc/failures/runtime.md``), a model bench of about 40 CPU-seconds a corner, budget measured.
     - ``.ci/run`` prints the CPU minutes of ``make check``. Not met: 218.5 CPU-minutes in the
       clean-clone run of commit 4e4700e, listed as ``ci_budget`` in ``signoff/pending``.
   * - V15
     - minor
     - At the fast corner a pointer faster than rdy falling would take the old decision.
     - The decision latch listens only while its pointer and the comparator clock are high.
     - ``sarloop`` at ff_hot and fs_cold (row ``sar_codes``), with the pointer 0.35 and 0.19 ns after
       the rising edge; ``rdy`` falls 0.68 ns after it at ff_hot, and the clock gating keeps the
       old decision out.
   * - V16
     - minor
     - The best-fit line has a free intercept, so five residues all 30 mV off read 0 mV.
     - ``settle`` prints ``offset_mv``, the intercept.
     - ``residue_offset`` at every corner.
   * - V17
     - minor
     - At 5 MS/s en is high 34 of 80 cycles, not 32.
     - Power table corrected.
     - ``power_lp``.
   * - V18
     - minor
     - A sine fit with four free parameters reads SNDR high by 10 log(N/(N - p)).
     - Error power divided by N - p.
     - ``convert_sndr`` and ``tests/test_sinefit.py``.
   * - V19
     - serious
     - dc16 and convert close the SAR loop through d_cosim with no logic delay, so their figures
       describe ideal logic timing.
     - The loop moves into bit cells inside cdac1 and cdac2.
     - Not covered yet: the bit cells are not in the converter benches (``sar_loop`` in
       ``signoff/pending``). Every converter figure is of ideal logic timing until then.
   * - V20
     - serious
     - The first DAC step after smp opens has 0.48 ns before cmp1 fires and is 12 to 47 mV off at
       ss_cold.
     - smpe and az open at edge 4, smp at edge 5.
     - Not covered yet: the phase shift comes with the SAR loop part; ``sar_margin`` stands in
       ``signoff/pending`` with its figure.
   * - V21
     - serious
     - ``sar_margin`` measures flatness, not the error against a settled step.
     - Project row ``sar_error``, the top-plate error at each comparator clock.
     - Not covered yet: ``sar_error`` is not built (``sar_loop`` in ``signoff/pending``).
   * - V22
     - serious
     - flow_setup misses on count to lp_mode, mode_changed, cal_mode and cal_word.
     - Register the boundary decode a cycle early.
     - Not covered yet: ``flow_setup`` stands in ``signoff/pending``.
   * - V23
     - serious
     - Eleven 62-MOS bit cells triple a dc16 run.
     - Bit cells of at most 24 MOS, shared clock buffering, cal forced at the ready detector.
     - Not covered yet (``sar_loop``). ``.ci/run`` prints the time of every bench
       (``tools/cpu_table.py``).
   * - V24
     - serious
     - At ss_hot the residue carries a common-mode ring (7 to 9 ns, damping about 0.13) and a
       current-starved differential approach.
     - The ring is each half's own loop, excited alike in both halves; opening the common-mode
       feedback or an ideal bias node does not damp it. The bias PMOS is 1.2x wider, so every stage
       current rises (attempts 17a to 17k of the core's document,
       ``doc/failures/common_mode_ring.md``).
     - ``settle`` (``cm_settle_mv``, rows ``residue_settle``, ``residue_ripple`` and
       ``residue_cm_settle``) and the common-mode step of ``ramp_step`` (``cm_zeta``). ss_hot and
       ss_cold still miss and stand in ``signoff/pending``.
   * - V25
     - minor
     - vbn jumps when amp rises and the CMFB precharge opens on the same edge, so vcmfb ends 9 to
       12 mV above vbn.
     - Tried in a harness copy: the precharge switched by az, released 17.5 ns before amp. vcmfb
       still ends 9 to 11 mV above vbn and settling did not change, because that offset is the
       feedback's own correction of the common mode. The core keeps the precharge on rst.
     - ``cmfb_startup`` and ``cmfb_startup_lp`` at every corner, ``residue_offset``.
   * - V26
     - serious
     - The planted ``trim_polarity`` tied every bypass on, which is code 0, a legal code.
     - The fault is now the slip itself: bypass gates on the buffered trim bits, code c acts as
       7 - c.
     - ``signoff run`` fault ``trim_polarity`` on ``ramp_stability``.
   * - V27
     - minor
     - sarloop_post's worst pick and its read-back and code counts have no known-answer test.
     - Synthetic loop records with unequal margins in both orders.
     - Not covered yet: comes with the loop bench of the SAR loop part (``sar_loop``).
   * - V28
     - serious
     - The model's calibration path and ``benches/model.py`` are untested.
     - A model test with a gain error removed by the fit, and tests of ``benches/model.py``.
     - ``tests/test_model.py::test_weight_fit_removes_the_gain_error`` covers the fit.
       ``benches/model.py`` has no test yet.
   * - V29
     - minor
     - The model and noise_post take the top-plate capacitance differently, and comparator noise
       and offset are constants.
     - One top-plate capacitance from an .ac run in both, comparator figures from runs.
     - Not covered yet: comes with the model agreement part (``model_agreement`` in
       ``signoff/pending``).
   * - V30
     - minor
     - The tracking time after the phase shift is 12.5 ns, not 15 ns.
     - The bootsw budget names 12.5 ns.
     - Not covered yet: comes with the phase shift of the SAR loop part.
   * - V31
     - serious
     - smp2 closing at edge 6 kicks stage 1's floating top plates through Cf.
     - smp2 closes at edge 5 with smp.
     - Not covered yet: comes with the phase shift of the SAR loop part.
   * - V32
     - serious
     - 24-MOS bit cells still leave CI at 220 to 280 CPU-minutes.
     - A per-bench time table, benches without idle blocks.
     - ``.ci/run`` prints the time of every bench. Over budget: ``ci_budget`` in
       ``signoff/pending``.
   * - V33
     - serious
     - A common-mode budget of 1 mV at 15 ns is too loose, since half of a common-mode ring turns
       differential.
     - Output common mode within 0.2 mV of its end value from 15 ns to the phase end, at both
       speeds.
     - ``settle`` and ``lpsettle`` print ``cm_settle_mv`` (rows ``residue_cm_settle`` and
       ``residue_cm_settle_lp``, tested in ``tests/test_settle_measure.py``). Missed, in
       ``signoff/pending``.
   * - V34
     - serious
     - A forced cal decision that waits for a comparator sitting on its threshold keeps its trial.
     - In cal mode the ready detector raises rdy from the comparator clock.
     - Not covered yet: the ready detector of the SAR loop part (``sar_loop``).

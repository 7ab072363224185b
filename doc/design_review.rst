===============================
Vanext design review findings
===============================

1 Plan review
=============

The plan was reviewed before design work by reading and hand calculation, with
no circuit simulation. Each finding below carries the test or run that covers
it in this project, and its state in the current tree. A run named as not yet
built is open and stands in ``signoff/pending``.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - An undegenerated Gilbert quad driven by the signal compresses by 1 dB near
       35 mV peak, so the victim came out 7 dB low and NEXT on a settled victim
       saw a gain near 0.02. Suppression fell to about 0 dB in the lane.
     - Blocks NEXT suppression
     - Every VGA takes its signal on an emitter-degenerated lower pair and its
       weight on the quad. A follower shifts the CTLE output down, and the VGA
       tails are lv NMOS.
     - ``vga`` bench: gain and 1 dB compression at 0.6 Vppd at each corner
       (run: ``p1db_in_vppd`` 0.84, 0.93 and 0.78 Vppd at typical, slow and fast, schematic, project row ``vga_compression``). The ``suppression`` bench is not built yet.
   * - R2
     - Three taps 20 ps apart cannot fit NEXT as seen at the CTLE output, whose
       undershoot lasts beyond 100 ps; 6.6 to 9 dB after weight rounding.
     - Blocks NEXT suppression
     - The taps sum on the FIR's own load, which drives a scaled CTLE replica on
       the victim's peaking code, so the FIR fits only the coupler pulse. Taps
       about 25 ps apart with edges near 30 ps.
     - Hand fit of the tap weights on transistors at typical with the
       two-stage tap cells (run: ``fit_weights.py`` through the canceller
       bench at typical, schematic: 300.9 to 62.1 mVppd, 13.7 dB). The Python
       budget's least-squares fit (``make budget``) gives 16 to 21 dB with the
       replica over spacings of 17 to 35 ps and 30 ps edges, 8 to 14 dB
       without it, and 15.1, 15.1 and 17.4 dB with the built taps at typical,
       slow and fast after weight quantisation. The residual is the coupler
       pulse's edges against the taps' and a tail of about 12 % of the NEXT
       peak 60 ps after each pulse, so the 20 dB stretch is out of the fit's
       reach.
   * - R3
     - Training at one sampling phase leaves two taps sharing a regressor, so the
       needed weights are never reached; the monitor threshold DAC stopped
       below the data level.
     - Blocks NEXT suppression
     - The monitor clock has its own tuned delay of at least 1 UI, adaptation
       runs at several monitor phases, the threshold DAC is 8-bit signed, and
       the model sweeps the aggressor phase.
     - Monitor delay range in the ``delay`` bench (runs: ``signoff sim`` of
       ``delay`` at each corner on this tree, ``monitor_range_ps`` 127.5, 124.6
       and 124.1 ps at typical, slow and fast, schematic). The logic now
       measures each monitor code's sampling instant in a sweep and adapts at
       six phases 17 ps apart, in place of linear code steps, which had left
       a 39 ps gap. The logic bench's ``weights_apart`` case passes (weights
       -8, 4 and 4 against a least-squares optimum of -8, 4 and 5, at the
       bench's seed; other seeds were run by hand and some miss). The model
       sweeps the aggressor phase in 10 ps steps, and the ``lane`` bench runs
       at its worst phase (0, 30 and 40 ps at typical, slow and fast).
   * - R4
     - The delay search kept the code with the largest centre-tap weight, which
       follows the sampling phase, not the coupled path.
     - Blocks NEXT suppression
     - A short three-tap adaptation at each candidate code, rejecting codes
       where a weight rails, keeping the fewest monitor samples outside the
       data level plus or minus a margin.
     - Logic-bench cases ``delay_early``, ``delay_middle`` and ``delay_late``
       (run: ``logic`` on this tree, model): all three pass, with codes 0, 68
       and 116 fitting within 0.3 to 1.2 dB of the model's best (10.1 dB).
       Counting samples outside the data level had chosen codes 40 and 108
       (4.8 and 6.2 dB); each code is now scored by the residual NEXT's
       correlation with the aggressor.
   * - R5
     - Eight tuned cells gave only 92 to 100 ps at the fast corner.
     - Blocks ``delay_range`` at fast
     - More tuned cells and a 7-bit DAC.
     - ``delay`` bench at all three corners (run: ``range_ps`` 140.6, 119.9 and 138.1 ps with sixteen tuned cells, schematic), and 117.1 to 126.2 ps at two crossed corners.
   * - R6
     - Monitor bits placed in the 32-bit data word differ from the data about
       one time in four, so the lane errors row fails and PRBS lock times out.
     - Blocks ``lane_errors``
     - ``cmos_demux`` has its own ``mon[3:0]`` output, ten converters feed it,
       and the gearbox carries 64 data and 8 monitor bits.
     - ``lane_tt`` compares the 32-bit word alone; ``cmos_side`` checks
       ``mon[3:0]`` apart from the word (run: ``cmos_side`` 0 errors at every corner, schematic). The logic bench's
       ``gearbox_monitor`` case passes.
   * - R7
     - Both HBT 1:2 trees clocked from one phase fit only a 7 ps window that
       moves 15 ps at slow.
     - Likely fails the lane error rows
     - The first divider has quadrature outputs; the even and odd trees are
       clocked 100 ps apart.
     - ``dfe_timing`` bench with ``clk_buf`` in the clock path: setup and hold margins at each corner (run: setup margin 115.5 and 112.9 ps, hold margin 22.6 and 18.3 ps at typical and fast, schematic).
   * - R8
     - With unreset dividers the word boundary falls at one of 16 positions, and
       a lag search of -8 to +8 bits misses the true lag in 7 of 16 power-ups.
     - Blocks bring-up
     - Lag search over -40 to +40 bits; the model draws divider start states
       from its seed.
     - Logic-bench cases ``lag_low_end`` (-40), ``lag_high_end`` (+38) and
       three drawn start states (seeds 6 to 8), all passing (run: ``logic``
       on this tree).
   * - R9
     - The vertical budget ignored that the cursors sum to the long-run level,
       so the slow-corner inner eye is about 62 to 74 mVppd, not 130.
     - Degrades ``eye_inner`` margin
     - The Python budget derives the cursors from the channel model at each
       corner, and the CTLE has four peaking codes.
     - ``eye_inner_mv`` of ``lane_tt`` at typical (run: 189.6 mVppd over 256 compared bits, schematic). The budget gives
       h0 of 200 to 216 mV and residual ISI of 75 to 76 mVppd at the CTLE
       output at peaking code 3, an inner eye of 325 to 356 mVppd before
       NEXT and 247 to 282 mVppd after NEXT 12 dB down. The slow-corner
       ``lane`` run is not made yet.
   * - R10
     - The energy table missed the termination current, the followers ahead of
       the comparators, a tenth converter and the weight DACs.
     - Degrades ``energy`` margin
     - The termination's centre tap is decoupled and weakly biased, and the
       slow demux latches run at 0.35 mA.
     - ``energy_pj_per_bit`` of ``lane_tt`` and the per-block current table in
       the README (run: ``lane_tt`` 21.42 pJ/bit at typical with the lean bias block in the whole CI run, schematic, with the group currents in the README).
   * - R11
     - CI time counted only four lanes, while each lane repeats its block
       simulations and the offset bench stepped a search on transistors.
     - Degrades the CI time aim
     - Offset against code in one run, the chosen code checked in a second;
       planted faults aim at short benches.
     - CPU time of each bench from a CI run in ``doc/bench_cost.rst`` (run: 88 CPU minutes, 16 minutes of wall time on eight cores; the model and lane benches, which repeat the block extraction, are not in it yet).
   * - R12
     - A configuration of kind models runs no DRC or LVS, so a drawn summation
       node with swapped inputs would pass.
     - Blocks the requirement on drawn blocks
     - A locked analog configuration for the drawn summation node with DRC, LVS
       and one row, and a layout fault aimed at LVS.
     - Not built yet; the summation node is not drawn.

2 Second review
===============

A second reading of the plan and the specification, again with no
simulation, raised five cases. Each was checked against the blocks as built,
and those that held for the plan are kept below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - S1
     - Training ends before mission mode, so a lane trained at 0 C and warmed
       to 100 C keeps its delay code and weights while the open-loop delay
       drifts by about 12 ps; suppression falls to about 8 dB, and every
       bench still passes because each trains where it measures.
     - Degrades ``eye_inner`` in use
     - Tap adaptation and a slow one-code delay search keep running in
       mission mode, and a model case trains with cold parameters and runs
       with hot ones.
     - The logic keeps tap adaptation and a one-step delay search running in
       mission mode. The logic bench's ``tracking`` case needs cold and hot
       parameter files of the model and is a listed miss until they exist
       (``mission_tracking`` in ``signoff/pending``).
   * - S2
     - A limiting cell with 27 ps of delay has a time constant near 39 ps, so
       an isolated 100 ps bit loses width in every cell and vanishes by the
       eighth cell at the slow corner's longest setting, while a delay bench
       driven by one edge still reports the full range.
     - Blocks NEXT suppression
     - Sixteen varactor-tuned cells of at most 18 ps each, and the ``delay``
       bench measures range and step on PRBS data, counting only codes whose
       data-dependent edge spread stays within 6 ps.
     - ``delay`` bench at every corner (run: ``spread_ps`` 5.5, 5.9 and 3.7 ps at typical, slow and fast, schematic, project row ``delay_spread``).
   * - S3
     - The two DFE muxes select each other with no latch, so after zeros a
       marginal first one is reselected by the other half's next decision and
       changes within 1 UI, while capture falls in the middle of 2 UI.
     - Blocks ``lane_errors``
     - A clocked latch follows each mux and drives the other half's select and
       the demux. The even latch is transparent while CK is low and the odd
       one while CK is high, so each decision holds a clean 2 UI and the loop
       is latch clk-to-q, select follower and select pair within 1 UI.
     - ``dfe_timing`` bench: loop, setup and hold margins and a PRBS7 check at
       every corner, as project rows (run: loop margin 74 and 79 ps at typical and fast, schematic).
   * - S4
     - The lane bench's aggressor phase is left open, so its errors and inner
       eye can be taken where the NEXT pulses fall near the data crossings.
     - Blocks ``eye_inner`` at slow
     - Each corner's lane runs at the aggressor phase that the model reports
       as worst for the sampled eye, with codes trained at that phase.
     - The ``lane`` bench, in CI at every corner, runs at the phase that the
       model reports as worst (0, 30 and 40 ps at typical, slow and fast in
       the runs of this tree), with 0 errors and inner eyes of 291, 237 and
       278 mVppd (runs: ``signoff sim`` of ``lane`` at each corner,
       schematic). ``lane_tt`` runs at one fixed phase set by hand.
   * - S5
     - Six monitor delay cells span only 69 ps at the fast corner, so part of
       the UI is never sampled and one adaptation phase cannot be set.
     - Degrades training and the margin scan
     - Ten cells in the monitor chain, fed from the clock pins and followed by
       a clock follower to the slicer.
     - ``monitor_range_ps`` of the ``delay`` bench at every corner, as a
       project row (run: 126, 119 and 129 ps, schematic, project row ``monitor_delay_range``).

3 Review of the first lane
==========================

The first whole transistor lane was read as a design review would read it,
the whole CI check was run once on a clean clone, and the lane deck was
profiled at the typical corner with ngspice's own accounting. The findings
below continue the numbering of the plan review.

.. list-table:: Findings of the first lane's review
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R13
     - One 100 uA unit diode set the tail line of every block (about 1500
       unit gates), so the lane's pseudo-transient left the tails at 27 to
       50 % of nominal and rising, and no word clock came out.
     - Blocks the lane rows
     - One tail line for each block group (front end, canceller, summation
       node, clock buffer, slicers, demultiplexer, converters), each with its
       own diode at unit density.
     - ``lane_tt`` prints each group's current and each bias line over the
       first and the last quarter of the compared words (run: ``lane_tt`` at tt with the lean bias block in the whole CI run of ``doc/bench_cost.rst``, schematic: worst static group 0.61 %, worst bias line 0.010 %).
       The ``bias`` bench gives each line's settling with its real gate load
       (project rows ``bias_settle`` and ``bias_mirror_error``). The lean
       bias block (2.9 mA from vdd, a start-up boost switched off by each
       line's own level) gives 6.6, 6.3 and 8.0 ns and 0.55, 0.88 and 1.12 %
       at typical, slow and fast (runs: ``signoff sim`` of ``bias`` on this
       tree, schematic). At the crossed corner of slow MOS on a cold die the
       mirror error is 3.4 % (``doc/crossed_corners.rst``).
   * - R14
     - The lane cost 5 to 8 CPU seconds a bit after a 4-minute operating
       point, so CI could not finish on a 2-core machine.
     - Blocks landing
     - A lean transistor-level CMOS 1:4 in place of 72 standard-cell flops,
       code complements from the register block in place of the comparators'
       280 static inverters, KLU, a 15 ns pseudo-transient at 20 ps steps,
       and a comparison that starts with the first word that holds no bit of the
       source's idle level (6 ns).
     - ``cpu_s`` and ``cpu_s_per_bit`` of ``lane_tt`` (runs: 793 CPU seconds, 3.10 s/bit, in the whole CI run of commit 1c6a6c2, and 1291 s, 5.04 s/bit, with the same 8811 time points, in the more heavily loaded whole CI run of ``doc/bench_cost.rst``; the aim of about 720 s is not met). The
       time step limit stays at 4 ps and the integration at second-order
       gear. The clock is written as its first two odd harmonics and the
       data as expression sources, which set no breakpoints and cut the time
       points by a third, with the inner eye 4.4 % lower.
   * - R15
     - ``dfe_timing`` clocks the DFE from a pulse source, not through
       ``clk_buf``, so its margins do not carry over to the lane.
     - Degrades ``lane_errors`` margin
     - The bench takes its clock through ``clk_buf`` with its full load.
     - ``dfe_timing`` takes its clock from a 1.2 Vppd source through 50 Ohm
       into ``clk_buf``, which drives the four comparators, both decision
       latches, the first divider and the first monitor delay cell, on PRBS4
       data, which holds every four-bit history on both halves (runs:
       ``signoff sim`` at the three corners, schematic: loop margin 63.8 ps
       at slow, setup 112.9 ps and hold 18.3 ps at fast, 0 errors).
   * - R16
     - The taps are two fixed cells apart, where the specification takes them
       one fixed cell apart.
     - Misses the specification's structure
     - One ``tap_cell`` of two CML stages for each tap step, and a refit of the
       codes.
     - ``tap_spacing_ps`` of ``delay``: 23.6, 31.7 and 20.0 ps worst at
       typical, slow and fast, and 22.2 to 29.0 ps at two crossed corners.
       The refit at typical gave delay code 94 and weights -5, -7 and 14, and
       ``lane_tt`` carries them with 0 errors (runs: ``signoff sim`` of
       ``delay`` and ``lane_tt``, schematic).
   * - R17
     - Group lines fed by a unit diode at 100 uA take 120 to 160 ns to settle
       under the slicer group's 22 pF of DAC gate.
     - Blocks the lane rows
     - Each group's current and diode sized to its gate load.
     - ``bias`` bench at every corner (run: settling 5.7, 7.0 and 6.4 ns at typical, slow and fast, schematic).
   * - R18
     - A single fixed stage slow enough for the tap spacing has edges of 48 to
       76 ps, and the fit loses 4 to 8 dB.
     - Blocks the 20 dB stretch
     - The two-stage ``tap_cell``, and the rail rule on averaged weights.
     - ``tap_edge_ps`` of ``delay``: 33.1, 39.0 and 28.6 ps at typical, slow
       and fast. The budget's fit with the built taps and the CTLE replica
       gives 15.1, 15.1 and 17.4 dB with the 5-bit-and-sign DAC, not the 22
       to 32 dB of the review's calculation (``doc/budget.rst``). The logic
       bench's ``weight_rail`` case is a listed miss: with the taps scaled so
       that the best code needs a weight past its rail, the delay search keeps
       code 94 against the best 96.
   * - R19
     - At 2 s/bit four lanes and the block benches overrun 200 CPU minutes.
     - Blocks landing
     - As R14, with ``delay`` and ``dfe_timing`` cut next.
     - The CPU time of every bench from a CI run is in ``doc/bench_cost.rst``.
       With the ``model``, trained ``lane`` and ``suppression`` benches in
       CI the sum is 329 CPU minutes on a loaded machine, over the limit
       (``ci_cost`` in ``signoff/pending``). Before them:
       ``dfe_timing`` went from about 8 to 1.3 CPU minutes a corner, and
       ``delay`` from 16 to 18 to 8 to 10, against an aim of about 5, and the
       whole CI run from 106 to 88 CPU minutes with the offset and logic
       benches and a planted fault added. The lane at typical costs 793 CPU
       seconds, with its
       clock written as two odd harmonics and its data as expression
       sources, which cut its time points by 33 %.
   * - R20
     - Trim codes trained against drawn offsets would inject those offsets
       into the offset-free transistor lane.
     - Degrades ``lane_errors`` at slow
     - Training for ``lane`` and ``suppression`` uses those benches' own
       offsets (zero).
     - ``lane_tt`` carries trims of zero from its codes file. The model
       bench trains the logic with zero offsets for the codes it hands to
       the lane, and with offsets drawn from a sigma of 4.6 mV computed from
       the kit's coefficients for ``train_time_us``. The ``lane`` bench runs
       those codes with 0 errors in 256 bits at typical, slow and fast (runs:
       ``signoff sim`` of ``lane`` at each corner on this tree, schematic). The offset bench, with
       the kit's own mismatch, measures offsets about four times that spread
       (worst 51 mV at slow), because the loads, cascodes and DAC units that
       the computed sigma leaves out contribute. The trim step was doubled to
       3 mV. With the slicers behind the summation node and the 7-bit trim
       of R37, ``slicer_offset`` is 4.63, 4.09 and 3.48 mV worst of 60 at
       typical, slow and fast.

4 Review of the trained lane
============================

The trained lane was read again after it carried PRBS7 with no error at
every corner, with the whole CI check run once on a clean clone. The
findings continue the numbering above. Each line gives the test or run that
covers the finding in this tree and its state. Of findings R27 to R30, R32
and R36 the slicer benches at the lane's level, the delay ranges at the
crossed corners and the summation node's floor plan are built. The
comparator input tails, the latch and DAC tails and the drawn summation node
are not, and they stand in ``signoff/pending`` under ``corners``,
``bias_mirror_error`` and ``layout``.

.. list-table:: Findings of the trained lane's review
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R21
     - The model's NEXT was 23 % small and 9 to 14 ps late against its taps,
       because it was fitted with the victim active, so the trained canceller
       led the NEXT by 7 to 11 ps.
     - Blocks ``next_suppression``
     - NEXT and the taps are extracted with the victim quiet, in runs with
       the timing of the suppression and lane benches. The model prints its
       own suppression at the codes it trained (``model_suppression_db``).
     - Project rows ``canceller_model_error`` (model against transistors,
       at most 2 dB) and ``emulation_offset`` (at most 2 ps), both from the
       ``suppression`` bench at every corner. In ``signoff sim`` runs of ``suppression`` at the three corners on this tree (schematic, the model's codes of ``lane/model_codes.toml``) the model error is 2.98, 2.57 and 5.10 dB and the offset 0.39, 0.92 and 0.80 ps at typical, slow and fast. The offset is met; the model error misses at every corner, with the model below the transistors, and stands in ``signoff/pending``.
   * - R22
     - The one-bit regressors and the delay score could not find the
       model's own optimum (5.2 dB at tt on the model's parameters against
       12.6 dB at its best code).
     - Blocks ``next_suppression``
     - One objective for the delay search and the adaptation: the residual's
       correlation with the aggressor bits over the lags and monitor phases,
       projected on each tap's measured cursor vector, each delay code scored
       on its own residual with equal sample counts. During the search and
       the adaptation the canceller VGA runs at a code (TRAINGAIN) whose gain
       matches the victim path's NEXT gain on the training samples, and the
       adaptation and the delay score dither the monitor threshold about the
       data level, and the fine pass scores over four times the samples.
     - The logic bench's training cases at eight seeds, each judged against
       the integer optimum within the ±31 rail (``doc/logic.rst``). The model bench's trained codes give 11.7, 10.4 and 8.9 dB on the model against its best of 13.2, 11.2 and 11.7 dB, and 14.71, 12.94 and 14.02 dB on transistors, so ``next_suppression`` is met at every corner (runs: ``signoff sim`` of ``model`` and ``suppression`` at each corner on this tree, schematic). The logic bench's misses are listed in ``signoff/pending``.
   * - R23
     - The logic missed timing by about 19 ns at 156.25 MHz before placement.
     - Blocks ``setup_slack``
     - The trainer split by task (phase sweep, lag search, delay search, tap
       solver), every maximum taken over several cycles, every product formed
       serially.
     - ``make timing`` maps the logic with Yosys to the kit's slow Liberty
       and times it with OpenSTA at 156.25 MHz with a 5 % derate: setup
       slack +0.338 ns, hold slack +0.052 ns, 75023 cells (run: ``make timing``
       on this tree, before placement).
       The flow's rows wait for the placed and routed logic.
   * - R24
     - A restart after a time-out left the offset engine busy, and the
       training engine wrote codes in the error state and over hand writes.
     - Blocks bring-up after any failure
     - A restart and the error state reset every engine, and an engine writes
       codes only while its own state runs.
     - Logic-bench cases ``restart`` (a time-out in each of the seven bring-up
       states, then a restart to mission mode) and the hand write in mission
       mode with tracking off. Both pass in the logic bench's run on this tree.
   * - R25
     - The suppression bench read codes from model runs of an earlier tree.
     - Hides the suppression as built
     - ``lane/model_codes.toml`` records a digest of every file its model runs
       read (``model/digest.py``).
     - Unit test ``test_committed_codes_match_the_tree`` fails when the
       tree's digest differs. The committed file carries the digest of this tree, and the model and lane benches read committed parameter files under the same kind of test.
   * - R26, R35
     - History-dependent edge timing in the symmetric delay and tap cells
       spread each tap's edges by 5 to 8 ps and cost up to 3 dB at fast.
     - Degrades ``next_suppression`` at fast
     - A 28-cell line of faster cells (the last at twice the current) and
       three-stage tap cells (``doc/delay_line.rst``).
     - Project row ``tap_edge_spread`` (at most 3 ps) on the ``delay`` bench.
       The spread at the three taps is at most 2.0 ps at every corner.
   * - R27, R32
     - The slicer benches drive the comparators 0.18 to 0.19 V above the
       lane's summation output, and the input tails lose 17 % at slow.
     - Degrades ``slicer_offset`` and the DFE rows
     - The ``comparator`` and ``dfe_timing`` benches drive the comparators
       through a copy of the summation node whose loads take the data as a
       current, written by the bench from the netlist it simulates, and
       print their input level beside the summation node cell's own level
       at the same idle inputs and codes. The offset bench
       already had the summation node in front of its slicers. The input
       stage and the quad bleed are unchanged: no input tail tried holds
       its current at the lane's level (Vanext design failures, section
       Slicers at the lane's level).
     - ``signoff sim`` of ``comparator`` at tt, slow and fast and of
       ``dfe_timing`` at tt, slow, fast and the four crossings on this tree,
       schematic. The benches' level lies within 4.8 mV of the lane's at
       every corner. The DFE rows are met at each of the seven corners with
       the same margins as before within 0.1 ps (loop margin 63.7 ps at
       slow). The comparator's clock to output is unchanged within 0.1 ps,
       its offset and hysteresis within 0.16 mV, and its DAC steps, now
       referred to the pins through the drive's measured gain, lie up to
       2.5 % lower (slow). Its sensitivity rose from 0.65, 1.82 and 0.23 mV
       to 1.64, 3.16 and 0.85 mV at tt, slow and fast, because it now
       includes the summation node's settling after a 140 mV bit. The worse input tail
       loses 4.4 %, 7.7 % and 3.5 % at tt, slow and fast at the
       bottom of a 0.6 Vppd swing, against 2 %, and 15.5 %, 4.2 % and 4.3 % at
       ``slow_cold``, ``slow_bcs`` and ``fast_wcs``. The ``comparator`` run
       at ``fast_hot`` stopped at its time limit after two failed starts.
       Open, ``corners`` in ``signoff/pending``.
   * - R28, R36
     - Uncascoded latch tails run 8 to 10 % above their unit and cascoded
       tails 3 to 4 % below at slow.
     - Degrades energy and latch swing
     - Built in part. The group diodes are plain diodes, and ``vcas`` is one
       npn Vbe at 300 uA in Nx=1 above a unit Vgs, so a cascoded tail's drain
       sits at its diode's drain. The bias bench carries one tail of every
       kind on each line. The latch tails are not cascoded, because their
       node sits at 0.54 to 0.65 V at ``slow_cold`` and an npn cascode on
       ``vcas`` would saturate.
     - Open. In the bias bench's runs of 23 December 2026 on the schematic,
       cascoded tails lie within 0.92 % at tt and 3.33 % at slow (2.75 % at
       ``slow_cold``), latch tails -0.7 to +11.8 %, and the slicer DAC
       units up to 17.4 % below their design current, so
       ``bias_mirror_error`` misses at every corner and stands in
       ``signoff/pending``.
   * - R29
     - At slow transistors against fast passives the alignment and monitor
       lines cover 95.4 and 92.0 ps, and at slow and cold the mirror is 3.4 %
       off.
     - Degrades ``delay_range`` and the monitor scan
     - The 28-cell line of R35 meets its range at every crossed corner
       unchanged. The monitor delay has an eleventh cell, 0.4 mA more from
       ``vcc``. The mirror is left to R28 and R36.
     - ``delay`` at the three locked and four crossed corners (runs:
       ``signoff sim`` of ``delay`` with ``signoff/vanext.toml`` and with
       each configuration in ``corners/``, schematic): alignment and monitor
       ranges 118.5 and 107.9 ps at ``slow_cold`` and 112.7 and 111.3 ps at
       ``slow_bcs``, the least of every corner, with every row of the bench
       met. The ranges are closed. The mirror error is left to R28 and R36.
   * - R30
     - The summation node has wire estimates on its outputs only and no
       matching plan.
     - Degrades the layout's first pass
     - A floor plan from the kit's device footprints, a wire estimate on
       every internal node from it, and a matching plan: both VGAs' quads in
       one common-centroid array, loads and output followers mirrored about
       the axis, the VGA tails interleaved, dummies at the ends of every
       resistor group and tail row (``doc/sumnode_layout.rst``).
     - In ``signoff sim`` runs of ``sumnode`` at tt, slow and fast on the schematic with the estimates the bandwidth is 18.50, 14.31 and 23.51 GHz against 16.92, 13.44 and 20.91 GHz before, because the capacitance of the degeneration nodes bypasses the degeneration; ``suppression`` at the same corners gives 13.10, 13.59 and 14.43 dB against 13.34, 13.62 and 14.61 dB. The ``sumnode`` bench against the extracted block waits for the drawn cell, ``layout`` in ``signoff/pending``.
   * - R31
     - The whole CI check took 102 minutes and failed on ``delay``, with
       about 360 CPU minutes of benches, the fast lane running twice.
     - Blocks landing
     - The lane powers up inside its pseudo-transient from one soft-start
       node, with small start currents into the dividers and demux latches
       (``doc/lane_bringup.rst``). The suppression bench runs one transient,
       the delay bench only the patterns it needs, and the block extraction
       fewer and shorter runs.
     - The CPU time of every bench from the CI run, in
       ``doc/bench_cost.rst``. The trained lane at fast ran at its 4 ps step without a retry in two runs (1374 and 1677 CPU seconds). The model and lane benches read the parameter file of their corner from ``model/corners`` (``make model-params``), which records the digests of the tree and of the netlist it was extracted from, so the extraction no longer runs in CI. Its own cost fell by about 8 % in iterations. The whole CI run of commit d56fa89 on a clean clone took 46.6 minutes and its benches 266.2 CPU minutes at a load of about 8, still over 200 (``ci_cost`` in ``signoff/pending``), with no bench above 30 CPU minutes at one corner.
   * - R33
     - At fast the victim path passes NEXT at 0.6 to 0.9 of its quiet gain on
       long runs, which a model of linear responses cannot show.
     - Degrades ``model_agreement`` and ``next_suppression`` at fast
     - NEXT is also extracted with the victim held at its long-run levels,
       and the model scales NEXT with the victim's level and applies the
       summation path's compression as extracted.
     - The model bench prints ``next_gain_high``, ``next_gain_low`` and the
       scales it applies at every corner, and ``model_agreement`` judges the
       result.
   * - R34
     - The new objective would add about 520 us to training, and the
       time-outs summed to 1032 us.
     - Blocks ``training_time``
     - Each update follows each phase visit with a running projection, each
       delay candidate starts from its neighbour's weights, and the
       time-outs sum to 999.4 us with the fine pass's longer scores.
     - ``training_time`` at every corner. 822.0, 782.2 and 797.6 us at typical, slow and fast (runs: ``signoff sim`` of ``model`` on this tree, model).
   * - R37
     - Calibration failed on 3 of 12 slow samples, because the slicers also
       see the summation node's offset (up to 86 mV).
     - Blocks bring-up
     - Seven-bit trim, about 190 mV each way.
     - ``offset`` bench behind the summation node: ``calibration_failures``
       0, ``slicer_offset`` at most 4.6 mV.

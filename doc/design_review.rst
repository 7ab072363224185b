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
       (run: ``p1db_in_vppd`` 0.82, 0.90 and 0.76 Vppd at typical, slow and fast, schematic, project row ``vga_compression``). The ``suppression`` bench is not built yet.
   * - R2
     - Three taps 20 ps apart cannot fit NEXT as seen at the CTLE output, whose
       undershoot lasts beyond 100 ps; 6.6 to 9 dB after weight rounding.
     - Blocks NEXT suppression
     - The taps sum on the FIR's own load, which drives a scaled CTLE replica on
       the victim's peaking code, so the FIR fits only the coupler pulse. Taps
       about 25 ps apart with edges near 30 ps.
     - Hand fit of the tap weights on transistors at typical (run: ``canceller`` bench at typical, schematic: 292 to 64 mVppd, 13.2 dB with the hand codes; the same codes give about 1 dB at slow and 0 dB at fast, so each corner needs its own fit). The
       Python budget's fit at every corner is not built yet.
   * - R3
     - Training at one sampling phase leaves two taps sharing a regressor, so the
       needed weights are never reached; the monitor threshold DAC stopped
       below the data level.
     - Blocks NEXT suppression
     - The monitor clock has its own tuned delay of at least 1 UI, adaptation
       runs at several monitor phases, the threshold DAC is 8-bit signed, and
       the model sweeps the aggressor phase.
     - Monitor delay range in the ``delay`` bench (run: ``monitor_range_ps`` 126, 119 and 129 ps at typical, slow and fast, schematic). The model sweep
       and the logic-bench case are not built yet.
   * - R4
     - The delay search kept the code with the largest centre-tap weight, which
       follows the sampling phase, not the coupled path.
     - Blocks NEXT suppression
     - A short three-tap adaptation at each candidate code, rejecting codes
       where a weight rails, keeping the fewest monitor samples outside the
       data level plus or minus a margin.
     - Logic-bench case at both ends and the middle of the range: not built yet.
   * - R5
     - Eight tuned cells gave only 92 to 100 ps at the fast corner.
     - Blocks ``delay_range`` at fast
     - More tuned cells and a 7-bit DAC.
     - ``delay`` bench at all three corners (run: ``range_ps`` 139, 121 and 136 ps with sixteen tuned cells, schematic).
   * - R6
     - Monitor bits placed in the 32-bit data word differ from the data about
       one time in four, so the lane errors row fails and PRBS lock times out.
     - Blocks ``lane_errors``
     - ``cmos_demux`` has its own ``mon[3:0]`` output, ten converters feed it,
       and the gearbox carries 64 data and 8 monitor bits.
     - ``lane_tt`` compares the 32-bit word alone; ``cmos_side`` checks
       ``mon[3:0]`` apart from the word (run: ``cmos_side`` 0 errors at every corner, schematic). The logic-bench case is not
       built yet.
   * - R7
     - Both HBT 1:2 trees clocked from one phase fit only a 7 ps window that
       moves 15 ps at slow.
     - Likely fails the lane error rows
     - The first divider has quadrature outputs; the even and odd trees are
       clocked 100 ps apart.
     - ``dfe_timing`` bench: setup and hold margins at each corner (run: setup margin 115 and 113 ps, hold margin 22 and 18 ps at typical and fast, schematic).
   * - R8
     - With unreset dividers the word boundary falls at one of 16 positions, and
       a lag search of -8 to +8 bits misses the true lag in 7 of 16 power-ups.
     - Blocks bring-up
     - Lag search over -40 to +40 bits; the model draws divider start states
       from its seed.
     - Logic-bench cases: not built yet.
   * - R9
     - The vertical budget ignored that the cursors sum to the long-run level,
       so the slow-corner inner eye is about 62 to 74 mVppd, not 130.
     - Degrades ``eye_inner`` margin
     - The Python budget derives the cursors from the channel model at each
       corner, and the CTLE has four peaking codes.
     - ``eye_inner_mv`` of ``lane_tt`` at typical (run: 193 mVppd over 256 compared bits, schematic). The budget and the
       slow-corner ``lane`` run are not built yet.
   * - R10
     - The energy table missed the termination current, the followers ahead of
       the comparators, a tenth converter and the weight DACs.
     - Degrades ``energy`` margin
     - The termination's centre tap is decoupled and weakly biased, and the
       slow demux latches run at 0.35 mA.
     - ``energy_pj_per_bit`` of ``lane_tt`` and the per-block current table in
       the README (run: ``lane_tt`` 22.06 pJ/bit at typical, schematic, with the group currents in the README; over the limit by the bias block's 7.8 mA from vdd).
   * - R11
     - CI time counted only four lanes, while each lane repeats its block
       simulations and the offset bench stepped a search on transistors.
     - Degrades the CI time aim
     - Offset against code in one run, the chosen code checked in a second;
       planted faults aim at short benches.
     - CPU time of each bench from a CI run in ``doc/bench_cost.rst`` (run: 106 CPU minutes, 19 minutes of wall time on eight cores).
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
     - Not built yet: the logic and the model are later work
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
     - Not built yet: the model is later work (``worst_phase`` in
       ``signoff/pending``). ``lane_tt`` runs at one fixed phase set by hand.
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
       first and the last quarter of the compared words (run: ``lane_tt`` at tt in the CI run of ``doc/bench_cost.rst``, schematic: worst static group 0.62 %, worst bias line 0.007 %).
       The ``bias`` bench gives each line's settling with its real gate load
       (project rows ``bias_settle`` and ``bias_mirror_error``, run:
       7.0 ns and 1.1 % worst over the corners, schematic).
   * - R14
     - The lane cost 5 to 8 CPU seconds a bit after a 4-minute operating
       point, so CI could not finish on a 2-core machine.
     - Blocks landing
     - A lean transistor-level CMOS 1:4 in place of 72 standard-cell flops,
       code complements from the register block in place of the comparators'
       280 static inverters, KLU, a 15 ns pseudo-transient at 20 ps steps,
       and a comparison that starts with the first word that holds no bit of the
       source's idle level (6 ns).
     - ``cpu_s`` and ``cpu_s_per_bit`` of ``lane_tt`` (run: 1111 CPU seconds for 352 simulated and 256 compared bits in the loaded CI run, 881 s for 336 simulated bits in an earlier ``signoff sim`` run with fewer simulations beside it, against about 720 s aimed at, so the aim is not met yet). The
       time step limit stays at 4 ps and the integration at second-order
       gear, as in the first lane.
   * - R15
     - ``dfe_timing`` clocks the DFE from a pulse source, not through
       ``clk_buf``, so its margins do not carry over to the lane.
     - Degrades ``lane_errors`` margin
     - The bench takes its clock through ``clk_buf`` with its full load.
     - Not run yet.
   * - R16
     - The taps are two fixed cells apart, where the specification takes them
       one fixed cell apart.
     - Misses the specification's structure
     - One ``tap_cell`` of two CML stages for each tap step, and a refit of the
       codes.
     - Not built yet.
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
     - Not built yet.
   * - R19
     - At 2 s/bit four lanes and the block benches overrun 200 CPU minutes.
     - Blocks landing
     - As R14, with ``delay`` and ``dfe_timing`` cut next.
     - The CPU time of every bench from a CI run is in ``doc/bench_cost.rst``
       (run: 106 CPU minutes in all, lane included).
   * - R20
     - Trim codes trained against drawn offsets would inject those offsets
       into the offset-free transistor lane.
     - Degrades ``lane_errors`` at slow
     - Training for ``lane`` and ``suppression`` uses those benches' own
       offsets (zero).
     - ``lane_tt`` carries trims of zero from its codes file. The training
       logic is not built yet.

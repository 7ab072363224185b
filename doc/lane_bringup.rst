==========================
Vanext lane bring-up steps
==========================

The lane was first closed with every leaf replaced by its behavioural
stand-in from ``spice/behavioural``, and the leaves were then swapped for
their transistor versions in groups, with the lane run again after each swap.
Every step ran the ``lane.py`` bench at the typical corner on 448 or 416
compared PRBS7 bits, with NEXT active. The stand-ins' canceller weights were
zero, so the behavioural steps carried the NEXT uncancelled.

.. list-table:: Bring-up steps at the typical corner
   :header-rows: 1
   :widths: 8 40 14 14 24

   * - Step
     - Leaves on transistors
     - Errors / bits
     - Inner eye (mV)
     - Note
   * - 0
     - none
     - 0 / 448
     - 48.7
     - codes in ``lane/behavioural_codes.toml``
   * - 1
     - ``pad_esd``, ``rx_term``, ``ctle``, ``sumnode``, ``bias``
     - 0 / 448
     - 153.3
     - same codes
   * - 2
     - step 1 and ``cml_latch``, ``dfe_mux``, ``div2``
     - 0 / 416
     - 154.8
     - operating point from an ``optran`` pseudo-transient
   * - 3
     - step 2 and ``comparator``, ``clk_buf``, ``clk_follower``,
       ``cml2cmos``, ``cmos_demux``
     - not finished
     - not finished
     - stopped by its 50-minute limit before the end of the transient
   * - 4
     - every leaf
     - no comparison
     - not measured
     - ``lane_tt`` with ``lane/lane_tt_codes.toml``

Step 3 was run with the monitor clock follower in place, after a first try
without it had stopped on the monitor slicer's clock levels (see the design
failures). The whole transistor lane of step 4 was first stopped at 15.5 ns
by a time step collapse at the CMOS 1:4 supply, which the supply network and
gear integration of the lane bench removed. Its next run reached the end of
the transient, but its operating point held vbn far from settled, so the
tail currents rose from about 27 to 50 % of nominal over the run and no word
clock came out.

The lane was then rebuilt around one tail line for each block group, a
transistor-level CMOS 1:4 and comparators that take both polarities of their
codes, and run again as a whole at the typical corner. The next table lists
those runs in order. Each is the whole transistor lane with the codes of
``lane/lane_tt_codes.toml`` unless a note says otherwise.

.. list-table:: Whole-lane runs at the typical corner
   :header-rows: 1
   :widths: 8 44 16 32

   * - Run
     - Change before the run
     - Errors / bits
     - Note
   * - 5
     - group bias lines, code complements, transistor CMOS 1:4
     - none
     - operating point failed at its first step (NaN in an HBT's self-heating) with pseudo-transient steps of 100 ps
   * - 6
     - pseudo-transient steps of 50 ps, time step limit 10 ps
     - none
     - time step collapsed at the clock converter's input follower at 18 ns
   * - 7
     - clock converter on the divider's L1 copy, pseudo-transient steps of 20 ps, limit back at 4 ps
     - 0 / 64
     - inner eye 200 mV over 64 bits, current drift 0.37 %
   * - 8
     - KLU, 15 ns pseudo-transient, comparison from 4 ns
     - 0 / 288
     - inner eye 52 mV, 3.06 s/bit
   * - 9
     - comparison from 2 ns, clock phase 25 ps earlier
     - 0 / 256
     - inner eye 164 mV
   * - 10
     - comparison from 6 ns, final bias
     - 0 / 256
     - inner eye 193 mV, the whole CI run of the first lane
   * - 11
     - two-stage tap cells, codes refitted (delay 94, weights -5, -7, 14)
     - 0 / 256
     - inner eye 188.5 mV, 21.91 pJ/bit, 1371 CPU s
   * - 12
     - lean bias block (2.93 mA from vdd), first tap cells
     - 0 / 256
     - inner eye 192.4 mV, 21.47 pJ/bit, drifts 0.58 and 0.009 %
   * - 13
     - as 12, clock as two odd harmonics, data as expression sources
     - 0 / 256
     - inner eye 183.9 mV, 8811 time points against 13155, 1090 CPU s
   * - 14
     - runs 11 and 13 merged, converter with 30 kOhm feedback
     - 0 / 256
     - inner eye 189.6 mV, 21.32 pJ/bit, drifts 0.60 and 0.009 %, 1090 CPU s
   * - 15
     - comparators' trim step doubled
     - 0 / 256
     - inner eye 189.6 mV, 21.42 pJ/bit, drifts 0.61 and 0.010 %, 793 CPU s, the whole CI run quoted in the README
   * - 16
     - run 15's deck with the CTLE's plates held at 0 V by ``.ic``
     - not compared
     - unchanged: the hold only sets the start of a pseudo-transient, the amplitude still grew by 16 and 19 % from one PRBS7 period to the next
   * - 17
     - CTLE plate resistors at 1.5 kOhm, delay DAC four times stiffer, 10 ps pseudo-transient
     - not compared
     - pulse the same in every window (211 mV main cursor), inner eye 243 mV at the hand codes, 21.58 pJ/bit
   * - 18 to 20
     - ``lane`` bench: codes the logic found on the model at each corner, aggressor at the model's worst phase
     - 0 / 256 at tt, slow and fast
     - inner eye 291, 237 and 278 mV, model against lane 7.2, 1.1 and 14.3 %, 21.56 pJ/bit at tt

Runs 5 to 8 used unfinished versions of the CMOS 1:4, and runs 5 to 7 of the
group bias, while those blocks were finished on their own benches. Runs 5 to
7 were the lane deck run by hand, runs 8 and 9 ``signoff sim`` of
``lane_tt``, and run 10 the CI check. The comparison start moved back to
6 ns because a word read earlier can hold bits of the source's idle level,
which the behavioural lane showed with 122 errors at 2 ns and none at 6 ns.

Runs 11 to 14 were ``signoff sim`` of ``lane_tt``, and run 15 the CI check, on a machine at a load of
7 to 15 on eight cores, so their CPU times are high. Runs 11 and 12 were made
on separate branches, and run 14 on the merged tree. Run 13 was one of three
cost attempts: trtol 14 saved 1 % of time points, the harmonic clock alone
saved 16 % with the eye 2.5 % lower, and the expression sources took the
saving to 33 % with the eye 4.4 % lower, inside the 5 % that the lane's
accuracy rule allows. The clock phase of the hand codes was tuned on the
trapezoid clock and was not tuned again.

Runs 16 and 17 were the lane deck run by hand at tt, after fits of the
lane's own slicer input showed its main cursor growing from 153 to 187 mV
over the run. Runs 18 to 20 were ``signoff sim`` of ``lane`` at tt, slow and
fast on this tree. Before either change, the lane with the hand codes gave
0 errors and an inner eye of 40.2 mV at the slow corner (``signoff sim`` of
``lane_tt`` at slow), and at the fast corner it stopped on a NaN in the HBT
self-heating, which ``doc/failures.rst`` describes.

Power-up start
==============

The lane's pseudo-transient used to start from every node at zero with the
supplies, clock, data and codes at their full values, so its first time point
held a step of every source. It now powers the lane up: every source follows
a soft-start node that rises through two 0.3 ns RC poles, and the dividers
and demux latches get a small current into one side while the supplies rise,
because the simulator gives them no mismatch and they would otherwise power
up balanced (``doc/failures.rst`` has the failures that led there). The
pseudo-transient keeps its 15 ns and its 20 ps steps. Short lane decks that
stop after their start passed at 20 and 30 ps steps at tt and at fast with
the trained codes, and failed at 40 ps and above.

The next table compares ``signoff sim`` runs of the tree before the change
(commit 7ee4b4b) with the same runs after it. The trained codes are the
``[fast]`` tables of ``lane/model_codes.toml``. Every run compared 256 bits of
352 simulated at a 4 ps largest step and gave 0 errors. The runs shared an
8-core machine with other simulations at a load of 5 to 9, so their CPU times
move by 10 to 20 % from run to run, while the time points and Newton
iterations do not.

.. list-table:: Lane runs before and after the power-up start (schematic)
   :header-rows: 1
   :widths: 14 12 20 11 11 9 9 9 9

   * - Codes, corner
     - Tree
     - Start
     - Inner eye (mV)
     - Energy (pJ/bit)
     - CPU (s)
     - Start (s)
     - Time points
     - Iterations
   * - hand, tt
     - before
     - 20 ps failed, 10 ps retry
     - 327.6
     - 21.59
     - 1066
     - 121
     - 8811
     - 41990
   * - hand, tt
     - after
     - 20 ps
     - 327.5
     - 21.59
     - 951
     - 51
     - 8811
     - 41995
   * - hand, slow
     - before
     - 20 ps
     - 212.6
     - 19.96
     - 842
     - 76
     - 8811
     - 37962
   * - hand, slow
     - after
     - 20 ps
     - 212.6
     - 19.96
     - 868
     - 53
     - 8811
     - 37991
   * - hand, fast
     - before
     - 20 ps
     - 231.0
     - 23.62
     - 1161
     - 75
     - 8811
     - 51893
   * - hand, fast
     - after
     - 20 ps
     - 231.3
     - 23.62
     - 1222
     - 71
     - 8811
     - 51950
   * - trained, fast
     - before
     - 20 ps
     - 277.8
     - 23.57
     - 1114
     - 83
     - 8811
     - 51026
   * - trained, fast
     - after
     - 20 ps
     - 277.8
     - 23.57
     - 1297
     - 57
     - 8811
     - 51033

The start column gives the CPU time of the pseudo-transient in the run that
was kept, and the failed 20 ps start at tt cost another 30 s before it. With
the comparator's DAC share fed from vcc, an intermediate change that was
not kept, the trained lane at fast collapsed twice at 21.14 ns at its 4 ps
step and ran again at 2 ps.

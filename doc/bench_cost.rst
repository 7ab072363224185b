========================
Vanext bench CPU time
========================

1 Cost of a CI run
==================

Every bench prints its own CPU time as ``cpu_s``: ``benches/sim.py`` reads
the CPU time of the ngspice process it ran, ``benches/lane.py`` that of the
lane's ngspice run, and ``benches/offset.py`` and ``benches/logic.py`` those
of every simulation they ran. The next table gives those figures from one
whole ``.ci/run`` on a clean clone of commit 1c6a6c2 (15.8 minutes of wall
time, 88 CPU minutes of user time in all, verdict SIGNOFF OPEN with every
open item in ``signoff/pending``). A second whole run after the model
testbenches' APB tasks moved to one include gave the same verdict in 15.4
minutes and 83 CPU minutes. signoff ran up to eight simulations at once
on that 8-core machine, so each figure includes the slowdown of a loaded
machine, and a quiet machine runs faster.

.. list-table:: CPU minutes of each bench by corner
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - ``bias``
     - 0.1
     - 0.1
     - 0.1
     - 0.4
   * - ``channel``
     - 0.3
     - 0.3
     - 0.4
     - 1.1
   * - ``cmos_side``
     - 3.3
     - 3.1
     - 3.2
     - 9.7
   * - ``delay``
     - 8.8
     - 9.7
     - 8.2
     - 26.7
   * - ``dfe_timing``
     - 1.3
     - 1.2
     - 1.3
     - 3.8
   * - ``lane_tt``
     - 13.2
     - none, the row is at tt alone
     - none, the row is at tt alone
     - 13.2
   * - ``logic``
     - 4.0
     - none, no corner bears on it
     - none, no corner bears on it
     - 4.0
   * - ``offset``, 12 samples a corner
     - 6.7
     - 6.8
     - 7.7
     - 21.1
   * - ``vga``
     - 1.8
     - 2.0
     - 1.7
     - 5.5
   * - fault ``dfe_select_swapped`` (``dfe_timing``)
     - 0.7
     - 0.7
     - 0.8
     - 2.2
   * - Total
     -
     -
     -
     - 87.7

The sum stays under the 200 CPU minutes that CI can spend on a 2-core
machine within its 120 minutes. The benches that no row reads (``ctle``,
``sumnode``, ``comparator``, ``canceller``, ``lane_behavioural``) are not
run. The ``model`` and trained ``lane`` benches run from
``model/model.toml`` outside CI, because their block extraction alone takes
about 32 CPU minutes a corner, which the sum cannot hold three times over
beside three trained lanes.

The lane at the typical corner took 13.2 CPU minutes (3.10 s/bit for 352
simulated bits), near the aim of about 12. Its clock is written as two odd
harmonics and its data as expression sources, which set no breakpoints, so
it takes 8811 time points in place of 13155. The ``delay`` bench, at 8 to
10 CPU minutes a corner, is the largest block bench: its operating point at
each of the 128 codes takes about 1000 gmin iterations.

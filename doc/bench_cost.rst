========================
Vanext bench CPU time
========================

1 Cost of a CI run
==================

Every bench prints its own CPU time as ``cpu_s``: ``benches/sim.py`` reads
the CPU time of the ngspice process it ran, and ``benches/lane.py`` that of
the lane's ngspice run. The next table gives those figures from one whole
``.ci/run`` on a clean clone of this tree (19 minutes of wall time, 106 CPU minutes in all, verdict SIGNOFF OPEN with every open item in ``signoff/pending``). signoff ran up to eight
simulations at once on that 8-core machine, so each figure includes the
slowdown of a fully loaded machine, and a quiet machine runs faster.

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
     - 0.3
   * - ``channel``
     - 0.4
     - 0.4
     - 0.4
     - 1.1
   * - ``cmos_side``
     - 2.7
     - 2.6
     - 2.6
     - 7.8
   * - ``delay``
     - 15.9
     - 15.9
     - 17.9
     - 49.8
   * - ``dfe_timing``
     - 8.0
     - 7.4
     - 8.0
     - 23.4
   * - ``lane_tt``
     - 18.5
     - none, the row is at tt alone
     - none, the row is at tt alone
     - 18.5
   * - ``vga``
     - 1.7
     - 1.8
     - 1.5
     - 5.1
   * - Total
     -
     -
     -
     - 106.0

The sum stays under the 200 CPU minutes that CI can spend on a 2-core
machine within its 120 minutes. The lane at the typical corner took
18.5 CPU minutes, over the aim of about 12. Device evaluation is most
of it, at about 400 time points for each nanosecond with the 4 ps time step
limit. A limit of 6 ps ran slower and one of 10 ps collapsed at the clock
converter's follower, so the limit stays at 4 ps.

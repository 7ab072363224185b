========================
Vanext bench CPU time
========================

1 Cost of a CI run
==================

Every bench prints its own CPU time as ``cpu_s``: ``benches/sim.py`` reads
the CPU time of the ngspice processes it ran, retries included,
``benches/lane.py`` that of the lane's ngspice run, ``benches/model.py``
that of its extraction, Verilator runs and lane, and ``benches/offset.py``
and ``benches/logic.py`` those of every simulation they ran. The next table
gives those figures from one whole ``.ci/run`` on a clean clone of commit
5c5ec0d (77 minutes of wall time, verdict SIGNOFF FAIL on ``model_agreement``
at fast alone, whose pending row was added after the run). signoff ran up
to eight simulations at once on an 8-core machine that other simulations
shared, at a load of about 9, so each figure is high: ``lane_tt`` took 21.5
CPU minutes here against 13.2 in the previous whole run of nearly the same
deck on a quieter machine. The planted fault's ``dfe_timing`` runs took 93 s
of wall time and print no CPU time of their own.

.. list-table:: CPU minutes of each bench by corner
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - ``bias``
     - 0.2
     - 0.2
     - 0.2
     - 0.5
   * - ``channel``
     - 0.5
     - 0.5
     - 0.5
     - 1.4
   * - ``cmos_side``
     - 4.7
     - 4.6
     - 4.9
     - 14.3
   * - ``delay``
     - 9.8
     - 11.7
     - 10.7
     - 32.2
   * - ``dfe_timing``
     - 1.7
     - 1.6
     - 1.8
     - 5.2
   * - ``lane``
     - 35.5
     - 34.5
     - 64.6
     - 134.5
   * - ``lane_tt``
     - 21.5
     - none, the row is at tt alone
     - none, the row is at tt alone
     - 21.5
   * - ``logic``
     - 6.9
     - none, no corner bears on it
     - none, no corner bears on it
     - 6.9
   * - ``model``
     - 14.4
     - 15.4
     - 17.6
     - 47.4
   * - ``offset``, 12 samples a corner
     - 9.6
     - 8.3
     - 10.9
     - 28.7
   * - ``suppression``
     - 9.4
     - 10.1
     - 10.4
     - 29.9
   * - ``vga``
     - 2.1
     - 2.3
     - 2.1
     - 6.5
   * - Total
     -
     -
     -
     - 329.0

The sum is 329 CPU minutes, far over the 200 (230 at most) that CI can
spend on a 2-core machine within its 120 minutes, and the item stands in
``signoff/pending`` (``ci_cost``). Even scaled by the load, about 200
minutes would remain. Most of it is the ``model`` and ``lane`` benches:
each extracts the blocks at its corner on its own (12 to 15 CPU minutes
here), and the trained lane at the fast corner stopped at 4 ps with a NaN in
the HBT self-heating and ran again at a 2 ps largest step (2797 s for the
lane alone). ``suppression`` runs two transients at 2 ps steps, because a
4 ps step left about 0.7 dB of error in the residual. The benches that no
row reads (``ctle``, ``sumnode``, ``comparator``, ``canceller``,
``lane_behavioural``) are not run.

========================
Vanext bench CPU time
========================

1 Cost of a CI run
==================

Every bench prints its own CPU time as ``cpu_s``: ``benches/sim.py`` reads
the CPU time of the ngspice processes it ran, retries included,
``benches/lane.py`` that of the lane's ngspice run, ``benches/model.py``
that of its Verilator build and runs and of the lane, and
``benches/offset.py`` and ``benches/logic.py`` those of every simulation
they ran. The next table gives those figures from one whole ``.ci/run`` on
a clean clone of commit 870549d (52.3 minutes of wall time, verdict SIGNOFF
OPEN). signoff ran up to eight simulations at once on the 8-core machine,
which other simulations at two at a time shared for most of the run, so the
load reached about 9. Each bench took 10 to 30 % more CPU time than in the
run of commit 552df2a (229.0 CPU minutes), which shared the machine with a
crossed-corner run for its first half. The block benches did not change
between the two commits, and the training that the model, lane and logic
benches run is about 8 % longer.

.. list-table:: CPU minutes of each bench by corner
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt
     - slow
     - fast
     - Sum
   * - ``bias``
     - 0.3
     - 0.3
     - 0.3
     - 0.8
   * - ``channel``
     - 0.7
     - 0.7
     - 0.7
     - 2.1
   * - ``cmos_side``
     - 4.7
     - 4.5
     - 4.7
     - 14.0
   * - ``delay``
     - 5.0
     - 5.4
     - 5.1
     - 15.6
   * - ``dfe_timing``
     - 1.9
     - 1.9
     - 2.1
     - 5.9
   * - ``lane``
     - 21.7
     - 20.7
     - 28.0
     - 70.4
   * - ``lane_tt``
     - 20.2
     - none, the row is at tt alone
     - none, the row is at tt alone
     - 20.2
   * - ``logic``
     - 13.1
     - none, no corner bears on it
     - none, no corner bears on it
     - 13.1
   * - ``model``
     - 1.6
     - 1.6
     - 1.6
     - 4.8
   * - ``offset``, 12 samples a corner
     - 20.4
     - 20.7
     - 20.2
     - 61.3
   * - ``suppression``
     - 8.6
     - 8.3
     - 9.1
     - 26.0
   * - ``vga``
     - 1.8
     - 2.1
     - 1.6
     - 5.4
   * - fault ``delay_dac_span_short`` (``suppression``)
     - 9.3
     - 8.6
     - 10.0
     - 27.9
   * - fault ``dfe_select_swapped`` (``dfe_timing``)
     - 2.0
     - 1.9
     - 2.2
     - 6.1
   * - Total
     -
     -
     -
     - 273.5

The sum is 273.5 CPU minutes, over the 200 that CI can spend on a
2-core machine within its 120 minutes, and the item stands in
``signoff/pending`` (``ci_cost``). No bench passed 30 CPU minutes at one
corner, and the trained lane at fast came nearest at 28.0. The three
trained lanes, the twelve offset samples at each corner and the planted
fault's three ``suppression`` runs are most of it. The benches that no row
reads (``ctle``, ``sumnode``, ``comparator``, ``canceller``,
``lane_behavioural``, ``extraction``) are not run.

2 Block benches
===============

The block benches were run alone with ``signoff sim`` at one corner, one
simulation at a time for each run, on the shared 8-core machine at a load
of about 5, before and after each change. Runs of the same deck differed by
up to 15 % in CPU time with the load, so only differences larger than that
are savings. The ``cmos_side`` run before the change at tt had ``rusage
all`` after its transient, which changes no figure. Every figure is from
the schematic.

.. list-table:: Changes to the block benches
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Change
   * - ``vga``
     - The compression sweep stops once its 1 dB crossing is bracketed, because the crossing rests on the two inputs around it.
   * - ``cmos_side``
     - The pseudo-transient operating point takes 20 ps steps in place of 10 ps. The runner halves the step after a failed start, and the cold slow die (``slow_cold`` of the crossed corners) started at 20 ps.
   * - ``suppression``
     - The first window starts 0.5 ns after the aggressor in place of 1.5 ns. The step stays 2 ps.
   * - ``dfe_timing``
     - The deck saves only the 45 vectors that its measurement reads. With every node in the plot its crossing loops took 28 of its 122 CPU seconds at tt, and about 1 s with the list.
   * - ``offset``
     - Not changed.

The next table gives the CPU seconds of each run and the figures that the
bench's rows read, before and after.

.. list-table:: Block bench runs before and after
   :header-rows: 1
   :widths: 14 8 12 12 27 27

   * - Bench
     - Corner
     - CPU s before
     - CPU s after
     - Figures before
     - Figures after
   * - ``vga``
     - tt
     - 181.7
     - 103.8
     - p1db 0.83867 Vppd, every other figure as after
     - the same to every printed digit
   * - ``vga``
     - slow
     - 178.8
     - 134.6
     - p1db 0.92782 Vppd, every other figure as after
     - the same to every printed digit
   * - ``cmos_side``
     - tt
     - 289.4
     - 230.6
     - duty 50.4706 to 50.5018 %, 0 errors in 576 bits, 0.488316 mA, 1.22507 mA, 0.650634 mW
     - the same to every printed digit
   * - ``cmos_side``
     - fast
     - 320.3
     - 265.3
     - duty 50.0062 to 50.0556 %, 0 errors in 576 bits, 0.649466 mA, 1.54673 mA, 0.739472 mW
     - the same to every printed digit
   * - ``cmos_side``
     - ``slow_cold``
     - not run
     - 273.2
     - not run
     - duty 50.3125 to 50.3369 %, 0 errors in 576 bits, started at 20 ps
   * - ``suppression``
     - tt
     - 483.6
     - 472.7
     - -2.0769 dB, 301.607 and 383.078 mVppd, lag 62.9348 ps, 14465 points
     - -2.0813 dB, 301.653 and 383.330 mVppd, lag 62.9337 ps, 13965 points
   * - ``suppression``
     - fast
     - 501.9
     - 489.0
     - -2.7929 dB, 324.195 and 447.146 mVppd, lag 70.0669 ps, 14485 points
     - -2.7994 dB, 324.195 and 447.481 mVppd, lag 70.0623 ps, 13985 points
   * - ``offset``, 12 samples
     - tt
     - 685.6
     - not changed
     - worst residual 4.815 mV (sample 11), residuals 1.955 to 4.815 mV
     - not changed
   * - ``dfe_timing``
     - tt
     - 122.1
     - 88.4
     - loop margin 72.609 ps, setup 115.48 ps, hold 22.639 ps, 0 errors in 40 bits
     - the same to every printed digit
   * - ``dfe_timing``
     - fast
     - 137.4
     - 108.0
     - loop margin 77.521 ps, setup 112.93 ps, hold 18.27 ps, 0 errors in 40 bits
     - the same to every printed digit

The suppression figures come from the codes in ``lane/model_codes.toml``,
which predate the 28-cell delay line and the 300 ps transmitter latency, so
they say nothing of the canceller. They serve here only to compare the two
runs, and the bench still exits with an error because that file holds no
model table. The suppression moved by 0.004 and 0.007 dB and the lag by
0.001 and 0.005 ps, within the 0.01 dB and 0.01 ps that the bench's own
step comparison accepts.

The time of the benches that were not changed, or changed little, goes as
follows. Each ``offset`` sample runs two transients of its own, a table
run and a check run at the chosen codes, each from its own 15 ns soft-start
pseudo-transient. In a run of one slow sample at a load of about 4 the
table run took 36.5 CPU seconds and the check run 23.5 before the soft
start, which is about 15 s of start and 1.2 s for each 200 ps search
cycle. ``dfe_timing`` now spends about 16 s on its pseudo-transient and
69 s on its 6.25 ns transient (2237 points). ``suppression`` spends about 70 s on its pseudo-transient and 380 s on its
two measured periods at 2 ps. ``cmos_side`` spends about 230 s a corner
after the change, most of it in the MOS devices of the CMOS 1:4. The
failures that kept the targets out of reach (``offset`` at most 5,
``cmos_side`` at most 2 and ``suppression`` about 4 CPU minutes a corner)
are in the Vanext design failures, section "Cheaper block benches".

Scaled to the runs of a whole CI check (three corners each, and three more
``dfe_timing`` and ``suppression`` runs under their planted faults), these
changes save about 10 CPU minutes, far short of the about 80 that the check
must lose. The wall time of every changed bench stays under half its
``minutes``: about 8 minutes for ``suppression`` (40) and at most 5 minutes
for ``cmos_side``, ``vga`` and ``dfe_timing`` (10).

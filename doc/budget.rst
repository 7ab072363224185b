================
Vanext budget
================

1 Design
========

The budget derives the slice's vertical levels and the canceller's reach from
the channel model and the transistor CTLE at each corner, and adds the
training time of the plan and the energy of a lane run. ``make budget`` runs
it and prints one table, in which every figure names its source: ngspice at
the column's corner, the plan, the delay bench or the lane run.

``budget/budget.py`` fills the deck ``budget/deck.sp`` for each corner of the
locked limits (tt, slow and fast, with the kit's corner models, temperature
and supplies) and runs the three decks through the deck runner of
``benches/sim.py``, two at a time with one thread each. A deck holds two copies of the channel model, each with
``pad_esd``, ``rx_term`` and the ``ctle`` loaded by copies of the summation
node's input followers. One copy carries a far-end step on the victim with
the aggressor quiet, and the other a step from the local aggressor with the
victim quiet. Both sources are 1.0 Vppd open circuit through 50 Ohm per side
with linear 30 ps edges (0 to 100 %, 18 ps from 20 to 80 %). Two scale-4 CTLE replicas are fed as the FIR load feeds the
replica, from 30 Ohm per side near vcc - 0.25 V with a 0.1 Vppd step, one
with the plan's tap edge and one with the built tap edge of that corner. The
CTLE and the replicas take the peaking code of the lane's codes file (code 3).

The response to one bit is the step response less itself one UI later, on a
1 ps grid. This holds while the path is linear. With the channel bench's
PRBS31 aggressor in place of the step, the tt deck gave 94.5 mVppd of NEXT at
the pad and 310.9 mVppd at the CTLE output over 17 ns, against 94.5 and
312.4 mVppd predicted from the one-bit response.

2 Cursors and inner eye
=======================

Each cursor is half of the one-bit response, because the bit spans the full
source swing. The sampling phase is the one that gives the widest inner eye.
The definitions are given in the next table.

.. list-table:: Vertical figures at the CTLE output
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - h0, h1
     - cursor at the sampling instant and one UI later
   * - residual ISI
     - 2 sum abs(h_n) over every n other than 0 and 1, precursors included
   * - inner eye
     - 2 h0 - residual ISI, with h1 removed by the DFE
   * - NEXT
     - peak to peak for the worst aggressor pattern at the worst phase, the
       largest sum over n of abs(p(t + n UI)) for the aggressor's one-bit
       response p
   * - inner eye after NEXT
     - inner eye - NEXT / 10^(S/20), with a suppression S of 12 and 20 dB

3 Canceller fit
===============

The fit matches the NEXT one-bit response at the CTLE output with three taps
at delays 0, d1 and d1 + d2 behind a common shift. With the replica each tap
carries the replica's one-bit response. Without it, each tap is the bit
itself with linear edges, summed straight into the node. The weights solve
the normal equations G w = -c of the least residual energy, where G holds the
tap's autocorrelation at the tap delay differences and c the correlation of
NEXT and tap at the shift plus each delay. The shift is searched in 1 ps steps
over 3 UI either side of the best correlation.

For the tap DAC (5 bits and a sign) the largest weight is put at full code,
which is the finest rounding the DAC allows, and each other weight is rounded
down or up, keeping the combination with the least residual energy. The
suppression is the ratio of NEXT before and after in dB. The fit minimises
energy while the suppression is a peak-to-peak figure, so a rounded fit can
come out a few tenths of a dB ahead of the ideal one.

Tap edges are 20 to 80 % times, built as linear ramps of 1/0.6 of that time.
The plan's taps are 17 to 35 ps apart in 1 ps steps with 30 ps edges. The
built taps are the two-stage tap cells' spacings and edges that the delay
bench prints at each corner, from ``signoff sim`` runs on the tree of this
document. They are given in the next table and must be updated when the
delay line changes.

.. list-table:: Built taps, steps at the code of the worse spacing and edges at code 64
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Tap 0 to tap 1 (ps)
     - 25.26
     - 31.73
     - 21.47
   * - Tap 1 to tap 2 (ps)
     - 23.58
     - 28.99
     - 20.00
   * - Slowest tap edge, 20 to 80 % (ps)
     - 33.07
     - 38.98
     - 28.56

4 Training time and energy
==========================

The training time of the plan is 35 us of offset calibration, 70 us of lag
search, 150 us of delay search and 150 us of tap adaptation, 405 us at
156.25 MHz against 1 ms. Once the logic's sources are in ``rtl/``, the budget
also reads the reset values of the time-out registers of those four states
(``to_offset``, ``to_lag``, ``to_delay`` and ``to_adapt`` in ``vx_regs``) and
the sequencer's prescaler, whose units the time-outs count, and prints each
time-out beside the plan. A successful training ends within the sum of its
time-outs, so that sum is the bound to hold against 1 ms. A missing or
doubled reset value stops the budget, and ``--rtl DIR`` reads the logic from
another folder.

The energy is read from the printed figures of a lane run, ``name = number``
a line, with lines starting with ``#`` taken as notes. Every supply group of
the lane must have its ``ma_`` line, and a missing or unreadable line stops
the budget. Each group costs its current times its supply at the run's corner
over 10 Gb/s. ``make budget LANE_FIGURES=FILE`` reads another run.
``tests/cases/budget_lane_tt.txt`` holds the lane_tt figures given in Vanext,
sections 2 and 3.

5 Results
=========

The next table gives the main figures of one ``make budget`` run on this tree
(ngspice at each corner, peaking code 3). The three corners took 81 to 107
CPU seconds of ngspice on a shared 8-core machine.

.. list-table:: Budget at each corner
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - h0, h1 (mV)
     - 213.3, 28.6
     - 215.8, 42.3
     - 199.9, 19.2
   * - Residual ISI (mVppd)
     - 76.1
     - 75.2
     - 74.8
   * - Inner eye, no NEXT (mVppd)
     - 350.6
     - 356.4
     - 325.0
   * - NEXT at the CTLE output (mVppd)
     - 312.4
     - 294.8
     - 310.0
   * - Inner eye, NEXT 12 dB down (mVppd)
     - 272.1
     - 282.3
     - 247.1
   * - Replica fit, plan taps, ideal (dB)
     - 17.0 to 20.1
     - 17.6 to 19.7
     - 16.2 to 20.3
   * - Replica fit, plan taps, 5 bits and sign (dB)
     - 16.2 to 21.0
     - 16.6 to 20.6
     - 15.6 to 20.2
   * - No replica, plan taps, ideal (dB)
     - 8.4 to 14.5
     - 9.4 to 14.2
     - 7.8 to 14.6
   * - Replica fit, built taps, 5 bits and sign (dB)
     - 15.1
     - 15.1
     - 17.4
   * - Energy at tt (pJ/bit)
     - 21.42
     -
     -

The CTLE at code 3 lifts NEXT to about 300 mVppd at its output, well above
the plan's 180 mVppd, while the inner eye stays wide. The replica fit reaches
the 12 dB row at every corner but not the 20 dB stretch, and the built taps
leave 15.1 dB at typical and slow. The
residual holds both the difference in shape between the coupler pulse and the
taps' edges and a tail of about 12 % of the NEXT peak that follows each
coupler pulse by some 60 ps.

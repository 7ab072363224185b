================================
Vanext delay line and tap cells
================================

1 Design
========

The canceller's aggressor path is the input buffer ``agg_buf``, 28
``delay_cell`` stages on one tuning voltage from ``delay_dac``, and two
``tap_cell`` leaves between the three taps. Each tap drives a Gilbert-cell tap
VGA of the FIR. A CML stage carries part of its last bit into each edge, and
that timing error grows about as tau*exp(-UI/tau) with the stage's own time
constant. The tuning is therefore spread over many short cells on half the
former swing, and each tap cell uses three fast stages in place of two slow
ones. The next table gives the stages from the line input to tap 2.

.. list-table:: Stages of the aggressor path
   :header-rows: 1
   :widths: 26 14 16 14 30

   * - Stage
     - Tail
     - Load
     - Swing
     - Varactor (per side)
   * - ``agg_buf``
     - 1.0 mA
     - 278 Ohm
     - 0.27 V
     - none
   * - ``delay_cell`` 1 to 27
     - 0.4 mA
     - 356 Ohm
     - 0.14 V
     - lv PMOS 2.5/1 um, 8 to 29 fF
   * - ``delay_cell`` 28, tap 0
     - 0.8 mA
     - 356 Ohm
     - 0.28 V
     - lv PMOS 1.5/1 um
   * - ``tap_cell`` stages 1 and 2
     - 0.2 mA
     - 0.56 kOhm
     - 0.11 V
     - none
   * - ``tap_cell`` output, taps 1 and 2
     - 0.4 mA
     - 0.66 kOhm
     - 0.27 V
     - none

The DAC holds vtune 0.14 vcc below vcc at code 0 and adds the code current
of up to 127 LSB units through the 1.65 kOhm top resistor. The unit current
is set by vcc across an rppd resistor (about 70 uA into 16 reference units),
so the span follows neither the sheet resistance nor the bias line. The
monitor delay has its own DAC of the same design (section 7).
The next table gives the DAC's DC transfer from one DC sweep of each corner.

.. list-table:: Tuning voltage below vcc
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Code 0
     - Code 127
     - Span
   * - tt
     - 0.352 V
     - 1.137 V
     - 0.785 V
   * - slow
     - 0.334 V
     - 1.036 V
     - 0.702 V
   * - fast
     - 0.370 V
     - 1.240 V
     - 0.870 V
   * - slow_bcs
     - 0.335 V
     - 1.017 V
     - 0.683 V

The largest gate-to-well voltage of a varactor is the code-127 drop, 1.24 V
at fast, inside the 1.32 V that an lv device may see.

2 Results
=========

The figures below come from ``signoff sim`` of the ``delay`` bench on the
schematic, at the locked corners with ``signoff/vanext.toml`` and at the four
crossed corners with their configurations in ``corners/``, on the tree with
the eleven-stage monitor delay (section 7). Each is the worst over the usable
codes, which ran from 0 to 127 at every corner. The next table gives them by
corner.

.. list-table:: Delay bench figures
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - slow_bcs
     - fast_wcs
   * - ``range_ps``
     - 143.2
     - 130.0
     - 155.4
     - 118.5
     - 135.2
     - 112.7
     - 177.8
   * - ``step_ps``
     - 2.08
     - 1.71
     - 2.32
     - 1.96
     - 1.77
     - 1.48
     - 2.67
   * - ``tap0_spread_ps`` (``spread_ps``)
     - 0.90
     - 1.65
     - 0.74
     - 0.67
     - 0.88
     - 1.13
     - 1.50
   * - ``tap1_spread_ps``
     - 1.00
     - 1.91
     - 0.80
     - 0.82
     - 0.95
     - 1.26
     - 1.61
   * - ``tap2_spread_ps`` (``tap_edge_spread_ps``)
     - 1.06
     - 2.00
     - 0.83
     - 0.85
     - 1.00
     - 1.34
     - 1.62
   * - ``delay_code0_ps``
     - 199.8
     - 246.1
     - 170.3
     - 218.0
     - 192.1
     - 226.7
     - 187.2
   * - tap spacing, least to most
     - 24.1 to 26.0
     - 30.0 to 32.2
     - 20.1 to 21.7
     - 26.7 to 28.8
     - 22.7 to 24.4
     - 27.2 to 29.2
     - 22.4 to 24.3
   * - ``tap_edge_max_ps``
     - 27.7
     - 33.4
     - 25.3
     - 29.9
     - 29.9
     - 34.3
     - 27.0
   * - ``tap_edge_ps`` (code 64)
     - 27.0
     - 33.2
     - 23.0
     - 29.8
     - 25.9
     - 30.3
     - 26.2
   * - ``monitor_range_ps``
     - 138.8
     - 118.0
     - 158.3
     - 107.9
     - 135.2
     - 111.3
     - 167.8
   * - ``cpu_s``
     - 222
     - 273
     - 243
     - 193
     - 257
     - 206
     - 228

Every row holds at every corner: ``delay_range`` (at least 100 ps),
``delay_step`` (at most 8 ps), ``delay_spread`` (at most 6 ps),
``tap_edge_spread`` (at most 3 ps) and ``monitor_delay_range`` (at least
100 ps). The shortest ranges are 112.7 ps for the alignment line at
``slow_bcs`` and 107.9 ps for the monitor delay at ``slow_cold``. The
alignment line's figures are those of the runs before the monitor gained its
eleventh stage, to every printed digit. The 16-cell line gave 6.10, 7.21 and
3.43 ps of tap-2 spread over its usable codes at tt, slow and fast
(exploration runs of the same PRBS4 pattern, codes 127, 112 and 127),
120.2 ps of range at slow, 95.4 ps of alignment range and 92.0 ps of monitor
range at slow_bcs, and tap edges of 33.0, 39.0 and 28.6 ps at code 64. The
CPU times were taken on an 8-core machine that ran five to eight other
simulations beside each bench, and a bench took 3.3 to 5.5 minutes of wall
time.

3 Supply current
================

The line draws less than before and the tap cells and DACs draw more. The
next table gives the nominal tail and reference currents from vcc, where 1 mA
costs 0.25 pJ/bit.

.. list-table:: Supply current from vcc
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - 16-cell line
     - 28-cell line
     - Change
   * - ``delay_cell`` tails of the alignment line
     - 12.8 mA
     - 11.6 mA
     - -1.2 mA
   * - two ``tap_cell`` leaves
     - 1.0 mA
     - 1.6 mA
     - +0.6 mA
   * - unit reference of the line's ``delay_dac``
     - none
     - 0.07 mA
     - +0.07 mA
   * - unit reference of the monitor's ``delay_dac``
     - none
     - 0.07 mA
     - +0.07 mA
   * - total
     - 13.8 mA
     - 13.34 mA
     - -0.46 mA, -0.12 pJ/bit

The first three rows fall in the lane's ``vcc_canc`` group and the last in
``vcc_slice``. In the delay bench's circuit at tt (line with its DAC, tap
cells, tap loads and bias block, the vcc current averaged over the PRBS4 run)
the vcc current fell from 21.46, 21.71 and 21.95 mA at codes 0, 64 and 127 to
21.07, 21.31 and 21.55 mA, by 0.39 mA, where the nominal currents of the
same blocks give 0.53 mA. With the monitor DAC's reference the slice should
draw about 0.32 mA less from vcc (0.08 pJ/bit). No lane was run with the new line.

4 Delay bench
=============

The line's DC state does not depend on the code, and vtune draws no DC
current, so the bench takes the tuning voltage of every code from one DC
sweep of the DAC, with the code decoded from a single swept level. A clock
pattern (1010 at 10 Gb/s) then runs at every eighth code and at code 127,
and the delay of each code is interpolated in tuning voltage between those
runs (a monotone cubic). Range and step come from those delays, and the tap
spacing and edges from the sampled codes. PRBS4 data runs at codes 0, 32, 64
and 96 and at the clock runs' last good code, and the usable codes end where
the tap-0 spread first exceeds 6 ps, found by bisection. Each data run writes
the three taps, and ``benches/delay.py`` takes the largest less the smallest
edge delay at each tap, and the worst over the usable codes. It also checks
that its tap-0 spread agrees with the deck's own within 0.02 ps. The monitor
delay runs at codes 0, 64, 96, 112 and 127, spaced so that its unwrapping of
the 200 ps clock phase holds at every corner.

The method was checked once against the former bench on the 16-cell line at
tt, with the same kit and models. The next table gives that comparison.

.. list-table:: New bench against the full sweep, 16-cell line at tt
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Full 128-code sweep
     - New bench
   * - delay at the sampled codes, data and monitor lines
     - as printed
     - identical to every printed digit
   * - ``range_ps``
     - 138.563
     - 138.563
   * - ``step_ps``
     - 2.087
     - 2.079
   * - largest error of an interpolated delay
     - none, every code is run
     - 0.076 ps (code 99)
   * - ``tap_spacing_min_ps``, ``tap_spacing_max_ps``
     - 23.581, 26.398
     - 23.609, 26.393
   * - ``spread_ps``, ``monitor_range_ps``
     - 5.6466, 127.47
     - 5.6466, 127.47
   * - CPU time
     - 708 s
     - 168 s

The step of the full sweep carries about 0.05 ps of scatter from the 3 ps
time step, which the interpolated delays do not, so its largest step lies
0.008 ps above. The spacing differs where its extreme falls between sampled
codes (code 109).

5 Canceller least-squares optimum
=================================

``benches/fit_weights.py`` was run with ``benches/canceller.sp`` on the
transistor NEXT path at each corner, with a transmitter latency of 300 ps
(section 6), peaking code 3 and unity code 18, which the search at tt chose.
It simulates each tap's contribution at the summation output on its own,
finds the delay code, fits the three weights to the NEXT by least squares,
rounds them to codes and confirms them in a run with all three taps. Each
tap's response is also fitted to a linear pulse of the aggressor bits (a
constant and 16 bit lags at each sample phase), which gives the part that no
linear pulse reproduces and the optimum with linear taps. The best alignment
moves the three taps together by up to 20 ps. The last column comes from the
same runs of the 16-cell line at tt, at its hand delay code 94 with 230 ps
of latency. The next table gives the results.

.. list-table:: Least-squares optimum of the canceller on transistors
   :header-rows: 1
   :widths: 32 14 14 14 26

   * - Figure
     - tt
     - slow
     - fast
     - 16-cell line, tt
   * - optimum at the delay code found
     - 9.8 dB
     - 11.6 dB
     - 7.9 dB
     - 13.6 dB
   * - optimum at the best alignment
     - 10.4 dB
     - 11.8 dB
     - 7.9 dB
     - 14.5 dB
   * - confirmed at the rounded codes
     - 9.8 dB
     - 11.8 dB
     - 8.1 dB
     - 14.3 dB (design review)
   * - linear taps at the best alignment
     - 12.4 dB
     - 13.5 dB
     - 10.1 dB
     - 15.6 dB (15.8 dB in the design review)
   * - nonlinear part below taps 0, 1 and 2
     - 30.2, 30.0, 29.3 dB
     - 32.7, 32.4, 31.8 dB
     - 28.1, 27.6, 26.8 dB
     - 35.5, 34.8, 33.7 dB
   * - delay code, rounded weights
     - 96; -6, -4, 12
     - 58; -4, -14, 21
     - 109; -9, 3, 7
     - 94; -5, -7, 14
   * - CPU time of the fit
     - 92 min
     - 75 min
     - 89 min
     - 23 min, four runs only

The design review gives 14.3, 16.3 and 13.2 dB at the rounded codes and
15.8, 16.7 and 15.8 dB with linear taps for the 16-cell line. In these runs
the fitted period starts 2 ns after the DC operating point, and the new line
has not settled by then. The conducting device of each pair starts hotter
than its partner, and the tap responses drift over the period, about twice
as much as the 16-cell line's. The same tap runs of the new line at tt, at
code 96 but 24.7 ns long so that the fitted period starts 12 ns after the
operating point, give 14.5 dB at that code, 14.7 dB at the best alignment and
16.2 dB with linear taps, with the nonlinear part 35.6, 35.4 and 34.9 dB
below taps 0, 1 and 2. The 16-cell line was not run that long, and slow and
fast were not run that long either, so the settled optimum at those corners
is not known. A canceller or lane bench that fits or compares within a few
nanoseconds of its operating point will read the new line low until its
start is longer or thermally balanced, as the delay bench's PRBS pass is.

6 Limits
========

The line's code-0 delay rose from 140, 167 and 123 ps to 200, 246 and
170 ps at tt, slow and fast, because every short cell keeps its own fixed
delay. With the 230 ps transmitter latency of the lane, model and
suppression benches, the coupled path (about 200 ps of line delay at slow)
falls below the line's range at slow. The fits of section 5 ran with 300 ps,
which puts the coupled path inside the range at every corner. The codes files
of those benches set the latency and must be made again with it, as they
must for any change of the line.

The cells switch 0.14 V and the DAC's units have a quarter of their former
gate area. Neither bench here draws mismatch, so the duty-cycle distortion
from the cells' offsets and the DAC's unit errors are not measured. Each
cell's pair offset moves its edges by about 0.1 ps per mV.

The first operating point of every run of the line prints one
"temperature limiting function received NaN" note during gmin stepping,
which then completes.

7 Monitor delay
===============

The monitor comparator's clock is taken from the clock pins through eleven
``delay_cell`` stages on their own ``delay_dac`` and a ``clk_follower`` to
the slicer. Each stage runs at 0.4 mA on a 2.4 um rppd load with a 5/1 um
varactor per side. The chain must move the sampling instant over at least
one UI (100 ps) at every corner, the crossed corners included, so its
shortest range sets the number of stages. Ten stages gave 97.9 ps at
``slow_cold`` and 101.0 ps at ``slow_bcs``. The eleventh adds 0.4 mA from
``vcc`` in the ``vcc_slice`` group, about 0.1 pJ/bit. The next table gives
the monitor delay at codes 0 and 127 from the ``delay`` runs of section 2.

.. list-table:: Monitor delay, delay bench
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Code 0
     - Code 127
     - ``monitor_range_ps``
   * - tt
     - 160.0 ps
     - 298.8 ps
     - 138.8 ps
   * - slow
     - 187.8 ps
     - 305.8 ps
     - 118.0 ps
   * - fast
     - 141.2 ps
     - 299.5 ps
     - 158.3 ps
   * - slow_cold
     - 171.6 ps
     - 279.5 ps
     - 107.9 ps
   * - fast_hot
     - 154.2 ps
     - 289.5 ps
     - 135.2 ps
   * - slow_bcs
     - 167.5 ps
     - 278.8 ps
     - 111.3 ps
   * - fast_wcs
     - 161.2 ps
     - 329.1 ps
     - 167.8 ps

The bench loads the chain with a clock follower alone. A hand deck of its
monitor pass with the lane's ``clk_follower`` and ``comparator`` behind the
chain, and a differential input of 10 mV that changes sign every clock
period, was run with ngspice on the same corner libraries. Every run gave
six full-swing output transitions in six clock periods between 0.9 and
2.1 ns. The next table gives the clock at the slicer's pins between 0.9 and
2.1 ns and the clock-to-output delay, at code 127.

.. list-table:: Monitor clock at the slicer, code 127, hand deck
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Clock, least
     - Clock, most
     - Clock to output
   * - tt
     - -0.198 V
     - 0.201 V
     - 22.3 ps
   * - slow
     - -0.210 V
     - 0.211 V
     - 32.5 ps
   * - fast
     - -0.217 V
     - 0.135 V
     - 18.0 ps
   * - slow_cold
     - -0.221 V
     - 0.224 V
     - 22.7 ps
   * - fast_hot
     - -0.188 V
     - 0.190 V
     - 24.6 ps
   * - slow_bcs
     - -0.189 V
     - 0.192 V
     - 30.6 ps
   * - fast_wcs
     - -0.279 V
     - 0.072 V
     - 29.4 ps

At code 0 the clock swings 0.24 to 0.29 V each way at every corner, and the
clock-to-output delay is 16.5 to 31.6 ps. At ``slow_bcs`` and ``fast_wcs``
the code-0 runs of this deck needed a 15 ns pseudo-transient start, because
its plain operating point failed there.

At ``fast`` and ``fast_wcs`` the clock at the slicer starts with a negative
offset after the static start, which decays over nanoseconds. At
``fast_wcs`` and code 127 it swings -0.24 to +0.14 V 9 ns after the start.
The offset comes from the comparator's load, because the deck without the
comparator (ten 6 um stages at ``fast``) swings symmetrically from 1 ns, and
its cause was not found.
With 6 um varactors in ten stages, which reach the same range, the clock at
``fast_wcs`` and code 127 stayed below zero for about 5 ns and the
comparator did not toggle until then, so the range is made with a stage
more, not a slower one. No lane was run with the eleven-stage chain.

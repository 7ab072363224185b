==========================
Vanext crossed corners
==========================

1 Corners
=========

The locked corners pair slow transistors with slow passives at 100 C on low
supplies, and fast with fast at 0 C on high supplies. The specification's
ranges also allow the crossings below, and each block's shortest bench was
run once at each of them with ``make crossed``, outside CI. Each crossing is
a configuration in ``corners/`` that adds one corner to
``signoff/vanext.toml``. The next table gives the four crossings.

.. list-table:: Crossed corners
   :header-rows: 1
   :widths: 16 12 12 14 12 12 10

   * - Corner
     - MOS
     - HBT
     - rppd, MIM
     - vdd
     - vcc
     - Temp
   * - ``slow_cold``
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 2.375 V
     - 0 C
   * - ``fast_hot``
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 100 C
   * - ``slow_bcs``
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 100 C
   * - ``fast_wcs``
     - ff
     - bcs
     - wcs
     - 1.26 V
     - 2.625 V
     - 0 C

2 Results
=========

Every result below is from the schematic, with ``signoff sim`` on the
crossed configuration, on the tree of the commit that adds this document.
The ``vga``, ``ctle``, ``sumnode``, ``channel`` and ``comparator`` runs were
made before the lean bias block and the comparators' wider trim step were
merged, and were not repeated with them. The ``bias``, ``dfe_timing``,
``cmos_side`` and ``delay`` runs are on the merged design. The ``delay``
runs at ``slow_bcs`` and ``fast_wcs`` were repeated on 21 December 2026,
after the bench's tap-edge measurement was mended (section 3), with
``signoff sim corners/slow_bcs.toml delay --corner slow_bcs`` and
``signoff sim corners/fast_wcs.toml delay --corner fast_wcs``. The ``bias``
runs were repeated on 23 December 2026 with the tail scheme and the bench of
section 3. The next table gives each bench's outcome and its deciding
figures.

.. list-table:: Crossed-corner runs
   :header-rows: 1
   :widths: 14 22 22 22 22

   * - Bench
     - ``slow_cold``
     - ``fast_hot``
     - ``slow_bcs``
     - ``fast_wcs``
   * - ``bias``
     - missed: mirror error 9.14 % over every tail kind (limit 2), cascoded tails 2.75 %, settling 8.3 ns
     - missed: 10.15 %, cascoded 1.71 %, 6.3 ns
     - missed: 17.31 %, cascoded 2.73 %, 5.8 ns
     - missed: 11.84 %, cascoded 1.83 %, 9.1 ns
   * - ``channel``
     - loss 15.8 dB, NEXT 98.9 mVppd
     - 15.8 dB, 93.7 mVppd
     - 15.8 dB, 93.7 mVppd
     - 15.8 dB, 99.0 mVppd
   * - ``vga``
     - met: 1 dB compression at 0.82 Vppd
     - met: 0.81 Vppd
     - met: 0.78 Vppd
     - met: 0.93 Vppd
   * - ``ctle``
     - peaking 11.4 dB at code 3, compression 0.86 dB at 0.6 Vppd
     - 10.2 dB, 0.69 dB
     - 9.3 dB, 0.60 dB
     - 12.8 dB, 0.95 dB
   * - ``sumnode``
     - bandwidth 14.5 GHz
     - 19.5 GHz
     - 15.5 GHz
     - 17.9 GHz
   * - ``comparator``
     - clock to output 17.7 ps, sensitivity 1.5 mV
     - 15.1 ps, 0.26 mV
     - 18.8 ps, 1.7 mV
     - 15.0 ps, 0.49 mV
   * - ``dfe_timing``
     - met: loop margin 69.3 ps, hold 25.8 ps, 0 errors
     - met: 73.4 ps, 21.1 ps, 0 errors
     - met: 65.5 ps, 26.8 ps, 0 errors
     - met: 74.7 ps, 20.0 ps, 0 errors
   * - ``cmos_side``
     - met: duty 50.3 %, 0 errors
     - met: 51.5 %, 0 errors
     - met: 54.5 %, 0 errors (after the converter fix)
     - met: 50.5 %, 0 errors
   * - ``delay``
     - met: range 126.2 ps, step 2.38 ps, spread 5.87 ps, tap spacing 29.0 ps
     - met: 117.1 ps, 1.66 ps, 2.65 ps, 22.2 ps
     - missed: range 95.4 ps and monitor range 92.0 ps (limits 100), step 1.40 ps, spread 1.91 ps
     - met: range 129.1 ps, step 2.87 ps, spread 5.81 ps over 96 usable codes, tap spacing 22.9 ps, monitor range 163.4 ps

3 Failures and what was done
============================

The comparator bench's operating point, an 80 ns pseudo-transient at 100 ps
steps, failed at ``slow_cold`` and ``fast_hot`` ("timestep too small"). It
now takes the lane's 15 ns at 20 ps steps and passes at all four crossings.

The converter bench's Newton operating point failed with NaN in the bias
mirrors at ``slow_cold`` and ``slow_bcs``, and its measurement loops then
ran on empty vectors until the bench's 30-minute limit. It now takes a
pseudo-transient operating point at 10 ps steps, and its loops are bounded
by a count.

With slow transistors against fast passives (``slow_bcs``) the CML-to-CMOS
converter stopped working: its transimpedance stage swung only 0.17 V each
way about its switching point and could not overdrive the cross-coupled
keepers, so the converted clock reached 0.6 V with a 7 % duty cycle and 353
of 720 bits were wrong. The feedback resistor went from 20 to 30 kOhm and
the keepers from 0.13 to 0.5 um length. The duty cycle is now 50.0 to 54.5 %
at the three locked and four crossed corners with no error, the highest at
``slow_bcs``.

The DFE timing bench's pseudo-transient operating point at 20 ps steps hit
NaN in the HBT self-heating at ``fast_hot`` and ``slow_bcs`` in the first
runs, and at 10 ps it failed at the locked slow corner. The start itself is
unchanged, and on the later tree it finds the operating point at 20 ps at
the three locked corners and at all four crossings, with the comparators
behind the summation node's copy and, at ``fast_hot``, also before it.

The bias block misses its own mirror-error row at ``slow_cold`` (3.42 %
against 2 %) and comes close at ``fast_hot`` (1.97 %), in both the first and
the lean design. Every line sits at the same voltage, so the error lies
between the reference unit and the tails' drain level: the series NMOS that
sets each diode's drain does not track the HBT cascode above every tail when
the die is cold on slow MOS. The change below mends the cascoded tails at
``slow_cold``.

A copy of the bias testbench that also prints the drain levels was run with
ngspice on 21 December 2026, on the netlist and corner headers that signoff
had composed. Its final state (the transient at 100 ns) gives the next
table at the locked corners and at two crossings.

.. list-table:: Drain levels behind the mirror error
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Unit tail drain
     - Group diode drain
     - Reference unit drain
     - Mirror error, signed
   * - ``tt``
     - 446 mV
     - 464 mV
     - 334 mV
     - -0.55 %
   * - ``slow``
     - 451 mV
     - 432 mV
     - 301 mV
     - -0.88 %
   * - ``fast``
     - 450 mV
     - 445 mV
     - 368 mV
     - +1.12 %
   * - ``fast_hot``
     - 421 mV
     - 386 mV
     - 330 mV
     - +1.97 %
   * - ``slow_cold``
     - 420 mV
     - 498 mV
     - 297 mV
     - -3.42 %

A least-squares fit of the five errors to the two drain differences (tail
less diode, tail less reference unit) leaves no residual above 0.18 %. It
weighs each 10 mV that the diode's drain sits above the tails' drain at
about -0.37 %, and the reference unit's drain about as much the other way.
With the diode's drain on the tails' level, the fit puts every one of the
five corners within 1.6 %, so a diode drain that tracks the tails' drain
would mend ``slow_cold``. An npn in place of the series NMOS does not fit,
because the line sits only 0.1 to 0.2 V above the tails' drain and the npn
would saturate. A replica tail under its own npn cascode that sets the gate
of the series devices is the candidate. It was neither built nor simulated.

The series devices have since been removed. Every group diode is a plain
diode, and ``vcas`` is one npn Vbe at 300 uA above a unit Vgs, so a
cascode's emitter sits at its diode's drain. The bias bench now carries one
tail of every kind on each line, and ``bias_mirror_error`` is the worst of
them all. Its runs of 23 December 2026 on the schematic
(``signoff sim corners/slow_cold.toml bias --corner slow_cold`` and the
like) give the next table, each figure the worst of its kind.

.. list-table:: Mirror error by tail kind after the change
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Corner
     - Cascoded tails
     - Latch tails
     - DAC units
     - Converter reference
     - Settling
   * - ``tt``
     - 0.92 %
     - 6.89 %
     - 5.61 %
     - 3.53 %
     - 7.13 ns
   * - ``slow``
     - 3.33 %
     - 3.02 %
     - 17.37 %
     - 9.62 %
     - 6.25 ns
   * - ``fast``
     - 2.39 %
     - 11.84 %
     - 9.15 %
     - 2.06 %
     - 8.09 ns
   * - ``slow_cold``
     - 2.75 %
     - 0.71 %
     - 7.14 %
     - 9.14 %
     - 8.31 ns
   * - ``fast_hot``
     - 1.71 %
     - 8.83 %
     - 10.15 %
     - 1.62 %
     - 6.25 ns
   * - ``slow_bcs``
     - 2.73 %
     - 3.06 %
     - 17.31 %
     - 9.59 %
     - 5.81 ns
   * - ``fast_wcs``
     - 1.83 %
     - 11.84 %
     - 9.16 %
     - 2.06 %
     - 9.05 ns

The cascoded tails spread by about 1.8 % between the 0.2 mA and the 1 mA
cascode, and every line still lies about 1.4 % below iref at slow and
0.9 % above at fast, in the sink and the PMOS outputs. The latch tails
cannot take a cascode and the DAC units do not keep their ratio to the unit
over temperature, so the row misses at every corner.

The alignment delay line and the monitor delay both fall short of their
100 ps range with slow transistors against fast passives (``slow_bcs``):
95.4 and 92.0 ps. Their delay is set by the varactor-loaded rppd loads,
which are lowest there, while the slow HBTs at 100 C do not make up for it.
Two more tuned cells in each line, or a wider varactor span, would restore
the range, at about 1.5 mA and a refit of the canceller codes. It is listed
here and not yet mended.

At ``slow_bcs`` every code is usable and the data edge spread is only
1.9 ps, so the range there is set by the tuning span, not by the spread.
The span cannot grow, because the varactors' gate-to-well drop at code 127
(about 1.16 V at the nominal vcc) is already close to the 1.2 V that the DAC keeps it under.
The data line needs about 5 % more tuned range and the monitor line about
9 %, which leaves a larger varactor or more cells. Both cost margin where
the line is limited by its spread: at the locked slow corner the spread is
5.98 ps against 6 ps with 115 usable codes, and a slower cell is expected
to shorten that run. A change of the cell would also need the lane,
canceller and DFE timing benches, which include it, at every locked corner.
The monitor line's varactor is set where the monitor delay places its
cells, not in the cell. No change was built.

At fast transistors against slow passives (``fast_wcs``) the delay bench
stopped on a measurement of its clock pass ("fall0 ... out of interval") at
codes 125 to 127. The window was not the cause: the third and fourth tap-0
crossings lay at 552 and 625 ps, inside the 0.75 ns run. On that longest
line the first pulse after the static start no longer reached the lower
60 % threshold at tap 0, so a second crossing of it, counted from the start
of the run, did not exist. Each tap edge is now timed on the first threshold
crossings from 60 ps before its zero crossing, the window in which the swing
check already looked. The figures at the three locked corners did not change,
and the repeated run at ``fast_wcs`` met every row of the bench (table above).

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

Every result below is from the schematic, from one ``make crossed`` run on
23 December 2026 on commit 54ba123, whose circuits are those of the CI run
of the README. The slicer benches changed after it (their copy of the
summation node is now written from the netlist that each run composes), so
``comparator`` and ``dfe_timing`` were run again at every crossing with
``make crossed`` on commit da9e289, and their rows come from those runs.
Each bench ran as ``signoff sim corners/NAME.toml BENCH --corner NAME``, and
the logs stay in ``build/crossed``. The next table
gives each bench's outcome and its deciding figures.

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
     - 15.8 dB, 98.9 mVppd
   * - ``vga``
     - met: 1 dB compression at 0.80 Vppd
     - met: 0.77 Vppd
     - met: 0.75 Vppd
     - met: 0.91 Vppd
   * - ``ctle``
     - peaking 11.4 dB at code 3, compression 0.75 dB at 0.6 Vppd
     - 10.2 dB, 0.65 dB
     - 9.3 dB, 0.57 dB
     - 12.8 dB, 0.88 dB
   * - ``sumnode``
     - bandwidth 16.0 GHz, output level 1.124 V
     - 21.5 GHz, 1.243 V
     - 16.3 GHz, 1.244 V
     - 20.7 GHz, 1.324 V
   * - ``comparator``
     - clock to output 17.6 ps, sensitivity 3.2 mV, input tail loss 12.6 % at the bottom of a 0.6 Vppd swing
     - 15.1 ps, 0.85 mV, 3.7 %
     - 19.1 ps, 2.9 mV, 3.7 %
     - 14.9 ps, 1.8 mV, 4.1 %
   * - ``dfe_timing``
     - met: loop margin 69.3 ps, setup 116.6 ps, hold 25.7 ps, 0 errors
     - met: 73.1 ps, 114.5 ps, 21.2 ps, 0 errors
     - met: 64.7 ps, 117.1 ps, 27.0 ps, 0 errors
     - met: 74.7 ps, 114.8 ps, 19.9 ps, 0 errors
   * - ``cmos_side``
     - met: duty 50.4 %, 0 errors
     - met: 51.4 %, 0 errors
     - met: 54.5 %, 0 errors
     - met: 50.5 %, 0 errors
   * - ``delay``
     - met: range 117.3 ps, monitor range 106.5 ps, step 1.95 ps, spread 0.60 ps
     - met: 134.9 ps, 135.0 ps, 1.77 ps, 0.86 ps
     - met: 112.6 ps, 111.1 ps, 1.48 ps, 1.10 ps
     - met: 177.1 ps, 167.2 ps, 2.66 ps, 1.48 ps

The slicer benches drive the comparators through a copy of the summation
node, so their input level lies within 4 mV of the ``sumnode`` bench's
output level at every crossing. The ``dfe_timing`` runs on commit da9e289
gave the same figures as those on commit 54ba123 to the digits shown. The one row missed is
``bias_mirror_error``, and the comparator input tails lose more than the
2 % they should keep. Both stand in ``signoff/pending``.

3 Failures and what was done
============================

The next table gives what failed at a crossing, in the order found, and
what was done. Runs before 23 December 2026 were made on earlier trees, and
their figures are kept only where the table names them.

.. list-table:: Failures at the crossed corners
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - Failure and cause
     - Fix
   * - ``comparator``
     - The operating point, an 80 ns pseudo-transient at 100 ps steps, failed at ``slow_cold`` and ``fast_hot`` ("timestep too small").
     - The lane's 15 ns at 20 ps steps. With the comparators behind the summation node's first copy the start failed again at ``fast_hot``, at 20 and at 10 ps. With the copy written from the composed netlist (commit da9e289) the bench runs to its end at every crossing, at 448 to 961 CPU seconds a run.
   * - ``cmos_side``
     - The Newton operating point failed with NaN in the bias mirrors at ``slow_cold`` and ``slow_bcs``, and the measurement loops ran on empty vectors until the 30-minute limit.
     - A pseudo-transient operating point at 10 ps steps, and loops bounded by a count.
   * - ``cmos_side``
     - At ``slow_bcs`` the converter's transimpedance stage swung 0.17 V each way and could not overdrive its keepers, so the clock reached 0.6 V at a 7 % duty cycle and 353 of 720 bits were wrong.
     - Feedback resistor 30 kOhm in place of 20, keepers 0.5 um long in place of 0.13. Duty cycle 50.4 to 54.5 % at every crossing, the highest at ``slow_bcs``.
   * - ``dfe_timing``
     - The pseudo-transient start at 20 ps hit NaN in the HBT self-heating at ``fast_hot`` and ``slow_bcs`` in the first runs, and a 10 ps start failed at the locked slow corner.
     - The start is unchanged. On the later tree it starts at 20 ps at every locked and crossed corner.
   * - ``delay``
     - At ``fast_wcs`` the bench's clock pass found no second crossing of its 60 % threshold at codes 125 to 127, because the first pulse after the static start did not reach it.
     - Each tap edge is timed on the first crossings from 60 ps before its zero crossing. The locked corners' figures did not change.
   * - ``delay``
     - On the 16-cell line the alignment and monitor lines covered 95.4 and 92.0 ps at ``slow_bcs``, and on the 28-cell line the monitor covered 97.9 ps at ``slow_cold``. Their delay is set by the varactor-loaded rppd loads, and the span is fixed by the DAC, whose varactors' gate-to-well drop at code 127 is already 1.04 to 1.26 V.
     - The 28-cell line of the edge-spread fix meets its range at every crossing. The monitor delay has an eleventh cell of the same sizes, 0.4 mA from vcc. Wider varactors met the range too, but at ``fast_wcs`` and code 127 they held the slicer clock below zero for about 5 ns after the static start.
   * - ``bias``
     - The series NMOS that set each group diode's drain from ``vcas`` did not follow the npn cascode's Vbe on a cold die with slow MOS, so the unit tail ran 3.42 % low at ``slow_cold``.
     - Plain group diodes, and ``vcas`` one npn Vbe at 300 uA above a unit Vgs, so a cascoded tail's drain sits at its diode's drain. The cascoded tails lie within 1.71 to 2.75 % at the crossings (table below).
   * - ``bias``
     - With one tail of every kind on each line the bench shows the uncascoded latch tails, the DAC units and the converters' return reference far from their units at every corner.
     - Not mended. The latch tails cannot take an npn cascode, the long narrow DAC units do not keep their ratio to the unit over temperature, and the converter reference drains 0.26 V under its diode at slow (Vanext design failures, section Tails against their diodes).
   * - ``comparator``
     - With the lane's input level the comparator input tails lose 3.7 to 12.6 % of their current at the bottom of a 0.6 Vppd swing at the crossings, the most at ``slow_cold``.
     - Not mended. No tail inside the comparator held 2 % at the lane's level in the runs tried (Vanext design failures, section Slicers at the lane's level).

The next table gives the bias bench's figures by tail kind in the same run,
each the worst of its kind.

.. list-table:: Mirror error by tail kind at the crossings
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Corner
     - Cascoded tails
     - Latch tails
     - DAC units
     - Converter reference
     - Settling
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

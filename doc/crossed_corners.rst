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
``cmos_side`` and ``delay`` runs are on the merged design. The next table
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
     - missed: mirror error 3.42 % (limit 2), settling 7.5 ns
     - met: mirror error 1.97 %, settling 7.7 ns
     - met: 0.52 %, 7.5 ns
     - met: 0.54 %, 8.9 ns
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
     - met: loop margin 69.2 ps, hold 25.8 ps, 0 errors
     - met with a 10 ps pseudo-transient step (see below)
     - met with a 10 ps pseudo-transient step (see below)
     - met: every row
   * - ``cmos_side``
     - met: duty 50.3 %, 0 errors
     - met: 51.5 %, 0 errors
     - met: 54.5 %, 0 errors (after the converter fix)
     - met: 50.5 %, 0 errors
   * - ``delay``
     - met: range 126.2 ps, step 2.38 ps, spread 5.87 ps, tap spacing 29.0 ps
     - met: 117.1 ps, 1.66 ps, 2.65 ps, 22.2 ps
     - missed: range 95.4 ps and monitor range 92.0 ps (limits 100), step 1.40 ps, spread 1.91 ps
     - failed: a measurement of the clock pass found no falling edge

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
NaN in the HBT self-heating at ``fast_hot`` and ``slow_bcs``. At 10 ps steps
it passes at every crossing with every row met, but then fails at the locked
slow corner, so the bench keeps 20 ps and these two crossings stay a listed
failure of the operating point, not of the circuit.

The bias block misses its own mirror-error row at ``slow_cold`` (3.42 %
against 2 %) and comes close at ``fast_hot`` (1.97 %), in both the first and
the lean design. Every line sits at the same voltage, so the error lies
between the reference unit and the tails' drain level: the series NMOS that
sets each diode's drain does not track the HBT cascode above every tail when
the die is cold on slow MOS. An HBT in its place, with its base on ``vcas``,
would track. It is listed here and not yet mended.


The alignment delay line and the monitor delay both fall short of their
100 ps range with slow transistors against fast passives (``slow_bcs``):
95.4 and 92.0 ps. Their delay is set by the varactor-loaded rppd loads,
which are lowest there, while the slow HBTs at 100 C do not make up for it.
Two more tuned cells in each line, or a wider varactor span, would restore
the range, at about 1.5 mA and a refit of the canceller codes. It is listed
here and not yet mended.

At fast transistors against slow passives (``fast_wcs``) the delay bench
stopped on a measurement of its clock pass ("fall0 ... out of interval"), so
no figure was taken there. The clock pass runs 0.75 ns at each code, and
the second falling edge at the first tap most likely falls outside it where
slow passives lengthen the line, but this was not checked. It is listed
here and not yet mended.

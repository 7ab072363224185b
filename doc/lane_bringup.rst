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
the transient, but its operating point held vbn far from settled: the 100 uA
reference charges the gates of every tail and DAC on the line, so the tail
currents rose linearly from about 27 to 50 % of nominal over the run, and the
run at a 0 ps clock phase saw no edge of the word clock. The lane is therefore
not yet closed on transistors, and its rows stand in ``signoff/pending``.

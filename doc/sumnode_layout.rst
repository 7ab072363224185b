=====================================
Vanext summation node floor plan
=====================================

1 Floor plan
============

The summation node (``spice/sumnode.sp``) is planned as one cell of about
61 by 64 um, symmetric about a vertical differential axis with the n side to
the left. The signal flows upward. The CTLE and replica outputs enter at the
bottom edge on Metal5 near the axis and cross the tail bank to the input
followers. The lower pairs sit on the axis between the followers, the quad
array above them, and the loads and output followers at the top, where the
outputs leave for the slicers. Coordinates below are device centres, x from
the axis and y down from the top edge.

Device footprints are the bounding boxes drawn by the kit's own device
generators (the SG13G2 KLayout PCells), listed in the next table.

.. list-table:: Device footprints
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Schematic size
     - Footprint (um)
   * - npn13G2, input followers and their cascodes
     - Nx=1
     - 6.70 x 7.11
   * - npn13G2, VGAs and output stage
     - Nx=2
     - 8.55 x 7.11
   * - rppd load
     - w=4u l=2.8u
     - 4.40 x 4.02
   * - rppd bleed
     - w=1u l=14u
     - 1.40 x 15.22
   * - rppd degeneration
     - w=2u l=1.65u
     - 2.40 x 2.87
   * - sg13_lv_nmos tail unit
     - w=4u l=0.5u ng=2
     - 2.06 x 2.36

The cell is built in horizontal bands. The next table gives each band from
the top edge down, with its devices from left to right.

.. list-table:: Bands of the floor plan
   :header-rows: 1
   :widths: 8 14 78

   * - Band
     - y (um)
     - Contents, left to right (x in um)
   * - A
     - 0 to 2.0
     - vcc strap, fed at the axis
   * - B
     - 2.5 to 9.6
     - ``xqcn`` (-24.0), ``xqon`` (-14.5), dummy rppd (-7.5), ``xrln``
       (-2.5), ``xrlp`` (2.5), dummy rppd (7.5), ``xqop`` (14.5), ``xqcp``
       (24.0)
   * - C1
     - 10.2 to 17.3
     - ``xqv3`` (-13.5), ``xqk3`` (-4.5), ``xqk4`` (4.5), ``xqv4`` (13.5)
   * - C2
     - 17.8 to 24.9
     - ``xqv5`` (-13.5), ``xqk5`` (-4.5), ``xqk6`` (4.5), ``xqv6`` (13.5)
   * - C1, C2
     - 10.2 to 25.4
     - bleed strips beside the quad array: dummy, ``xrvb1``, ``xrvb2``,
       dummy at -19.4, -21.6, -23.8, -26.0, and dummy, ``xrkb1``,
       ``xrkb2``, dummy at 19.4, 21.6, 23.8, 26.0
   * - D
     - 26.0 to 33.1
     - ``xqcvp`` (-21.0), ``xqfvp`` (-13.0), ``xqv1`` (-4.5), ``xqv2``
       (4.5), ``xqfvn`` (13.0), ``xqcvn`` (21.0)
   * - E
     - 33.6 to 40.7
     - ``xqccp`` (-21.0), ``xqfcp`` (-13.0), ``xqk1`` (-4.5), ``xqk2``
       (4.5), ``xqfcn`` (13.0), ``xqccn`` (21.0)
   * - F
     - 41.3 to 46.5
     - ``xrvs`` above ``xrks``, both across the axis
   * - G
     - 47.0 to 61.5
     - tail bank, 5 rows of 26 units at a 2.3 um pitch
   * - H
     - 62.0 to 64.0
     - gnd strap, fed at the axis

The tail bank holds every tail as units of the schematic's device. Its
blocks are given in the next table, columns counted from the left.

.. list-table:: Tail bank
   :header-rows: 1
   :widths: 22 14 64

   * - Block
     - Rows
     - Units
   * - columns 1 and 26
     - 1 to 5
     - dummies
   * - left, columns 2 to 7
     - 1 to 3
     - ``xmon`` (16) and 2 dummies
   * - left, columns 2 to 7
     - 4 and 5
     - ``xmfvp`` and ``xmfcp`` (6 each)
   * - centre, columns 8 to 19
     - 1 to 4
     - ``xmvt1``, ``xmvt2``, ``xmkt1``, ``xmkt2`` (12 each), interleaved
   * - centre, columns 8 to 19
     - 5
     - dummies
   * - right, columns 20 to 25
     - 1 to 5
     - the mirror of the left block: ``xmop``, ``xmfvn`` and ``xmfcn``

The four VGA tails are interleaved in groups of three units, so that each
has its centroid at the centre of the block. With ``xmvt1`` as A, ``xmkt1``
as B, ``xmkt2`` as C and ``xmvt2`` as D, the rows are placed as follows.

.. list-table:: VGA tail interleave, groups of three units
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - Columns 8 to 10
     - 11 to 13
     - 14 to 16
     - 17 to 19
   * - 1
     - A
     - B
     - C
     - D
   * - 2
     - C
     - D
     - A
     - B
   * - 3
     - B
     - A
     - D
     - C
   * - 4
     - D
     - C
     - B
     - A

2 Wire estimates
================

Every internal node carries one capacitor to ground in ``spice/sumnode.sp``,
of 0.17 fF per um of route and 0.5 fF for each device terminal that the
route reaches, rounded to whole fF. The 0.17 fF/um is the kit's routed
Metal2 capacitance in its OpenROAD RC fit (1.69121E-04 pF/um, in
``libs.tech/librelane/config.tcl`` of IHP SG13G2). The kit's Magic extraction
tables (``libs.tech/magic/ihp-sg13g2-extract.tech``, nominal variant) give
Metal2 18.18 aF/um² of area and 34.80 aF/um of fringe capacitance to
substrate, so an isolated line of the 0.20 um minimum width has 0.073 fF/um,
and the fit's figure covers a line with routed neighbours. The summing nodes
are shielded on both sides against the emitter and control lines that run
beside them, and take 0.25 fF/um, the fit plus a second neighbour at 0.5 um
(about 0.08 fF/um from the sidewall term of the same tables). The 0.5 fF a
terminal covers the Metal1 strap and the via stack to Metal3 at a device.

Both nodes of a differential pair are drawn with equal routes, the shorter
one with a jog, so both carry the longer route's estimate. The routes of the
ports inside the cell (the inputs, 40 to 46 um each on Metal5, the controls
and the bias lines) belong to the wiring of the benches and of the lane. The
next table gives each estimate and the route it stands for.

.. list-table:: Wire estimates
   :header-rows: 1
   :widths: 18 52 12 18

   * - Nodes
     - Route
     - Length (um)
     - Estimate
   * - ``vp``, ``vn``, ``cp``, ``cn``
     - follower emitter to the lower-pair base beside it and to the
       cascode collector outside it, in rows D and E
     - 17
     - 4 fF
   * - ``tvp``, ``tvn``, ``tcp``, ``tcn``
     - cascode emitter down the cell's side to its six tail units in rows 4
       and 5 of a side block
     - 39
     - 7 fF
   * - ``vc1``, ``vc2``
     - along quad row C1 (C2) from ``xqv3`` to ``xqv4`` (``xqv5`` to
       ``xqv6``) and on to the bleed, and down to the lower-pair collector
     - 63
     - 13 fF
   * - ``kc1``, ``kc2``
     - along the inner half of the quad row to the bleed, and down to the
       canceller's lower-pair collector in row E
     - 62
     - 12 fF
   * - ``ve1``, ``ve2``
     - lower-pair emitter in row D over row E to the degeneration resistor,
       and the drain straps of 12 units in four groups of the centre block
     - 85
     - 15 fF
   * - ``ke1``, ``ke2``
     - the same from row E
     - 77
     - 14 fF
   * - ``sump``, ``sumn``
     - shielded, the load and the output follower's base to two collectors
       in quad row C1 and, across the array, two in row C2
     - 53
     - 16 fF
   * - ``outp``, ``outn``
     - output follower emitter to the cascode collector and up to the top
       edge
     - 16
     - 4 fF
   * - ``top``, ``ton``
     - output cascode emitter down the cell's side to its 16 tail units
     - 83
     - 15 fF

The summing nodes had 15 fF before the floor plan, and the other nodes had
none. The estimates add 192 fF to the cell.

3 Matching plan
===============

The output offset of the node at the calibration codes comes from random
mismatch, which the kit models for each instance (section 4), and the layout
must add no systematic part to it. Every pair that sets the offset is
therefore placed so that a linear gradient in any direction and a
temperature field symmetric about the axis leave the output unchanged, and
every route that carries a pair's DC current has the same resistance on both
sides. The next table gives the pairs and their placement.

.. list-table:: Matched pairs
   :header-rows: 1
   :widths: 22 48 30

   * - Pair
     - Placement
     - Cancels
   * - victim quad ``xqv3``..``xqv6`` and canceller quad ``xqk3``..``xqk6``
     - one 2 by 4 array, the victim in the outer columns and the canceller
       in the inner ones. In each VGA the two devices that feed ``sumn``
       (``xqv3``, ``xqv6``) lie on one diagonal and the two that feed
       ``sump`` (``xqv4``, ``xqv5``) on the other, so both outputs share one
       centroid, that of the array
     - linear gradients in x and y, and a field symmetric about the axis
   * - loads ``xrlp``, ``xrln``
     - side by side on the axis, same orientation, a dummy rppd outside each
     - a symmetric field, gradients across their 5 um pitch
   * - output followers ``xqop``, ``xqon`` and cascodes ``xqcp``, ``xqcn``
     - mirrored about the axis in band B
     - a symmetric field, which includes their own heat
   * - lower pairs ``xqv1``, ``xqv2`` and ``xqk1``, ``xqk2``
     - each pair side by side on the axis in its own row (D and E)
     - a symmetric field, gradients across 9 um
   * - input followers ``xqfvp``, ``xqfvn`` and ``xqfcp``, ``xqfcn``
     - mirrored about the axis beside their lower pair
     - a symmetric field
   * - bleeds ``xrvb1``, ``xrvb2`` and ``xrkb1``, ``xrkb2``
     - each pair in adjacent strips between dummies, 2.2 um apart
     - gradients to first order
   * - VGA tails ``xmvt1``, ``xmvt2``, ``xmkt1``, ``xmkt2``
     - interleaved in one block with a common centroid (section 1), with
       dummy units at the row ends and a dummy row below
     - linear gradients, and a drop along the gnd strap

The single-device pairs (lower pairs, followers, loads) cannot share a
centroid, so they are placed as close together as their footprints allow,
mirrored so that the heat of the output stage reaches both sides alike.

Routes that carry DC current are drawn as mirror images: the load feeds from
one point of the vcc strap on the axis, each sum trunk and each output
follower's emitter route has the same width and length as its partner, and
the tail bank's sources meet the gnd strap at the axis. A difference of
1 Ohm in the emitter route of an output follower at 1.6 mA adds 1.6 mV at
the output, so these routes need the same care as the devices.

4 Offset contributions
======================

The kit draws the mismatch of each instance on its own: a 10 % sigma of
qarea for every npn13G2 whatever its Nx (about 2.6 mV of Vbe), threshold and
mobility scaled by gate area for the lv NMOS, and sheet resistance, width and
length for rppd. A larger device therefore does not help the HBTs, and the
layout can only keep a systematic part away.

Operating points of the cell alone at the calibration codes were run with
ngspice on the schematic of this tree at tt, outside the project's benches.
The victim control sat at the weight DAC's code-0 levels, the canceller
control at its code-18 levels, the bias at the bias block's levels from ideal
sources, and the CTLE and replica outputs idle at vcc - 0.25 V behind
77 Ohm. The kit's mismatch was
switched on in one group of devices at a time, with 24 seeds each. The next
table gives the rms output offset of each group.

.. list-table:: Output offset at the calibration codes by group, tt, 24 seeds
   :header-rows: 1
   :widths: 60 20 20

   * - Group
     - rms (mV)
     - mean (mV)
   * - every device of the cell
     - 20.9
     - 0.4
   * - victim quad ``xqv3``..``xqv6``
     - 16.1
     - 5.0
   * - input followers ``xqfvp``, ``xqfvn``, ``xqfcp``, ``xqfcn``
     - 6.3
     - -2.8
   * - output followers ``xqop``, ``xqon``
     - 5.6
     - -0.4
   * - canceller lower pair ``xqk1``, ``xqk2``
     - 5.5
     - -0.4
   * - canceller quad ``xqk3``..``xqk6``
     - 4.6
     - 0.8
   * - loads ``xrlp``, ``xrln``
     - 2.7
     - 1.5
   * - canceller tails ``xmkt1``, ``xmkt2``
     - 1.0
     - 0.0
   * - input cascodes and follower tails
     - 0.5
     - 0.1
   * - output cascodes and tails
     - 0.4
     - -0.1
   * - canceller bleeds and degeneration
     - 0.4
     - 0.1
   * - victim lower pair, tails, bleeds and degeneration
     - 0.0
     - 0.0

The groups add in quadrature to 19.7 mV against 20.9 mV with all of them on.
The offset bench's 34 to 43 mV rms also carries the mismatch of the weight
DACs and the bias block, which these runs hold ideal. The victim quad gives
most of the offset, because code 0 balances it where its steering is
steepest, and for the same reason the victim's lower pair, tails and
resistors give none. From its 16.1 mV over four devices of 2.6 mV each, the
output moves about 3 mV for each mV of Vbe in one quad device, so a
temperature difference of 0.1 K between the devices that feed ``sumn`` and
those that feed ``sump`` would add about 1 mV. The diagonal placement of
section 3 cancels that difference for any field symmetric about the axis and
for any linear gradient. The input followers, output followers, the
canceller's lower pair and its quad come next, then the loads.

5 Bench results
===============

The ``sumnode`` and ``suppression`` benches were run with ``signoff sim`` at
tt, slow and fast on the schematic, before the wire estimates (the tree of
commit 2c23712) and with them. The suppression bench read the codes of
``lane/model_codes.toml``, which the model found on the tree before the
estimates, so the canceller was not trained again. The next table gives the
figures.

.. list-table:: Bench figures before and with the wire estimates, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - ``bw_ghz``, unity victim weight, before
     - 16.92
     - 13.44
     - 20.91
   * - ``bw_ghz``, with the estimates
     - 18.50
     - 14.31
     - 23.51
   * - ``victim_bw_full_ghz``, before and with
     - 17.06, 18.66
     - 13.50, 14.37
     - 21.09, 23.73
   * - ``canceller_bw_full_ghz``, before and with
     - 17.06, 18.48
     - 13.50, 14.27
     - 21.09, 23.45
   * - ``next_suppression_db``, before
     - 13.34
     - 13.62
     - 14.61
   * - ``next_suppression_db``, with the estimates
     - 13.10
     - 13.59
     - 14.43
   * - NEXT off and on (mVppd), before
     - 300.4, 64.7
     - 280.1, 58.4
     - 294.3, 54.7
   * - NEXT off and on (mVppd), with the estimates
     - 303.4, 67.2
     - 283.1, 59.2
     - 297.4, 56.5

The gains at 100 MHz moved by less than 0.001 dB, the unity control by less
than 0.01 mV and the supply current by less than 0.01 mA. The bandwidth rose because the capacitance of the
degeneration nodes (``ve1``, ``ve2``, ``ke1``, ``ke2``) bypasses the
degeneration resistor at high frequency and lifts the VGA's
transconductance. The response does not peak (its maximum stays within
0.01 dB of its 100 MHz value at tt). Runs of the bench's own deck at tt with
some estimates set to 0.001 fF separate the two effects: the degeneration
nodes' estimates alone give 19.49 GHz, and every estimate but those gives
16.25 GHz, so the other nodes cost 0.67 GHz (4 %). The drawn block's
bandwidth therefore depends on the capacitance of its emitter routes, and a
layout with less of it than planned will come out lower, towards 16.2 GHz at
tt. Every figure stays far above the 7 GHz of ``sumnode_bandwidth``.

The suppression fell by 0.24, 0.03 and 0.18 dB at tt, slow and fast and
still meets ``next_suppression`` (12 dB). The wider victim path passes about
1 % more NEXT, and the residual at the same codes grew by 1.5 to 3.9 %.

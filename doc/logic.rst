=====================
Vanext slice logic
=====================

1 Design
========

The slice logic brings the receiver up and keeps it running. It calibrates
the offsets of the five comparators, finds the aggressor's lag and the
canceller's delay code, adapts the three tap weights, locks a PRBS checker and
then tracks the coupled path in mission mode. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, and runs on ``clk156``
(156.25 MHz) apart from the pairing half of the gearbox, which runs on
``clk312``. ``rst_n`` asserts asynchronously and is released synchronously in
each clock domain. The modules are listed in the next table.

=======================  ==========================================================================
Module                   Function
=======================  ==========================================================================
``vx_ctrl``              top level, reset synchronisers, comparator observation during calibration
``vx_regs``              APB register block, code outputs with their complements, overrides
``vx_seq``               bring-up sequencer with a time-out on every bring-up state
``vx_offset_cal``        linear trim search of the five comparators
``vx_canceller_train``   trainer top: word history, sample sums, shared state, choice of engine
``vx_phase_sweep``       monitor codes that sample the UI evenly
``vx_lag_search``        monitor alignment and lag search at every phase
``vx_delay_search``      tap cursor vectors, delay search, adaptation and tracking
``vx_tap_solver``        Gram matrix of the cursor vectors and the weight steps
``vx_multiply``          unsigned product with one adder a pipeline stage
``vx_canceller_pkg``     run codes, sample masks and the shared state of the trainer
``vx_prbs``              PRBS7 and PRBS31 generator and checker on 64-bit words, error and bit counters
``vx_gearbox``           32 data, 4 monitor and 32 aggressor bits at 312.5 MHz to 64, 8 and 64 at 156.25 MHz
=======================  ==========================================================================

Bit 0 of every word is the earliest bit. The gearbox pairs two ``clk312``
words as ``{second, first}``, so the 64-bit word stays in arrival order
whichever ``clk312`` edge its pairing starts on.

2 Ports of vx_ctrl
==================

The ports of the top level are listed in the next table. Signed codes are
two's complement. The lane's weight pins (``w0s`` to ``w2s`` and ``vws`` with
their magnitude bits) take sign and magnitude, the sign set for a negative
weight, so ``tap0`` to ``tap2`` and ``victim_code`` are converted between
``vx_ctrl`` and the lane. A weight or the victim code of -32 is never driven.

=======================================================  =====  ====================================================
Port                                                     Width  Function
=======================================================  =====  ====================================================
``clk312``, ``clk156``                                   1      clocks, ``clk156`` rises with every second ``clk312`` edge
``rst_n``                                                1      reset, active low
``auto_start``                                           1      starts a bring-up after reset without a register write
``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``,       APB    register access on ``clk156``, ``pready`` always high,
``pwdata``, ``prdata``, ``pready``, ``pslverr``                 ``pslverr`` on an unmapped address
``word[31:0]``, ``mon[3:0]``, ``agg_word[31:0]``         68     slice words on ``clk312``
``ctle_peak``                                            2      CTLE and replica peaking
``delay_code``                                           7      canceller alignment delay
``tap0``, ``tap1``, ``tap2``                             6      tap weights, -31..31
``victim_code``                                          6      victim VGA, 0 during calibration and tap timing
``canceller_code``                                       5      canceller VGA, the TRAINGAIN code in states 5 and 6
``h1``                                                   8      DFE threshold code
``thr0`` .. ``thr3``, ``thr0_b`` .. ``thr3_b``           8      thresholds of evp, evn, odp, odn (+h1, -h1, +h1, -h1) and complements
``trim0`` .. ``trim3``, ``trim0_b`` .. ``trim3_b``       7      trims of evp, evn, odp, odn (-64..63) and complements
``mon_threshold``, ``mon_threshold_b``                   8      monitor threshold and complement
``mon_trim``, ``mon_trim_b``                             7      monitor trim and complement
``mon_delay``                                            7      monitor phase delay
``state``, ``status``                                    4      sequencer state and status code (section 4)
``mission``, ``error``, ``prbs_locked``                  1      state flags and checker lock
``pattern[63:0]``                                        64     PRBS generator word, bit 0 first
=======================================================  =====  ====================================================

3 Register map
==============

Every register is 32 bits wide at a word address. The reset values give a
bring-up at 156.25 MHz within the 1 ms that the specification allows for
calibration and training, and the time-outs of the seven bring-up states add
up to 2440 units (999.4 us), so no bring-up can pass 1 ms either. CYCLES reports
the time that a bring-up took. Time-outs count units of 64 ``clk156`` cycles
(0.41 us).

TO_OFFSET covers the longest offset calibration, in which every unit walks
from 0 to -64 in 65 steps. With the reset values of CAL a step takes 21
cycles on a DFE comparator, which gives 32 decisions a cycle, and 27 on the
monitor, which gives 8, so the walk takes 4 x 65 x 21 + 65 x 27 = 7215 cycles,
or 113 units (46.3 us in the logic bench) with the parity search before it.
The reset value of 128 units (52.4 us) leaves 13 % of margin.

Log2 fields set a number of samples as a power of two and must not
exceed 14. The registers are listed in the next table.

=======  ===========  ==========================================================================  ============
Address  Name         Fields                                                                      Reset
=======  ===========  ==========================================================================  ============
0x00     CONTROL      0 start (pulse), 1 restart to idle (pulse), 2 tracking enable,              0x044
                      3 PRBS31, 4 invert PRBS, 5 clear counters (pulse), 6 generator enable,
                      8 checker on outside the sequence
0x04     STATUS       3:0 state, 7:4 status code, 10:8 failing unit, 12 mission, 13 error,        read only
                      14 PRBS locked, 15 even comparators on odd word bits
0x08     ANALOG       1:0 ctle_peak, 13:8 victim_code, 20:16 canceller_code, 31:24 h1             ctle 3, victim 18,
                                                                                                  canceller 18, h1 7
0x0C     TRIM         6:0 evp, 14:8 evn, 22:16 odp, 30:24 odn (written by calibration)            0
0x10     MONITOR      6:0 mon_trim, 15:8 mon_threshold, 22:16 mon_delay (written by training)     delay 64
0x14     CANCELLER    6:0 delay_code, 13:8 tap0, 21:16 tap1, 29:24 tap2 (written by training)     delay 64
0x18     LAG          7:0 lag, 10:8 phase of the peak, 31:16 peak correlation                     read only
0x1C     RESULT       15:0 residual score of the best code, 22:16 best code,                      read only
                      30:24 accepted codes
0x20     TO_RESET     15:0 time-out of the reset state                                            4
0x24     TO_BIAS      15:0 time-out of bias settling                                              8
0x28     TO_OFFSET    15:0 time-out of offset calibration                                         128
0x2C     TO_LAG       15:0 time-out of the phase sweep and lag search                             720
0x30     TO_DELAY     15:0 time-out of the delay search                                           1260
0x34     TO_ADAPT     15:0 time-out of tap adaptation                                             280
0x38     TO_LOCK      15:0 time-out of PRBS lock                                                  40
0x3C     BRINGUP      7:0 cycles in reset, 31:16 cycles of bias settling                          16, 156
0x40     CAL          7:0 decisions for a majority, 15:8 settle cycles after a trim step          64, 16
0x44     LEVEL        7:0 start of the data level, 11:8 log2 samples a level step                 60, 3
0x48     LAGCFG       4:0 log2 samples a lag group, 31:16 smallest accepted peak                  9, 24
0x4C     PHASE        6:0 first code of the phase sweep, 14:8 spacing of the phases in ps,        0, 17, 6, 2, 10
                      18:16 number of phases, 21:20 log2 code step of the sweep,
                      31:24 settle cycles after a code change
0x50     DELAYCFG     6:0 first code, 14:8 last code, 19:16 coarse step, 23:20 fine step (0 off)  0, 127, 8, 2
0x54     ADAPT        3:0 log2 samples a phase visit of the search, 11:4 rounds at each           6, 3, 16, 2,
                      candidate code, 19:12 rounds of the final adaptation, 23:20 rounds          2, 7
                      averaged at each candidate, 27:24 extra log2 samples of the cursors
                      at the chosen code, 31:28 log2 samples a phase visit of the final
                      adaptation
0x58     SELECT       7:4 rail margin in quarter codes (0 off), 12:8 log2 samples of each         0, 7, 0, 1, 2,
                      score, 17:16 log2 of the first sign step, 23:20 rounds at each sign         4
                      step, 27:24 extra log2 samples of each score of the fine pass,
                      31:28 step scale of the solved steps
0x5C     TIMING       4:0 log2 samples of the monitor alignment, 12:8 tap timing weight,          6, 31, 8, 3, 2,
                      20:16 log2 samples of the cursor vectors, 27:24 right shift of their        2
                      correlations, 29:28 log2 of the threshold step of the dither,
                      31:30 dither of the adaptation, steps of 2^(n-1) codes (0 off)
0x60     LOCKCFG      15:0 clean words for lock                                                   64
0x64     TRACK        3:0 log2 samples a mission phase visit, 11:8 drift threshold,               7, 2, 4
                      31:16 rounds between delay moves
0x68     TRAINGAIN    4:0 canceller VGA code during the delay search and the tap adaptation,      0
                      8 enable (the ANALOG code otherwise)
0x6C     ERRORS       PRBS errors since the last clear, saturating                                read only
0x70     BITS_LOW     checked bits, low word                                                      read only
0x74     BITS_HIGH    15:0 checked bits, high part                                                read only
0x78     CYCLES       ``clk156`` cycles from the reset state to mission or error                  read only
=======  ===========  ==========================================================================  ============

An engine writes the trim, monitor and canceller registers only while its own
state runs, and a write by the engine wins over an APB write in the same
cycle. Codes written by hand stay in place while the sequencer is idle or in
the error state, and in mission while tracking is off, so the slice can run
on hand-set codes with the checker turned on by CONTROL bit 8.

4 Sequencer
===========

A bring-up starts from the idle state on a start pulse or with
``auto_start`` high. Each bring-up state has its own time-out register, and
a time-out or a failure stops the sequencer in the error state with a status
code. It never reaches mission mode from there, and a restart pulse returns
it to idle. The idle, reset and error states hold every engine in its own
reset, so after a time-out in any state no engine is left running or writing
codes, and a restart followed by a start brings the slice up again. The
results of the last run (LAG, RESULT) are kept until the next run starts. The
states are listed in the next table.

=====  ==============  ===============  =======================================================
Code   State           Time-out         Leaves when
=====  ==============  ===============  =======================================================
0      idle            none             start pulse or ``auto_start``
1      reset           TO_RESET         the reset cycles have passed, engines cleared
2      bias settle     TO_BIAS          the bias settling cycles have passed
3      offset cal      TO_OFFSET        every comparator is trimmed, or one fails
4      lag search      TO_LAG           the lag is found, or no peak reaches the smallest peak
5      delay search    TO_DELAY         the best accepted code is chosen, or every code is rejected
6      tap adaptation  TO_ADAPT         the final adaptation ends
7      PRBS lock       TO_LOCK          the checker locks
8      mission         none             restart
9      error           none             restart
=====  ==============  ===============  =======================================================

The status code holds the state number after a time-out in that state. The
failures have their own codes, listed in the next table.

======  ============================================================================
Status  Meaning
======  ============================================================================
0       no error
1..7    time-out in the state of that number
10      offset calibration failed, the failing unit is in STATUS 10:8
11      lag search found no peak of at least the smallest accepted peak
12      delay search rejected every candidate code
======  ============================================================================

5 Offset calibration
====================

The victim VGA code is held at zero, so every slicer input sits at common
mode, and the monitor threshold at zero. The word boundary can fall on
either parity, so the even comparators are located first. With evp and evn
forced to decide 0 (threshold +127) and odp and odn to decide 1 (threshold
-128), the even bits of the word read 0. These thresholds lie about 270 mV
from zero at the typical corner, beyond the trim range of about 190 mV, so a
comparator that is not trimmed yet still decides as forced.

A p comparator is seen on every bit that follows a one while both n
comparators are forced to decide 1, and an n comparator on every bit that
follows a zero while both p comparators are forced to decide 0. Note that a p
comparator forced to 1 would hide the n comparators, because the DFE would
then select it after every bit. The monitor comparator is seen on ``mon``.

Each unit is searched from trim 0 in the order evp, evn, odp, odn, monitor.
A positive trim raises the comparator's threshold, so a majority of ones
steps the trim up and a majority of zeros steps it down until the majority
changes, and the code at the change is kept. A unit whose trim reaches -64 or
+63 without a change fails, and its number (0 evp to 4 monitor) is reported.
``vx_offset_cal`` can be driven alone, from a table of offsets for example.
Its ports are listed in the next table.

==================  =====  ======  ===========================================================
Port                Width  Dir     Function
==================  =====  ======  ===========================================================
``clk``, ``rst_n``  1      in      clock and asynchronous reset
``clear``           1      in      returns the search to idle, trims kept
``start``           1      in      pulse, starts with unit 0 and clears every trim
``decisions``       8      in      decisions that make one majority
``settle``          8      in      cycles ignored after each trim step
``sample_valid``    1      in      the counts below are valid in this cycle
``sample_count``    7      in      decisions of the unit under test seen in this cycle
``sample_ones``     7      in      how many of them were ones
``unit``            3      out     unit under test
``busy``            1      out     search running
``done``, ``fail``  1      out     held until the next start
``fail_unit``       3      out     unit whose trim reached an end
``trim0..trim4``    7      out     trim codes of evp, evn, odp, odn and the monitor
==================  =====  ======  ===========================================================

A tie counts as a majority of zeros. A single comparator decision per cycle
is a count of 1 with ones of 0 or 1.

6 Canceller training
====================

6.1 Monitor phases
------------------

The monitor phases must sample the UI evenly, so that at some phase every
pair of taps carries different aggressor bits. The monitor delay against its
code is far from linear (about 0.25 ps a code at the low end and 1.6 ps at
the high end at the typical corner), so the codes are found by measurement.
The lag search starts with a sweep of the monitor code from the first code
in steps of four codes. At each code the monitor is aligned to its data bit
as in 6.2, and the monitor threshold then tracks the median slicer input of
a one that has a zero before it and a one after it, and then of a one that
has a one before it and a zero after it. The difference of the two levels
is twice the later neighbour's cursor less the earlier neighbour's. It rises
steadily with the sampling instant and falls back by its whole range where
the sample passes to the next data bit. The sum of the two levels is twice
the main cursor.

Each tracker steps by one threshold code on a majority of eight samples and
is averaged over 16 steps after its third reversal, because the NEXT of the
untrained canceller spreads the levels. Between neighbouring codes the
change of the difference, corrected by the whole range at the jump, is
weighted by the square of the main cursor. The difference changes about
twice as fast near the ends of the UI, where the main cursor is low, as in
its middle. The weight brings the sum closer to a linear function of time,
but the phases still land several picoseconds from their targets. One UI is
the weighted distance from the first code to the code where the difference
returns to its first value after the jump, and the whole sweep stands in
for it when the monitor delay range is shorter than one UI. Each phase k
takes the sweep code nearest k times the phase spacing. The sweep takes
about 143 us in the model at the typical corner.

6.2 Monitor alignment and lag search
------------------------------------

The retimer and the CMOS 1:4 deliver the monitor sample some bits after the
decision of the data bit that it is tagged to (about 9 UI in the model at
the typical corner), and the delay changes with the monitor phase. At each
of the monitor phases the trainer therefore first sets the monitor threshold
to zero and correlates the monitor with the data bits 8j to 8j + 15, and the
best match gives that phase's data bit. The error sign is the monitor's
decision against the data level on samples whose data bit is a one that
follows a one, which takes the first post-cursor, the largest term of the
victim's own ISI, out of the error. The data level of each phase tracks those
samples in steps of one threshold code.

With all weights at zero, the lag search then correlates the error sign with
the aggressor bits at lags -40 to +40 in nine groups of nine lags, at every
monitor phase, because the NEXT pulse can fall between the samples of one
phase. The lag with the largest correlation magnitude is kept. A lag L pairs
the sample tagged to data bit n with aggressor bit n - L.

6.3 Tap cursor vectors
----------------------

The delay search and the adaptation work on one objective: the correlation
of the error sign with the aggressor bits at the nine lags around the found
lag (the found lag and four either side), at every monitor phase. That
correlation is the residual NEXT cursor at each lag and phase, scaled by the
slicer's gain at that phase. Each weight moves on the correlation projected
on its own tap's cursor vector, so two taps that carry the same aggressor bit
at one phase are told apart at the phases where they do not.

At each candidate delay code the trainer measures the three cursor vectors.
The victim VGA goes to zero gain, one tap at a time is set to the timing
weight, and the monitor's decisions are correlated with the aggressor bits at
the nine lags, at every phase. A fixed threshold would only report which bit
the tap's largest cursor carries, because that cursor decides the sign of
almost every sample. The monitor threshold therefore runs a sawtooth of 32
cycles over plus and minus 64 codes (about 140 mV at the typical corner, a
little more than a tap's largest cursor at full weight), and the correlation
then grows in proportion to each cursor. The correlations are shifted to
6-bit signed codes (TIMING 27:24). With the reset values a measurement takes
256 samples at each tap and phase, and four times as many at the chosen code,
where the final adaptation uses them.

6.4 Adaptation
--------------

The adaptation visits the phases in turn. At each visit the error sign is
correlated with the aggressor bits at the nine lags over a block of samples,
and the correlation is projected on each tap's cursor vector at that phase by
three multipliers, one lag a cycle. The gradient of each weight is the sum of
every phase's last projection, and the weights step after every visit, so an
update waits for one block and not for a round of all phases.

With taps 25 ps apart the three cursor vectors are nearly parallel (the
smallest eigenvalue of their Gram matrix is about 1.5 % of the largest at the
typical corner), so steps along each tap's own projection move the weights
together and hardly along their differences, and sign steps left the weights
several codes from the optimum along that direction. The step is therefore
the gradient multiplied by the inverse of the Gram matrix of the measured
cursor vectors, which ``vx_tap_solver`` forms once per code from the stored
vectors as its adjugate and determinant. The division by the determinant is a
right shift by the position of its leading one, less the step scale (SELECT
31:28), so each step is a quarter to a half of the solved correction, and no
step exceeds two codes. The weights carry six fraction bits between steps.
A tap on its rail that the step would push further is held, and the other
taps take the step of the smaller system without it. A Gram matrix whose
determinant is not positive falls back to sign steps of each tap's own
projection (SELECT 17:16 and 23:20).

The weights of each candidate start from those of the code before it, and
over the last rounds (ADAPT 23:20) each weight is averaged. A code where an
averaged weight exceeds 31 less the rail margin in magnitude is rejected when
the margin is set. The margin is zero at reset, because the score below
already charges a weight held on its rail with the residual it leaves.

The threshold of the adaptation runs the same 32-cycle sawtooth around each
phase's data level, over plus and minus 32 codes with the reset value of
TIMING 31:30 (about 67 mV at the typical corner). Without it the error sign
weights each phase by the slicer's gain there, which is highest where the
victim's own ISI is narrowest, and the weights settle where that weighted
residual is least rather than the residual across the UI. In the model at
the typical corner a dither of plus and minus 16 codes raised the quiet
suppression at the trained codes from 9.7 to 12.2 dB (seed 1, no drawn
offsets). The dither was widened to plus and minus 32 codes together with
the score's dither of section 6.6.

6.5 Canceller gain during training
----------------------------------

The victim path compresses, and the canceller is added behind it. On the
samples that the adaptation uses (a one after a one, across the UI) the
path passes the NEXT at about 0.81 to 0.83 of its quiet gain in the model,
so weights trained there cancel only that part of the quiet NEXT, and the
quiet suppression at those weights is 6 to 8 dB. During the delay search
and the tap adaptation (states 5 and 6) the canceller VGA therefore runs at
the TRAINGAIN code, whose gain is that fraction of the unity code's. The
weights then fit the quiet NEXT when the ANALOG code returns after training.
The code is a host setting taken from the model's extraction, as h1 is. The
benches take it as the largest code whose gain against the unity code is at
most the least-squares ratio of the NEXT as the compressed path passes it to
the NEXT at the unity gain, over ones that follow a one at instants 10 ps
apart across the UI. Rounding down was kept because the adaptation settles a
little short of the least-squares weights. The codes are 13, 18 and 11 on
the model parameters of the typical, slow and fast corners, against unity
codes of 18, 25 and 15.

The canceller VGA was kept as the handle because it scales the three taps
together and is identical to the victim VGA, so the ratio is one register
value. Scaling the weights in the logic was not kept, because the weight
gain compresses above about 5 codes and the logic steps codes, not gains.
Training on samples near the data crossings alone, where the path is nearly
linear, loses 1 to 4 dB of fit with the aggressor phase.

Note that mission tracking adapts at the ANALOG code with the victim active,
so it pulls the weights back to the compressed NEXT within a few
microseconds. With TRAINGAIN set, tracking (CONTROL bit 2) must stay off
until it carries the same correction, and the model bench runs mission with
it off.

6.6 Delay search
----------------

Each candidate code is scored by its own residual: with the weights set to
their averages, the error sign is correlated with the aggressor bits at the
nine lags at every phase, over the same number of samples at every code
(SELECT 12:8), and the squared correlations are summed. The sum tracks the
residual NEXT energy as the monitor sees it, because the victim's own ISI is
uncorrelated with the aggressor. The code with the lowest score is kept. The
threshold runs the adaptation's sawtooth about each phase's data level
while the score is taken, so the score too weighs the residual alike at
every phase rather than by the slicer's gain there.

The candidate codes run from the first to the last code in coarse steps. A
fine pass then steps through the codes on the coarse winner's grid within
half a coarse step of it, the winner included and measured again, starting
from the winner's weights, and the best code of the fine pass is kept. Each
score of the fine pass takes four times the samples (SELECT 27:24), because
the fine codes' residuals differ by less than the counting noise of a coarse
score. With the reset values the search visits 21 codes in about 453 us at
the typical corner (416 us with the coarse pass's samples in the fine pass).

Without the score's dither each phase was weighted by the slicer's gain
there, which is highest where the victim's own ISI at the monitor is lowest,
and the search ranked codes differently from a residual energy taken evenly
across the UI, which is what the logic bench judges (section 9). The score's
dither, the fine pass's samples and the adaptation's wider dither were
compared on the training of the model bench, run outside the sign-off flow
on this tree's parameter files of the typical, slow and fast corners without
drawn offsets, at model seeds 1 to 8. The quiet suppression at the trained
codes is given in the next table as the mean over the eight seeds and, in
brackets, the least.

===================================  ============  ============  ============
Search                               tt (dB)       slow (dB)     fast (dB)
===================================  ============  ============  ============
undithered score, coarse samples     8.4 (4.0)     8.0 (3.7)     9.0 (7.6)
reset values of this section         10.1 (5.5)    9.2 (6.7)     9.8 (8.2)
model's best code and weights        13.2          11.2          11.7
===================================  ============  ============  ============

The delay search still lands up to 8 codes from the best code at some
seeds, and at a fixed code the final weights move by up to 4 codes with the
seed along the weakest direction of the taps' Gram matrix, which costs up to
3 dB at the typical corner.

6.7 Final adaptation and tracking
---------------------------------

At the chosen code the cursor vectors are measured again with four times the
samples and the final adaptation runs for its own number of rounds, with
longer blocks than the search. It ends with the weights set to their averages
over its second half.

In mission mode the adaptation goes on with longer blocks still, with the
cursor vectors of the chosen code. After every weight step the trainer adds
the difference between ``|tap2| - |tap0|`` and its value at mission entry to
a drift sum. After the set number of rounds it moves the delay code one step
up when the mean drift is at least the drift threshold and one step down when
it is at most minus the threshold, and starts a new sum. A larger delay code
delays the canceller, so a coupled path that grows slower with temperature is
followed. The cursor vectors are not measured again in mission mode, because
that needs the victim VGA at zero gain. Tracking runs only while CONTROL bit 2
is set, and it starts from the codes in the CANCELLER register, so codes
written by hand while it was off are where it starts.

6.8 Training time
-----------------

The time of each step of a bring-up on the typical model parameters is given
in the next table, with the time-out that bounds it. The sweep and lag search
come from the logic bench's case lag_seed6 and the later steps from its case
delay_middle at seed 3 (model, commit 8db25fc), except the delay search,
which comes from a training on the typical parameter file of this tree at
model seed 1 with the reset values of section 6.6.

=====================  ==========  ============================
Step                   Time (us)   Time-out (us)
=====================  ==========  ============================
reset and bias         1.2         1.6 and 3.3
offset calibration     2.5         52.4
phase sweep            143         294.9 (with the lag search)
lag search             105
delay search           453         516.1
tap adaptation         90          114.7
PRBS lock              0.4         16.4
total                  795         999.4
=====================  ==========  ============================

On the model bench's own parameter files the training takes 822.0, 782.2
and 797.6 us at the typical, slow and fast corners (``train_time_us``,
model, drawn offsets, seed 1, ``signoff sim`` of ``model`` on this tree).

The codes trained without drawn offsets, which the model bench passes to
the lane, are compared with the model's own best codes in the next table.
The best codes come from every delay code and the integer weights near the
least-squares fit, scored by the model's quiet suppression. The trained
codes come from ``signoff sim`` runs of ``model`` on this tree, whose
parameter files are those of the best codes.

======  ==================  ===============  ==================  ===============
Corner  Best codes          Best (dB)        Trained codes       Trained (dB)
======  ==================  ===============  ==================  ===============
tt      98; -8, -1, 10      13.2             98; -9, 0, 11       11.7
slow    59; -4, -11, 19     11.2             60; -4, -11, 21     10.4
fast    105; -6, -5, 14     11.7             110; -11, 5, 6      8.9
======  ==================  ===============  ==================  ===============

The delay search lands 0, 1 and 5 codes from the best code, where the
chosen code's own optimum is 13.2, 11.2 and 10.0 dB at the typical, slow and
fast corners, and the weights lose another 1.5, 0.8 and 1.1 dB. Over the
model seeds of section 6.6 the result moves by several dB, so the seed-1
codes that the lane takes are one draw of that spread.

7 PRBS generator and checker
============================

Both sequences follow a[n] = a[n-p] xor a[n-q] (x^7 + x^6 + 1 and
x^31 + x^28 + 1), without inversion unless CONTROL bit 4 is set. The checker
seeds itself from one received word and then runs free, so a wrong bit
counts once. It locks after the set number of clean words, and a word with
half its bits wrong makes it seed again. Errors and bits count only while it
is locked, and only data bits reach it. The mismatch of a word is counted and
judged two cycles after the word, so a new seed also drops the two words
still in those stages.

8 Timing estimate
=================

The logic must close timing at 156.25 MHz at the slow corner with a 5 %
derate. Until the kit's OpenROAD flow is built, ``make timing`` gives an
estimate before placement: Yosys maps ``vx_ctrl`` to the kit's slow standard
cells (``sg13g2_stdcell_slow_1p08V_125C``) with carry chains as Kogge-Stone
trees, ``rtl/fanout_tree.py`` puts buffer trees on every net of more than 12
loads, as the flow's repair would, and OpenSTA times the result. The clock
nets are ideal and no wire load is applied, which the flow's parasitics will
replace. The estimate's settings are listed in the next table.

=============================  =================================================================
Setting                        Value
=============================  =================================================================
clocks                         ``clk312`` 3.2 ns, ``clk156`` its divide-by-two, uncertainty 0.1 ns
derate                         1.05 on late paths, 0.95 on early paths
inputs                         zero input delay, driven by ``sg13g2_buf_2``
outputs                        zero output delay, 10 fF of load
reset                          ``rst_n`` is a false path, the synchronisers' outputs are timed
=============================  =================================================================

Every maximum over candidates (alignment offsets, lags, delay codes) is taken
one candidate a cycle, every product passes ``vx_multiply`` with registered
operands and one adder a pipeline stage, and the sample path registers the
window settings, the matches of each sample and the sums in turn. The results of the
estimate are in the next table.

====================================  ==============================================
Figure                                Value
====================================  ==============================================
worst setup slack, ``clk156``         +0.338 ns
worst setup slack, ``clk312``         +1.890 ns (gearbox pairing)
worst recovery slack, reset           +2.079 ns
worst hold slack                      +0.052 ns (APB ``penable`` to ``pslverr``)
cells                                 75023 mapped, 5457 buffers in the trees
cell area before the trees            1.125 mm2
====================================  ==============================================

These figures are an estimate before placement from ``make timing`` on this
tree (Yosys 0.69, OpenSTA 3.1.0, no wire load).

9 Verification
==============

The ``logic`` bench (``benches/logic.py``) synthesises ``vx_ctrl`` with Yosys
and fails on any latch, holds it in reset in Icarus with known inputs and
counts the output bits that are unknown after release, and builds the
testbench ``benches/logic/tb_logic.sv`` with the model in Verilator once for
every case. It prints ``failures``, ``cases``, ``unknown_outputs`` and
``cells``, names each case with its result and lists every miss. The model
runs on the parameter files of the typical corner at 27, 0 and 100 C in
``tests/cases``, and every case misses when one of them is absent. The
training cases run at each model seed of a fixed list (3 to 10), the others
at seed 3 unless they set their own, and ``python3 -m benches.logic --out DIR
--seed N`` moves the latter to another seed outside the sign-off flow. The
training cases set the phase sweep to half its codes and the lag groups to a
quarter of their samples (``+quick_lag``) to save time, because the lag cases
cover the full search. The cases are listed in the next table.

=====================  ==========================================================================
Case                   Passes when
=====================  ==========================================================================
prbs7, prbs31          the checker locks on the gearbox output and counts every injected error once
gearbox_monitor        each monitor bit sits beside its data bit and none reaches the checker
timeouts_early         reset, bias and offset time-outs each stop in the error state with their status
calibration            every residual offset is within 1.5 trim LSB
calibration_fail       an offset of 96 trim LSB on odp stops in the error state, status 10, unit 2
calibration_wide       with offsets of 0.9 x 63 trim LSB on evp and odp and 0.9 x -64 on evn, odn and
                       the monitor, calibration ends inside its time-out and every residual offset is
                       within 1.5 trim LSB
timeouts_training      lag, delay, adaptation and lock time-outs each stop with their status
restart                after a time-out in each of the seven bring-up states, a restart leaves every
                       engine idle and a new start reaches mission
hand_write             with tracking off, canceller codes written in mission stay in the register
                       and at the slice for 20 us, and tracking then starts from them
lag_low_end            the lag is found on a main NEXT cursor with the window's low end on it
lag_high_end           the same at the window's high end
lag_seed6 .. 8         the same at other word boundaries and gearbox start states
delay_early, _middle,  the coupled path moved so that the model's best code is near 12, 64 and 115;
delay_late             the trained codes are within the tolerance of the integer optimum
weights_apart          with the middle case's coupled path and one candidate code, the code nearest the
                       best at which every least-squares weight is at least 3 LSB from zero; every
                       trained weight is at least 2 codes from zero and the weights are within the
                       tolerance of that code's integer optimum
weight_rail            with the tap responses scaled so that the best code's largest least-squares
                       weight is 10 % above the gain of code 31, a weight reaches its rail with the
                       victim on and the trained codes are within the tolerance of the optimum
tracking               trained at 0 C and run at 100 C, no PRBS error and the codes after 150 us at
                       100 C within the tolerance of the optimum of the 100 C parameters
=====================  ==========================================================================

Every bring-up case writes the codes that the host sets from the parameter
file it runs on: the unity code on both VGAs, h1 from the victim's first
post-cursor, and the TRAINGAIN code of section 6.5.

The figure that judges a set of codes is the one that the suppression row
uses, as the model gives it: the NEXT peak to peak at the summation output
over one PRBS7 period of the aggressor with the victim quiet, at the trained
codes against the weights zeroed, with both VGAs at the unity code
(``model_suppression`` of the model's equations). The optimum is the set of
integer tap codes within the rail (-31 to 31) that maximises it. At every
delay code the codes within two of those nearest the least-squares gains
are searched on the tap waveforms shifted by the line's delay, and the three
best delay codes are then measured again by the model's own figure. Each
code's gain comes from the model's weight gain table, which compresses above
about 5 codes (code 31 gives about 17 LSB at the typical corner), so
clipping the unconstrained fit to the rail is not that optimum.

The tolerance is 1.0 dB. At the fast corner the model's best codes give
13.6 dB on transistors (suppression bench, schematic), 1.6 dB over the
specification's 12 dB, and 0.6 dB of that is kept for the spread between
the model's figure and the transistors'. It was set before the training
results were known. A delay case or the rail case passes when the trained
codes' figure is within the tolerance of the best code's optimum, and the
chosen code's own optimum is reported beside it, so a miss shows whether the
delay code or the weights lost the margin. The tracking case is judged
against the optimum of the 100 C parameters.

The results of the training cases are summarised in the next table (logic
bench on commits 389cdf0 and 37b8ba7, which gave the same codes, model,
seeds 3 to 10). It ran on the parameter
file of the typical corner from a ``model`` bench run of this tree at 27 C
and on the 0 and 100 C files committed in ``tests/cases``, which were made
from an earlier tree. The best code's optimum is 13.4, 13.2 and 13.2 dB in
the early, middle and late delay cases and 13.4 dB in the rail case, the
optimum of the apart case's code is 12.7 dB, and the hot optimum of the
tracking case is 16.7 dB at code 85.

===============  ======  =====================  ==========================================================
Case             Passed  Trained figure (dB)    Misses
===============  ======  =====================  ==========================================================
delay_early      3 of 8  9.7 to 12.7            codes 6 to 36 against the best 28, and at code 28 weights
                                                along the weak direction (seed 6)
delay_middle     3 of 8  10.1 to 12.2           codes 60 to 66 against the best 69
delay_late       1 of 8  8.9 to 12.3            codes 116 to 120 against 119, tap 0 one or two codes long
weights_apart    5 of 8  10.9 to 12.6           tap 2 two or three codes long with tap 1 along the weak
                                                direction
weight_rail      1 of 8  8.4 to 12.8            codes 92 to 102 against 97, and no weight on its rail at
                                                three seeds
tracking         0 of 8  2.2 to 9.5 at 100 C    tracking adapts at the unity code with the victim active
                                                and moves the delay code 10 to 14 codes, and the weights
                                                then run toward their rails
===============  ======  =====================  ==========================================================

Every other case passes, so the bench reports 35 failures in 62 cases
(``logic_failures`` is not met). Most misses lose their margin in the delay
search, which lands up to a coarse step from the best code, and in the
weights along the Gram matrix's weak direction, where one code costs about
1 dB of the peak-to-peak figure. The bench took 648 CPU seconds (681 s of
wall time on a loaded machine, commit 37b8ba7, the same results).

With the 0, 27 and 100 C files made again from this tree's extraction
(``make model-params``), the bench reports 39 failures in 63 cases:
delay_early 6, delay_middle 7, delay_late 6, weights_apart 4, weight_rail 8
and tracking 8 of 8 seeds each, in 599 CPU seconds (the logic bench in the
whole CI run of commit 26a3a88). Every calibration case passes, and
calibration_wide takes 41.8 us of its 52.4 us time-out.


=======================
Vanext design failures
=======================

Each design failure met while building the slice is kept here with its cause
and its fix, in the order it was met.

.. list-table:: Failures and fixes
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - channel
     - Loss branches every 24 ps (8 ps sections, every third) gave about 8 dB of ripple near 20 GHz (a Bragg grating of the periodic branches).
     - 6 ps sections put the branches 18 ps apart and move the ripple to about 28 GHz.
   * - channel
     - 30 and 15 Ohm of stub damping gave a broad hump, not a visible notch.
     - 6 Ohm damping, and the lumped stub's resonance calibrated numerically because a 3-section stub resonates below its quarter-wave frequency.
   * - channel bench
     - "&loss: no such variable": AC vectors are out of scope once the transient has run.
     - The AC results are kept in variables before the transient.
   * - channel bench
     - The initial transient solution filled the log with every channel node.
     - .options noinit.
   * - vga
     - First cut gave -0.5 dB at full weight and -13.6 dB at 30 mV: the Nx=1 quad's 28 Ohm emitter resistance widened the steering curve.
     - An Nx=2 quad and 250 Ohm degeneration.
   * - vga
     - With a 185 Ohm load the gain at slow was only +0.04 dB at full weight, leaving no room for unity at the sum node.
     - 200 Ohm load plus a 0.3 mA quad bleed, which also cut the load drop and the settled-run gain change from -1.0 to -0.67 dB.
   * - ctle
     - Binary-weighted switched capacitors cannot give the widening 6/7.5/9/11 dB steps.
     - Capacitor branches with switches in parallel, single and in series, turning on for codes 1-3, 2-3 and 3 only.
   * - ctle
     - A switch from an emitter to ground would see 1.4 to 1.55 V.
     - Split degeneration capacitor with the switch between the lower plates, near ground.
   * - benches
     - A figure named error_max tripped the runner's error filter.
     - The filter matches ngspice's "Error" as a whole word only.
   * - benches
     - Values computed before an ac or tran run cannot be read afterwards; {param} is not expanded inside .control.
     - Results kept in the const plot; supply values passed with .csparam.
   * - dfe
     - With the decision latch transparent while its own clock phase is high, the loop must close within 1 UI of the comparator edge and each decision glitches when its latch reopens, leaving it valid for about 155 ps.
     - Even latch transparent while CK is low and odd while CK is high, so each latch opens 1 UI after its comparators fire and every decision holds a clean 2 UI.
   * - demux_hbt
     - A single 1.25 GHz phase cannot centre both trees, because their first-level windows are 100 ps apart.
     - The second divider is clocked from the first divider's Q output and its I output clocks all twelve second-level latches; the worst level-2 margin is 52 ps (even hold at slow).
   * - dfe_timing bench
     - The operating point converges only after dynamic gmin stepping fails and true gmin stepping takes over, with many latches at their balanced point.
     - Accepted: the runner fails only on errors, not on this warning.
   * - dfe_timing bench
     - X_$name[k] in the control language is read as indexing a list variable.
     - A temporary vector is filled and copied.
   * - comparator
     - 14 mV of hysteresis: when the slave turns transparent its outputs swing through the Cbc of its data pair into the master while the master is still deciding.
     - Two dummy npn with base and emitter tied give an equal and opposite Cbc; hysteresis below 0.5 mV.
   * - comparator
     - Threshold MSB short and 2.7 mV offset at code 0: minimum-size switches dropped 0.17 V and pushed the unit sources towards triode.
     - Switch widths scale with bit current.
   * - comparator
     - 11 mV sensitivity at tt: the master's 640 Ohm track time constant could not settle from a 140 mV bit within half a UI.
     - 330 Ohm load and a 0.53 mA tail.
   * - comparator
     - Preamp input Vce about 1.7 V with L2 inputs and resistor loads.
     - Cascodes based on vcc, with the DACs entering at the cascode emitters.
   * - comparator bench
     - The operating point failed to converge with npn13G2 self-heating near 100 C ("temperature limiting function received NaN").
     - An ``optran`` pseudo-transient before each run, 80 ns long so that vbn settles under the DAC gate load.
   * - comparator bench
     - An offset of about 3 mV not in the circuit: an operating point with an unbalanced input left a thermal offset in the input pair lasting nanoseconds.
     - The input is held at its centre for the operating point.
   * - comparator bench
     - 6 minutes per corner with an operating point for every bisection step.
     - One run that stops, steps the input with alter and resumes, 1.3 minutes per corner.
   * - cml2cmos
     - The first converter (two mirror amplifiers and inverters) gave 45.8 to 53.1 % duty, and 39 to 56 % as inverter sizes changed: the amplifier's output levels did not follow the inverter's switching point.
     - Self-biased inverter stages and matched PMOS sources; 49.6 to 51.1 %.
   * - cml2cmos
     - The clock was lost at slow: the level-shift divider and the pair gates made a pole near 0.3 GHz.
     - Speed-up capacitors of about 30 fF across the upper divider legs.
   * - cml2cmos
     - A divider ratio of 0.6 left the tail drain at 0.29 V at tt with the pair in triode.
     - Ratio 0.67, tail drain 0.41 V at slow.
   * - cmos_side bench
     - 20 minutes at tt with the default solver and every node saved.
     - KLU, only the needed signals saved, 20 ps maximum step: about 8 minutes.
   * - cmos_side bench
     - A measurement loop never ended and ngspice crashed; $&i in a vector name swallowed the letters after it; (a > b) inside let was unreliable; linearize dropped earlier vectors.
     - Every loop bounded, comparison code kept simple.
   * - lane
     - The first mixed lane with transistor comparators stopped with "timestep too small" in the monitor slicer's clock pair: the monitor delay line drove the slicer clock at L1, and fed itself from the L2 clock.
     - A ``clk_follower`` leaf (emitter followers with cascoded tails) between the monitor delay line and the slicer; the delay line now taps the L1 clock pins at the clock buffer's termination.
   * - lane
     - With a uic start and ramped supplies the bias line had not settled by the first compared word (203 errors in 416).
     - The operating point comes from an 80 ns optran pseudo-transient before the transient run.
   * - delay_cell
     - A PMOS-resistor load lost its swing at the fast end of its range (about 0.1 V), the cells stopped limiting, and the edge spread grew with the square of the cell count (0.35, 1.4 and 5.5 ps after 4, 8 and 16 cells).
     - The lv PMOS varactors on the outputs tune the load capacitance at fixed swing.
   * - delay bench
     - HBT self-heating left the conducting device of each pair about 7 K hotter than its partner after a static start, about 14 mV of offset decaying over 5 ns, read as 5 to 12 ps of false spread.
     - Every pair's thermal node starts at a common 3 K rise.
   * - delay bench
     - With more than about 17 stages at exact balance the initial solve did not converge.
     - The common thermal start above.
   * - delay_dac
     - The DAC cascode Vce exceeded 1.6 V at fast.
     - The cascode base sits at 0.6 vcc and the code-0 floor is proportional to vcc, both set by matched resistors.
   * - delay_line
     - Tap spacing was 43 ps at slow: the 0.4 mA fixed cells were slowed further by the tap loads.
     - Vtune of the fixed cells tied to vcc and a smaller varactor.
   * - delay bench
     - The monitor delay read two edges wrong at slow, where the first clock pulses after the static start vanish.
     - The phase is taken from steady-state rising edges and unwrapped from code 0.
   * - delay bench
     - Timed out at 30 minutes twice: each alterparam and reset re-read the kit libraries, and the monitor chain ran with every line run.
     - Codes set with alter, the monitor in a separate pass, a PRBS4 period with a 3 ps step.
   * - delay bench
     - A failed measure would fail the whole run.
     - Crossings are counted first and only existing edges are measured.
   * - lane
     - The first whole transistor lane stopped at 15.5 ns with "timestep too small" at the CMOS 1:4 supply branch, fed straight from an ideal source.
     - Every supply group is fed through 0.25 Ohm with 20 pF of decoupling, and the transient uses gear integration.
   * - fir
     - Levels may hold no devices, but the FIR needs tap followers and a summing load.
     - Both moved into the leaf ``fir_load``.
   * - weight_dac
     - At full scale the idle DAC cascode floated to 1.40 V over the off switches, over the 1.32 V limit at slow.
     - A 2.5 uA bleed on each side.
   * - weight_dac
     - A cascode base on vcas would give about 1.8 V Vce at fast.
     - The base comes from a local rhigh divider at 0.68 vcc.
   * - canceller bench
     - The DAC transfer read from a transient gave 2.4 LSB DNL, because nodes driven by microamp currents take about 1 ns to settle.
     - A DC sweep of a decoded code voltage.
   * - canceller bench
     - An operating point for every code needed gmin stepping (about 10 s each on the whole deck) and the bench overran 30 minutes.
     - A reduced sweep: code -31 and -1 to +31.
   * - canceller bench
     - Reset undoes earlier alters, a transient after altering code sources in place crashed ngspice, and meas does not take v(a,b).
     - Alterparam and reset, then alter, then named vectors.
   * - canceller
     - The hand codes went stale when the delay line went from 10 to 16 cells: suppression at tt fell from 14.8 to 11.7 dB.
     - Refitted; any change to the delay line, CTLE or summation node needs a refit.
   * - lane
     - The whole transistor lane reached the end of its transient with no word clock: its 80 ns pseudo-transient operating point left vbn far from settled, because the 100 uA reference charges some tens of pF of tail and DAC gates, so the tail currents rose linearly from about 27 to 50 % of nominal over the run and the dividers did not run.
     - One tail line for each block group, each fed into its own diode with a current sized to the group's gate load (see the bias entries below), and a bias bench that gives each line's settling time with its real gate load.
   * - bias
     - The first group version (a plain NMOS and PMOS mirror into seven diodes) settled in 18 to 23 ns and set the tails 3 to 9 % off the reference. The PMOS gate started at vdd and was pulled down by 200 uA through about 3 pF, and the sink, the PMOS outputs and the group diodes each saw another drain voltage than their reference.
     - The reference unit and the sink are cascoded from one node, the PMOS mirror is cascoded on both sides, the PMOS gate has a capacitor to ground so it starts near its final value, a series NMOS with its gate on vcas puts each diode's drain at the tails' drain level, and the groups are sized to their loads (7.0 ns and 1.1 % worst over the corners).
   * - lane
     - With separate group lines, the pseudo-transient operating point failed at its first step from all nodes at zero ("temperature limiting function received NaN" in an HBT, then "timestep too small"). Tying the lines together hid it, and it came back with the next netlist change at 50 ps steps.
     - Pseudo-transient steps of 20 ps.
   * - lane
     - The 1.25 GHz clock converter took the second divider's L2 output. Its input follower and 0.67 divider then put the pair gates near 0.4 V, so the converted clock barely switched, clk312 stayed flat in the first lane runs, and the time step collapsed at that follower near 18 ns. The cmos_side bench had fed the converters from L1 sources, so it did not show this.
     - The divider brings out its slave nodes as an L1 copy of the Q output, and the clock converter takes that copy.
   * - lane bench
     - At a near-collapse of the time step, wrdata at 7 digits printed 560 rows with one time stamp, and the measurement stopped on a time axis that was not increasing.
     - Twelve digits.
   * - comparator bench
     - ``alter $source_b`` is read as one variable name, so the complement sources of the code bits could not follow a stepped code.
     - ``alter {$source}_b``.
   * - cmos_demux
     - The first transistor version had latches without keepers, so about 80 nodes floated at DC, the slow-corner operating point failed, and the bench's measurement loops kept a failed measure's last value and never ended.
     - A weak keeper on every stored node.
   * - cmos_demux
     - A transmission-gate master-slave capture flop let data that changes at the falling edge of ck race through both stages, because the loaded ckb and ckp lines were about 60 ps apart.
     - Capture flops of clocked inverters, which a clock overlap cannot race through.
   * - cmos_demux
     - The heavily loaded NOR phase gates opened about 300 ps late, so the write windows slid out of the ck-high half and the latches could not overwrite their keepers.
     - A small inverter after each NOR and a three-inverter clock input with strong drivers.
   * - cmos_demux
     - The phase counter settled only about 70 ps before the gates reopened at the slow corner.
     - A lightly loaded clock copy for the counter and counter flops three times the size (111 ps).
   * - lane bench
     - The behavioural lane stopped on an unknown subcircuit, because the monitor's clock follower had no stand-in.
     - A behavioural ``clk_follower``.
   * - bias
     - A lean version of the group bias (2.1 mA from vdd in place of 7.8 mA) took 13 to 16 ns to settle without help, so it was given extra units that a timer switches off 13 to 21 ns after power-up. In the lane, whose 15 ns pseudo-transient is shorter than that timer, the cut fell inside the compared words and the bias supply current moved by 58 % between the first and the last quarter.
     - Not kept. The full-size group bias stays, at about 0.6 pJ/bit more than the lean one; the lean version needs a pseudo-transient that outlasts its timer and its own lane run.
   * - bias
     - A ``.nodeset`` of the group lines inside the bias block let the DFE timing bench's Newton operating point converge at the fast corner, but made the cmos_side bench's fail at the typical corner, whose measurement loops then ran until the bench's time limit.
     - The block carries no start values, and the DFE timing bench takes its operating point from a pseudo-transient of 20 ps steps, as the lane does.
   * - dfe_timing bench
     - With the clock through ``clk_buf`` the margin loops started at 1 s and 0, so a latch or mux that never crossed zero gave passing margins, and a demux check with no reads gave 0 errors in 0 bits. In the control language ``vector(0)`` holds one zero, so no crossing read as one at t = 0.
     - The bench prints an error, which fails the run, when no edge is judged or fewer than five reads are taken.
   * - dfe_timing bench
     - ``clk_buf`` delays the comparator clock by about 10 ps at tt, so data centred on the source crossings was sampled late, and the first 1.25 GHz reads still held bits from before the pattern.
     - The data is moved 23 ps, and the demux window opens at 2 ns.
   * - tap_cell
     - Two equal 0.4 mA stages gave 17 to 19 ps of tap spacing at tt with 18 ps edges, because the varactor load of the old fixed cells was gone, and equal 0.3 mA stages left it 1 ps inside the window.
     - A slower first stage (0.2 mA on a longer load) that drives only the second: 20 to 32 ps over codes and corners.
   * - delay bench
     - A 5 or 8 ps step limit moved the slow-corner line delay by 1.6 and 5.6 ps, because the error builds up over 16 cells. At each code, gmin stepping took about 1000 iterations, more than half of the bench's CPU time.
     - The 3 ps limit stays. The clock pass starts from the free operating point (within 0.5 ps of one with the thermal nodes held) and PRBS data runs only at the spread codes; the bench still costs 10 to 12 CPU minutes a corner.
   * - bias
     - A level-switched boost with a narrow sense device ended about 1 ns late, and the lines overshot by 40 to 50 mV, which the one-unit diodes took 17 ns to pull back. A proportional boost of mirrors with gain leaked at fast (mirror error 1.4 %) and hardly helped near the end.
     - The sense ratio is set for about 55 mV below the final level, the PMOS gate capacitor starts the gate near its final value, and the diodes are sized for the last approach (6.3 to 8.0 ns, no timer).
   * - lane bench
     - An ``.ic`` precharge of the bias lines does not hold under the pseudo-transient, which starts with the gate charges at zero, and trtol saved only 1 % of time points, because about 1440 restarts after the corners of the clock and data sources set the step.
     - The clock is written as its first two odd harmonics and the data as expression sources, which set no breakpoints: 33 % fewer time points, inner eye 4.4 % lower.
   * - offset bench
     - A stop and resume of the transient for each bisection step cost about 0.3 s, because every resume redoes the device temperature setup.
     - ngspice runs as a shared library and sets inputs and codes through external sources while the transient runs.
   * - offset bench
     - Comparators sampling on the falling edge were left latched during the operating point with one hold device 4 K hotter than its partner, which read as up to 4 mV of drifting offset, and a comparator far from its trip point started 1.7 K out of balance.
     - Every comparator samples on the rising edge, and a loop that acts only during the operating point holds each input where its master latch balances.
   * - offset bench
     - An external source's value adds to its ``dc`` value, so setting both doubled the trim codes.
     - The ``dc`` values are 0.
   * - comparator
     - Kit mismatch spreads the comparator offsets by 15 to 20 mV, and the 1.5 mV trim step covers about 48 mV, so at slow one comparator of the twelve samples sat at 51 mV and the logic's search failed as designed.
     - A trim unit twice the current (3 mV step, about 96 mV range); the offset bench's bisection plan takes the new nominal step.
   * - model extraction
     - With copies of the comparator input stage as the summation node's load, the model's eye at the hand codes was 322 mV against the transistor lane's 193 mV.
     - The lane's own DFE and monitor with their clock held as the load, and pulse responses fitted to PRBS data by least squares (39 % error left).
   * - model extraction
     - The monitor instant was first folded to 62 ps before its data bit, and training diverged to a lock time-out. The transistor retimer and CMOS 1:4 pair each monitor bit with a decision four clock periods later.
     - The extraction adds the four periods (about 961 ps at tt).
   * - model extraction
     - With the comparators' clock held, the pseudo-transient operating point failed at 20 ps steps, and stepping the monitor code inside one transient stalled the retimer's time step.
     - 10 ps steps, and a short run for each monitor code.
   * - vx_canceller_train
     - The lag search at one monitor phase saw every correlation at noise level, because the 40 ps NEXT lobes fell between that phase's samples.
     - The lag search runs at every monitor phase and keeps the strongest peak.
   * - vx_offset_cal
     - Forcing only the other pair of comparators could lock the DFE into 1010 on the parity that never selects the unit under test, and calibration timed out at some seeds.
     - The three other DFE comparators are all forced, so the unit is selected on every bit of its parity.
   * - vx_ctrl
     - Verilator starts registers at zero, so the local resets never saw an edge. The PRBS counters cleared in idle, so the bit count stayed 0, and the engines wrote their registers through idle, wiping codes set by hand.
     - Reset synchronisers hold ones in reset, counters clear on entering reset only, and engines write only in reset and while they run.
   * - vx_canceller_train
     - The delay search's count was dominated by the victim's own ISI, so neighbouring codes differed by noise, and 8-sample blocks left the weights dithering by 3 LSB, costing up to 13 dB. In tracking, single snapshots of dithering weights walked the code 8 steps.
     - Errors are taken on a one after a one, each code is scored with its neighbours, the final adaptation uses 32-sample blocks and averaged weights, and tracking moves the code on the mean drift over its interval.
   * - budget deck
     - Each side of the source moved by half the differential swing, which launched 2 Vppd and drove the CTLE out of its linear range.
     - Each side moves by a quarter of the open-circuit swing, as in the channel stimulus.
   * - comparator bench
     - The 80 ns pseudo-transient at 100 ps steps failed ("timestep too small") at slow and cold and at fast and hot on low supplies.
     - 15 ns at 20 ps steps, as the lane.
   * - cmos_side bench
     - At slow and cold, and with slow transistors against fast passives, the Newton operating point failed with NaN in the bias mirrors, and the duty and word loops then spun on empty vectors (a failed measure keeps its last value) until the 30-minute limit.
     - A pseudo-transient operating point at 10 ps steps, and every measurement loop bounded by a count.
   * - cml2cmos
     - With slow transistors hot on a low supply against fast rppd, the transimpedance stage swung only 0.17 V each way about its switching point and could not overdrive the keepers: the converted clock reached 0.6 V, 7 % duty, 353 errors in 720 bits.
     - A 30 kOhm feedback resistor and keepers of 0.5 um length: full swing, duty 50 to 54.5 % at every crossed and locked corner.
   * - vx_canceller_train
     - The delay search scored each code by monitor samples outside the data level plus or minus a margin. That count was mostly the victim's own ISI (864 to 937 at every code in the middle case), so the choice followed counting noise: code 40 against the model's best 64, 4.8 against 10.1 dB.
     - Each code is scored by the summed squared correlation of the error sign with the aggressor bits at nine lags around the found lag, on samples where a one follows a one: codes within 0.6 to 1.2 dB of the best, and training 462 us in place of 551.
   * - vx_regs
     - Linear steps of the monitor delay code (16 + 21 i) give only 3.7 to 65 ps of delay because the delay curve is convex, so two taps carry the same aggressor bit at every phase and move in lockstep.
     - Not mended yet: phase codes 56 + 17 i cover the UI with gaps of 26 ps or less, but one case then took one PRBS error in 199872 bits, and the default was kept.
   * - model extraction
     - On the merged tree (lean bias, tap cells, wider trim step) the monitor-clock run at delay code 64 failed its pseudo-transient operating point, with NaN in the bias mirrors, at 27 and 100 C, after 32 CPU minutes of extraction, so no parameter file was written. The same NaN stopped the DFE timing bench at two crossed corners and the converter bench at two others.
     - Not mended yet. The operating point of every deck that holds the bias block starts from all nodes at zero, and its step must be chosen per deck; a start that does not depend on the step is still needed.
   * - bias
     - With a 0.2 to 0.3 mA sink the PMOS gate took 8 to 10 ns at slow to come within a few mV, and every line followed it; at fast the PMOS cascode gate started 90 mV high with a 1.5 pF split.
     - A 0.6 mA sink, the PMOS gate capacitor sized again, and the cascode gate kept at its vdd/10 capacitive split (3.2 pF).
   * - offset bench
     - A 10 ps step limit stalled with NaN at fast and slow, and a pseudo-transient of 0.8 ns steps failed at some seeds, each failed operating point costing up to 2 CPU minutes. The failures named the retimer's hold-side clock device, and persisted with its clock held, driven from clk_buf, and with the retimer removed; the cause was not found.
     - 5 ps steps and 100 ps pseudo-transient steps, and a stalled run is retried with the lane's 20 ps pseudo-transient and then a 2.5 ps step (about one run in eight).
   * - offset bench
     - A copied stand-in for the divider's clock pairs, collectors on vcc at over 1.6 V Vce, stalled with NaN.
     - Removed; the monitor's two clock pairs stand in for that load on clk_buf.
   * - model bench
     - The extraction with the lane's slicers on the summation node overran the 30-minute bench limit on a loaded machine, and an ngspice variable set after one operating point was not seen after the next.
     - The limit is 60 minutes and the model benches run outside CI; a one-point DC sweep gives the tail-mismatch sensitivity in one analysis. Loading the node with bare comparators would cut the cost and is not done yet.
   * - dfe_timing bench
     - Its 20 ps pseudo-transient hit NaN in the HBT self-heating with fast transistors hot and with slow transistors against fast passives; 10 ps steps pass there but fail at the locked slow corner.
     - Not mended; the bench keeps 20 ps, and the two crossings are listed in the crossed-corner record.
   * - lane
     - The slicer-input amplitude of the transistor lane grew by about 17 % every PRBS7 period through the compared bits. Fits of the lane's own pulse response went from a 153 mV main cursor with a long tail (bits 35 to 160) to 187 mV with none (bits 200 to 349), and the model extraction, fitted early in its run, carried the same tail. The CTLE's switched peaking capacitors reach ground through 13.6 kOhm, so the 2.6 pF branch took about 35 ns to discharge after the 15 ns pseudo-transient, and its switches stayed off until then. An ``.ic`` on the plates only sets their first value in a pseudo-transient and does not hold them. Clocking the extraction's comparators or giving them the lane's codes did not change the tail.
     - The plate resistors scale with the capacitors, 1.5 kOhm on the 2.6 pF branch (3.9 ns). The lane's pulse is then the same in every window (211 mV main cursor), and the inner eye at the hand codes is 243 mV.
   * - delay DAC
     - The tuning voltage settled with about 9 ns against 1.4 pF of varactors and moved by 0.12 V, about 18 ps of delay, through the lane's compared bits. The NEXT residual of the canceller bench fell from 62 to 39 mVppd between its first period and 25 ns later for the same reason.
     - The divider at a quarter of its impedance, each current unit four times as strong at the same gate area (w = 0.6 um, l = 3 um), and the switches four times as wide. The range at tt is 120 ps, and the lane draws 0.16 pJ/bit more.
   * - lane at fast
     - With the tt hand codes the lane's 20 ps pseudo-transient failed with NaN in the HBT self-heating at the clock converter's follower. With 10 ps steps it passed once, and the transient then stopped at 6.511 ns with the time step collapsed at the same device. Twice the follower current changed nothing, not even the failing time point.
     - See the entries below on the start of the operating point.
   * - logic bench
     - The bench rounded least-squares gains in LSB and used them as tap codes, although code 31 gives only 17 LSB at tt, which moved every case's set-up and put the rail case's fitted weight out of reach.
     - Weights go through the model's gain table to the nearest code.
   * - logic bench
     - The weight_rail case counted the largest weight from the start of adaptation, which includes the tap-timing step's weight of 31 with the victim off, so it passed whatever the adaptation did.
     - The largest weight is counted only after two cycles with the victim on.
   * - logic bench
     - At the middle case's best code the least-squares optimum itself has tap 0 near -1, so the weights_apart rule tested nothing the logic could reach.
     - The case runs at the nearest code whose optimum clears 3 LSB on every tap (code 69).
   * - tap training
     - Weighting each tap's update by a response measured with a swept monitor threshold gave about 2 counts of noise on cursors of 5 to 15, the update became unstable along tap 0 against tap 1, and mission weights drifted to -1.8 dB.
     - Reverted.
   * - delay bench
     - At fast transistors against slow passives the clock pass stopped at codes 125 to 127: the first pulse after the static start never reached the lower threshold at tap 0, so the second crossing counted from time 0 did not exist.
     - Edges are timed from 60 ps before each zero crossing, the swing check's own window.
   * - delay bench
     - KLU gave the same crossings 9 % faster at tt, but its operating point failed at slow; nodesets seeded from code 0 cut Newton to 11 to 14 iterations at tt and fast but failed at slow, where the gmin fallback cost 793 s. ``option`` settings also did not survive ``alterparam`` and ``reset``, so two passes ran without ``noopiter``.
     - Default solver, each run stopped after its last tap crossing, and the options set again after every reset (about 25 % less CPU).
   * - suppression bench
     - A copy of the comparator preamp as the summation node's load made every operating point method fail.
     - The plain input-pair load of the canceller bench stays, with a comment that it loads the node harder than the preamp.
   * - model extraction
     - An expression source ``pwl(time, ...)`` carries on along its last segment, so the delay deck's source ramped to -9 V and the taps showed extra edges.
     - Each source gets a last corner ten bits after its last bit.
   * - model extraction
     - KLU met singular matrices in the gain deck's DC analyses and the delay deck's operating point at slow and fast.
     - Transient decks use KLU, and the decks that start from a Newton operating point keep the default solver.
   * - model extraction
     - With the victim, NEXT and a tap all active in one run the slicer input reached the 1 dB compression level, and two runs that differed only in the length of their start differed by 5 to 25 mV rms.
     - The victim is quiet while the taps run, and the serialiser copy carries its own PRBS31, so NEXT and the taps separate in one fit.
   * - model bench
     - The check that the SystemVerilog model and the numpy equations agree used the extracted unity code while the logic holds its reset code 18, so it failed at every corner whose unity code is not 18 (43 mV at slow).
     - The check uses the logic's reset codes.
   * - model extraction
     - The comparator copy kept the trim unit of before the trim step was doubled (w = 0.25 um, l = 4 um), so the model's trim step was half the transistors'. At 100 C its first DC point also failed with a NaN, which the corrected unit does not meet.
     - The copy takes the comparator's unit (w = 0.4 um, l = 3.2 um).
   * - lane at fast
     - Traps on the first invalid floating-point operation placed the NaN in the self-heating of a demultiplexer latch, a DFE mux and a comparator clock device, each in or near soft saturation by design. A diverging Newton iteration stepped a thermal node to about -335 K, below absolute zero, where the model takes a power of a negative number. ngspice keeps the NaN in the start of every retry and then names the last HBT of the netlist, the clock converter's follower, which was healthy (30 uA, 0.3 K above ambient).
     - The deck runner halves the optran step after a failed start (at most twice) and the largest time step once after a transient's step collapses. With a 2 ps largest step the lane at fast ran to its end with the tt hand codes (0 errors in 256 bits, hand run).
   * - tap training
     - With the canceller untrained, NEXT spreads each pattern's level by about 20 threshold codes, so a 4-sample majority in the monitor-phase tracker reversed far from the median and ended its settling early.
     - 8-sample blocks, and the tracker waits for three reversals.
   * - tap training
     - Near the monitor's jump to the next bit the alignment flipped between neighbouring bits, a false return to the first level gave a UI of 1779 counts in place of about 456000, and every phase landed on code 0; a 5-bit point counter also overflowed at 32 points.
     - Wraps are counted with their sign and a return must cross from below; the counter has 6 bits.
   * - tap training
     - Mapping the level difference linearly to time gave 7 to 10 ps of error, because it changes about twice as fast at the ends of the UI as in its middle; with five measured phases a 30 ps gap held the window where taps 0 and 1 carry different bits, so their weights stayed equal.
     - The difference is weighted by the square of the main cursor, and six phases 17 ps apart are used.
   * - logic synthesis
     - Yosys and ABC ran for more than 4 minutes on 28 x 28 and 35 x 35 combinational multipliers.
     - Narrower multipliers, the target step built by repeated addition, and a pipelined sweep (about 30 s).
   * - tap training
     - The trained weights stop short of the least-squares optimum (-1, -6 and 6 against -1, -7 and 9 at the best code at seed 5), and which logic-bench cases miss changes with the seed: one at seed 3, two at seed 4 and five at seed 5. The weight_rail case misses at the bench's seed, because the delay search keeps code 94 against the best 96 when the best code needs a weight past its rail.
     - Not mended: the case stays a listed miss and ``logic_failures`` stands in ``signoff/pending``.
   * - lane at fast
     - In the whole CI run of commit 5c5ec0d the trained lane at fast stopped at its 4 ps largest step with the NaN described above, ran to its end at 2 ps (2797 CPU s for the lane alone), and its inner eye lay 23.9 % from the model's, where a run before the extraction's comparator copy was mended gave 14.3 %.
     - Not mended: ``model_agreement`` stands in ``signoff/pending``, and the fast lane's cost in ``ci_cost``.

Model extraction and canceller path
===================================

The notes below were met while the model's extraction was made cheaper and
given the victim path's compression.

.. list-table:: Failures and fixes of the model extraction
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - model extraction
     - NEXT fitted beside an active victim came out 23 % small (58 against 75 mV peak at tt), because the victim path compresses the NEXT on the victim's long runs and a linear fit spreads that loss over every sample. The victim pulse fitted in the same run carried 1 to 5 mV of noise on every cursor.
     - NEXT and the taps are fitted with the victim quiet, the victim pulse with the aggressor held and on the output passed back through the measured compression, and the compression and the NEXT's scale at the held levels enter the model. The timing of the NEXT against the taps moved by only 1 to 3 ps with the victim quiet; the lead of the trained canceller on transistors came from the integration of the extraction's runs (next note).
   * - model extraction
     - With the taps extracted under the lane's gear integration at 4 ps, the model's canceller led the NEXT by 0.3 ps at tt (codes 92, -4, -9 and 16) and predicted 15.9 dB, where the suppression bench's deck on transistors, trapezoidal at 2 ps, gave a lead of 5.2 ps and 9.96 dB. Gear at 4 ps put the taps 5 to 6 ps late against trapezoidal integration at 2 ps and the NEXT 0.5 ps, because the integration lag adds up over the sixteen delay cells; gear at 2 ps and trapezoidal at 4 ps both left the taps 1.3 ps late.
     - The canceller run and the delay deck take the suppression bench's integration (trapezoidal, 2 ps): a lead of 4.8 ps and 9.15 dB from the model at those codes. The victim and clock runs keep the lane's, and the transistor lane's own canceller stays 5 to 6 ps late against its NEXT for the same reason. Not mended in the lane.
   * - model extraction
     - The transfer sweep of the old gain deck ran at victim code 31, the last code of the AC loop before it, so ``linear_mv`` was the 1 dB level at code 31 (381 mV at tt) and not at the unity code (313 mV).
     - The sweep sets the unity code itself.
   * - model extraction
     - Copies of the comparator preamp, their cascode bases on vcc, as the summation node's load made every Newton operating point of the gain deck fail, gmin and source stepping included, as in the suppression bench. They run in the transient decks from a pseudo-transient.
     - The gain deck takes plain input pairs, which draw the same base current at DC.
   * - model extraction
     - DC sweeps of a decoded code voltage met gmin stepping at every whole code, and with fractional codes, where each bit moves linearly between two codes, the operating point failed at the first fraction.
     - Each tap weight and victim code is set with ``alter`` and a DC sweep of the far-end source by two points about zero reads both, one gmin-stepped point each.
   * - model extraction
     - Victim VGA gains read at DC lay 1.5 to 3.6 % above those at 100 MHz, because the HBTs' self-heating (about 5 ns for the Nx=2 devices) follows a DC input. That moved the code nearest unity gain by one.
     - The gain at the unity code is also taken at 100 MHz and the DC gains are scaled to it.
   * - model extraction
     - A fit of the full 16 UI NEXT in a held segment of 22 bits left too few bits for its unknowns.
     - The held NEXT is kept for its main lobes (8 UI), and the scale is found from the model's own gain.
   * - tap training
     - With the compression and the held NEXT scale in the model, the logic trained at tt to delay code 108 and weights -12, 28 and -7, which leave 1.7 dB of suppression, where the least-squares codes of the same model give 15.8 dB (code 92, weights -4, -9, 16). With the compression left out of the same parameters it trained to code 92 and weights -3, -9, 15 (14.4 dB). Its errors are taken on a one after a one, where the victim path passes the NEXT at about 0.75 of its quiet gain and clips one polarity more than the other.
     - Not mended in the model, which now shows what the transistor path does; the training logic must weigh samples where the victim path is linear. In the model bench on this tree the trained codes leave 4.6, 6.1 and 10.0 dB at tt, slow and fast, and with the new parameter files the logic bench misses three cases (delay_late, weights_apart and weight_rail) where it missed one.
   * - lane at fast
     - With the compression in the model the trained lane at fast gave a 229.5 mVppd inner eye against the model's 285.8 mVppd, 24.5 % apart (``signoff sim`` of ``lane`` at fast on this tree, schematic, 0 errors in 256 bits at the 4 ps step). Sample by sample the model was within 16.0 mV rms of the lane's slicer input, against 22.5 mV with the compression left out, and the largest errors sat at the samples that bound the eye, where the residual NEXT adds up. The suppression bench's deck at the lane's codes (delay 112, weights -4, -4 and 8) gave 8.56 dB with its trapezoidal integration at 2 ps and 7.31 dB with the lane's gear at 4 ps, against the model's 9.97 dB. The canceller led the NEXT by 1.5 and 5.6 ps there and by 1.9 ps in the model, and the model's canceller was 6 % stronger than the transistors'. With the model's taps scaled by 0.94 and moved 4.1 ps later the sample error fell to 6.1 mV rms and the eyes lay 7.9 % apart.
     - Not mended: the model keeps the suppression bench's canceller timing, and the lane needs an integration whose lag over the delay line stays near 1 ps (gear at 2 ps or trapezoidal at 4 ps in the canceller runs here). The 6 % is not yet traced; the tap weights come from DC operating points and the trained weights at fast are small. ``model_agreement`` stays in ``signoff/pending``.

One-run suppression bench
=========================

The failures below were met while the suppression bench was moved to one
transient with the lane's slicers as its load. Every figure comes from the
schematic at tt with the codes of ``lane/model_codes.toml`` as committed.

.. list-table:: Failures and fixes of the one-run suppression bench
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - suppression bench
     - With gear integration, which the extraction and the lane use, the figures moved with the largest time step. The emulation offset was -7.51 ps at 1 ps, -6.47 ps at 2 ps and -2.90 ps at 4 ps, and the suppression 7.27, 7.95 and 10.76 dB. The error grows with the square of the step and delays the canceller path, which passes sixteen delay cells, two tap cells and the replica, against the NEXT path.
     - The bench integrates by the trapezoidal rule at 2 ps (-7.52 ps and 7.26 dB). At 4 ps the trapezoidal rule gave -6.60 ps and 7.83 dB, so the step stays at 2 ps. Not mended: the extraction's response and delay runs and the lane still use gear at a 4 ps largest step, which moved this bench's emulation offset by 4.6 ps at tt.
   * - suppression bench
     - After the weights are switched on, the residual drifts slowly. Windows starting 2, 4 and 12 ns after the switch gave 129.8, 129.8 and 128.1 mVppd (0.11 dB), and the largest difference between one period and the next fell only from 3.6 to 2.6 mV between 2 and 4 ns.
     - Not mended: the window starts 2 ns after the switch, and the figure may read about 0.1 dB low.
   * - suppression bench
     - One transient with the lane's DFE and monitor as load costs more than the two transients with plain input pairs did (9.4 to 10.4 CPU minutes a corner in the loaded CI run of 5c5ec0d): 844, 832 and 877 CPU seconds at tt, slow and fast on a machine at a load of about 8, against an aim of about 300. Every one of its 14465 to 14485 time points is set by the 2 ps largest step, and device evaluation takes 81 % of the transient. The planted fault reruns the bench at every corner, so CI spends about 85 CPU minutes on it.
     - Not mended: the settling windows were cut to 1.5 and 2 ns, which saved about 9 %.

Split trainer and one objective
===============================

These failures were met while the trainer was split by task and moved to one
objective for the delay search and the weights (review findings R22, R23,
R24 and R34).

.. list-table:: Failures and fixes of the split trainer
   :header-rows: 1
   :widths: 18 41 41

   * - tap timing
     - With the victim at zero gain and the monitor threshold at zero, one tap at full weight gives correlations of about +1 at the lag of its largest cursor and about 0 everywhere else (Monte Carlo on the typical parameters), so a cursor vector measured that way only says which bit the tap carries, and projections on it left the old regressor's fault in place: the fixed point at code 97 gave 10.4 dB against 13.5 dB.
     - The monitor threshold runs a sawtooth over plus and minus 64 codes during the measurement, so each correlation grows in proportion to its cursor. A sawtooth of plus and minus 128 codes halved the correlations and left them at about 2 codes of noise on 12.
   * - tap adaptation
     - Sign steps of each weight on its own projection, one after every phase visit, swung the correlations of one phase from -40 to +63 of 64 within two rounds and left the weights up to 11 codes from the model's optimum along the taps' weakest direction ((-10, 3, 5) against (-4, -6, 11) at code 92, 8.6 against 12.7 dB), because the three cursor vectors are nearly parallel (smallest eigenvalue of their Gram matrix 1.5 % of the largest).
     - The step is the gradient times the inverse of the cursor vectors' Gram matrix (``vx_tap_solver``), a quarter to a half of the solved correction, with fractional weights between steps.
   * - tap adaptation
     - With one weight on its rail the solved step still counted on that weight to move, so the other weights stopped short: (-13, -13, 31) in the rail case against the optimum (-31, 1, 31), 7.8 against 13.7 dB.
     - A tap on its rail that the step pushes further is held, and the other taps are solved again without it.
   * - delay search
     - The score weights each monitor phase by the slicer's gain there, which is highest where the victim's own ISI is lowest, and it ranked codes 100 to 104 above 96 at the typical corner, while the residual energy taken evenly across the UI puts 96 (13.3 dB with its trained weights) above 102 (9.0 dB).
     - Not mended. The logic bench judges the trained codes against the even figure and lists the misses.
   * - tracking
     - At 100 C the tracking moves the delay code 8 to 10 codes toward the hot optimum's 83, but the cursor vectors are those of the code chosen cold, so the solved steps point the wrong way and the weights run to their rails ((-31, 21, 4) at code 88 at seed 3, 4.4 against 14.9 dB; 0 of 8 seeds within the tolerance).
     - Not mended. The cursor vectors cannot be measured in mission, because that needs the victim VGA at zero gain.
   * - delay search
     - In the delay_middle case the search chose codes 30 to 50 at five of eight seeds against the best code 60 (optimum 7.9 to 12.1 dB at the chosen codes against 13.5 dB), where the delay curve is flat and the monitor-weighted score differs little between codes.
     - Not mended; listed as misses.
   * - tap adaptation
     - In the weights_apart case tap 0 settles at -4 against the optimum's -5 at every seed, which alone costs about 1.2 dB. The fixed point of the monitor-weighted objective on the model lies at (-4, -5, 11), not at the even figure's (-5, -4, 10).
     - Not mended; listed as misses.
   * - logic bench
     - With eight seeds the 48 training runs are whole bring-ups of about 600 us of model time at about 40 us a second, so the bench took 1058 to 1157 CPU seconds on a loaded machine against an aim of about 600. Verilator at -O3 with fast X handling saved about 15 %, and a shorter phase sweep and lag groups in the training cases about 17 % of each run.
     - Not mended; the bench's time limit is raised to 60 minutes.
   * - vx_canceller_train
     - Icarus refused a variable index into a member of a packed structure (``state.monitor_offset[control.phase]``), and elements of packed arrays declared ``signed`` are unsigned, so negative sample counts were zero-extended into the correlations and the sweep levels.
     - Plain copies of the structure's members are used as indices, and arrays of signed elements are unpacked.
   * - timing estimate
     - Without buffer trees the reset synchronisers drove about 3900 pins and the trainer's engine select several hundred, which gave 40 to 75 ns of delay; ABC's ``buffer`` command put a buffer after nearly every gate and doubled the cell count; the library's wire-load model for the design's area (200k, 0.14 pF for a net of one load) left no path that could close.
     - ``rtl/fanout_tree.py`` builds buffer trees of at most 12 loads after mapping, and no wire load is applied before placement.
   * - timing estimate
     - Yosys's generic ABC pass inside ``synth`` turned every adder into a ripple carry (about 0.2 ns a bit at the slow corner), so 28- to 44-bit accumulators took 6 to 9 ns.
     - Carry chains are mapped as Kogge-Stone trees and only the Liberty ABC pass maps the logic.

Delay line and tap cells
========================

These notes cover the rework of the alignment delay line, its tap cells and
the delay bench for the tap-path nonlinearity (review findings R26 and R35).
Unless a note names the bench, its figures come from transistor runs of the
line with its tap loads on the bench's PRBS4 pattern, made outside the bench.

.. list-table:: Failures and fixes of the delay line, tap cells and delay bench
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - delay_line
     - Twenty cells at 0.6 mA on the same 0.27 V swing, each varactor scaled with the current, gave no less spread for the same range (6.9 ps at code 127 at slow over 146 ps). The device and wire capacitance does not scale with the current, so each cell was slower at the same tuning.
     - The swing was halved instead, with 28 cells at 0.4 mA (last note of this table).
   * - delay_cell
     - A second pole in each cell (a series rppd to a second node, the varactor split between the two) added delay and far more spread: 17 ps at code 96 at slow, and the line lost its edges at code 127.
     - Not kept.
   * - delay_cell
     - Fixed capacitors in place of the varactors gave the same spread at the same delay (3.3 ps at 257 ps at tt, where the varactor line gives about 3 ps), so the varactor's C-V shape does not cause the spread.
     - None needed. The spread follows each cell's time constant.
   * - tap_cell
     - A faster two-stage cell (output stage at 0.4 mA on 0.66 kOhm) cut the spread it adds at slow from 1.1 to 0.4 ps, but left the spacing near 18 ps at fast, 1 ps from the 17 ps limit. A slower first stage (1.7 kOhm) brought the spacing back and added 1.1 ps of spread at slow again.
     - Three stages: two fast low-swing stages at 0.2 mA and the output stage at 0.4 mA, 20 to 32 ps over codes and corners with 0.3 ps added at slow.
   * - delay_dac
     - With its LSB units on vbn, the span (unit current times the rppd top resistor) followed the cells' own load resistance, so the slow corner got the most tuning and the most spread, and slow transistors against fast passives the least range.
     - The unit current is set by vcc across an rppd resistor, and the span no longer moves with sheet resistance.
   * - delay_dac
     - The first local reference (70 uA into units of the former size) had to charge about 2 pF of unit gates and left vtune 167 mV short after the lane's 15 ns pseudo-transient at slow, against 4.6 mV with the units on vbn.
     - Units of a quarter of the gate area: 5.4 mV at slow and 1.4 mV at fast. Their mismatch is about twice the former, which no bench here simulates.
   * - delay bench
     - The clock sweep of all 128 codes took about 480 of the bench's 708 CPU s at tt on a loaded machine, 3.7 s a code, 40 % of it the operating point. Nodesets from code 0 on every node outside the DAC did not shorten that operating point: Newton still fell back to gmin stepping at slow.
     - A DC sweep gives the tuning voltage of every code, the clock pattern runs at every eighth code, and the delay of each code is interpolated in tuning voltage. On the 16-cell line at tt the sampled codes read exactly as before, the interpolated delays lay within 0.05 ps of the full sweep, and the step read 2.07 ps against 2.09 ps. The bench took 215 CPU s against 708 s.
   * - delay bench
     - On the 28-cell line at slow the 0.75 ns clock window ended before the last tap-2 edge of code 127, and the rising-edge measure failed, because the swing check took the upper threshold from anywhere after the third crossing.
     - A 1 ns window, and each threshold is checked in its own interval (before the third crossing, between the third and fourth, after the fourth).
   * - delay bench
     - ``wrdata data$trial.dat`` asked for a variable named ``trial.dat``.
     - ``data{$trial}.dat``.
   * - delay_line
     - The first operating point of every run of the 28-cell line prints "The temperature limiting function received NaN" once during gmin stepping, which then completes. The 16-cell line printed none, and the same line with the former DAC prints it too.
     - Not mended. The figures come from the converged operating point.
   * - delay_line
     - The code-0 delay rose from 140, 167 and 123 ps to 200, 246 and 170 ps at tt, slow and fast, because each short cell keeps its own fixed delay. With the bench's 230 ps transmitter latency the coupled path (about 200 ps of line delay at slow) lies below the line's range at slow.
     - Not mended in the line. A transmitter latency of 300 ps puts the coupled path inside the range at every corner, and the canceller fits ran with it (Vanext delay line and tap cells, section 5). The lane, model and suppression codes need the same change.
   * - delay_line
     - Spread over the usable codes came from the slowest cells at the top codes, where a 16-cell line needs about 19 ps a cell at slow (9.7 ps of spread at code 127).
     - 27 cells at 0.4 mA on a 0.14 V swing and a last cell at 0.8 mA driving tap 0, 1.2 mA less than the 16 cells. Each cell is shorter, and the spread at the three taps is at most 2.0 ps over every code at slow (``delay`` bench).
   * - canceller fit
     - With the 28-cell line and three-stage tap cells the canceller's least-squares codes on transistors gave 9.8, 11.8 and 8.1 dB at tt, slow and fast, against 14.3, 16.3 and 13.2 dB for the 16-cell line, in runs whose fitted period starts 2 ns after the DC operating point. The new line's tap responses drift over that period from the thermal imbalance of the static start, about twice as much as the 16-cell line's, and the drift reads as a part that no linear pulse reproduces (30 dB below the taps at tt).
     - Not mended in the benches. With the fitted period starting 12 ns after the operating point the new line gives 14.5 dB at tt at the same code, 16.2 dB with linear taps, and its nonlinear part lies 35 dB below (Vanext delay line and tap cells, section 5). The canceller, suppression and lane benches need a longer or thermally balanced start with this line.

Delay ranges at the crossed corners
===================================

These notes come from ``signoff sim`` runs of ``delay`` at the locked and
crossed corners (review finding R29), and from hand decks of the bench's
monitor pass run with ngspice on the same corner libraries. One hand deck
copies the monitor pass with its clock load, and a second one puts the lane's
clock follower and monitor comparator behind the monitor delay, with a
differential input of 10 mV that changes sign every clock period.

.. list-table:: Failures and fixes of the delay ranges
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - monitor_delay
     - Ten cells covered 97.9 ps at ``slow_cold`` and 101.0 ps at ``slow_bcs`` (limit 100 ps). The DAC fixes the tuning span (its code-127 drop is 1.04 V at ``slow_cold`` and 1.26 V at ``fast_wcs``, against the varactors' 1.32 V), so each cell's range cannot grow from the DAC side.
     - An eleventh cell of the same kind, 0.4 mA more from ``vcc`` (0.1 pJ/bit): 107.9 ps at ``slow_cold`` and at least 111 ps at every other corner.
   * - monitor_delay
     - Varactors of 6 um in place of 5 um in the ten cells met every row of the bench at every corner (108.0 ps at ``slow_cold``), but slowed the edges at code 127. Behind the lane's follower and comparator the clock at ``fast_wcs`` stayed below zero for about 5 ns after the static start, and the comparator did not toggle until then. The bench's clock load (the follower alone) still showed a 0.17 and -0.27 V swing there.
     - Not kept.
   * - monitor_delay
     - Loads of 2.0 and 2.8 um in place of 2.4 um gave 96.9 and 96.4 ps at ``slow_cold``. A longer load adds resistance but lowers the output level, and with it the varactors' gate-to-well drop.
     - Not kept.
   * - delay bench
     - The monitor pass loads the chain with a clock follower only. With the lane's comparator behind the follower, the clock at the slicer starts with a negative offset after the static start and recovers over nanoseconds (at ``fast`` and code 127 it swings -0.22 to +0.14 V at 1 to 2 ns, with ten or eleven cells). The cause was not found. It comes from the comparator's load, because the same deck without the comparator (ten 6 um stages at ``fast``) swings symmetrically from 1 ns.
     - Not mended in the bench. The hand deck with the comparator was run on the final chain at every corner (Vanext delay line and tap cells, section 7).

Lane start and time step
========================

These notes come from ``signoff sim`` runs of ``lane_tt`` and of the trained
fast codes, from lane decks that stop after their start, and from
``dfe_timing`` at fast with its largest step raised from 4 ps, which collapses
within a minute and served as a quick test. The first invalid floating-point
operation was trapped in ngspice, and the Newton iterates were read at every
matrix load to find where each divergence began. Every divergence began at
the internal collector nodes of HBTs and ended with a thermal node below
absolute zero, usually in another device, and ngspice then named the last
HBT of the netlist.

.. list-table:: Lane start and time step
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - lane
     - The 20 ps pseudo-transient start of ``lane_tt`` at tt failed at its first time point (70 rejected points, node voltages near 1e12 V, singular matrix at ``vdd_cmos``), and the runner's 10 ps retry found the point. The supplies, clock, data and codes stepped from zero to their full values at the first time point while every node started at zero.
     - The lane powers up inside the pseudo-transient. Every source is scaled by a power node that rises through two 0.3 ns RC poles, so nothing steps at the first time point (``sim.power_up``).
   * - lane
     - optran's own ramp (its last argument) was tried first. In ngspice 45 it scales current sources only, as a raised cosine that does not stop at the ramp time, and its last factor stays on them in the transient: a 10 ns ramp in a 15 ns pseudo-transient left every current source at half its value.
     - Not used. The ramp argument stays 0.
   * - lane
     - With the power-up alone, the trained lane at fast failed its 20 ps start about 2 ns into the power-up, and the typical lane at 50 ps steps. The dividers and the demux latches hold no data at power-up and have no mismatch in the simulator, so they stayed balanced until the demux tail line came up, then resolved from round-off within one step. The iterates diverged first at demux latches.
     - A current of at most 20 uA into one side of each divider and each demux latch output while the power node rises, below 1e-18 A afterwards. The start then passed at 20 and 30 ps steps at tt and at fast with the trained codes. At 40 ps and above it still fails in the demux latches, so the step stays 20 ps.
   * - cml2cmos
     - The collapse with singular matrices at a data converter's feedback resistor, seen on a second channel outside the project, was not met on the project's channel. In two failed starts the first invalid operation came in a data converter's input follower. Where the iterates of a failed start were traced, they had diverged first at demux latches, whose outputs the converters take.
     - Not mended in the converter.
   * - comparator
     - ``dfe_timing`` at fast collapsed at an 8 ps largest step 35 ps into its transient, with the first invalid operation in a master clock device (``xqmct``). The DAC current of about 0.31 mA a side, drawn through the preamp loads, holds ``pre_p`` and ``pre_n`` 0.2 V below vcc, which forward biases that device and the preamp cascodes by 0.2 to 0.27 V. Resistors of 2.9 kOhm from vcc to the cascode emitters, which fed most of that share, let the bench run at 7, 8, 10, 11 and 12 ps, but the trained lane at fast then collapsed at 21.14 ns at its 4 ps step, twice, at a metastable decision of the monitor slicer.
     - Not kept. Without the resistors the same lane ran to its end.
   * - comparator
     - In that lane the iterates diverged first at the internal collector nodes of the monitor slicer's slave data device and master hold device, forward biased by the 0.265 V slave swing and the 0.175 V master swing. Slave loads of 380 Ohm (0.2 V swing) let the lane run to its end, kept every ``dfe_timing`` row met (loop margin 68.0 ps at slow), and the comparator bench gave the same trip points. But one of the twelve ``offset`` samples at fast then failed its start at every retry, where the committed comparator passes all twelve.
     - Not kept. The lane runs at 4 ps with the committed comparator and the start above.
   * - cml_latch, dfe_mux, div2
     - Swings of 0.22 V in place of 0.28 V let ``dfe_timing`` at fast run at 15 ps and moved its collapse at 16 ps from 0.15 to 2.8 ns, but it still failed at 13 ps, where the iterates diverged at the hold pairs of demux and load latches, whose forward bias is their own swing.
     - Not kept: the gain did not justify new margins on every latch.
   * - dfe_timing bench
     - A smaller iteration limit (``itl4`` of 6) gave the same iterations and the same collapse, the Sparse solver the same time points and collapse, and ``trtol`` of 1 made the start fail at every step.
     - Not used.
   * - comparator bench
     - The bench stopped on its own check, a trip point at the edge of its window, with the comparator as committed as well as with the changes above: its trim windows still followed the trim step of before it was doubled. The runner also refused its four equal optran lines.
     - Trim windows of 50 to 140 mV, and the runner accepts several optran lines of one step.

Extraction cost
===============

These notes come from runs of single extraction decks at the typical
corner, each reduced against the decks of a ``signoff sim`` run of the
``model`` bench on the same tree, and from refits of that run's canceller
table. Iteration counts are ngspice's own, because CPU seconds on the shared
machine varied widely between runs of the same deck (last note).

.. list-table:: Failures and fixes of the extraction's cost
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - canceller run
     - Trapezoidal integration at a 2.5 ps largest step took 19 % fewer transient iterations than at 2 ps, but moved the three taps by 0.32, 0.33 and 0.37 ps against the NEXT's 0.02 ps, over the 0.3 ps that the canceller's timing allows.
     - Not kept. The canceller run stays at 2 ps.
   * - canceller run
     - Fewer bits after each weight step moved the fitted taps: with 8 or 6 settling bits in place of 10 and the same 22 fitted bits a segment, tap 1 moved by 0.24 and 0.75 ps and its peak by 1.3 and 1.5 %. With 10 settling bits the window moved one bit later moved the taps by up to 0.64 ps, so the tap fit depends on its window at that level.
     - Not kept. The tap segments stay at 32 bits with 10 left out.
   * - start
     - A pseudo-transient at a 40 ps step in place of 20 ps gave the same canceller parameters but only 11 % fewer start iterations, because most of its points are not set by that step. A 7.5 ns pseudo-transient in place of 15 ns on the victim run raised the victim pulse by 0.55 % and the NEXT scale at the high level from 0.939 to 0.956, because the HBTs' thermal nodes had not settled.
     - Not kept. Every start stays at 15 ns and 20 ps.
   * - delay run
     - Five or six codes in place of seven left the monotone curve 0.9 to 1.2 ps off at the codes between (code 49 without 32, code 85 without 80), against 0.4 ps for the seven codes.
     - Not kept. The leading bits of the pattern were cut from three to one instead, which gave every tap delay within 0.001 ps at tt, slow and fast with 15 % fewer time points.
   * - monitor run
     - Four codes in place of five left the monitor curve 4.8 to 10.8 ps off at the codes between, because its slope triples above code 48 (18 ps from code 0 to 48, 63 ps from 80 to 112).
     - Not kept.
   * - gain sweep
     - One DC sweep in place of the six analyses of the gain deck, with the code inputs ramped between the pairs of codes, took 7227 Newton iterations at tt against 11707 and gave the same gains to 1e-5, because only its first point needs gmin stepping. But two to three of its five ramps still fell back to gmin stepping (over 20 or 50 points a ramp, and with 12 mV a point around the code inverters' threshold), and ngspice 45 then aborted on a corrupted heap ("malloc(): unaligned tcache chunk detected") in the analysis after the sweep at slow, and in the third of five such sweeps in one deck at tt. A transfer iteration limit of 400 (``itl2``) cut the fallbacks to one at tt but took 18753 iterations.
     - Not kept. The gain deck keeps one analysis per pair of codes.
   * - training
     - Parameter changes of 0.1 to 0.4 % moved the trained codes of the model bench by up to 18 delay codes and 8 weight codes (62; -2, -8, 14 to 44; 2, -16, 17 at slow, 6.7 against 4.7 dB of model suppression), while each set of codes gave the same model figures under either parameter file. With the earlier tt file, raising ``next_scale_high`` alone by 0.0021 moved the weights from -6, 2, 6 to -5, 0, 7. The delay search and the tap adaptation land on different points of a flat objective.
     - Not mended in the extraction. The codes move with any extraction change, so a comparison of extractions must read the model figures at fixed codes.
   * - cost figures
     - The bench's CPU seconds of one deck varied by up to 70 % between runs of the same deck on the shared machine (delay 74 to 125 s at tt at loads of 3 to 9), so a saving of 10 to 20 % does not show in one run's figures.
     - Savings are judged by ngspice's Newton iteration counts of the same deck.

Canceller training on the compressed model
==========================================

These notes come from the model testbench (``model/tb_model.sv``) run on the
model parameter files of the ``model`` bench at tt, slow and fast, with the
seed of the bench and no drawn offsets, and from ``model`` bench runs at tt
and slow. The figure is the model's quiet suppression at the trained codes.

.. list-table:: Canceller training
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - trainer
     - Trained at the unity code, the weights reached 6.5 to 7.8 dB against the model's own best of 11.3 to 13.4 dB. On the adaptation's samples the compressed victim path passes the NEXT at about 0.81 of its quiet gain, and the canceller is added behind it.
     - The TRAINGAIN code runs the canceller VGA at that fraction during the delay search and the adaptation (Vanext slice logic, section 6.5).
   * - trainer
     - With TRAINGAIN alone the weights still settled 10 to 20 % short along tap 0 (9.7 dB at tt), although the least-squares fit of the active residual on the same samples matches the quiet fit to half a code. The error sign weights each phase by the slicer's gain there.
     - The adaptation dithers its threshold around the data level by plus and minus 16 codes, which gave 12.2 dB at tt.
   * - trainer
     - Mission tracking with the codes of TRAINGAIN pulls the weights back to the compressed NEXT within 2 us (98; -10, 3, 8 to -7, 2, 8 at tt), because it adapts at the unity code with the victim active.
     - Not mended. The model bench runs mission with tracking off.
   * - trainer
     - The same dither during the delay search's scores, twice the score samples, or four search rounds at each candidate each moved the chosen delay code by 2 to 24 codes between seeds and corners, and at slow one picked code 36 with two weights near their rails (5.3 dB).
     - Not kept. At fast the search still chooses 110 against the best 105 (9.4 against 11.8 dB).
   * - trainer
     - The trained codes move with the start and the seed. One more register write before the bring-up (three cycles later against the model's bit streams) moved slow from 66; -6, -5, 15 (9.3 dB) to 58; -4, -12, 19 (10.8 dB), and seeds 2 and 3 gave 9.8 and 3.5 dB at slow (code 40 with tap 2 at 21) and 12.1 and 9.7 dB at fast.
     - Not mended. The delay search scores each candidate after three rounds that start from the last code's weights, so a score follows the path of the search.
   * - trainer
     - A fine pass of step 1 over the coarse winner's half step gave worse codes at every corner (11.5, 8.6 and 9.0 dB at seed 1) and 80 us more training.
     - Not kept.
   * - trainer
     - Dither of plus and minus 32 codes around the data level clipped the monitor threshold at +127 codes on the upper level (about 97 codes at tt).
     - Plus and minus 16 codes.

Cheaper block benches
=====================

These notes come from ``signoff sim`` runs of the block benches at one
corner on the shared 8-core machine, made while their CPU time was cut
(Vanext bench CPU time, section 2). Every figure is from the schematic.

.. list-table:: Failures met while the block benches were made cheaper
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - offset bench
     - The table's searches, the logic's search in Icarus and the check of the chosen codes were run in one transient, which saved one parse, one operating point and one start per sample (587 against 686 CPU seconds for the 12 samples at tt). The table's figures stayed exactly as before, but the residuals moved by up to 1.38 mV and the worst residual of one sample by 1.07 mV, where the check's step is 0.125 mV. The change of trim code inside the transient leaves a thermal transient in the slicer's devices, the same effect that the operating point's balance servo keeps out of the separate check run.
     - Not kept. The check keeps its own operating point at the chosen codes.
   * - offset bench
     - With KLU the table run of one sample gave the same decisions to 1e-11 V but took 31.0 s against 27.4 s, no faster within the spread of the machine's load.
     - Not used.
   * - offset bench
     - The operating point is the end of a 20 ns pseudo-transient, with no Newton solution after it, and the balance servo has not settled there. A 5 ns pseudo-transient moved the code-0 trip points by up to 1.3 mV and a 30 ns one by up to 0.36 mV.
     - Not mended. The pseudo-transient stays 20 ns at 100 ps steps, so it is part of the measurement.
   * - suppression bench
     - At a 3 ps largest trapezoidal step the bench gave -2.19 dB and a lag of 63.57 ps against -2.08 dB and 62.93 ps at 2 ps (tt, 382 against 484 CPU seconds).
     - Not used. The step stays 2 ps.
   * - suppression bench
     - Its two measured periods at the 2 ps step are 12700 of its 14465 time points (about 380 of its 484 CPU seconds at tt), and its 15 ns pseudo-transient takes about 70 s more. Both are set by the accuracy and the start that the notes above found, so the bench cannot reach about 4 CPU minutes by its run length alone.
     - Not mended. The start before the first window was cut from 1.5 to 0.5 ns, which saves about 2 %.
   * - cmos_side bench
     - Its transient of 64 ns costs about 53 ms a time point (4029 points, 4869 equations, most of the load time in the MOS devices of the CMOS 1:4), and every word read from 14 ns to the end is compared. The words read correctly from 7.9 ns at tt, but the converted clock's duty reaches its extremes only on data after 35 ns, so a shorter run would move the duty figures.
     - Not mended beyond the 20 ps pseudo-transient step (about a fifth less). The bench stays near 4 CPU minutes a corner.

Extraction at fast and the cost of CI
=====================================

These notes come from ``signoff sim`` runs of ``lane`` at fast on this tree
and from the gain deck of that run, run again on its own.

.. list-table:: Extraction at fast and the cost of CI
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - extraction
     - The gain deck of a ``lane`` run at fast aborted with ``malloc(): unaligned tcache chunk detected`` after its second DC operating point, the same deck that passed at fast in an earlier run folder. Its operating points at fast converge only by ngspice's dynamic gmin stepping (spice3 gmin stepping, source stepping and the pseudo-transient start all fail), and the abort came each time during that stepping, so the heap is corrupted there and the folder's path only moves where it shows. With KLU the first codes passed and the operating point of a later code pair failed.
     - Not mended in the deck. A sweep that first raises every supply, the reference current and the far-end common mode from zero with one swept source, then steps the far-end input, gave every gain within 1e-5 of the passing run with no abort, but took 4.0 CPU minutes against 1.5. The extraction now runs outside CI (``make model-params``), and a run that aborts is run again.
   * - model and lane benches
     - Each bench extracted the blocks at its own corner, so CI ran the extraction six times, about 60 CPU minutes of the whole run, and an abort like the one above failed the lane's rows.
     - The benches read the corner's parameter file from ``model/corners``, written by ``make model-params`` from this tree with its digest, and a unit test fails when the digest differs. Each bench still builds the model and trains the logic on it.
   * - model bench
     - Read from ``model/corners`` alone, the bench never read the netlist it was handed, and signoff refused its figures as not this circuit's. A first netlist digest over the whole file then differed between benches, because the netlist's first comment line names the bench.
     - Each parameter file records the digest of the cells it was extracted from, comment lines left out, and the bench compares it with its own netlist and stops on a difference (``model/digest.py``).

Slicer offset behind the summation node
=======================================

These notes come from ``signoff sim`` runs of ``offset`` at tt, slow and fast
with 12 mismatch samples each, and from operating points of the summation
node with the kit's mismatch at slow.

.. list-table:: Slicer offset behind the summation node
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - comparator trim
     - Offset calibration failed on three of twelve slow samples (1, 11 and 12), and ``slicer_offset`` reached 87.5 mV. During calibration the slicers see the summation node's output offset on top of their own, -58 to +86 mV over the slow samples, with the victim VGA's quad balanced at code 0. The kit's npn13G2 mismatch is a 10 % sigma of qarea for each instance, whatever its Nx, so a larger quad does not reduce it, and the HBTs give most of the node's offset (22.5 of 28.6 mV rms over 24 operating points). The 6-bit trim reached about 86 mV at slow. The offset bench had driven each comparator from its own ideal source and never saw the node.
     - The trim DAC has a seventh bit at the same 2.6 uA unit (codes -64..63, about 3 mV a step, about 190 mV each way), and the logic's trims, registers and offset time-out follow it. With the slicers behind the summation node in the offset bench, calibration succeeds on all 36 samples and ``slicer_offset`` is 4.63, 4.09 and 3.48 mV at tt, slow and fast.
   * - offset bench
     - With the summation node in the bench, the plain pseudo-transient start of one slow sample failed at every step, on the monitor's retiming latch.
     - The slicers power up from the soft-start node of the lane benches, with small start currents into the retimer and the DFE decision latches.
   * - offset bench
     - On one slow sample the clocked trip point of a comparator lay 41 mV from the input that balanced its tracking master at the operating point, outside the first search window of 32 mV each way, because the master's own mismatch does not show while it tracks.
     - The first window is 64 mV each way with one more step, which keeps its resolution.
   * - offset bench
     - One transient for table, search and check, with the search run from a callback, gave residuals up to 2.5 mV larger than a fresh check run at the same codes, because the input pair's self-heating still follows the earlier inputs a few cycles after a code step.
     - Not kept. The check still starts from its own operating point, balanced at the chosen codes.

Summation node floor plan
=========================

These notes come from planning the summation node's layout
(``doc/sumnode_layout.rst``), from ``signoff sim`` runs of ``sumnode`` at
tt, slow and fast, and from operating points of the cell with the kit's
mismatch at tt, run with ngspice outside the benches. Every figure is from
the schematic.

.. list-table:: Failures met while planning the summation node's layout
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - summation node
     - A first quad array mirrored every device about the axis, with the devices that feed ``sump`` on one side and those that feed ``sumn`` on the other. A linear gradient across the axis then shifts the two output sides against each other. The victim quad at code 0 gives 16.1 of the node's 20.9 mV rms at tt, and a temperature difference of 0.1 K between the sides would add about 1 mV to it.
     - The two devices that feed each output lie on a diagonal of the 2 by 4 array, so both outputs share the array's centroid. The summing nodes then cross the array, and their estimate rose from 15 to 16 fF.
   * - summation node
     - With wire estimates on every node the unity-weight bandwidth rose from 16.92 to 18.50 GHz at tt, which added capacitance does not usually do. The 15 and 14 fF on the degeneration nodes bypass the degeneration resistor at high frequency; without them the estimates give 16.25 GHz.
     - Kept, because the drawn emitter routes carry that capacitance too. The floor plan records that the drawn block's bandwidth follows its emitter routes.
   * - offset study
     - The first decks held the CTLE and replica outputs with a voltage-controlled source whose control was vcc, so they sat at 2.25 times vcc, and 24 copies of the cell in one deck ran 8.7 CPU minutes before the operating point failed.
     - An independent source at vcc - 0.25 V, and one copy of the cell with its own seed for each run, about 2 s each.

Tails against their diodes
==========================

These notes come from ``signoff sim`` runs of ``bias`` at the three locked
and the four crossed corners on 23 December 2026, with the bench loaded by
one tail of every kind on each line, and from operating points of the same
decks with the drain levels printed.

.. list-table:: Tails against their diodes
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - bias
     - The series NMOS that set each diode's drain from vcas did not follow the npn cascode's Vbe on a cold die with slow MOS, and the unit tail ran 3.42 % below the reference at ``slow_cold``. With the new bench the cascoded tails of that design lay 4.1 to 6.3 % low at ``slow_cold`` and 1.7 to 4.6 % low at slow.
     - The group diodes are plain diodes, and vcas is one npn Vbe at 300 uA above a unit Vgs, so a cascode's emitter sits at the diode's drain. Cascoded tails lie within 2.75 % at ``slow_cold`` and 3.33 % at slow.
   * - bias
     - A vcas stack fed from vcc through a resistor alone moved its current by about a quarter over the corners, and its unit Vgs sat 31 mV under the diodes' at slow and 35 mV over at fast.
     - Half of the stack's current comes from the PMOS mirror, which leaves 14 mV at slow and 23 mV at fast.
   * - bias
     - Every line still runs about 1.4 % below iref at slow and 0.9 % above at fast. pgate sits 0.13 V under the lines at slow and 0.18 V over at fast, and the short cascodes pass part of that to the sink and to the PMOS outputs (10 to 13 mV at Vds near 0.3 V).
     - Not mended. Cascodes of twice the length moved the error by 0.2 to 0.4 % and lengthened the settling to 11 to 19 ns, so they were not kept.
   * - bias
     - The converter tails are single 1 um fingers, which ran 8 % below a 4 um, two-finger diode at tt.
     - The converter line's diode is four such fingers. The return reference is then 3.5 % low at tt and 9.6 % low at slow, where its drain sits 0.26 V under the diode's.
   * - bias bench
     - The gate loads still held delay DAC units on the canceller and slice lines, which the delay DACs have not taken from a line since their local reference.
     - Removed.
   * - latch tails
     - An npn cascode on vcas does not fit under a latch. The clock pair's emitters sit 0.73 to 0.84 V up at tt and only 0.54 to 0.65 V at ``slow_cold``, so the cascode would be 0.5 to 0.8 V forward across its base-collector junction. The latch tails stay uncascoded and run 11.8 % above their unit at fast.
     - Open. A latch line whose diode drain sits at a replica of the latch node (vcc less two Vbe) would need a new bias port.
   * - DAC units
     - The narrow long DAC units (0.35/4, 0.4/3.2, 0.5/4 um) do not keep their ratio to the 4/0.5 um unit. Against their design currents (1.8, 2.6 and 2.5 uA) they lie up to 9.2 % above at fast and 10.5 to 17.4 % below at slow, mostly with temperature. The 0.5/4 um unit carries 57 % more than its W/L ratio at tt.
     - Open. The ratio follows the device geometry, not the bias, so only units of the unit's width and length would hold it.
   * - cascode headroom
     - vcas sits about 0.16 V higher at tt and 0.21 V at ``slow_cold`` than before, which moves every cascode closer to saturation. In a 2 ns transient of the DFE timing deck the clock buffer's output cascodes reach 0.10 V forward at slow and 0.27 V at ``slow_cold``, and in an operating point of the summation node deck its output cascodes sit 0.19 V forward at slow and 0.32 V at ``slow_cold`` before any signal swing.
     - Open for the summation node's output, whose common mode is 1.12 V at ``slow_cold``. Every other cascode seen stays below 0.3 V forward.
   * - extraction
     - With the new ``vcas`` the comparator deck's Newton operating point at tt and 100 C received NaN in the HBT self-heating, and its gmin, source and transient fallbacks failed, so ``make model-params`` wrote no hot parameter file. A pseudo-transient of 15 or 60 ns failed the same way.
     - The deck starts Newton from a node set of ``vcas`` at 1.4 V and the slicer line at 0.55 V, which gives the same figures as a run that converges without it.

Tails against their diodes, second attempt
==========================================

A second attempt gave the bias block a latch cascode line and DAC lines
and the converter a new return reference, with every deck rewired to the new
ports. These notes come from ``signoff sim`` runs of ``bias`` at the three
locked and the four crossed corners on 23 December 2026 on that design, from
``signoff sim`` runs of ``lane_tt``, ``dfe_timing``, ``cmos_side``,
``comparator``, ``vga``, ``sumnode``, ``delay`` and ``suppression`` at tt on
it, and from operating points of copies of its decks. The figures are from
the schematic. The design is not in this tree, because its model parameter
files could not all be written (last row).

.. list-table:: Tails against their diodes, second attempt
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - latch tails
     - A line whose diode drain follows the latch node cannot be fed from vdd: the node sits 0.8 to 0.94 V up, and a diode held there needs its gate shifted up again, above the 1.14 V of vdd at slow.
     - An NMOS cascode of 12 um a tail finger at 0.18 um (gate on ``vcasn``) holds each latch tail's drain at the cascoded tails' level, and at ``slow_cold`` runs in triode 60 to 83 mV under the latch node. ``vcasn`` is a cascode diode over a unit diode, fed 0.8 mA from the PMOS mirror and about 0.23 mA from vcc through a resistor, with a MIM split to vcc that lands it at power-up. Latch tails lie within 1 % of the cascoded tails at every corner (2.2 % below the reference at slow).
   * - latch tails
     - Cascodes of 2 to 10 um a finger at 0.18 or 0.25 um left the latch tails 1.0 to 2.4 % under the cascoded tails at ``slow_cold``, where the latch node has 45 to 75 mV over the diode. A ``vcasn`` stack fed from vcc alone moved with its resistor's quarter spread and put ``fast_hot`` and ``slow_cold`` about 1 % off.
     - Not kept; the 12 um cascode and the mirror share above.
   * - DAC units
     - DAC lines of their own geometry first missed ``bias_settle``, at 10 to 17 ns. The long narrow units have little gm for their current, so each line decays for 4 to 5 ns after its boost, and where a plain boost stops moved by about 45 mV between a hot slow die and a cold fast one.
     - Each DAC line's boost is a switched PMOS source on ``pboost``, a diode node at pgate's density, so its current follows the reference. The threshold line's sense takes 37 units against a 32 uA copy. Every line settles within 9.4 ns at the locked corners, 9.85 ns at ``fast_hot`` and 10.05 ns at ``fast_wcs``, where ``bias_settle`` misses at that crossing by 0.05 ns. A threshold diode at 1.2 mA in place of 0.9 mA settled later at slow (10.9 ns) and was not kept.
   * - DAC units
     - The threshold and trim units' drains sit under their switches, and a plain diode of their geometry left them 1.4 to 2.0 % under the cascoded tails at slow.
     - Each of those diodes carries a switch replica at half the switches' density, which puts them within 0.7 % of the cascoded tails.
   * - weight DAC units
     - The weight units' drains sit at vdd less the switch's Vgs, 150 mV under to 160 mV over their diode's drain over the corners, and the units run 3.1 % under and 3.1 % over the reference at slow and fast. Nothing in series with the diode can raise its drain, and a replica stack from the PMOS copy lacks the headroom at fast.
     - Open. A slow trim loop on the weight lines would be needed.
   * - converter
     - The return reference's drain is its PMOS diode's gate, 0.34 V at slow against 0.63 V on the line, so it ran 9.6 % low.
     - A small amplifier drives the PMOS mirror's gate so that the reference finger's drain sits at the line's level, and the tail takes its gate from a finger under a replica of half the input pair, so tail and return stay matched. The return reference lies within 1.75 % of the reference (1.36 % from the cascoded tails at ``slow_cold``). Each converter draws about 44 uA more from vdd. ``cmos_side`` is met at tt, slow and fast with duty 48.9 to 51.2 %.
   * - bias
     - The common error of the group lines stays: 1.4 % under iref at slow and 0.9 % over at fast. A loop that compares a replica diode with the reference (a Wilson loop with a landing diode, or an amplifier on pgate) brought the group diodes within 0.25 % in operating points, but settled in 13 ns at slow or 4.9 to 14 ns over the corners.
     - Open. The cascoded tails still lie up to 3.3 % from the reference at slow, and ``bias_mirror_error`` stays in ``signoff/pending``.
   * - extraction
     - With the new lines the comparator deck's operating point at tt and 100 C failed (NaN in the HBT self-heating, then "timestep too small"). A node set that holds every start-up boost off and sets ``vcasn`` and the DAC lines near their levels mended it, with the same records at 27 C as the run without it. The gain deck at fast then failed one of its operating points after 31 CPU minutes (gmin and source stepping and the pseudo-transient all failed, with the trouble at the ``vcas`` stack's npn), so ``make model-params`` wrote no fast parameter file.
     - Not mended. The design stays out of this tree until every parameter file can be written from it. On it, ``lane_tt`` at tt had 0 errors in 256 bits at 21.84 pJ/bit, ``dfe_timing`` at tt a loop margin of 70.4 ps, ``cmos_side`` at tt, slow and fast met every row, and ``suppression`` at tt gave 14.87 dB with the first cut of the DAC lines.

Deck runner and waveform reader
===============================

These notes were met while every ngspice run was moved to the deck runner of
``benches/sim.py``, every wrdata table and crossing to ``benches/waves.py``
and the extraction's decks to templates in ``model/decks``.

.. list-table:: Deck runner and waveform reader
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - benches
     - The table readers disagreed. The lane's reader let a NaN through and kept the last of repeated time stamps, the canceller fit refused a repeated time stamp, and the delay bench skipped its header line unread.
     - One reader refuses every value that is not a finite number and a header that holds a number, and each caller keeps its own rule for the first column: repeated time stamps merged for transients, a strictly rising column for the canceller fit and the channel's frequencies.
   * - benches
     - The crossing searches disagreed on a sample exactly at the level. The offset bench counted it as above and the others as below, and the delay bench kept a crossing by the end of its interval where the extraction kept it by its interpolated time.
     - One search counts a sample at the level as below and keeps a crossing by its interpolated time. A waveform that passes through the level gives the same time either way.
   * - offset bench
     - The child process of each transient ran ``benches/offset.py`` by its path, which cannot import the bench package from the script's own folder.
     - The child runs as ``python3 -m benches.offset`` from the project root, as every bench command does.
   * - offset bench
     - A unit test reached ctypes through the bench module and failed once the shared-library types moved to the runner.
     - The test imports ctypes itself.
   * - extraction
     - The template folder first took the name ``DECKS``, which already named the deck list that a reduction without runs reads back.
     - The folder is ``TEMPLATES``.
   * - suppression bench
     - Its deck test counted the slicer load's lines in the deck, which now includes them from ``model/decks/slicer_preamps.sp``, the extraction's own file.
     - The test checks the include line and counts the lines in that file.
   * - deck runner
     - The first batch runner ran every deck of a batch before it judged any, so the canceller fit went on to its pulse deck after its sweep deck had failed, where it had stopped at once before.
     - A check judges each run as it ends, and once it fails no further deck of the batch starts.
   * - canceller fit
     - ``benches/fit_weights.py`` fails in its first sweep at tt on this tree, before and after the move, with ``Error: RHS "mag((v(sump) - v(sumn))/(v(ctlep) - v(ctlen)))" invalid``. The canceller bench takes its circuit from ``benches/suppression.sp``, whose summation outputs are ``slp`` and ``sln`` and whose CTLE outputs are ``ctp`` and ``ctn``, and the fit still probes the older names.
     - The fit probes ``slp``, ``sln``, ``ctp`` and ``ctn``, sets the canceller VGA's code sources (``vcu4`` to ``vcu0``) beside the victim's in the unity sweep, and steps the far-end sources from their own DC level, because they now hold their nodes against ground with no AC or pulse part. Before any run starts, it refuses a bench circuit that lacks a node, source or parameter that its runs probe or set. Every Newton operating point of the bench circuit failed at tt in the bias block (NaN in the self-heating, gmin and source stepping included), so each analysis starts from the runner's 15 ns pseudo-transient. In ngspice 45 an AC analysis after that start gives a gain that falls with the start's step (0.45 at unity code 18, where the DC slope is 1.02), so the unity sweep reads the gain 1.3 ns after a far-end step reaches the CTLE (0.973 and 1.006 at codes 17 and 18). These figures come from check runs of single sweep points at tt on this tree (schematic). The fit at tt on this tree (schematic) was not run, because each operating point now costs about 63 CPU s and each unity code about 136 CPU s, which puts the whole fit near 3 CPU hours, and near 1.8 CPU hours with the peaking and unity codes given. The hand codes in ``lane/hand_codes.toml`` still come from runs before the bench changed.

Slicers at the lane's level
===========================

These notes come from ``signoff sim`` runs of ``comparator`` and
``dfe_timing`` with the comparators behind a copy of the summation node, and
from hand-run ngspice decks at the slow corner that hold a copy of the
comparator's preamp with ideal inputs at the lane's level (1.1325 V, the
level of the summation node at the slow lane codes in the same decks).

.. list-table:: Slicers at the lane's level
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - comparator input tails
     - At the lane's level the input tails sit at 0.354 V at slow and at 0.250 V on the low side at the bottom of a 0.6 Vppd swing, where the worse tail carries 7.7 % less than at balance (4.4 % at tt, 3.5 % at fast). The emitter follows its base by about 0.1 V there, and the unit tail loses current in its knee below about 0.3 V and about 2.8 % per 0.1 V above it at slow. In the preamp copies the unit tails still lose 3.4 % at the benches' old level of vcc - 1.05 V and 2.3 % at 1.6 V. Tails on an ideal gate line below ``vbn`` lose 5.1 to 11 % (16 units at a quarter of their density, or devices of 4/1 um and 4/2 um), a low-voltage cascode of two such stacks 6.9 to 9 %, and an lv NMOS input pair of 16/0.13 um, which lifts the tails to 0.48 V, 2.6 %.
     - Not mended. A tail on an emitter sees the swing, and even at 1.6 V the unit tails lose 2.3 %, or 2.5 % under an NMOS pair of 64/0.13 um with its sources at 0.62 V. A tail shared at the middle of a split degeneration sees no swing but stands 0.21 V below the emitters. In the preamp copy eight units there hold their current within 0.2 % with the input at 1.45 V, but at the lane's 1.136 V they sit in their knee and run 25 % under their units. A higher summation output (about 0.3 V at slow and 0.42 V at ``slow_cold``) or another input device is needed, and neither lies in the comparator's input tails.
   * - comparator bench
     - The input tails' currents read 0 A. A ``delete all`` that cleared earlier breakpoints after the ``save`` of the device currents removed the saves too, because ngspice keeps saves and breakpoints in one list.
     - ``delete all`` comes before ``save``.
   * - comparator bench
     - With the summation node's copy in the deck, the 20 ps pseudo-transient start of one of the later runs hit NaN in the bias block's self-heating nodes at slow and at ``fast_hot``, and the runner ran the whole deck again at 10 ps (1060 CPU seconds at slow, where one pass takes about 300). At ``fast_hot`` the 10 ps start failed too, and the run passed its 30-minute limit at 5 ps.
     - Not mended in the deck. The bench has no row, so CI does not run it. With the copy written from the composed netlist, ``make crossed`` runs of the bench on commit da9e289 reached their end at every crossing, ``fast_hot`` included.
   * - comparator bench
     - A measure of the data's second crossing at the source failed, because the source starts at balance and its first transition is not counted as a crossing.
     - Both the source and the pins are read at their first falling crossing after 100 ps.

Canceller training on the tree of the tail scheme
=================================================

These notes come from the whole CI run of commit 552df2a on a clean clone,
after the model parameter files and the model codes were written again for
the plain group diodes, the eleven-cell monitor delay and the summation
node's wire estimates, and from the model's own suppression at fixed codes
(``model.superpose.model_suppression`` on the committed tt parameter file).

.. list-table:: Canceller training on the tree of the tail scheme
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - logic, training
     - ``next_suppression`` fell from 13.34 and 13.62 dB to 7.58 and 3.94 dB at tt and slow (14.64 dB at fast), and the emulation led or lagged the NEXT by 7.1 and 12.7 ps. The model agrees with the transistors at tt and slow (0.19 and 0.26 dB), and it predicts only 7.77 and 3.68 dB at the codes it trained, so the training, not the circuit, missed. At tt the delay search chose code 92. With the same taps the model gives 11.8 dB at code 96 and 7.8 dB at 92. At slow it chose code 32, where the earlier tree's training chose 58. This is the delay search's known miss of 3 to 6 codes (``logic_failures``), which these parameter files turn into a lost row.
     - The delay search's score now dithers the threshold about the data level, as the adaptation does, so it weighs the residual alike at every phase; the fine pass's scores take four times the samples; the adaptation's dither is plus and minus 32 codes in place of 16 (Vanext slice logic, section 6.6). The model bench then trains codes 98, 60 and 110 at tt, slow and fast, and ``signoff sim`` of ``suppression`` on this tree gives 14.71, 12.94 and 14.02 dB at those codes, with the emulation 0.39, 0.92 and 0.80 ps from the NEXT.
   * - logic, delay search
     - With the score undithered, the coarse pass's samples in the fine pass and the adaptation's dither at plus and minus 16 codes, the quiet suppression at the trained codes over model seeds 1 to 8 (runs of the model bench's training outside the sign-off flow, no drawn offsets) averaged 8.4, 8.0 and 9.0 dB at tt, slow and fast, least 4.0, 3.7 and 7.6 dB, against the model's best of 13.2, 11.2 and 11.7 dB. The scores of neighbouring fine codes differed by about their own counting noise (a score of 80 to 120 against a noise floor of 54), and each phase counted by the slicer's gain there.
     - With the score's dither and the fine pass's samples: 10.1, 9.2 and 9.8 dB on average, least 5.5, 6.7 and 8.2 dB. A fine pass over a whole coarse step in steps of 4 gave the same mean (9.7 dB over the corners), and cursor vectors of half the samples in the search with twice as many at the chosen code gave less (9.4 dB); neither was kept. The delay search takes 453 us in place of 416 us at tt, and TO_DELAY is 1260 units, so the time-outs sum to 999.4 us.
   * - logic, tap adaptation
     - With the delay search held to one code (96 at tt, 56 at slow) the final weights moved by up to 4 codes with the model seed along the taps' weakest direction, for example (-6, -3, 12) and (-7, 1, 8) at code 96, 11.6 and 8.2 dB, where the best weights there give 12.9 dB. Eight times the cursor samples at the chosen code, or 32 rounds of 256-sample visits in the final adaptation, narrowed the spread (10.3 to 11.6 dB at code 96) but took about 180 us more, which the 1 ms training limit cannot hold with the search above.
     - Not mended. The spread stays in ``logic_failures``.
   * - logic, lag search
     - In one training of the comparison above, an extra register write before the bring-up (which moves its start against the model's bit streams) made the phase sweep and lag search at tt, seed 6, run past TO_LAG (status 4 after 297.6 us).
     - Not mended. It is one of the 18 trainings made with that write (seeds 1 to 6 at three corners).

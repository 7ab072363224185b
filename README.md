# Vanext

Vanext is a 10 Gb/s NRZ receiver slice for a line-card switch ASIC that runs
over legacy backplanes, on IHP SG13G2. Its local transmitters sit beside the
victim pins of the connector, so near-end crosstalk (NEXT) from the
neighbouring lane closes the eye. The slice removes that crosstalk ahead of
its slicers with an active canceller: the neighbour's serial data passes a
tuned HBT delay line, a three-tap FIR of Gilbert-cell VGAs and a replica of
the CTLE, and is subtracted in the current domain at the summation node.
The rest of the path is a degenerated-HBT CTLE, a half-rate loop-unrolled
one-tap DFE, an HBT 1:8 demultiplexer and a CMOS 1:4 to a 32-bit word at
312.5 MHz. The analog path uses npn13G2 HBTs at 2.5 V (vcc), and bias,
DACs, converters and CMOS logic use sg13_lv devices at 1.2 V (vdd).

Every block is a hand-written SPICE subcircuit in `spice/`, simulated in
ngspice with the kit's models. The channel is the project's own RLGC model.

## 1 Block diagram

```
far-end TX ─ backplane ─ via ─ connector ─┬─ pad+ESD ─ term ─ CTLE ─────────── victim VGA ─┐
1.0 Vppd, 50 Ohm                   NEXT ▲                                                   ├─ sum ─┬─ 4 comparators ─ 2 mux ─ 2 latch ─ HBT 1:8 ─ 8 CML2CMOS ─┐
                                        │                                                   │       └─ monitor comparator ─ retimer ─ CML2CMOS ─────────────┤
local TX (aggressor) ───────────────────┘      FIR (3 tap VGAs) ─ CTLE replica ─ canceller VGA ┘                                                       CMOS 1:4 ─ 32 b
aggressor data ─ buffer ─ 16 tuned delay cells ─ tap0 ─ tap cell ─ tap1 ─ tap cell ─ tap2
5 GHz CK ─ clock buffer ─ comparators, latches, /2 (quadrature) ─ /2 ─ 1.25 GHz
100 uA ─ bias ─ one tail line for each block group
5 GHz CK pins ─ monitor phase delay (10 tuned cells) ─ follower ─ monitor comparator
```

## 2 Results

The figures below come from `signoff run signoff/vanext.toml` in the whole
CI run of commit 5c5ec0d recorded in `doc/bench_cost.rst` (benches at the
typical, slow and fast corners, schematics with estimated wire loads;
nothing is extracted yet). That run ended SIGNOFF FAIL, because
`model_agreement` missed at fast without a row in `signoff/pending`; the
row was added after it. Each figure is the worst over the corners that its row names, with
the corner in brackets.

| Row | Limit | Figure | Bench | Source | State |
|---|---|---|---|---|---|
| `channel_loss` | at least 15 dB | 15.8 dB | `channel` | channel model | met |
| `next_at_pad` | at least 80 mVppd | 93.4 mVppd (fast) | `channel` | schematic | met |
| `lane_tt_errors` | 0 bits | 0 of 256 (tt) | `lane_tt` | schematic | met |
| `lane_tt_bits` | at least 256 bits | 256 bits (tt) | `lane_tt` | schematic | met |
| `lane_errors` | 0 bits | 0 of 256 at each corner (the fast run finished at a 2 ps largest step after its 4 ps run stopped) | `lane` | schematic | met |
| `lane_bits` | at least 256 bits | 256 bits | `lane` | schematic | met |
| `eye_inner` | at least 40 mVppd | 153.1 mVppd (slow); 264.1 at tt and 214.8 at fast, not judged | `lane` | schematic | met |
| `model_agreement` | at most 20 % | 23.9 % (fast); 2.5 at tt, 6.5 at slow | `lane` | model against schematic | pending |
| `energy` | at most 22 pJ/bit | 21.53 pJ/bit (tt) | `lane` | schematic | met |
| `next_suppression` | at least 12 dB | 4.0 dB (fast); 7.2 at tt, 10.0 at slow | `suppression` | schematic | pending |
| `slicer_offset` | at most 8 mV | 4.82 mV (tt), worst of 12 samples of five comparators | `offset` | schematic, kit mismatch | met |
| `delay_range` | at least 100 ps | 120.2 ps (slow) | `delay` | schematic | met |
| `delay_step` | at most 8 ps | 2.09 ps (tt) | `delay` | schematic | met |
| `training_time` | at most 1000 us | 671.8 us (tt) | `model` | model | met |
| `eye_width` | at least 0.25 UI | 0.57 UI (tt), an estimate at 1e-12 with 1 mV rms noise and 1 ps rms jitter | `model` | model | met |
| `logic_cases` | at least 8 | 18 | `logic` | model | met |
| `reset_unknowns` | 0 outputs | 0 | `logic` | Icarus | met |
| `logic_failures` | 0 | 1 listed miss (`weight_rail`) | `logic` | model | pending |
| flow rows | | not measured | `flow` | | pending: flow not built |

The stretch rows are printed and gate nothing: `energy_stretch` (14 pJ/bit)
is missed at 21.53 pJ/bit and `next_suppression_stretch` (20 dB) at 4.0 dB.

The `lane` bench extracts the blocks at its corner, trains the logic on the
model with those parameters, and runs the whole transistor lane with the
codes found, at the aggressor phase that the model reports as worst. The
`suppression` bench reads the model's codes for each corner from
`lane/model_codes.toml`, which `make model-codes` wrote from `lane` runs of
this tree before the last change to the extraction's comparator copy, so
its codes differ from those that the CI's own model runs found.

`lane_tt` carries a PRBS7 at 10 Gb/s from the far-end source through the
channel model, pads, termination and every block of the data path on
transistors, with the aggressor's NEXT active and the canceller codes set by
hand (`lane/lane_tt_codes.toml`). It also prints the figures below, which its
rows do not judge (run: `lane_tt` at tt in the whole CI run recorded in
`doc/bench_cost.rst`, schematic).

| Figure | Value | Note |
|---|---|---|
| `eye_inner_mv` | 327.6 mVppd | inner eye at the slicer input with h1 applied, over the compared bits |
| `energy_pj_per_bit` | 21.59 pJ/bit | every supply from pad to 32-bit word |
| `current_drift_pct` | 0.19 % | worst static supply group, first against last quarter of the compared words |
| `bias_drift_pct` | 0.008 % | worst bias line, the same quarters |
| `cpu_s`, `cpu_s_per_bit` | 1291 s, 5.04 s/bit | CPU time of the ngspice run (parse, operating point, transient of 352 bits) in the CI run on eight cores at a load of about 9; the aim is about 12 minutes (720 s) |

The project adds its own rows for the block figures that the review findings
rest on. They hold at every corner.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| `vga_compression` | at least 0.6 Vppd | 0.780 Vppd (fast) | `vga` | schematic |
| `dfe_loop_margin` | at least 0 ps | 63.8 ps (slow) | `dfe_timing` | schematic |
| `dfe_setup_margin` | at least 0 ps | 112.9 ps (fast) | `dfe_timing` | schematic |
| `dfe_hold_margin` | at least 0 ps | 18.3 ps (fast) | `dfe_timing` | schematic |
| `dfe_demux_errors` | 0 bits | 0 of 40, every four-bit history | `dfe_timing` | schematic |
| `converter_duty_min`, `converter_duty_max` | 45 to 55 % | 50.0 to 52.3 % | `cmos_side` | schematic |
| `word_and_monitor_errors` | 0 bits | 0 of 576 | `cmos_side` | schematic |
| `delay_spread` | at most 6 ps | 5.93 ps (slow) | `delay` | schematic |
| `monitor_delay_range` | at least 100 ps | 124.1 ps (fast) | `delay` | schematic |
| `bias_settle` | at most 10 ns | 7.99 ns (fast) | `bias` | schematic |
| `bias_mirror_error` | at most 2 % | 1.12 % (fast) | `bias` | schematic |

The `delay` bench also prints the tap spacing of the two-stage tap cells,
23.6, 31.7 and 20.0 ps at typical, slow and fast, and their edges, 33.0,
39.0 and 28.6 ps (run: the same CI run, schematic). The crossed corners of
the specification's ranges are recorded in `doc/crossed_corners.rst`,
failures included.

A short transient proves no low error rate, and ngspice's devices are silent
in transient, so the lane's error count is a count of the bits simulated and
nothing more.

Both lane benches power the lane up inside a 15 ns pseudo-transient of 20 ps
steps. Every supply, the reference current, the clock, the data and the codes
follow one soft-start node, and the dividers and demux latches get a small
start-up current, so that no node steps at the first time point and no latch
powers up balanced. `doc/lane_bringup.rst` gives the runs that chose it.

## 3 Supply current

The lane draws its supplies through one ammeter for each supply group. The
next table gives each group's average current over the compared words of the
`lane_tt` run named above (schematic, typical corner).

| Group | Blocks | Supply | Current (mA) | Energy (pJ/bit) |
|---|---|---|---|---|
| `vcc_front` | pads, termination, CTLE | vcc | 6.40 | 1.60 |
| `vcc_canc` | aggressor buffer, delay line and DAC, tap cells, FIR, CTLE replica, weight DACs | vcc | 27.11 | 6.78 |
| `vcc_sum` | summation node, victim weight DAC | vcc | 10.73 | 2.68 |
| `vcc_clk` | clock buffer | vcc | 4.33 | 1.08 |
| `vcc_slice` | five comparators, DFE muxes and latches, monitor delay and its DAC, follower, retimer and converter | vcc | 23.03 | 5.76 |
| `vcc_demux` | HBT 1:8 and dividers | vcc | 11.49 | 2.87 |
| `vcc_conv` | nine converters (eight data, the 1.25 GHz clock) | vcc | 0.44 | 0.11 |
| `vcc_bias` | bias, vcc side | vcc | 0.57 | 0.14 |
| `vdd_bias` | bias, PMOS mirror and start-up boost | vdd | 2.93 | 0.35 |
| `vdd_dac` | DAC code inputs | vdd | -0.00 | -0.00 |
| `vdd_cmos` | converter outputs, CMOS 1:4 | vdd | 1.79 | 0.22 |
| total | | | | 21.59 |

`make budget` prints the budget of cursors, inner eye, canceller fit,
training time and energy from the channel model and the CTLE at each corner
(`doc/budget.rst`). The slicer-input eye of the `lane` run at the slow corner
of the whole CI check is in `doc/lane_eye.png`, and the CPU time of every
bench in a whole CI run is in `doc/bench_cost.rst`.

## 4 Running it

Two commands on a fresh machine with the kit, ngspice and `signoff`
installed. The first runs the transistor lane at the typical corner and
prints its figures. The second runs the tests: the unit tests, then
`signoff run` on each configuration in `signoff/`, then the pending list.

```
make lane
make test
```

`signoff` is the project's sign-off tool and must be installed. Its last line
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`, which `make test`
prints. While designing, one bench at one corner is run with
`signoff sim signoff/vanext.toml BENCH --corner tt`.

Runs outside CI and single benches are make targets, and the next table lists them.

| Target | Run |
|---|---|
| `make budget` | the Python budget at the three corners, about 2 CPU minutes |
| `make synth` | Yosys synthesis of the logic, which fails on a latch |
| `make model CORNER=tt` | the extraction bench at one corner: block extraction, then the logic trained on the model |
| `make lane-trained CORNER=tt` | the lane bench at one corner: the logic trained on the committed parameter file, then the whole transistor lane with the codes found, at the model's worst aggressor phase |
| `make model-params` | the committed model parameter files: `model/corners` at tt, slow and fast for the model and lane benches, and `tests/cases` at the typical corner at 27, 0 and 100 C for the logic bench, about ten CPU minutes each |
| `make model-codes` | `lane/model_codes.toml` from finished model or lane runs at tt, slow and fast |
| `make timing` | the logic mapped by Yosys to the kit's slow Liberty and timed by OpenSTA at 156.25 MHz with a 5 % derate, an estimate before placement (`doc/logic.rst`) |
| `make crossed` | each block's shortest bench at the four crossed corners of `corners/` |

## 5 Tree

| Path | Contents |
|---|---|
| `spice/` | leaf blocks, one subcircuit a file |
| `rtl/` | the slice's logic in SystemVerilog (`doc/logic.rst`) |
| `model/` | the real-number model and its block extraction |
| `budget/` | the Python budget |
| `corners/` | configurations of the crossed corners |
| `spice/levels/` | netlists above the leaves: delay line, FIR, canceller, DFE, HBT demux, monitor, lane |
| `spice/behavioural/` | behavioural stand-ins with the leaves' ports, used to close the lane before the transistor blocks |
| `channel/` | channel generator and its generated netlist |
| `benches/` | bench decks, the bench runner and the lane bench |
| `lane/` | codes set by hand for `lane_tt`, and the model's codes for the suppression bench |
| `tests/` | unit tests of the measurements and generators, model parameter files for the logic bench, planted faults |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `doc/` | review findings, design failures, bring-up record, bench CPU time and plots |

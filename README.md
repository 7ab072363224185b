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
aggressor data ─ buffer ─ 28 tuned delay cells ─ tap0 ─ tap cell ─ tap1 ─ tap cell ─ tap2
5 GHz CK ─ clock buffer ─ comparators, latches, /2 (quadrature) ─ /2 ─ 1.25 GHz
100 uA ─ bias ─ one tail line for each block group
5 GHz CK pins ─ monitor phase delay (11 tuned cells) ─ follower ─ monitor comparator
```

## 2 Results

The figures below come from `signoff run signoff/vanext.toml` in the whole
CI run of commit 870549d on a clean clone recorded in `doc/bench_cost.rst`
(benches at the typical, slow and fast corners, schematics with estimated
wire loads; nothing is extracted yet). The run ended SIGNOFF OPEN: every
failing row stands in `signoff/pending`, and both planted faults were
caught. Each figure is the worst over the corners that its row names, with
the corner in brackets.

| Row | Limit | Figure | Bench | Source | State |
|---|---|---|---|---|---|
| `channel_loss` | at least 15 dB | 15.8 dB | `channel` | channel model | met |
| `next_at_pad` | at least 80 mVppd | 93.4 mVppd (fast) | `channel` | schematic | met |
| `lane_tt_errors` | 0 bits | 0 of 256 (tt) | `lane_tt` | schematic | met |
| `lane_tt_bits` | at least 256 bits | 256 bits (tt) | `lane_tt` | schematic | met |
| `lane_errors` | 0 bits | 0 of 256 at each corner | `lane` | schematic | met |
| `lane_bits` | at least 256 bits | 256 bits | `lane` | schematic | met |
| `eye_inner` | at least 40 mVppd | 310.3 mVppd (slow); 244.4 at tt and 265.2 at fast, not judged | `lane` | schematic | met |
| `model_agreement` | at most 20 % | 10.72 % (slow); 8.21 at tt, 1.87 at fast | `lane` | model against schematic | met |
| `energy` | at most 22 pJ/bit | 21.75 pJ/bit (tt) | `lane` | schematic | met |
| `next_suppression` | at least 12 dB | 12.94 dB (slow); 14.71 at tt, 14.02 at fast | `suppression` | schematic, the model's codes | met |
| `slicer_offset` | at most 8 mV | 6.75 mV (tt); 6.10 at slow, 4.15 at fast, worst of 12 samples of five comparators behind the summation node | `offset` | schematic, kit mismatch | met |
| `delay_range` | at least 100 ps | 129.9 ps (slow) | `delay` | schematic | met |
| `delay_step` | at most 8 ps | 2.32 ps (fast) | `delay` | schematic | met |
| `training_time` | at most 1000 us | 822.0 us (tt) | `model` | model | met |
| `eye_width` | at least 0.25 UI | 0.65 UI (slow), an estimate at 1e-12 with 1 mV rms noise and 1 ps rms jitter | `model` | model | met |
| `logic_cases` | at least 8 | 63 | `logic` | model | met |
| `reset_unknowns` | 0 outputs | 0 | `logic` | Icarus | met |
| `logic_failures` | 0 | 40 of 63 cases miss (training cases at eight seeds judged within 1 dB of the integer optimum) | `logic` | model | pending |
| flow rows | | not measured | `flow` | | pending: flow not built |

`next_at_pad` and `next_suppression` are measured with an aggressor of 1.0
Vppd open circuit through 50 Ohm per side with linear 30 ps edges (0 to
100 %, 18 ps from 20 to 80 %), and with codes trained on its NEXT. With 30 ps
from 20 to 80 % the codes of an earlier tree gave less than 12 dB, and the
codes of this tree were not run with those edges.

The stretch rows are printed and gate nothing: `energy_stretch` (14 pJ/bit)
is missed at 21.75 pJ/bit and `next_suppression_stretch` (20 dB) at
12.94 dB.

The `model` and `lane` benches read the parameter file of their corner from
`model/corners`, which `make model-params` wrote from extraction runs of
this tree with the digests of the tree and of the netlist, train the logic
on the model, and the `lane` bench then runs the whole transistor lane with
the codes found, at the aggressor phase that the model reports as worst. The
`suppression` bench reads the model's codes for each corner from
`lane/model_codes.toml`, which `make model-codes` wrote from `model` runs of
this tree, and a unit test fails when either file's digest differs from the
tree's.

`lane_tt` carries a PRBS7 at 10 Gb/s from the far-end source through the
channel model, pads, termination and every block of the data path on
transistors, with the aggressor's NEXT active and the canceller codes set by
hand (`lane/lane_tt_codes.toml`). It also prints the figures below, which its
rows do not judge (run: `lane_tt` at tt in the whole CI run recorded in
`doc/bench_cost.rst`, schematic).

| Figure | Value | Note |
|---|---|---|
| `eye_inner_mv` | 321.3 mVppd | inner eye at the slicer input with h1 applied, over the compared bits |
| `energy_pj_per_bit` | 21.73 pJ/bit | every supply from pad to 32-bit word |
| `current_drift_pct` | 0.27 % | worst static supply group, first against last quarter of the compared words |
| `bias_drift_pct` | 0.024 % | worst bias line, the same quarters |
| `cpu_s`, `cpu_s_per_bit` | 1209 s, 4.72 s/bit | CPU time of the ngspice run (parse, operating point, transient of 352 bits) in the CI run on eight cores at a load of up to about 9; the aim is about 12 minutes (720 s) |

The project adds its own rows for the block figures that the review findings
rest on. The next table gives them from the same run, worst over the three
corners.

| Row | Limit | Figure | Bench | Source | State |
|---|---|---|---|---|---|
| `vga_compression` | at least 0.6 Vppd | 0.760 Vppd (fast) | `vga` | schematic | met |
| `dfe_loop_margin` | at least 0 ps | 63.1 ps (slow) | `dfe_timing` | schematic | met |
| `dfe_setup_margin` | at least 0 ps | 112.8 ps (fast) | `dfe_timing` | schematic | met |
| `dfe_hold_margin` | at least 0 ps | 18.3 ps (fast) | `dfe_timing` | schematic | met |
| `dfe_demux_errors` | 0 bits | 0, every four-bit history | `dfe_timing` | schematic | met |
| `converter_duty_min`, `converter_duty_max` | 45 to 55 % | 50.0 to 52.3 % | `cmos_side` | schematic | met |
| `word_and_monitor_errors` | 0 bits | 0 | `cmos_side` | schematic | met |
| `delay_spread` | at most 6 ps | 1.64 ps (slow) | `delay` | schematic | met |
| `tap_edge_spread` | at most 3 ps | 1.97 ps (slow) | `delay` | schematic | met |
| `monitor_delay_range` | at least 100 ps | 117.7 ps (slow) | `delay` | schematic | met |
| `bias_settle` | at most 10 ns | 8.09 ns (fast) | `bias` | schematic | met |
| `bias_mirror_error` | at most 2 % | 17.37 % (slow); 6.89 at tt, 11.84 at fast, worst over every tail kind | `bias` | schematic | pending |
| `calibration_failures` | 0 samples | 0 of 12 at each corner, slicers behind the summation node | `offset` | schematic, kit mismatch | met |
| `canceller_model_error` | at most 2 dB | 5.10 dB (fast); 2.98 at tt, 2.57 at slow, the model below the transistors | `suppression` | model against schematic | pending |
| `emulation_offset` | at most 2 ps | 0.92 ps (slow); 0.39 at tt, 0.80 at fast | `suppression` | schematic | met |

The training's delay search scores each candidate with the monitor
threshold dithered about the data level, as the adaptation does, and scores
its fine pass over four times the samples. The earlier search lost
`next_suppression` at tt and slow on this tree's parameter files
(`doc/failures.rst`), and the comparison over model seeds is in
`doc/logic.rst`.

The 28-cell alignment line and its three-stage tap cells are described in
`doc/delay_line.rst`. Their tap spacing is 24.7, 31.0 and 20.7 ps at
typical, slow and fast (`tap_spacing_ps` of the extraction runs behind
`model/corners`, schematic). The crossed corners of
the specification's ranges are recorded in `doc/crossed_corners.rst`,
failures included. The summation node's floor plan, wire estimates and
matching plan are in `doc/sumnode_layout.rst`.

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
| `vcc_canc` | aggressor buffer, delay line and DAC, tap cells, FIR, CTLE replica, weight DACs | vcc | 26.72 | 6.68 |
| `vcc_sum` | summation node, victim weight DAC | vcc | 10.73 | 2.68 |
| `vcc_clk` | clock buffer | vcc | 4.33 | 1.08 |
| `vcc_slice` | five comparators, DFE muxes and latches, monitor delay and its DAC, follower, retimer and converter | vcc | 23.89 | 5.97 |
| `vcc_demux` | HBT 1:8 and dividers | vcc | 11.49 | 2.87 |
| `vcc_conv` | nine converters (eight data, the 1.25 GHz clock) | vcc | 0.44 | 0.11 |
| `vcc_bias` | bias, vcc side | vcc | 0.57 | 0.14 |
| `vdd_bias` | bias, PMOS mirror and start-up boost | vdd | 2.93 | 0.35 |
| `vdd_dac` | DAC code inputs | vdd | -0.00 | -0.00 |
| `vdd_cmos` | converter outputs, CMOS 1:4 | vdd | 1.80 | 0.22 |
| total | | | | 21.71 |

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

The benches need ngspice, `signoff`, Yosys with its built-in `read_slang`,
Verilator and Icarus Verilog. `.ci/run` installs what it can from apt and
checks every one of them before the tests, so a machine without one fails
at once with the tool's name.

`signoff` is the project's sign-off tool and must be installed. Its last line
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`, which `make test`
prints. While designing, one bench at one corner is run with
`signoff sim signoff/vanext.toml BENCH --corner tt`.

The Python of `benches/`, `model/`, `budget/` and `channel/` forms packages
that import each other by name, so every script runs from the project root
as a module, for example `python3 -m benches.logic --out DIR`. Every ngspice
run goes through the deck runner in `benches/sim.py`, which fills a deck
template's placeholders, holds ngspice to one thread, retries a failed start
and fails a run on an error in its log. Every table that a deck writes with
`wrdata` is read, and every crossing found, by `benches/waves.py`.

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
| `model/` | the real-number model, its block extraction and the extraction's deck templates in `model/decks` |
| `budget/` | the Python budget |
| `corners/` | configurations of the crossed corners |
| `spice/levels/` | netlists above the leaves: delay line, FIR, canceller, DFE, HBT demux, monitor, lane |
| `spice/behavioural/` | behavioural stand-ins with the leaves' ports, used to close the lane before the transistor blocks |
| `channel/` | channel generator and its generated netlist |
| `benches/` | bench decks, the deck runner, the waveform reader and the lane bench |
| `lane/` | codes set by hand for `lane_tt`, and the model's codes for the suppression bench |
| `tests/` | unit tests of the measurements and generators, model parameter files for the logic bench, planted faults |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `doc/` | review findings, design failures, bring-up record, bench CPU time and plots |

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
aggressor data ─ buffer ─ 16 tuned delay cells ─ tap0 ─ 2 fixed ─ tap1 ─ 2 fixed ─ tap2
5 GHz CK ─ clock buffer ─ comparators, latches, /2 (quadrature) ─ /2 ─ 1.25 GHz
100 uA ─ bias ─ one tail line for each block group
5 GHz CK pins ─ monitor phase delay (10 tuned cells) ─ follower ─ monitor comparator
```

## 2 Results

The figures below come from `signoff run signoff/vanext.toml` in the whole
CI run recorded in `doc/bench_cost.rst` (benches at the typical, slow and fast
corners, schematics with estimated wire loads; nothing is extracted yet). Each figure is the worst over the
corners that its row names, with the corner in brackets.

| Row | Limit | Figure | Bench | Source | State |
|---|---|---|---|---|---|
| `channel_loss` | at least 15 dB | 15.8 dB | `channel` | channel model | met |
| `next_at_pad` | at least 80 mVppd | 93.4 mVppd (fast) | `channel` | schematic | met |
| `lane_tt_errors` | 0 bits | 0 of 256 (tt) | `lane_tt` | schematic | met |
| `lane_tt_bits` | at least 256 bits | 256 bits (tt) | `lane_tt` | schematic | met |
| `delay_range` | at least 100 ps | 120.4 ps (slow) | `delay` | schematic | met |
| `delay_step` | at most 8 ps | 2.16 ps (fast) | `delay` | schematic | met |
| `lane_errors`, `lane_bits`, `eye_inner`, `model_agreement`, `energy` | | not measured | `lane` | | pending: needs the model and the logic |
| `next_suppression` | at least 12 dB | not measured | `suppression` | | pending |
| `slicer_offset` | at most 8 mV | not measured | `offset` | | pending |
| `training_time`, `eye_width` | | not measured | `model` | | pending |
| logic, reset and flow rows | | not measured | `logic`, `flow` | | pending |

`lane_tt` carries a PRBS7 at 10 Gb/s from the far-end source through the
channel model, pads, termination and every block of the data path on
transistors, with the aggressor's NEXT active and the canceller codes set by
hand (`lane/lane_tt_codes.toml`). It also prints the figures below, which its
rows do not judge (run: `lane_tt` at tt in the whole CI run recorded in
`doc/bench_cost.rst`, schematic).

| Figure | Value | Note |
|---|---|---|
| `eye_inner_mv` | 193.4 mVppd | inner eye at the slicer input with h1 applied, over the compared bits |
| `energy_pj_per_bit` | 22.06 pJ/bit | every supply from pad to 32-bit word, over the specification's 22 pJ/bit (see `signoff/pending`) |
| `current_drift_pct` | 0.62 % | worst static supply group, first against last quarter of the compared words |
| `bias_drift_pct` | 0.007 % | worst bias line, the same quarters |
| `cpu_s`, `cpu_s_per_bit` | 1111 s, 4.34 s/bit | CPU time of the ngspice run (parse, operating point, transient of 352 bits) on a fully loaded 8-core machine; the aim is about 12 minutes |

The project adds its own rows for the block figures that the review findings
rest on. They hold at every corner.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| `vga_compression` | at least 0.6 Vppd | 0.776 Vppd (fast) | `vga` | schematic |
| `dfe_loop_margin` | at least 0 ps | 64.6 ps (slow) | `dfe_timing` | schematic |
| `dfe_setup_margin` | at least 0 ps | 112.8 ps (fast) | `dfe_timing` | schematic |
| `dfe_hold_margin` | at least 0 ps | 17.7 ps (fast) | `dfe_timing` | schematic |
| `dfe_demux_errors` | 0 bits | 0 of 168 | `dfe_timing` | schematic |
| `converter_duty_min`, `converter_duty_max` | 45 to 55 % | 49.6 to 50.8 % | `cmos_side` | schematic |
| `word_and_monitor_errors` | 0 bits | 0 of 540 | `cmos_side` | schematic |
| `delay_spread` | at most 6 ps | 5.95 ps (tt) | `delay` | schematic |
| `monitor_delay_range` | at least 100 ps | 122.2 ps (slow) | `delay` | schematic |
| `bias_settle` | at most 10 ns | 7.01 ns (slow) | `bias` | schematic |
| `bias_mirror_error` | at most 2 % | 1.12 % (fast) | `bias` | schematic |

A short transient proves no low error rate, and ngspice's devices are silent
in transient, so the lane's error count is a count of the bits simulated and
nothing more.

## 3 Supply current

The lane draws its supplies through one ammeter for each supply group. The
next table gives each group's average current over the compared words of the
`lane_tt` run named above (schematic, typical corner).

| Group | Blocks | Supply | Current (mA) | Energy (pJ/bit) |
|---|---|---|---|---|
| `vcc_front` | pads, termination, CTLE | vcc | 6.47 | 1.62 |
| `vcc_canc` | aggressor buffer, delay line and DAC, FIR, CTLE replica, weight DACs | vcc | 27.27 | 6.82 |
| `vcc_sum` | summation node, victim weight DAC | vcc | 10.73 | 2.68 |
| `vcc_clk` | clock buffer | vcc | 4.33 | 1.08 |
| `vcc_slice` | five comparators, DFE muxes and latches, monitor delay, follower, retimer and converter | vcc | 22.32 | 5.58 |
| `vcc_demux` | HBT 1:8 and dividers | vcc | 11.49 | 2.87 |
| `vcc_conv` | nine converters (eight data, the 1.25 GHz clock) | vcc | 0.44 | 0.11 |
| `vcc_bias` | bias, vcc side | vcc | 0.57 | 0.14 |
| `vdd_bias` | bias, PMOS mirror | vdd | 7.80 | 0.94 |
| `vdd_dac` | DAC code inputs | vdd | -0.00 | -0.00 |
| `vdd_cmos` | converter outputs, CMOS 1:4, monitor delay DAC | vdd | 1.78 | 0.21 |
| total | | | | 22.06 |

The next table gives each block's current from vcc on its own bench at the
typical corner (schematic). These are the figures of the first build's block
benches, before the bias lines were split by group.

| Block | Current (mA) | Bench |
|---|---|---|
| `rx_term` | 0.11 | `channel` |
| `ctle` | 6.10 (replica at scale 4: 1.53) | `ctle` |
| `vga` | 2.43 | `vga` |
| `sumnode` | 10.2 | `sumnode` |
| `agg_buf` | 0.95 | `delay` |
| `delay_cell` | 0.76 tuned, 0.39 fixed or monitor | `delay` |
| `delay_dac` | 0.10 to 0.22 | `delay` |
| delay line, 16 tuned and 4 fixed cells | 14.9 | `delay` |
| monitor delay, 10 cells | 4.1 | `delay` |
| `weight_dac` | 0.19 | `canceller` |
| FIR, three VGAs and `fir_load` | 9.3 | `canceller` |
| `comparator` | 2.43 | `comparator` |
| `clk_buf` | 4.18 | `comparator` |
| DFE: four comparators, two muxes, two decision latches | 13.5 | `dfe_timing` |
| HBT 1:8 with both dividers | 11.2 | `dfe_timing` |
| ten `cml2cmos` | 0.49 from vcc, 1.22 from vdd | `cmos_side` |
| `cmos_demux` | 0.65 mW from vdd | `cmos_side` |

The slicer-input eye of the `lane_tt` run is in `doc/lane_eye.png`, and the
CPU time of every bench in a whole CI run is in `doc/bench_cost.rst`.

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

## 5 Tree

| Path | Contents |
|---|---|
| `spice/` | leaf blocks, one subcircuit a file |
| `spice/levels/` | netlists above the leaves: delay line, FIR, canceller, DFE, HBT demux, monitor, lane |
| `spice/behavioural/` | behavioural stand-ins with the leaves' ports, used to close the lane before the transistor blocks |
| `channel/` | channel generator and its generated netlist |
| `benches/` | bench decks, the bench runner and the lane bench |
| `lane/` | codes set by hand for the lane runs |
| `tests/` | unit tests of the measurements and generators |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `doc/` | review findings, design failures, bring-up record, bench CPU time and plots |

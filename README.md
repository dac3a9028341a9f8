# virefbyte

virefbyte is a DDR-style data byte slice for a link between two chiplets on one organic package:
eight DQ lanes and a differential strobe (DQS) at 1.6 Gb/s per pin, in IHP SG13G2 1.2 V CMOS. The
same macro sits at both ends. Each end drives with pseudo-open-drain legs of 240 ohm to VDDQ and
terminates with the same pull-up legs, so one macro serves a neighbour 5 mm away (short setting,
240 ohm ODT) and a far chiplet 25 mm away (long setting, 48 ohm ODT). The slicers sample the pad
directly on both edges of an 800 MHz strobe, and the strobe is received, delayed and buffered by
resistor-loaded CML stages whose delay follows R times C rather than MOS mobility. A trainable
strobe delay (`strobe_trim`) puts the sampling instants at the centre of the eye at every corner,
whether the partner launches the strobe a quarter period after the data (write) or with it (read),
and each transmit lane trims its own clock (`deskew`). A 100 MHz controller (`byte_ctrl`)
calibrates the legs against an external 240 ohm resistor, keeps them calibrated in the background
while traffic runs, trains Vref and then the strobe delay, scans the eye on demand and checks PRBS
traffic. Each end sits on its own die rails behind
its bumps and the package, with 2.2 nF of on-die decap a rail (`decap`).

```
 tx_gearbox ───4 × 400 Mb/s─► ser_mux2 ×2 (400 MHz) ─► ser_mux2 (800 MHz, clock through deskew) ─► predriver ×5 ─► drv_leg ×5 ─► pad_esd ═╗
                                                                                                                   ║ 3 coupled lines
 ODT codes ─► predriver ×5 (d high) ─► drv_leg ×5 ──┬── pad_esd ◄═══════════════════════════════════════════════════╝
 vref_dac ──────────── vref ────────────────────────┤
                                 sampler: rise and fall StrongARM + SR latches + CML-to-CMOS clock ─► q_rise, q_fall
 DQS_t/DQS_c ═(same TX path, own lines)═► pad_esd ×2 + ODT ─► strobe_rx (CML) ─► strobe_trim (CML taps, 8 bits) ─► strobe_buf (CML, 400 um) ─┘ (8 samplers)
                                            cml_bias (replica) ─┘
 ZQ pin (240 ohm to VDDQ) ─► drv_leg pull-down, replica pull-up ─► zq_comp (StrongARM + SR latch) ─► byte_ctrl
 byte_ctrl (100 MHz): registers, bring-up sequencer, zq_cal, vref_train, timing_train, eye_scan, 8 PRBS7 generators and checkers
 byte_logic: byte_ctrl, tx_gearbox (words to the ten serializers' d0 to d3 on ck400), rx_gearbox (q_rise, q_fall on dqs to words on clk)
 decap: 2.2 nF VDDQ-VSS and 2.2 nF VDD-VSS behind 0.25 ohm at each end; bumps, package planes and package decap in model/supply.py
```

## Results

The table holds every row of both sign-off configurations, the locked limits and the project's own
rows, with the row's figure at each corner. It is written by `make datasheet` from the runs that
its first line names, with the rows, values and sources of the datasheet's results tables
([doc/datasheet.rst](doc/datasheet.rst)), so the two agree. A sampled row gives mean -3 sigma to
mean +3 sigma of its fixed-seed mismatch samples at each corner. *Source* says what was simulated:
the model, the blocks' schematics, the schematics with the extracted sampler, the drawn sampler
alone (extracted), the RTL in Icarus, or the logic's routed layout with extracted parasitics. A row
judged at one corner reads "not judged" at the others, and a logic or flow row, which runs once,
"one run".

<!-- results table: written by make datasheet, do not edit -->
Written by `make datasheet` from `signoff run signoff/virefbyte.toml` (OPEN, written 2026-12-21 21:20 UTC) and `signoff run signoff/sampler.toml` (PASS, written 2026-12-21 20:46 UTC).

| Figure | tt | ss | ff | Limit | Source | Run, bench |
|---|---|---|---|---|---|---|
| PRBS7 errors, write lane, typical corner | 0 bits | not judged | not judged | 0 bits | schematic, sampler extracted | virefbyte, `lane` |
| PRBS7 errors, write lane | 0 bits | 0 bits | 0 bits | 0 bits | schematic, sampler extracted | virefbyte, `lane` |
| bits compared, write lane | 256 bits | 256 bits | 256 bits | 254 bits or more | schematic, sampler extracted | virefbyte, `lane` |
| eye height at the slicer input, write lane | 273.6 mV | 264.2 mV | 277.7 mV | 160 mV or more | schematic, sampler extracted | virefbyte, `lane` |
| eye width at the slicer input, write lane | 0.936 UI | 0.913 UI | 0.955 UI | 0.55 UI or more | schematic, sampler extracted | virefbyte, `lane` |
| rise slicer's trained sampling instant after the eye centre, write lane | -7.6 ps | 2.8 ps | -5.6 ps | -20 to 20 ps | schematic, sampler extracted | virefbyte, `lane` |
| fall slicer's trained sampling instant after the eye centre, write lane | -8.1 ps | 3.8 ps | -5.7 ps | -20 to 20 ps | schematic, sampler extracted | virefbyte, `lane` |
| trained instant on transistors less that on the model, write lane | -2.6 ps | 3 ps | -2.9 ps | -5 to 5 ps | schematic, sampler extracted | virefbyte, `lane` |
| model against transistors, eye height, write lane | 1.69 % | 1.37 % | 1.97 % | 20 % or less | schematic, sampler extracted | virefbyte, `lane` |
| model against transistors, eye width, write lane | 3.12 % | 5.76 % | 0.69 % | 20 % or less | schematic, sampler extracted | virefbyte, `lane` |
| die rail noise during the write lane, peak to peak | 38.7 mV | 31.7 mV | 44 mV | 60 mV or less | schematic, sampler extracted | virefbyte, `lane` |
| MOS device evaluations a bit, write lane (not met, on `signoff/pending`) | 225343 evaluations | 189151 evaluations | 264527 evaluations | 250000 evaluations or less | schematic, sampler extracted | virefbyte, `lane` |
| MOS device evaluations a bit, read lane | 201014 evaluations | 173953 evaluations | 231987 evaluations | 250000 evaluations or less | schematic, sampler extracted | virefbyte, `read` |
| clk_rise high time, strobe path at trim code 0 | 49.5 % | 52.26 % | 47.75 % | 47 to 53 % | schematic, sampler extracted | virefbyte, `lane` |
| PRBS7 errors, read lane | 0 bits | 0 bits | 0 bits | 0 bits | schematic, sampler extracted | virefbyte, `read` |
| bits compared, read lane | 127 bits | 127 bits | 127 bits | 127 bits or more | schematic, sampler extracted | virefbyte, `read` |
| eye height at the slicer input, read lane | 274.7 mV | 265 mV | 279 mV | 160 mV or more | schematic, sampler extracted | virefbyte, `read` |
| eye width at the slicer input, read lane | 0.938 UI | 0.911 UI | 0.957 UI | 0.55 UI or more | schematic, sampler extracted | virefbyte, `read` |
| rise slicer's trained sampling instant after the eye centre, read lane | -6.4 ps | 7.6 ps | -3.5 ps | -20 to 20 ps | schematic, sampler extracted | virefbyte, `read` |
| fall slicer's trained sampling instant after the eye centre, read lane | -8.3 ps | 4.9 ps | -4.9 ps | -20 to 20 ps | schematic, sampler extracted | virefbyte, `read` |
| trained instant on transistors less that on the model, read lane | -4.3 ps | 3.8 ps | -2.4 ps | -5 to 5 ps | schematic, sampler extracted | virefbyte, `read` |
| driver pull-down, five legs, calibrated | 45.43 ohm | 44.72 ohm | 46.15 ohm | 43.2 to 52.8 ohm | schematic | virefbyte, `zq` |
| driver pull-up, five legs, calibrated | 45.31 ohm | 45.73 ohm | 45.79 ohm | 43.2 to 52.8 ohm | schematic | virefbyte, `zq` |
| ODT, long setting, calibrated | 45.31 ohm | 45.73 ohm | 45.79 ohm | 43.2 to 52.8 ohm | schematic | virefbyte, `zq` |
| ODT, short setting, calibrated | 226.5 ohm | 228.6 ohm | 228.9 ohm | 216 to 264 ohm | schematic | virefbyte, `zq` |
| ZQ comparator trip error, mean +-3 sigma | -3.03 to +2.926 mV | -3.314 to +3.199 mV | -3.438 to +3.271 mV | -5 to 5 mV | schematic | virefbyte, `zq_comp` |
| rise slicer offset, mean +-3 sigma | -16.2 to +17.65 mV | -15.11 to +16.49 mV | -17.77 to +18.28 mV | -35 to 35 mV | schematic, sampler extracted | virefbyte, `offset` |
| fall slicer offset, mean +-3 sigma | -16.71 to +15.99 mV | -14.82 to +14.94 mV | -16.67 to +14.67 mV | -35 to 35 mV | schematic, sampler extracted | virefbyte, `offset` |
| sampler decision, strobe edge to q_rise and q_fall, 10 mV | 377.3 ps | 515.9 ps | 289.7 ps | 550 ps or less | extracted | sampler, `decision` |
| Vref DAC lowest level | 0.2403 V | 0.2283 V | 0.2523 V | 0.3 V or less | schematic | virefbyte, `vref` |
| Vref DAC highest level | 1.192 V | 1.133 V | 1.252 V | 1.12 V or more | schematic | virefbyte, `vref` |
| Vref DAC largest step | 7.505 mV | 7.138 mV | 7.888 mV | 10 mV or less | schematic | virefbyte, `vref` |
| strobe_trim range | 1361 ps | 1511 ps | 1195 ps | 1100 ps or more | schematic | virefbyte, `strobe_trim` |
| strobe_trim largest step | 6.445 ps | 7.59 ps | 5.45 ps | 8 ps or less | schematic | virefbyte, `strobe_trim` |
| strobe_trim smallest step | 4.11 ps | 4.293 ps | 3.22 ps | 0.5 ps or more | schematic | virefbyte, `strobe_trim` |
| strobe_trim decoder, control nets against the tap and weight rule | 0 nets | 0 nets | 0 nets | 0 nets or less | schematic | virefbyte, `trim_decode` |
| strobe_trim duty change | 0.235 % | 0.374 % | 0.134 % | 0.5 % or less | schematic | virefbyte, `strobe_trim` |
| strobe_trim supply sensitivity | 0.126 ps/mV | 0.104 ps/mV | 0.148 ps/mV | 0.2 ps/mV or less | schematic | virefbyte, `strobe_trim` |
| strobe_trim current | 1.558 mA | 1.317 mA | 1.862 mA | 3 mA or less | schematic | virefbyte, `strobe_trim` |
| deskew range | 90.86 ps | 120.2 ps | 71.48 ps | 60 ps or more | schematic | virefbyte, `deskew` |
| deskew largest step | 3.026 ps | 3.958 ps | 2.419 ps | 5 ps or less | schematic | virefbyte, `deskew` |
| deskew smallest step | 2.874 ps | 3.778 ps | 2.224 ps | 0.3 ps or more | schematic | virefbyte, `deskew` |
| deskew duty change | 0.1855 % | 0.2787 % | 0.1306 % | 1 % or less | schematic | virefbyte, `deskew` |
| decap, VDDQ to VSS at 800 MHz | 2.24 nF | 2.146 nF | 2.321 nF | 1 nF or more | schematic | virefbyte, `decap` |
| decap, VDD to VSS at 800 MHz | 2.24 nF | 2.146 nF | 2.321 nF | 1 nF or more | schematic | virefbyte, `decap` |
| decap series resistance, VDDQ | 0.246 ohm | 0.2717 ohm | 0.2227 ohm | 0.2 to 0.3 ohm | schematic | virefbyte, `decap` |
| decap series resistance, VDD | 0.246 ohm | 0.2717 ohm | 0.2227 ohm | 0.2 to 0.3 ohm | schematic | virefbyte, `decap` |
| code lines' excursion past a rail | 69.2 mV | 61.7 mV | 70.8 mV | 100 mV or less | schematic | virefbyte, `tx` |
| die rail noise in the model's worst pattern | 41.4 mV | 32.1 mV | 49.2 mV | 60 mV or less | model | virefbyte, `model` |
| crosstalk cost of eye height, short setting | 1.57 % | 0.49 % | 1.28 % | 30 % or less | model | virefbyte, `model` |
| timing margin at BER 1e-12, long setting (stretch) | 0.419 UI | 0.339 UI | 0.349 UI | 0.2 UI or more | model | virefbyte, `model` |
| energy per bit, short setting | 5.344 pJ/bit | not judged | not judged | 10 pJ/bit or less | schematic, sampler extracted | virefbyte, `model` |
| energy per bit, short setting (stretch, not met) | 5.344 pJ/bit | 4.747 pJ/bit | 6.028 pJ/bit | 6 pJ/bit or less | schematic, sampler extracted | virefbyte, `model` |
| failed checks, logic bench | 0 checks | one run | one run | 0 checks | RTL | virefbyte, `logic` |
| checks made, logic bench | 544 checks | one run | one run | 50 checks or more | RTL | virefbyte, `logic` |
| open ZQ resistor flagged, logic bench | 1 | one run | one run | 1 | RTL | virefbyte, `logic` |
| open ZQ pin flagged, zq bench | 1 | not judged | not judged | 1 | schematic | virefbyte, `zq` |
| outputs unknown after reset | 0 outputs | one run | one run | 0 outputs | RTL | virefbyte, `reset` |
| outputs checked by the reset test | 156 outputs | one run | one run | 1 output or more | RTL | virefbyte, `reset` |
| violations after detailed routing | 0 | one run | one run | 0 | routed layout, extracted parasitics | virefbyte, `flow` |
| worst setup slack, slow corner | 0.0262 ns | one run | one run | 0 ns or more | routed layout, extracted parasitics | virefbyte, `flow` |
| worst hold slack, slow corner | 0.0849 ns | one run | one run | 0 ns or more | routed layout, extracted parasitics | virefbyte, `flow` |
| worst setup slack, fast corner | 0.3597 ns | one run | one run | 0 ns or more | routed layout, extracted parasitics | virefbyte, `flow` |
| worst hold slack, fast corner | 0.0297 ns | one run | one run | 0 ns or more | routed layout, extracted parasitics | virefbyte, `flow` |

<!-- end of the results table -->

The datasheet also holds the strobe timing at each corner, the crosstalk and energy shares, the
flow's figures, the planted faults and the figures, and under Recorded runs the lane, held form,
power delivery, strobe trim, sampler layout, short setting, energy runs, serializer timing, flow
constraints and crossed corners with the runs that made them. The controller (bring-up, background
ZQ, eye scan, ports, registers, gearboxes and the logic's benches) is described in
[doc/controller.rst](doc/controller.rst), and the design's decisions and failures in
[doc/design_notes.rst](doc/design_notes.rst).

## Set-up

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13,
Verilator, Yosys with `read_slang`, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts and its
ihp-sg13g2 platform in `$FLOW_HOME` (for `make flow`), a Python with the KLayout module in
`$PYTHON_EXE` (for `make layout`), Python 3.11 with the packages pinned in `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest), and `signoff`, the sign-off command of this
workplace. `signoff run` prints its verdict as its last line, and only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

On a fresh machine two commands do the work. Each installs the pinned packages first.

```
make signoff    # draws the sampler, then signoff run on every configuration in signoff/
make test       # the unit tests
```

`make signoff` runs every bench at every corner of `signoff/virefbyte.toml`, judged against the
locked limits, and the drawn sampler on its own in `signoff/sampler.toml`. It fails if either run
fails. `make datasheet` then writes `doc/datasheet.rst`, its figures and the table above from the
runs in `build/signoff`.

## Working on a block

Single benches: `make lane CORNER=tt CHANNEL=long SETTING=long`, `make read CORNER=ss`,
`make zq CORNER=ff`, `make zq_comp`, `make offset`, `make model`, `make pda CHANNEL=short SETTING=short`,
`make logic`, `make train`, `make scan`, `make reset`, `make tx`, `make ser_timing`, `make strobe`,
`make strobe_trim`, `make trim_decode`, `make deskew`, `make vref`, `make legs`, `make decap`, each with
`CORNER=tt|ss|ff` where it has corners. `make train` trains Vref and the strobe trim in `byte_ctrl`
around the model lane at the corner for both launches, and `make scan` does the same and reads the
two-dimensional eye back through the register port into `doc/figures/scan_write_CORNER.png` and
`scan_read_CORNER.png`. `make flow` runs the logic through OpenROAD, `make cells` counts its cells,
`make lint` runs Verilator and Yosys on the logic, `make layout` writes the sampler's GDS and
`make layout-figure` its picture. `make crossings` runs the crossed corners outside CI, and
`make lane-accuracy CORNER=tt` runs the held write and read lanes beside `LANE_FORM=reference` and
compares them decision by decision (four lanes, outside CI).

## CI

CI runs `.ci/run`, which installs what it uses, runs `make test` and the lint, then
`make signoff`, writes the datasheet, and prints `signoff/pending`, its wall time and its CPU time.
The last run, on a clean clone of commit e005744 with an empty HOME and 8 cores, took 1411 s of
wall time and 158.8 CPU-minutes. Its 844 tests passed, the sampler's configuration ended SIGNOFF
PASS, and the byte slice's SIGNOFF OPEN with 60 of 61 spec items met and all five faults caught in
44 s. The item not met is on `signoff/pending`. The same benches took 2218 s and 263.1 CPU-minutes
in the run of commit 24e7e08 an hour before, and 1844 s and 192.7 CPU-minutes in that of 90ef9cb
(with the `strobe_trim` fault still on the trim bench). All three runs counted the same MOS
evaluations in every lane, so the machine, not the work, moved (the model bench took 14.1, 31.7 and
17.5 CPU-minutes on identical decks). The run of the tree before took 3163 s and 307.8
CPU-minutes (a clean clone with an empty HOME took 2861 s and 248).

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints, each with its
reason:

| Item | State |
|---|---|
| `virefbyte:spec:lane_evaluations` | the held write lane takes 264,527 MOS device evaluations a bit at ff against the project's 250,000 (225,343 at tt and 189,151 at ss; the read lane meets its row at every corner). Three attempts are recorded in the design notes (CI budget) |
| `short_open` | the unterminated short setting is not built yet, and its locked file (`signoff/short_open.limits.toml`) is in the tree but not included |
| `ci_budget` | one of three CI runs of the same work met the plan's 160 CPU-minutes and 35 minutes, the others did not (see CI and Cost of proof) |

## Cost of proof

The plan gives every long bench a line of CPU time. The last two columns hold each bench's CPU in
the two clean-clone runs named above, from the CPU seconds that each bench prints, summed over its
corners and samples. CPU seconds move with the machine's load, and the later run read about 40 %
more on the same work.

| Bench (plan's line) | Runs | Plan, CPU-min each | Plan, total | CI of 90ef9cb, CPU-min | CI of 24e7e08, CPU-min |
|---|---|---|---|---|---|
| `lane` (272 bits at 250,000 MOS evaluations a bit, and its block runs in at most 2) | tt, ss, ff | 15.6 | 47 | 52.6 (1043, 907 and 1203 s, transient 784, 636 and 928 s) | 75.7 |
| `read` (143 bits, the same) | tt, ss, ff | 9.2 | 28 | 30.3 (593, 557 and 669 s, transient 346, 305 and 411 s) | 45.4 |
| `model` (block runs and the model) | tt, ss, ff | 3 | 9 | 17.5 (349, 336 and 365 s, block runs 259 to 273 s) | 31.7 |
| `offset` (30 samples a corner) | 90 | 0.17 | 15 | 21.5 (13.3 to 16.2 s a sample) | 31.6 (18.8 to 24.5 s) |
| `zq_comp` (30 samples a corner) | 90 | 0.04 | 4 | 5.1 (3.0 to 3.6 s a sample) | 5.3 |
| `flow` | 1 | 20 | 20 | 32.4 (1942 CPU-s on four threads, 1050 s of wall time) | 40.9 (2451 CPU-s, 1465 s) |
| `strobe_trim` and its step bench | tt, ss, ff | 2.5 | 8 | 9.0 (the step bench is not built) | 14.3 |
| `zq`, `vref`, `decap`, `deskew`, `tx`, `logic`, `reset`, `trim_decode` | | | 5 | 5.0 printed (`tx` 2.6, `deskew` 1.5, `zq` 0.9) | 5.7 printed |
| faults (five to seven, at most 2 minutes each) | | | 10 | 10.9, 292 s of wall time (the `strobe_trim` fault 9.1 and about 4.8 minutes) | 1.8, 45 s of wall time (the decoder fault on `trim_decode`) |
| tests, lint, layout, the sampler's configuration, `vref`, `decap`, `logic`, `reset` and the datasheet | | | 5 | 8.5 | 10.8 |
| total before `short_open` | | | about 151 | 192.7 in 1844 s | 263.1 in 2218 s (158.8 in 1411 s for commit e005744) |
| `short_open` lane (143 bits, 5 mm) | tt, ss, ff | 9.2 | 28 | not built | |
| total | | | about 179 | | |

The plan caps CI at 160 CPU-minutes before `short_open` and 185 with it, which a 2-core machine
finishes within CI's 120 minutes, and at 35 minutes of wall time on 8 cores. The run of e005744
met both, the run of 90ef9cb the wall time alone and that of 24e7e08 neither, on the same work, so
the budget stays open: the flow, the offset bench and
the block runs of the lane, read and model benches stay above their lines (`signoff/pending`,
`ci_budget`). A lane's
cost is MOS devices times accepted and rejected time points times Newton iterations, so the lanes
are held as a count (the `lane_evaluations` and `read_evaluations` rows).

## Release

`signoff run --release` was last run on the tree before the power delivery, on a clean clone of
the commit that its `.ci/run` tested. Both configurations ended SIGNOFF PASS with the release bars
applied, and the release refused nothing. It has not been run on this tree. The notes it printed
said what it did not run. For the sampler it ran no antenna rules and no density rules (the cell
has no `density = true`), extracted capacitance only (no `parasitics = "rc"`), and simulated its
row without mismatch. For the byte slice, the benches that carry no row were not run, and the
project's own commands were taken as printed.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, the parent netlists `tx_dq` (with `tx_out`), `rx_term`, `rx_dq`, `strobe_tree`, `strobe_path`, and the lane's `rx_term_held` |
| `rtl/` | `byte_logic`, `byte_ctrl`, the gearboxes and their modules in SystemVerilog |
| `benches/` | command benches run by signoff (`lane`, `read`, `zq`, `zq_comp`, `offset`, `model`, `logic`, `reset`, `tx`, `ser_timing`, `strobe`, `strobe_trim`, `deskew`, `vref`, `legs`, `decap`, `train`), the sampler's `decision` deck, the block runs, the Icarus runner, the crossings and the stimulus |
| `layout/` | the sampler's klayout.db script and its picture |
| `benches/sv/` | Icarus testbenches of the logic and the models they play |
| `model/` | channel, package power delivery (`supply.py`), links, peak distortion, budgets, the bit-by-bit lane, the ZQ loop, PRBS and bit compare, eye measurement |
| `tests/` | pytest files; `tests/faults/` holds the planted faults |
| `signoff/` | the byte slice's and the sampler's configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its generator (`datasheet.py`), the controller, design review, design notes and figures |

# virefbyte

virefbyte is a DDR-style data byte slice for a link between two chiplets on one organic package:
eight DQ lanes and a differential strobe (DQS) at 1.6 Gb/s per pin, in IHP SG13G2 1.2 V CMOS. The
same macro sits at both ends. Each end drives with pseudo-open-drain legs of 240 ohm to VDDQ and
terminates with the same pull-up legs, so one macro serves a neighbour 5 mm away (short setting,
240 ohm ODT) and a far chiplet 25 mm away (long setting, 48 ohm ODT). The slicers sample the pad
directly on both edges of an 800 MHz strobe, and the strobe is received and buffered by
resistor-loaded CML stages whose delay follows R times C rather than MOS mobility, so a launch
offset fixed at design time stays good over the corners.

```
 bench gearbox ─4 × 400 Mb/s─► ser_mux2 ×2 (400 MHz) ─► ser_mux2 (800 MHz) ─► predriver ×5 ─► drv_leg ×5 ─► pad_esd ═╗
                                                                                                                   ║ 3 coupled lines
 ODT codes ─► predriver ×5 (d high) ─► drv_leg ×5 ──┬── pad_esd ◄═══════════════════════════════════════════════════╝
 vref_dac ──────────── vref ────────────────────────┤
                                 sampler: rise and fall StrongARM + SR latches + CML-to-CMOS clock ─► q_rise, q_fall
 DQS_t/DQS_c ═(same TX path, own lines)═► pad_esd ×2 + ODT ─► strobe_rx (CML) ─► strobe_buf (CML, 400 um) ─┘ (8 samplers)
                                            cml_bias (replica) ─┘
```

RESULTS_TABLE

## Set-up

The flow needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the pinned
packages, and `signoff`, the sign-off command of this workplace. `signoff run` prints a verdict as
its last line, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`.

Main job (every bench at every corner, judged against the locked limits):

```
python3 -m pip install -r requirements.txt
signoff run signoff/virefbyte.toml
```

Tests:

```
make test
```

Single benches while working: `make lane CORNER=tt CHANNEL=long`, `make strobe CORNER=ss`,
`make vref CORNER=ff`. CI runs `.ci/run`, which installs what it uses, runs the tests and
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its wall time.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and the parent netlists `tx_dq`, `rx_term`, `rx_dq`, `strobe_path` |
| `benches/` | command benches run by signoff (`lane`, `strobe`, `vref`), the leg sweep and the stimulus |
| `model/` | channel model, PRBS and bit compare, eye measurement |
| `tests/` | pytest files |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, datasheet and figures |

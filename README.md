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

## Results

Every figure below is from a transistor-level (schematic) simulation in ngspice unless it says
model. No block is drawn yet, so nothing here is from an extracted layout. The `lane` and `vref`
figures come from one `signoff run signoff/virefbyte.toml` of this tree, which runs the benches
that locked rows use at tt, ss and ff. The `strobe` and `legs` benches carry no locked row, so
signoff does not run them; their figures come from `make strobe` and `make legs` at each corner
on the same circuits. `make lane CORNER=ss` and the like repeat a single bench at one corner.

| Figure | tt | ss | ff | Limit | Source (run) |
|---|---|---|---|---|---|
| PRBS7 errors, long channel and setting, neighbours switching | 0 | 0 | 0 | 0 | schematic (`lane`) |
| bits compared (bits simulated) | 256 (272) | 256 (272) | 256 (272) | 254 or more | schematic (`lane`) |
| errors on `q_rise` / `q_fall` | 0 / 0 | 0 / 0 | 0 / 0 | | schematic (`lane`) |
| eye height at the slicer input | 281.6 mV | 267.2 mV | 281.1 mV | 160 mV or more, extracted slicers | schematic (`lane`) |
| eye width at the slicer input | 0.946 UI | 0.906 UI | 0.949 UI | 0.55 UI or more, extracted slicers | schematic (`lane`) |
| sampling instant after the eye centre, `q_rise` / `q_fall` | +3.0 / +2.8 ps | +49.5 / +49.4 ps | -26.5 / -26.5 ps | | schematic (`lane`) |
| far-pad low / high level, Vref code and level | 0.891 / 1.200 V, 107, 1.043 V | 0.851 / 1.140 V, 108, 0.997 V | 0.940 / 1.260 V, 108, 1.103 V | | schematic (`lane`) |
| lane CPU time (varies a few % with machine load) | 1485 s | 1372 s | 1654 s | | `lane` |
| strobe path, pad to slicer clock, both edges | 175.2 ps | 219.7 ps (+25 %) | 148.2 ps (-15 %) | plan: +-15 % | schematic (`make strobe`) |
| `clk_rise` high time | 54.9 % | 56.0 % | 53.8 % | plan: 50 +- 2 % | schematic (`make strobe`) |
| CML strobe swing, strobe path current | 399 mV, 2.33 mA | 356 mV, 1.97 mA | 430 mV, 2.74 mA | | schematic (`make strobe`) |
| leg codes pd / pu (nearest 240 ohm at VDDQ/2) | 38 / 38 | 44 / 45 | 33 / 33 | | schematic (`legs`) |
| pull-down leg V/I, min to max over pad levels | 233.1 to 237.8 ohm | 233.7 to 242.2 ohm | 237.7 to 241.0 ohm | 216 to 264 ohm | schematic (`legs`) |
| pull-up (ODT) leg V/I, min to max over pad levels | 238.3 to 245.5 ohm | 233.7 to 245.6 ohm | 235.9 to 239.9 ohm | 216 to 264 ohm | schematic (`legs`) |
| Vref DAC lowest / highest level | 0.240 / 1.193 V | 0.228 / 1.133 V | 0.252 / 1.252 V | 0.30 V or less / 1.12 V or more | schematic (`vref`) |
| Vref DAC largest step | 7.51 mV | 7.14 mV | 7.89 mV | 10 mV or less | schematic (`vref`) |
| channel loss at 800 MHz | 0.240 dB/mm | | | 0.24 dB/mm | model (`tests/test_channel.py`) |

The lane sends 272 bits of PRBS7 from 16-bit words through the serializer, the five-leg driver,
the 25 mm coupled channel and the receive pad into the two slicers, with both neighbours switching
their own PRBS7 as 48 ohm bench drivers. The strobe is sent through copies of the same serializer
and driver on its own pair of lines and is launched a quarter strobe period after the data, less
the typical strobe path delay (175.2 ps from `make strobe CORNER=tt`), which is a launch offset of
137.3 ps. The first 16 bits are start-up and are not compared. Until the ZQ and Vref training
logic exists, the lane takes its leg codes from a leg sweep and its Vref code from a DAC sweep
and the far-pad DC levels, both run inside the same lane run at that corner, and says so.

The channel model gives 0.240 dB/mm at 800 MHz from one stated cross-section (model,
`tests/test_channel.py`). Holding 50 ohm, 6.5 ps/mm and the loss exact puts the DC resistance at
3.66 ohm/mm, so the long line is 91 ohm at DC and its far-pad levels at tt are 0.89 V and 1.20 V.

![channel loss, model](doc/figures/channel_loss.png)
![lane eye at tt, schematic](doc/figures/eye_tt_long.png)

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints, each with its
reason. The main ones are the ZQ comparator and bench, the slicer offset bench, the model
(peak-distortion analysis, energy and the model-against-transistor rows), the logic with its
bench, reset test and flow, and the layout of the slicers. The eye height and width rows are
held on extracted slicers, so they stay open until the layout exists even though the schematic
figures meet them.

Two design targets of the plan are not met and are not locked rows. The strobe path moves +25 %
at ss and -15 % at ff against a +-15 % target, because the sampler's CML-to-CMOS stage still
tracks MOS mobility; `clk_rise` is high for 54 to 56 % of the period against a 2 % duty target.
The lane is error-free at every corner regardless, with the sampling instant 50 ps after the eye
centre at ss and 27 ps before it at ff. `doc/design_notes.rst` keeps the attempts.


## Set-up

The flow needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the pinned
packages, and `signoff`, the sign-off command of this workplace. `signoff run` prints a verdict as
its last line, and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`.

Every Python package the specification names (numpy, scipy, scikit-rf, matplotlib, pytest) is
served at the versions pinned in `requirements.txt`.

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

# virefbyte

virefbyte is a DDR-style data byte slice for a link between two chiplets on one organic package:
eight DQ lanes and a differential strobe (DQS) at 1.6 Gb/s per pin, in IHP SG13G2 1.2 V CMOS. The
same macro sits at both ends. Each end drives with pseudo-open-drain legs of 240 ohm to VDDQ and
terminates with the same pull-up legs, so one macro serves a neighbour 5 mm away (short setting,
240 ohm ODT) and a far chiplet 25 mm away (long setting, 48 ohm ODT). The slicers sample the pad
directly on both edges of an 800 MHz strobe, and the strobe is received and buffered by
resistor-loaded CML stages whose delay follows R times C rather than MOS mobility, so a launch
offset fixed at design time stays good over the corners. A 100 MHz controller (`byte_ctrl`)
calibrates the legs against an external 240 ohm resistor, trains Vref and checks PRBS traffic.

```
 bench gearbox ─4 × 400 Mb/s─► ser_mux2 ×2 (400 MHz) ─► ser_mux2 (800 MHz) ─► predriver ×5 ─► drv_leg ×5 ─► pad_esd ═╗
                                                                                                                   ║ 3 coupled lines
 ODT codes ─► predriver ×5 (d high) ─► drv_leg ×5 ──┬── pad_esd ◄═══════════════════════════════════════════════════╝
 vref_dac ──────────── vref ────────────────────────┤
                                 sampler: rise and fall StrongARM + SR latches + CML-to-CMOS clock ─► q_rise, q_fall
 DQS_t/DQS_c ═(same TX path, own lines)═► pad_esd ×2 + ODT ─► strobe_rx (CML) ─► strobe_buf (CML, 400 um) ─┘ (8 samplers)
                                            cml_bias (replica) ─┘
 ZQ pin (240 ohm to VDDQ) ─► drv_leg pull-down, replica pull-up ─► zq_comp (StrongARM + SR latch) ─► byte_ctrl
 byte_ctrl (100 MHz): registers, bring-up sequencer, zq_cal, vref_train, 8 PRBS7 generators and checkers
```

## Bring-up

After `start`, `byte_ctrl` calibrates the pull-down leg against the ZQ resistor, then a replica
pull-up against a replica pull-down at the found code. Each search is a 6-bit successive
approximation on `zq_comp`, after which the code and its weaker neighbour are compared again: the
code stands only if the comparator changes side between them. An open or shorted ZQ resistor has
no such crossing, so the phase restarts until its time-out sets `zq_error`. A transmitter
(`role` = 1) then sends PRBS7 and the strobe until software sets `release`. A receiver waits
until software sets `partner_sending`, sweeps all 128 Vref codes with 32 PRBS7 words each, and
centres the widest run of error-free codes. The checker seeds only from a non-zero word and counts
a constant word as an error, so a stuck stream or a stopped strobe ends in `train_error` instead of
a passing sweep. Any change of `setting` sends a receiver back to Vref training, because the long
setting's low level (0.89 V) sits above a Vref trained for the short setting.

`zq_comp` evaluates on the rising edge of `zq_clk` and holds its result in an SR latch through
precharge. After every code change the logic waits 16 cycles for the ZQ node to settle, raises
`zq_clk` for one cycle and takes `zq_out` through two flops three cycles after that edge, so one
step takes 20 cycles. The time-outs are 2048 cycles for each ZQ phase, 65536 for the partner and
16384 for Vref training.

### Ports of `byte_ctrl`

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk`, `rst_n` | in | 1 | 100 MHz clock, asynchronous active-low reset |
| `paddr`, `pwrite`, `pwdata`, `psel`, `penable` | in | 8, 1, 32, 1, 1 | register port (APB-like) |
| `prdata`, `pready` | out | 32, 1 | read data (0 when not selected), always ready |
| `pd_code`, `pu_code`, `vref_code` | out | 6, 6, 7 | leg and Vref DAC codes |
| `setting`, `odt_en` | out | 1, 1 | from `CTRL` |
| `zq_phase`, `zq_clk` | out | 1, 1 | 0 pull-down, 1 pull-up; comparator clock |
| `zq_out` | in | 1 | comparator output, asynchronous |
| `tx_data`, `rx_data` | out, in | 128, 128 | DQ k in bits 16k+15:16k, bit 0 sent first |
| `strobe_en` | out | 1 | strobe enable while sending |

### Registers

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | `CTRL` | `setting` | 0 | RW | 0 | 0 long, 1 short; a change sends a receiver back to Vref training |
| | | `odt_en` | 1 | RW | 0 | ODT enable |
| | | `start` | 2 | W | 0 | 1 starts bring-up and clears `STATUS` and `ERRCNT`; reads 0 |
| | | `prbs_en` | 3 | RW | 0 | PRBS traffic after bring-up |
| | | `role` | 4 | RW | 0 | 1 transmitter: no training, sends PRBS and strobe after ZQ until `release` |
| | | `partner_sending` | 5 | RW | 0 | a receiver may sweep Vref |
| | | `release` | 6 | RW | 0 | a transmitter leaves its forced send state |
| 0x04 | `CODES` | `pd_code` | 5:0 | RW | 38 | pull-down code; a write overrides it, a running search writes over it |
| | | `pu_code` | 13:8 | RW | 38 | pull-up code |
| | | `vref_code` | 22:16 | RW | 106 | Vref DAC code |
| 0x08 | `STATUS` | `zq_done`, `zq_error`, `train_done`, `train_error` | 0 to 3 | R | 0 | flags |
| | | `timeout_phase` | 6:4 | R | 0 | 0 none, 1 ZQ pull-down, 2 ZQ pull-up, 3 partner wait, 4 Vref training |
| | | `state` | 10:8 | R | 0 | 0 idle, 1 ZQ pull-down, 2 ZQ pull-up, 3 send, 4 wait for partner, 5 train, 6 traffic, 7 halted |
| 0x10 + 4k | `ERRCNT`k | `count` | 15:0 | R, a write clears | 0 | DQ k bit errors plus one per constant word, saturating |

After a time-out the code fields hold the last codes tried.

## Results

Every figure below is from a transistor-level (schematic) simulation in ngspice, an Icarus run of
the logic, or the model, as its row says. No block is drawn yet, so nothing here is from an
extracted layout. Unless a row names another command, the figures come from one
`signoff run signoff/virefbyte.toml` of this tree, which runs every bench that a locked or project
row uses at tt, ss and ff.

RESULTS_TABLE

The lane sends 272 bits of PRBS7 from 16-bit words through the serializer, the five-leg driver,
the 25 mm coupled channel and the receive pad into the two slicers, with both neighbours switching
their own PRBS7 as 48 ohm bench drivers whose far-end ODT follows the setting. The first 16 bits are
start-up and are not compared. At each corner the lane first runs the block benches (leg sweep,
driver edges, pad load, slicer offset, strobe path, Vref DAC and the nominal `zq_comp` trip point),
builds the model from them, runs `byte_ctrl` in Icarus with its ZQ loop on the comparator model and
its Vref training on the model lane, and then runs the transistor lane at the codes the logic
found. The strobe is launched a quarter strobe period after the data, less the typical strobe path
delay (175.2 ps, `make strobe CORNER=tt`), which is a launch offset of 137.3 ps. The lane prints
the strobe delay it measures at its own corner beside that constant, so a stale constant shows.
The model's bit-by-bit lane runs on the same bits, codes and Vref, and the two agreement rows
compare its eye with the transistor eye.

The channel model gives 0.240 dB/mm at 800 MHz from one stated cross-section (model,
`tests/test_channel.py`). Holding 50 ohm, 6.5 ps/mm and the loss exact puts the DC resistance at
3.66 ohm/mm, so the long line is 91 ohm at DC and its far-pad levels at tt are 0.89 V and 1.20 V.

![channel loss, model](doc/figures/channel_loss.png)
![lane eye at tt, schematic](doc/figures/eye_tt_long.png)

### Short setting

SHORT_SETTING

### Logic

`make train` runs the logic bench: SystemVerilog testbenches in Icarus (`benches/sv/`) around
`byte_ctrl`, reading tables that `benches/logic.py` writes in the same run from the model (the ZQ
divider equations of `model/zq_loop.py`, an eye window per setting, and the PRBS7 word period of
`model/bits.py`). cocotb is not used. Having no corner, the bench sweeps parameter sets that span
the corners: legs 0.6 to 1.7 times nominal, comparator trip error -5, 0 and +5 mV, VDDQ 1.14 to
1.26 V, and the eye centre and width of both settings. The short-setting eye in these sets
(0.65 V at 1.2 V) is the 0.95 V swing less a 30 % crosstalk allowance, narrower than the model
gives. Its cases are bring-up in both settings, a transmitter and a receiver with staggered starts
and a setting change, an open and a shorted ZQ resistor, a pull-up with no crossing, healthy
crossings at codes 0/1 and 62/63, a stopped strobe, streams stuck at 0 and at 1, no passing Vref
code, a short setting where every code passes, and register access. It writes
`training_trace.csv` (Vref code against errors, and the ZQ search steps) to its run folder.
`make reset` holds every output bit of `byte_ctrl` to a known value after reset with its
analog-facing inputs unknown. `make lint` runs `verilator --lint-only -Wall` and a Yosys read
(`read_slang`, `hierarchy -check`, `synth`, `check -assert`).

### Crossed corners

CROSSINGS

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints, each with its
reason: the fall slicer's offset at ff, the energy row, the OpenROAD flow, the layout of the
sampler (and with it the lane's CPU time, the strobe converter's spread and the slow rising
decisions), the datasheet, the gearboxes and two planted faults that come with the energy row and
the layout. The eye height and width rows are held on extracted slicers, so they stay open in
substance until the layout exists even though signoff judges the schematic figures meanwhile.

## Set-up

The flow needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, Verilator,
Yosys with `read_slang`, Python 3.11 with the pinned packages, and `signoff`, the sign-off command
of this workplace. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means every failure is on `signoff/pending`.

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

Single benches while working: `make lane CORNER=tt CHANNEL=long SETTING=long`, `make zq CORNER=ff`,
`make zq_comp`, `make offset`, `make model`, `make pda CHANNEL=short SETTING=short`, `make train`,
`make reset`, `make tx`, `make strobe`, `make vref`, `make legs`, each with `CORNER=tt|ss|ff`
where it has corners. `make crossings` runs the crossed corners outside CI. CI runs `.ci/run`,
which installs what it uses, runs the tests and the lint, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending` and its wall time.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and the parent netlists `tx_dq`, `rx_term`, `rx_dq`, `strobe_path` |
| `rtl/` | `byte_ctrl` and its modules in SystemVerilog |
| `benches/` | command benches run by signoff (`lane`, `zq`, `zq_comp`, `offset`, `model`, `logic`, `reset`, `tx`, `strobe`, `vref`, `legs`), the block runs, the Icarus runner, the crossings and the stimulus |
| `benches/sv/` | Icarus testbenches of the logic and the models they play |
| `model/` | channel, links, peak distortion, budgets, the bit-by-bit lane, the ZQ loop, PRBS and bit compare, eye measurement |
| `tests/` | pytest files; `tests/faults/` holds the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and figures |

Design notes
============

Each entry is a design failure met while building the byte slice, with its cause and the fix. The
run that showed it is named so it can be repeated.

Channel
-------

**The cross-section could not give 3.3 ohm/mm.** Holding 50 ohm, 6.5 ps/mm and 0.24 dB/mm at
800 MHz exact, the solved copper thickness gives a DC resistance of 3.66 ohm/mm. The conductor's
internal inductance (about 38 pH/mm) adds to the 325 pH/mm external inductance, and skin effect adds
only about 0.2 % to the resistance at 800 MHz, so the DC term has to carry the loss. The long line
is therefore 91 ohm at DC and the short one 18 ohm, against 82 and 16 ohm in the plan. At tt the
long setting's far-pad low is 0.89 V and its centre 1.05 V. Run: ``tests/test_channel.py``.

**The first skin fit missed DC resistance by 5 % at 5 GHz.** Its corners were at 3 and 15 GHz, but
the skin corner of a 1.8 um conductor is near 7 GHz, so the 3 GHz branch fitted to nothing. Moving
the branch corners to 10 and 40 GHz brought the fit within 0.35 % over 10 MHz to 5 GHz.

**Two dielectric branches left tan delta between 0.006 and 0.025.** Two Debye terms cannot stay
flat over nearly three decades. A third branch (corners 10 MHz, 200 MHz and 3 GHz) holds it between
0.016 and 0.022, at the cost of one node per line and section.

**A plain microstrip needs a permittivity of about 6.3 for 6.5 ps/mm.** That is too high for an
organic build-up film, so the trace is taken as covered by a thin film (effective permittivity
3.80) and only the inductance is checked against the geometry.

Measurement
-----------

**A doubled UI did not close the synthetic eye.** PRBS7 read at every other bit is PRBS7 again,
so the eye measured with twice the UI found an open eye one UI away. The test now checks that the
eye moves by one UI and halves in width. The same property means a checker fed every other bit
would still see a valid PRBS7, so the lane compares against the bit each strobe edge launched,
never against a best alignment.

Driver leg and predriver
------------------------

**A leg with about 70 % rppd was too nonlinear.** At ss the pull-down read 7.6 % low at a 0.2 V pad
and the pull-up 6.4 % high at a 0.25 V pad, and at ff code 32 the step was 3.1 %. That left too
little room for calibration error once the impedance is defined over the pad levels of both
settings, not only at VDDQ/2. The rppd share was raised to about 80 % and the MOS widths by 1.4
times. Every corner now stays within -2.9 % and +2.3 % of 240 ohm over those levels (leg sweep and
linearity decks of ``benches/legs.py``).

**The first predriver broke break-before-make by 93 ps.** A 0.6 um NOR2 NMOS made one stage 94 ps
slow. The NOR and NAND stages were resized and the final inverters skewed, so the PMOS finger turns
on late and off early.

**Small fingers switched 30 to 47 ps apart from large ones.** Single-finger small devices carry
about three times the junction capacitance per micron. The predriver now uses 1 um fingers and
enlarges the gate stages of fingers 1 to 4.

**A leg sweep with 128 predriver and leg pairs in one operating point ran over 10 minutes.** Gmin
stepping on about 20,000 PSP devices was the cause. The sweep now measures one finger at a time
with the pad held at VDDQ/2 and adds the finger currents per code, which takes about 10 s.

Serializer
----------

**cap_cmim with m failed the operating point.** A binary bank of MIM capacitors in ``deskew``
called with ``m`` stopped gmin and source stepping. Strips of one width with binary lengths ran,
but MIM banks were dropped for the next reason.

**A MIM bank cannot give the deskew's range and step together.** With MIM capacitors the deskew's
range was 152.4 ps at ss against 60.1 ps at ff (a ratio of 2.54), because the MIM's cap corner
moves with the MOS corner. At least 60 ps at ff and steps of at most 5 ps at ss need a ratio below
2.6 with no margin. NMOS inversion capacitors move less, because their gate oxide is thicker at ss,
and bring the ratio to 1.68 (``make deskew``).

**A switch at the top of a deskew capacitor moved the duty.** An NMOS switch between the clock node
and a capacitor passes a rising node's charge differently from a falling one's: the duty moved
1.9 % over the codes and the crossing skew grew to 36 ps at tt. Each capacitor is now an NMOS
whose source and drain are driven by a local code inverter, so no plate floats, and the duty moves
at most 0.28 %. Floating plates had also made the step at each binary carry up to 1.7 times the
others at ss, because they took several periods to settle.

**The deskew's output skew came mostly from its drive.** The ck_out/ckb_out crossing skew was 22.6 ps
at ss, 14.6 ps of it from the bench's buf_4 drive and the mux load. A cross-coupled pair on the
third inverters brings it to 8.2 ps, for 30 ps more delay at code 0 and about 90 uA more at ss.

**One period a code read the deskew wrong.** A code change 180 ps before the next clock edge
disturbed that edge and read a step of -6.3 ps at ss. The bench holds each code two periods and
measures the second. A code change draws charge from a clock node, so the deskew codes must change
only while the lane is idle.


**The first mux missed 120 ps clock-to-q.** With a P to N ratio of 1.5 and small stages it took 131
to 158 ps into 80 fF, because PMOS current per micron is about half of NMOS here. Ratio 2 and a
two-stage mux (stacked select into one inverter) give 82 to 104 ps inside ``tx_dq`` at tt. A third,
tapered stage was tried and was slower, since each stage costs about one fanout-of-four delay.

**The first stimulus timing counted only the mux delay.** The bench's standard-cell clock buffer
adds about 100 ps driving two mux clock pins, so the 800 MHz clock now lags each 400 MHz edge by
half a UI plus 100 ps, and the clock-to-pad constant (375 ps) is measured with the real predriver
and legs.

Strobe path
-----------

**The replica bias lost regulation.** With a 2u/1u PMOS mirror the OTA's mirror node sat at
0.38 V, its input pair went into triode, and the replica low level ended 72 mV off target. A
8u/0.5u mirror and a 4u/1u pair hold it within 3 to 9 mV over the corners.

**vbn stayed at 0.19 V when disabled.** With the swing divider switched at the bottom, the target
node floated to vdd and the mirror fed vbn backwards. The divider is now switched at the top.

**The bias settled too slowly at ss.** A 40 uA OTA tail into 0.9 pF was still 8 mV off after
38 ns. An 80 uA tail and 0.6 pF settle within about 30 ns at ss.

**The whole strobe path moved +25 % at ss.** The two CML stages move only +8.5 % and -6.9 %, but
the sampler's CML-to-CMOS converter was built from mirror-loaded amplifiers and inverters and
moved +39 % and -22 %, so the pad-to-clock delay was 166.7 ps at tt, 208.6 ps at ss and 141.6 ps at
ff (``make strobe``). Three rebuilds were tried and none is in the design yet:

* An rppd-loaded CML stage AC-coupled into self-biased inverters was slower than the old stage
  (123 to 180 ps at tt). The CML output swings only about 0.4 V, so each inverter took about
  60 ps, and the coupling capacitors needed nanoseconds to settle after the strobe started.
* The old amplifiers with a tail biased by an rppd and a diode still moved +26 % and -17 %,
  because that current, (vdd - Vgs)/R, itself falls at ss.
* A constant-gm tail bias (gm set by 1/R) with a cross-coupled PMOS to balance the edges brought
  the path within +14 % and -8 % and the duty within 2 %, but the fall slicer then gave wrong
  outputs at ss and ff in a +-10 mV check, for a cause not yet found, so it was not taken.

The lane passed at every corner with the old stage, with the sampling instant 50 ps late at ss
and 27 ps early at ff.

**The constant-gm converter, rebuilt.** The netlist of the third attempt above was not kept, so it
was built again from its description: a beta multiplier in each sampler (2u/0.5 diode, four times
that device over a 4.7 kohm rppd, PMOS mirror and a three-device start-up) whose current rises as
mobility falls, mirrored into the two amplifier tails. The attempts, each with ``make strobe`` and
the ``decision`` deck of ``signoff/sampler.toml`` on the schematic at tt, ss and ff:

* Tails six times the bias diode: the path moved only +6.4 % and -6.9 %, but the converter took
  152 ps at tt (99 ps before), and the decision 402 ps.
* Tails twelve times the diode, kept: 174.8, 191.8 (+9.7 %) and 163.6 ps (-6.4 %), the converter
  101 ps at tt. The decision takes 338, 452 and 269 ps at tt, ss and ff with 10 mV (with the
  deck's first load of 7 fF for each other sampler), against 338, 480 and 256 ps with the old
  stage, and every decision in the deck is right.
* A 2.5 kohm bias resistor gave more current: 151 ps at tt but +18 % at ss, because the tails
  ran out of headroom at 1.14 V.
* Wider clock-driver NMOS (5u and 7u), wider mirrors (3u and 4u) and a weak cross-coupled PMOS
  pair between ``camp_r`` and ``camp_f`` brought ``clk_rise`` nearer 50 % high, but each slowed
  the firing edge by 10 to 30 ps, which the decision time cannot spare.

None of these gave wrong decisions, so the fall slicer's failure in the lost netlist was not
reproduced and its cause is not known. ``clk_rise`` is high for 54.2, 58.3 and 51.6 % of the
period at tt, ss and ff. That high time is the slicers' evaluation phase: each slicer fires on
the rising edge of its own clock, and both clocks come through identical paths from opposite
crossings of the strobe, so the falling-edge bits are sampled exactly half a period after the
rising-edge bits (``edge_skew_ps`` is 0 at every corner, mismatch aside), and the 0.52 ns left
for reset at ss is enough for the precharge.

**Provisional lane runs picked up a sampler that was being edited.** Lanes started while the
converter was being reworked sampled about 45 ps later than the committed design, because each
run takes the circuit files as they are when it starts. Those runs are not quoted anywhere; every
lane figure in the README and the datasheet comes from one ``signoff run`` of the committed tree.

Strobe trim
-----------

**Gate-switched tails left the trim unsettled for a nanosecond.** The first trim switched its mux
and interpolator tails by moving their gates between vbn and vss. A PMOS pulling up to vbn has
little overdrive, so the gates took about 1 ns to settle, and every code change took 10 to 90 fC
from vbn, a 30 mV dip that ``cml_bias`` needed more than 4 ns to recover. Measured one period after
each change, the steps read 24.9 to 36.1 ps and the least step -4.8 to -6.6 ps at tt, ss and ff,
and the duty change 2.6 to 5.1 % (``make strobe_trim``). Every tail now keeps its gate on vbn, and
a pair of NMOS switches with CMOS gate levels steers its current to one side, so the total current
no longer moves with the code.

**Large MOS gates made the stage delay follow VDD.** The first stages were timed by the
capacitance of their next stage's 18 um by 0.45 um input pair, whose gate capacitance follows the
common mode, which follows VDD through the replica bias: 0.22 to 0.28 ps/mV. A MIM capacitor on
each tap now sets the delay, behind small input pairs, and the trim moves 0.10 to 0.15 ps/mV.

**Mux pairs loaded the taps.** Full-size mux pairs made a selected tap's stage up to 40 % slower.
The mux pairs are 1 um wide, so a tap's load hardly changes when its pair is selected, and the tap
spacing varies by about 1 ps over the codes. The last tap has no following stage, so a capacitor
stands in for one, which fixed an over-long last segment.

**One interpolator pair per side switched hard at the segment ends.** With one shared pair per
side and steered tails, the side that carried little current switched hard, and the step where
the coarse code changes (31 to 32) was 11.6 ps at tt, with 4.6 to 6.7 ps inside a segment. Each
binary unit group now has its own pair on each side, sized with its current: 5.8 ps at the coarse
change and 4.8 to 6.1 ps inside a segment. The switches still dipped the shared vbn by 3 mV, which
moved one edge by about 8 ps right after a large code change, so the stage tails and the switched
tails sit on two copies of vbn, each behind an rppd and a MIM (about 30 ns).

**The sweep read duty errors that a held code does not have.** With a 30 or 40 ps time step, the
sweep read the ss duty change as 0.76 to 1.19 %, while codes held for three periods at a 20 ps
step read under 0.1 ps of duty error. Crossings read from a coarse time step were the cause. The
sweep now runs at 20 ps, and it holds a code two periods when the code moves eight or more units,
changes a mux pair, or delays the output by more than a period: 0.374 % at ss and 283 CPU seconds.
A code change placed on a source breakpoint stopped ngspice with a time step too small, so the
code changes sit 0.5 ps off the source's grid.

**The model trains the write lane 8.6 ps early at ss.** The model adds the trim's shift, read at
the trim's own output, to the strobe path's delay at code 0. In the first clean-clone run with
the inductor shunts (1 kohm) the write lane at ss (code 95) sampled +11.2 / +10.8 ps from the eye centre and the model lane
+2.6 / +3.4 ps. The same ss deck, rerun by hand with the strobe nodes written out, took 1108.7 ps
from the far-pad strobe crossing to ``clk_rise``, 18.5 ps more than the model's 524.9 + 565.3 ps.
The strobe bench at ss with the full trim at code 95 reads 1110.1 ps and with the lane's held trim
1110.0 ps, so neither the held form nor the channel's edge is the cause. Stage by stage, the trim
and ``strobe_buf`` follow the trim curve within 2 ps, while the converter in the sampler, from the
``ck_p``/``ck_n`` crossing to ``clk_rise``, takes 198.9 ps at code 0 and 221.4 ps at code 95: the
strobe swing at ``ck_p`` falls with the code (250, 207, 193, 168 and 155 mV at codes 0, 16, 32, 64
and 95), because each RC stage gives the next tap a smaller swing, and a smaller swing makes the
converter slower (208.8, 207.8 and 213.4 ps at codes 16, 32 and 64). The model lane's eye centre
makes up the rest of the difference.

**Reading the trim curve at the slicer clocks exposed a second error.** In a scratch copy the
sweep that gives the model its trim curve held one sampler in place of one of its eight clock
loads, and each code's delay ran from the trim's input to the clock that its output edge fires.
That curve matched the strobe bench within 1 ps at codes 32, 64 and 96 at ss (shifts of 209.6,
400.0 and 590.3 ps against 203.4, 392.9 and 571.0 ps at the trim's output). With it the read lane
at ss trained to code 67 instead of 71 and sampled -11.7 / -12.0 ps from the eye centre, while the
model lane put the same code at -0.6 / +1.7 ps: 13.8 ps off the other way. So a second error of
about 11 to 14 ps, in the model's eye centre or its strobe arrival against the transistor lane's,
had cancelled most of the converter's. The two have to be mended together, so the curve read at
the trim's output stays in the tree, and the model centre row stays open (``signoff/pending``).

**The model's trained centre came within its row once the others' buffers were fixed.** The five
other DQs' stimulus buffers drove five clock and data loads from one buffer set, so their edges
came late against the victim's and spread their supply current. With the buffers five in parallel
(``benches/lane.py``), the write lane at ss, trained to code 97 as before, samples +2.8 / +3.8 ps
from the eye centre against +5.9 / +5.5 ps, and the model's centre error is -2.6, +3.0 and -2.9 ps
at tt, ss and ff on the write lane and -4.3, +3.8 and -2.4 ps on the read lane (held form, ``make
lane-accuracy``, schematic with the extracted sampler). The die rail noise in the same runs rose
from 29.9 to 43.4 mV on the tt read lane, because the five others now switch with the victim. Which
part of the 11 to 14 ps error named above the late edges made up was not traced.

**The trim bench spent 94 % of its time points in the sweep and half of each point in the decoder.**
At tt the bench took 377 CPU seconds (schematic, ``signoff sim ... strobe_trim --corner tt``). The
256-code sweep ran 433 ns in 27,475 time points, two thirds of them at the 20 ps step limit and
about 6,900 just after one of its 1,897 source and code breakpoints, and the two supply runs took
828 points each. Every point evaluated the 219 MOS of the trim, its receiver, buffer and bias, and
100 of them are the decoder, which moves only at a code change. The sweep now runs the trim's cut
form: the 38 inner decoder gates give way to sources at the levels of a DC sweep of the decoder,
and the 62 gates whose channels reach a control net stay in. With KLU, which reads the same steps
as the default solver, and the sweep in two parts at once, a sweep point evaluates 181 MOS and the
bench takes about three quarters of its former CPU, 2 to 3.7 minutes of wall time against 6.3 to
8.4. Every figure at tt, ss and ff moved by less than 1.5 % of its margin, and the model's curve
by at most 0.46 ps (one edge of code 224 at ss).

**Sources on the control nets moved the trim by half a picosecond.** The steering switches kick
the control nets at every edge, and the gates that hold those nets let them move a little.
Driving the nets from ideal sources read the trim up to 0.48 ps early and one edge 0.72 ps late,
and a 3 kohm resistor behind each source read it up to 0.22 ps late. Sources on fb, behind the
pass gates of the fine weights, moved the tt duty change from 0.235 to 0.211 %. The cut form
therefore keeps every decoder gate whose channel reaches a control net, so it cuts only at gates,
and it reads the full trim within 0.05 ps at held codes. At a coarse change the mux still switches
up to 190 ps sooner than through the decoder, and at ss the edge of code 224 that is in flight
then reads 0.55 ps early. Sources that copied the decoder's own edges read that code 1.4 ps off
and were dropped.

**A longer step, a smoother source or shorter holds moved the curve.** A 50 ps step limit cut the
sweep's CPU by a third and moved delays by up to 6 ps. The DQS trapezoid written as a behavioural
source, with no breakpoints, took 15 % fewer points and moved each code by up to 0.4 ps at random.
One period for codes whose output comes more than a period after its source edge moved rise edges
by up to 0.88 ps, and one period for changes of eight units moved them by up to 13 ps. The sweep
keeps its 20 ps step, its source and its holds.

**A part of the sweep that starts fresh reads high.** A sweep started at its own operating point
reads its first code 1.2 ps off and the following ones up to 0.25 ps high, fading over about 40
codes as the 30 ns filters of the tail bias settle. Each part after the first therefore starts
three codes early and drops them, on a code one LSB above the middle of a segment, so the one step
it moves is an ordinary one, away from the coarse changes where the largest and smallest steps lie.

**The trim's decoder was judged only through the delay.** A slip in the decoder, such as two fine
code bits crossed at its input, showed only in the step rows of the ``strobe_trim`` bench, whose
planted fault then took about 4.8 minutes of wall time and 9.1 CPU-minutes over three corners in
CI. The ``trim_decode`` bench sweeps the trim's decoder alone over all 256 codes in one DC run
(the control nets drive only gates in the signal path) and counts the control nets on the wrong
side of VDD/2 against the tap and weight rule (row ``strobe_trim_decode``). It takes about 4
CPU-seconds a corner, reads 0 nets with a margin of 0.57 to 0.63 V at tt, ss and ff, and reads 512
nets at 128 codes with code3 and code4 crossed (schematic). A first deck repeated the last sweep
value in its ``pwl()`` table, which left the code source without a slope at code 255 and failed
source stepping there.

Sampler and Vref DAC
--------------------

**clk_rise was high too long, most at ss.** Each clock's falling edge came from the slow rising
edge of ``camp``, pulled up through a 1:1 PMOS mirror, so ``clk_rise`` was high 54.9, 59.1 and
52.1 % of the period at tt, ss and ff (``make strobe``, sampler extracted). The slicers reset in the
low phase, and the strobe trim moves both edges, so the duty has to stay near 50 %. The mirror
output devices (``MCM2``, ``MCM4``) are now 1.5 times their diode, which gives 48.97, 50.40 and
47.75 %. The firing edge loses 20 to 35 ps, because the larger mirror current has to be pulled
down first, and the decision takes 386.1, 528.3 and 294.5 ps at tt, ss and ff against the 550 ps
row (``signoff run signoff/sampler.toml``). The slicer memory at ss that the 59 % duty left (-3.3
and -2.7 mV on average, up to -7.0 mV) is now 0 to +1 mV on the rise slicer and -1.5 to 0 mV on the
fall slicer over 30 samples (``make offset CORNER=ss``), so the short reset phase was its likely
cause. The wider mirror output came within the pSD spacing of its neighbours in the layout, which
were moved.

**An AC-coupled self-biased inverter was too slow for the converter.** This was the fourth
converter tried for the duty (scratch decks of the strobe buffer, tree and one schematic sampler at
tt). An inverter biased at its trip point by an rppd from its output and fed through a cmim
coupling capacitor held the duty near 50.5 %, but took 147 to 281 ps from the strobe crossing to the
clock, against 100 ps for the DC-coupled converter in the same deck, because the first inverter sees
a 0.4 V swing on a slow tree edge. It also needed three to four periods before the two clocks'
edge skew fell below 10 ps. With 55 ps left on the decision at ss, it could not fit. A weak
cross-coupled PMOS pair between the amplifiers held the duty only to 53.4 % at ss and slowed the
decision by 38 ps.

**With the strobe trim in the path, clk_rise is high 46.4 % at ff.** The strobe bench at ff with
the trim at code 0 reads ``clk_rise`` high 46.40 % of the period while ``ck_p - ck_n`` is high
50.0 %, so the converter, not the strobe, sets the duty; the lane at ff read the same 46.40 %. Three
changes of the edges into the converter were tried (scratch copies of this tree, ``signoff sim
signoff/virefbyte.toml strobe --corner ff``): the trim's interpolator loads 13 and 26 % longer,
which raised the strobe swing at ``ck_p`` from 404 to 416 and 422 mV and the duty to 46.60 and
46.74 %, and ``strobe_buf``'s loads 10 % longer, 436 mV and 46.50 %, as its slower edges into the
tree took back most of what the swing gave. None reached the 47 % floor, and none was kept. Moving
the converter's own switching point means drawing the sampler again; the row stays open
(``signoff/pending``).

**The clock drivers' NMOS now sets the converter's switching point.** The drivers' NMOS
(``MC1RN``, ``MC1FN``) went from 3 um to 1.75 um beside their 6 um PMOS. That raises the drivers'
trip point on ``camp``, so each clock rises earlier on ``camp``'s fast falling edge and falls later
on its slow rising edge. The strobe bench (sampler extracted, trim at code 0, ideal rails) reads ``clk_rise``
high 49.50, 52.26 and 47.75 % of the period at tt, ss and ff, against 47.81, 49.72 and 46.40 %
before. A 1.5 um NMOS gave 50.09, 53.16 and 48.19 %, over the ceiling at ss. The decision takes
377.3, 515.9 and 289.7 ps at tt, ss and ff (``signoff run signoff/sampler.toml``), and the 3 um
driver took 528.3 ps at ss in the same kind of run. In the layout the driver keeps its place with
two fingers of 0.875 um instead of three of 1 um.

**The strobe bench read a negative duty at ss.** With the clock high 53 % at ss, the previous high
phase ended 35 ps after the pad edge that opens each measure window. The first fall in the window
then came before the first rise, and the high time came out negative (-46.84 %). The fall that ends
a high phase is now looked for from a quarter period after the pad edge. A deck of known pulses
(``tests/test_strobe_measures.py``) reads 53.16 % where the old window read -46.84 %.


**A NAND SR latch driven through its upper NMOS stuck.** Each slicer gave the same answer at
+10 mV and -10 mV, because the NAND's input load depended on the latch state. The slicer outputs
now drive the NMOS next to vss.

**The first slicer sizing had 17 mV sigma of offset.** Short latch devices were the cause. A
10u/0.25 input pair and L = 0.3 um latch devices brought it to about 10 mV sigma at tt (16 slicers,
fixed seed). Longer devices gave no better sigma and 570 ps clock-to-q.

**After upsizing the latch, 10 mV inputs failed at ss.** The 1 um reset PMOS could not finish
precharge in half a period. 2 um reset devices fixed it.

**Single-type switches in the DAC tree made every DC point fall into gmin stepping.** The sweep
did not finish in 10 minutes. Full transmission gates were restored.

**The tap DAC cost a tenth of the lane's CPU time.** Its 536 devices are static in the lane but
are evaluated at every time step. It was replaced by a 7-bit R-2R ladder on rppd with inverter
leg drivers and a 4R pull-up to VDDQ, so the span is 20 % to 100 % of VDDQ with 29 MOS devices.

**The first R-2R ladder drew five times its current budget.** It was sized from the 30 uA at
code 0, but an R-2R ladder also drives current from high legs into low legs, so the worst code
drew 147 uA. R = 40 kohm brings the worst code to 29 uA at tt (``make vref``).

**The MSB step of the R-2R ladder came out short, then long.** Drivers in series with legs of
exactly 2R left the code 63 to 64 step up to 3 mV short, and shorter legs overshot to 8.6 mV at
ff, because P and N driver resistance track differently over corners. A dummy NMOS in the
termination, doubled drivers and 309.7 um legs hold the largest step at 7.1 to 7.9 mV.

**Slicer kickback moved vref by 7.8 mV peak to peak on 2 pF.** The decap was raised to about
4 pF, which holds it to 3.9 mV at tt.

**The first vref bench took almost 8 minutes.** Each of 128 separate operating points fell into
gmin stepping. Altering the code ties between operating points in one run takes a few seconds.

**The lean predriver's break-before-make depends on the code.** With every finger on (code 63)
the shared foot and head are slower, so the gap is 32 to 42 ps at tt and up to 57 ps at ss, above
the 30 ps budget. At the calibrated codes it is 16 to 25 ps at tt, up to 36 ps at ss and down to
8 ps at ff. A wider shared foot and head would reduce the code dependence; it has not been tried.
The predriver's energy rose from 0.47 to 0.68 pJ a bit for five copies, because the shared data
nodes switch every finger's data device whatever the code.

**Slicer kickback onto the pad side is a systematic offset.** With no mismatch, the rise slicer's
offset followed the data source's impedance (5.75, 10.25 and 15.0 mV at 25, 50 and 100 ohm, tt,
first sizing), because the pad carries about 210 fF against the 4 pF on vref. The offset bench
therefore feeds the pad as the long setting does, from a 48 ohm driver into a 48 ohm ODT, and the
model takes the systematic part from that nominal run. With the present slicers the nominal offset
is 3.25, 1.5 and 4.75 mV at tt, ss and ff, of which about 4.5 mV at tt is still kickback. The short
setting's 240 ohm ODT has not been checked.

**A search primed one way reads the slicer's memory as offset.** In the first sizing the threshold
was 5 mV higher after a high decision than after a low one at tt (2.3 mV at ss, 7.4 mV at ff), so
the offset bench runs a fine search after each polarity and reports their mean, with the
difference as ``memory_mv``.

**At ss a slicer near its threshold regenerated in 0.6 to 0.7 ns in the first sizing.** That is past the next data
slot's edge, and two of the first 30 samples at ss read an unsettled decision. The offset bench
holds the tested level through a guard cycle and fails a run that reads an unsettled output. This
costs about 9 CPU seconds a sample instead of the planned 5.

**The first slicer sizing missed the fall slicer's offset at ff.** 30 fixed-seed samples gave
8.1 mV mean and 10.6 mV sigma, so mean plus 3 sigma was 39.9 mV against 35 (``make offset
CORNER=ff``). Nominal runs with a 10 mV series source on one gate of each pair showed the latch
NMOS referred to the input at 1.6, against 1.0 for the input pair, so its 4u/0.3 pair gave about
8 mV of sigma alone. The 6u tail pulled the inner nodes down so fast that the input pair built
little difference before the latch NMOS conducted. A 3u tail with 8u/0.2 latch NMOS and 3u/0.15
latch PMOS (second attempt) gave 5.3 to 5.8 mV sigma. A 3.5u tail and a 12u/0.2 input pair (third
attempt, kept) give 4.9 to 5.8 mV at tt, ss and ff, and mean plus 3 sigma of 23.6 mV at worst.

**The slicer threshold moved 5 mV with its last decision.** The NAND SR latch loaded each slicer
output with a PMOS whose drain swings only when the latch changes state, so the load depended on the
previous decision. Small inverters now take the slicer outputs, and the memory is below 1 mV.

**The rising decision took 775 ps at ss with 10 mV.** At small overdrive both slicer outputs dip
to about 0.5 V before they split, and the NAND latch could pull ``sr_qb`` down only once the losing
output had recovered. The 0.3 um latch also regenerated with a time constant of about 140 ps. Latch
devices at 0.2 and 0.15 um and an output latch whose nodes are each pulled up and down by the first
decision (inverters, drivers and a weak keeper) give 477 and 493 ps from the ``ck_p`` and ``ck_n``
crossing, with each output loaded by 11.4 fF. A NOR latch behind the inverters was tried first and
was slow on its falling edge (758 ps through its series PMOS). Driving the pull-ups straight from the
slicer outputs brought 4 mV of memory back.

**The slicer memory grew at ss with the extracted sampler.** The threshold after a low decision
now sits 3.3 mV (rise) and 2.7 mV (fall) above the threshold after a high one on average over 30
samples at ss, and up to 7.0 mV, against under 1 mV before the layout and the new converter. At
tt and ff it stays within 2 mV (``offset`` in the ``.ci/run`` of this tree). The cause is not
traced yet. The shorter reset at ss, where ``clk_rise`` is high 59 % of the period, is the first
suspect. The offset rows hold the mean of both searches, so they are met with it.

**A slicer at its threshold hung through a whole evaluation phase at ss.** In the first offset run
on the extracted sampler, sample 30 at ss read ``q_rise`` at 0.42 V, so the run failed. Its first
coarse test had landed on the threshold (tests 4 mV either side split after about 400 ps). Both
slicer outputs then sat near 0.49 V for the rest of the 740 ps evaluation, which is below the trip
point of both output inverters, so the output latch was set and reset at once. Its weak keeper
took about 300 ps to resolve after the reset, past the read point. With nominal devices and
1 uV of input, the slicer outputs grow apart from 10 to 100 mV with a time constant of 67 ps at ss
and 43 ps at tt (extracted sampler, ``decision`` deck at 1 uV). In the
lane this happens only for an input within microvolts of the threshold, so the sizing stands. The
offset bench now takes one unsettled read of a slicer as a decision at its threshold, on the side
of mid-supply it reached, prints ``unsettled_reads``, and still fails a run with two or more for one
slicer.

**The offset bench spent three cycles on each test.** Every test took a prime cycle at a data level,
the test cycle and a guard cycle, so a sample simulated 46 strobe cycles (3,534 time points, 12,654
Newton iterations at tt). The step cannot be opened: at 25 ps instead of 20 ps the offsets moved by
up to 0.5 mV, and at 40 ps by 1.25 mV (tt, sample 1). The coarse tests now run one a cycle with no
prime, since they only have to land within the fine search's range. A fine test takes a bit cycle
and the test cycle, so a sample simulates 28 cycles (2,288 time points, 8,179 iterations). Run side
by side on the same samples, it took 0.71 to 0.80 of the CPU time. Over 30 fixed-seed samples at
tt, ss and ff, the mean and 3 sigma of both slicers' offsets stayed within 0.23 mV of the
three-cycle bench (``make offset``, extracted sampler). Single samples moved by up to 1.25 mV at tt
and 2.5 mV at ff, with either sign.

**The rise slicer remembers the last data bit in two ways.** A search that tested both slicers
every cycle read the rise slicer after a high decision as if after a low one (6 samples at tt, 0.25
to 0.75 mV low). The rise slicer's tail floats during reset and charges from the input, so the fall
slot before a rise test sets where its evaluation starts. A two-cycle unit whose rise slot held the
fall slicer's last level matched the three-cycle bench at tt (mean and 3 sigma within 0.1 mV over 30
samples), but at ss it read the rise memory 1.07 mV higher on average and the rise 3 sigma 0.98 mV
higher (14 samples), because at ss the rise slicer's own last decision moves its threshold about as
far the other way. The bit cycle's rise slot now sits 4 mV plus twice the coming move beyond the rise
slicer's level on the bit's side, so the slicer decides the bit there, and the bench fails a run in
which it does not (``bit_rise_N``).

Lane
----

**The first transistor lane would have run for hours.** Three causes stacked up. The transient
was started with a 2 ps print step, which ngspice also takes as the largest internal step. PSP
costs about 10 us per device and Newton iteration here, and the lane held about 5,800 devices, of
which the five predrivers of each pad (134 devices each), the ODT predrivers and the DAC's switch
tree were most. Gear integration also took 40 % more time points than the trapezoidal rule on the
same deck. A 6 ns cut of the first deck took 500 CPU seconds.

The fixes: a 20 ps print step, the trapezoidal rule, a 62-device predriver, and parallel legs
written as one instance with ``m=5`` in ``tx_dq`` and ``m=4`` in ``rx_term``. Five legs that share
data, enable and codes are exactly five parallel pairs, so this changes nothing electrically. For
``rx_term`` it fixes the ODT control to the two cases the settings use: leg 0 on its own enable and
legs 1 to 4 on one long-setting enable. The seven other samplers on the strobe tree load it in the
lane as their measured clock input capacitance, while the strobe bench keeps eight real samplers.

**The lane still cost 2.5 to 3.6 CPU seconds a bit.** ngspice spent 88 % of its time evaluating
devices, and 540 of the lane's 1,157 MOS devices never switch in a run: the ODT predrivers of the
three receive pads (372) and the strobe transmitters' first serializer stage with its clock and
data buffers (168), whose outputs are constant for the 1010 pattern. The time step was not the
cause. Under 1 % of the 25,341 accepted steps sat at the 20 ps limit, and the 2,217 corners of
the PWL stimulus, after each of which ngspice cuts the step to a tenth of the gap to the next
corner, belong to real edges. The lane now runs a held form with those parts at the levels they
hold (``rx_term_held`` and ``tx_out``), which leaves 617 MOS devices. Run side by side at tt on
the same tree, the transient took 706 s against 1264 s for the full form, and the two agreed
within 0.46 mV of eye height and 0.25 ps of sampling instant, and within 0.25 mV and 0.18 ps at
ss and ff (runs of the decks that ``lane_deck`` writes, schematic). Feeding the neighbours from behavioural PWL sources, which set
no breakpoints, saved another 8 % of the time points, but the sampling instants then moved by
0.3 ps with the step placement, so it was not taken.

**The extracted sampler took the lane back above 3 CPU seconds a bit.** Magic's extraction gives
each finger of the sampler its own instance, so its 80 devices become 160 and the held lane holds
705 MOS devices. A 40 ns cut of the tt deck, run side by side with one thread each, took 204 s
with the extracted sampler against 185 s with its schematic. The ``.ci/run`` of this tree took
937 to 1160 s (3.45 to 4.26 s a bit), on a day when the full form took 1264 to 1816 s on this
machine against 680 to 970 s in the earlier ``.ci/run`` runs. Holding the Vref DAC's 14 code buffers would
remove under 2 % of the devices and was not done. The 3 s target stays open.

**Two more ways to cut the lane's CPU time moved its answer or saved too little.** Both were run
on the tt lane deck of a ``.ci/run`` (held form, extracted sampler), cut to 50 ns (80 bits), one
thread each, and compared with the same cut unchanged (306 s of transient time, 6,599 points,
4.03 Newton iterations a point, 88 % of the time in device evaluation, 705 PSP devices). Looser
tolerances (abstol 1e-10, vntol 1e-5) saved 3 % (297 s). Merging the extraction's parallel fingers
back into one multi-finger device each (160 sampler instances into 79, with their areas and
perimeters summed and ``ng`` set) saved 21 % (242 s), but the merged sampler's clocks came 12 to
16 ps and its decisions 31 to 34 ps earlier than the extraction's, so the merge is not exact in
the kit's PSP wrapper and was not taken. The lane stays at the figure of the last ``.ci/run``.

**The merge above was not exact because it changed the geometry, not because of the wrapper.** It
summed the fingers' widths into one device with ``ng`` set, which PSP models as another transistor.
The kit's wrapper hands ``m`` to PSP's ``MULT``, which scales one evaluation, so fingers that share
model, gate, bulk, width, length and both channel nets are merged now with ``m`` and their junction
areas and perimeters kept on the net they touch (``benches/fingers.py``). This takes the extracted
sampler from 162 MOS instances to 79. On a 40 ns cut of the ff write-lane deck, run side by side
with one thread each, the transient's device load time fell from 255.5 to 238.0 s, the slicer
clocks' edges moved by at most 0.22 ps and the decisions by at most 0.69 ps. The operating point
left the two SR latches in the other state, which the first decision clears at 3 ns, inside the
start-up bits. The strobe deck with its eight samplers took 80 CPU-s against 151 s at ff, with every
measured delay and duty equal to seven digits. The held lane form, the strobe deck and the offset
bench's nominal run for the model take the merge. The offset bench's mismatch samples do not,
because each finger there draws its own sample.

**The short-setting lane stopped on a time printed twice.** In the held form, ngspice accepted
two points less than a femtosecond apart next to a breakpoint at 114.86 ns, and ``wrdata``,
which prints nine significant digits by default, wrote the same time for both, so the eye
measurement refused the table. The lane now sets ``numdgt`` to 12 before ``wrdata`` and drops the
later row of any time that does not increase (``make lane CHANNEL=short SETTING=short``,
schematic).

ZQ comparator
-------------

**The first comparator had 1.9 mV sigma of trip error.** It had a 16u/1u PMOS input pair, resets
on the inner nodes and 2u/0.2u latch NMOS. Mismatch runs of one device group at a time showed three
parts of about equal weight: the inner-node resets, the latch NMOS (whose threshold reached the
input divided by only 2.7) and the pair. Larger latch NMOS (6u/2u, 12u/1u) made it worse and
slowed the decision to 5 to 7 ns. A weak, long 2u/2u latch NMOS is divided by 40 or more, after
which the PMOS cross pair dominates. With the inner resets removed and a 64u/1u pair, sigma is 0.99
to 1.12 mV over the corners (``make zq_comp``).

**Kickback of the large pair moved the ZQ pin.** The ZQ input now passes the same 10 kohm and
1.5 pF filter as the divider tap, so the kickback lands equally on both gates. The filter settles
in about 20 ns, well inside the 16 cycles that the logic waits after a code change.

**The trip search was not monotonic at the default tolerance.** With reltol 1e-3 the decisions
flipped within 2 mV of the trip point, and at 1e-4 the result still moved by 0.7 mV with the time
step. The ``zq_comp`` deck runs at reltol 3e-5, which agrees with 1e-6 to one search step.

**A crossed ODT leg showed only in the energy.** The zq bench judged the ODT on a predriver and one
leg built in the bench, not on ``rx_term``. A wiring slip inside ``rx_term`` (the legs 1 to 4
instance with its pull-up and pull-down gate nets crossed) passed every zq row and showed only in
the model bench's energy, which takes 5 to 9 minutes of wall time a corner. The zq bench now sweeps
``rx_term`` itself in the long and the short setting at the calibrated code, and the crossed gates
read under 1 ohm on ``odt_short_ohm`` at every corner. Its stages hang from one swept node through
their own ammeters, because four DC sweeps of the whole deck had doubled the bench's CPU (``make
zq``, schematic).

**Only the logic bench tried an open ZQ pin.** It takes over 4 minutes of wall time. The zq bench
now also runs ``zq_cal`` against an open pin (zq at 0 V at every code) and prints
``open_zq_flagged``, which is 1 at every corner and 0 when ``zq_cal`` stops needing a crossing
(``make zq``, schematic with the model comparator; row ``zq_open_flagged``).

Model
-----

**The driver and ODT pads carry about 0.84 pF, not 200 fF.** ``pad_esd`` alone is 199.5 fF at tt,
but AC runs of the pad with five driver legs give 844 fF and with the long ODT 815 fF (about 950 fF
in the short setting), flat to about 3 GHz. The legs' rppd bodies carry most of it. The model uses
the measured values, and the lane agrees with it within a few percent. The energy estimate of the
plan, about 1 pF for pad, line and pad together, is low by that much.

**Crosstalk costs little at the eye centre.** The short setting's far-end crosstalk pulse is about
18.6 mV per neighbour, but the DQs of a byte switch together, so it lands on the victim's edges and
costs under 0.3 % of the eye height at the sampling point (``make pda CHANNEL=short SETTING=short``).

Crossed corners
---------------

**The strobe path misses its spread at two crossings.** At ss and -40 C it is 203.8 ps (+16.4 %)
and at MOS ss with bcs passives 207.2 ps (+18.3 %), with clk_rise high 55.7 and 56.0 % of the
period (``make crossings``). The CML stages stay within -6 and +5 % of tt there, and the
converter moves +24 and +36 %. Its tails are triode devices with the gate at VDD, which carry
153 uA at tt but 83 uA at ss and -40 C, and its clock output rises through a PMOS mirror about
50 ps slower than it falls. The locked ss corner is worse (+25 %), and the mend is the converter
rebuild that comes before the sampler is drawn: tails from the replica bias, and rppd-loaded
stages into symmetric inverters so that both clock edges take the same path.

**With the constant-gm converter, ss at -40 C became the worst crossing.** The strobe path is
212.2 ps there (+22.8 %), against +16.6 % with the old converter, while the passive crosses came
within 7.3 % and the locked corners within +12.6 and -7.5 % (``make crossings``, sampler
extracted). A constant-gm current falls as mobility rises, which is the likely reason. The stage
delays were not split at that crossing, and a bias that mixes a constant-gm share with a fixed one
has not been tried.


Logic
-----

**A binary search alone cannot tell an open ZQ resistor from a weak leg.** With the pin at 0 V the
search walks to the weakest code in six steps and stops. ``zq_cal`` now runs a 6-bit successive
approximation, then measures the weak-side code and the next code again, and the stronger code
stands only if the comparator changes side between them. Otherwise the phase restarts until its
time-out sets ``zq_error`` (``make logic``, cases ``zq_open`` and ``zq_short_to_vddq``).

**A self-seeding checker trained a dead lane.** It seeded from an all-zero word and then predicted
zeros. The checker now seeds only from a word whose last seven bits are not all zero and which is
not constant, checks the seed word against the recurrence, and adds one error for every constant
word (cases ``strobe_stopped``, ``stuck_at_0``, ``stuck_at_1``).

**The first word after a reset left out of order.** The transmit gearbox first aligned its nibble
phase only from the registered copy of the word marker, so a reset released in the middle of a
``clk`` cycle sent the first word's nibbles rotated (the order test saw nibble 0 as 0xb instead of
0xd). The comparison of the marker with its ck400 sample now picks nibble 0 by itself in the first
ck400 period, at about 120 cells more (``tests/test_gearbox_order.py``).

**Four FIFO entries raced the writer at one strobe phase.** Starting the read a whole word late,
to cover a synchroniser that resolves one cycle late, put a read up to four ``clk`` cycles after
its write. The write pointer now counts quarter words and the read side waits for a quarter word
more than the word it takes, so a read comes at most 3.25 cycles after its write and four entries
hold at every phase (``make logic``, gearbox case, 16 line delays).

**d2 and d3 changed on the edge that latched them.** The first transmit gearbox launched all four
serializer inputs on the ck400 falling edge, which is also the edge at which the first-stage
``ser_mux2`` closes the latch on d2 and d3, so their hold was a flop's clock-to-q against the
serializer's clock delay. d2 and d3 now leave from flops on the rising edge after the falling edge
that launches d0 and d1, so every input changes half a ck400 period away from its own edge.

**Two Icarus traps in the gearbox testbenches.** With ``rst_n`` low from time 0 and the strobe
stopped, the ``dqs`` domain never left X, because an ``always_ff`` asynchronous reset acts on an
edge of ``rst_n``; the testbenches give ``rst_n`` a falling edge at 1 ns (real flops reset on the
level, so the RTL is unchanged). A ``ck400`` that started low put its rising edges on ``clk``'s
falling edges and garbled every word; it starts high.

Energy
------

**The ODT energy read zero.** The far pad node and the far-end supply source were both named
``far``, so the source held the pad at 1.2 V. The pad node is now ``far_pad``.

**The first energy decks cost 300 CPU seconds.** The DQ deck ran 127 bits (154 s) and the strobe
deck 144 s. A 40 ps largest step (within 0.2 % of 10 ps), held ODT predrivers at the strobe pads,
one strobe transmitter counted twice (DQS_c sends the same pattern one bit later), a separate
strobe path run fed at the pads, and 64, 32 and 8 counted bits bring the four runs to 76 to 122 s
(``make model``). Over three PRBS7 seeds the 64-bit DQ figure moved by 0.12 pJ against a whole
127-bit period, about 2 % of the total.

**The first planted energy fault crashed the model bench.** Crossing the leg gate buses in
``tx_out`` made the pad edges faster than the model's edge fit allows, and a bench that stops
counts as no catch. The fault now crosses the gate buses of the disabled ODT legs 1 to 4 in
``rx_term``, which leaves every transmitter edge alone. ``rx_term_held`` ties those gates, so the
DQ's far pad in the energy run is the full ``rx_term``, at about 26 CPU seconds more at tt.

Flow
----

**The first routing of the logic took 15 minutes.** At 49 % utilisation and without cell padding,
detailed routing of ``byte_ctrl`` took 8.3 minutes and pin access 55 s (36.5 CPU minutes in all).
One site of padding in global and detailed placement, 40 % utilisation and a placement density
of 0.55 bring pin access to about 13 s, and ``byte_logic`` routes in about 5.5 minutes.

**Detailed routing ran three times because of one antenna.** With a global routing adjustment of
0.3 on every layer, FastRoute left 97 % of the demand on Metal2 and Metal3. Detailed routing took
24:40 CPU-minutes (3120, 688, 680 and 7 violations after iterations 0 to 3) and then laid the net
from a buffer to the D inputs of eight ``u_rx.write_enable`` flops on Metal2 runs that global
routing had not shown, which failed the antenna check. Each repair round placed one diode and
routed the design again, about 5.5 CPU-minutes a round, and the net passed after the second.
``flow/pre_global_route.tcl`` now sets 0.6 on Metal2 and Metal3 and 0.2 on Metal4 and Metal5
before global routing, which puts a fifth of the demand on the upper pair. Global routing then
repairs ten antenna nets with two jumpers and eight diodes, detailed routing needs the same four
iterations (2477, 347, 188 and 5 violations), and no net fails the antenna check after it, so the
stage routes once. In back-to-back runs of ``make flow`` the flow took 2735 CPU-s against 4611
with the old setting, whose two repair rounds alone took 16.7 CPU-minutes. The new layout has
15046 cells against 15039, and every slack is at least as large as before (setup 0.0244 ns at
slow, hold 0.0329 ns at fast). The antenna outcome depends on the exact routes. A split of 0.75
and 0.1 converged in fewer violations (2207, 195, 101 and 2) but left one net for a repair round.

**The ck400 tree arrived 0.6 ns before the clk tree.** With 1.07 ns of clk insertion against
0.46 ns for ck400 at the slow corner, the half-period paths between the two lost 1.45 ns. After
the tree is built, ``flow/post_cts.tcl`` puts ``sg13g2_buf_8`` stages at the ck400 root until the
two trees arrive together. ``insert_buffer`` crashed (signal 11) until it was given
``-buffer_name`` and ``-net_name``.

**The reset release into the ck400 registers showed -3.15 ns of recovery.** ``rst_n`` has a
budget against clk, and a release 3 ns after a clk edge cannot meet a ck400 edge 1.25 or 2.5 ns
later. The release is bounded with ``set_max_delay`` instead, with removal still checked. A
release between edges is harmless, because the first word marker realigns the nibble phase and
the idle words have equal nibbles.

**The first gearboxes missed setup at the slow corner by up to 1.6 ns.** The routed
``byte_logic`` showed four paths, none of which the flow could size away:

* the FIFO write enable, decoded from the pair count and the full flag into 512 entry flops in
  one dqs period (-1.589 ns);
* the transmit nibble select, from the word marker through the select decode and the 4-to-1 mux
  into the falling-edge flops in half a ck400 period (-0.613 ns);
* the dqs-domain reset release into the falling-edge retiming flops (-0.443 ns);
* the slicer decisions captured on the other strobe edge, 625 ps after an edge whose decision may
  come 550 ps after it, which leaves 75 ps less the flop's setup and the clock uncertainty
  (-0.44 ns slow, -0.195 ns fast).

The fixes are in the RTL. The write is decided a dqs period ahead into an enable flop for every DQ
and entry. The nibble is picked into a register on the ck400 rising edge, a whole ck400 period
after the clk edge that launched the word, and the falling-edge flops only copy it. Each slicer
holds its decision for a whole strobe period, so the decisions are now retimed on the next edge
of their own direction, which leaves one period less 550 ps for setup and the 150 ps earliest
change for hold, and these flops carry no reset. The lane reads its decisions at the same place.

**The FIFO write still missed setup three times.** Synthesis merged the eight lanes' copies of
each entry's enable flop back into one with 128 loads (-0.259 ns at slow), because equal
registers are merged; the copies now carry ``keep``, one for every half word and entry. The
enable decode then missed by 0.47 ns, because the slow Liberty needs 0.28 to 0.36 ns for an OR3
or AND3, and a registered full flag compared with the incremented pointer missed by 0.78 ns. The
write is now decided two strobe periods ahead in steps of one gate each: a flop marks the fifth
pair, a one-hot pointer picks the entry's slot, and the enables copy the slot. The full flag is
compared with the pointer itself, which moves only in the last pair of a word, after the read
pointer has been decoded into its own register. Last, the half-period step from the falling-edge
``q_fall`` flop into the rising-edge shift register missed by 5 ps, because the tree's falling
edges are 140 ps slower than its rising ones at slow and the falling-edge flop adds an inverter.
The whole write side now runs on the falling edge and ``q_fall`` goes straight into the shift
register, so the one half-period step goes from the rising-edge ``q_rise`` flop to a falling
edge, which the same asymmetry lengthens.

**The first serializer timing bench read 1135 ps of setup at tt.** It started ck400 high, so the
first-stage latch began from whatever the operating point chose, and the reference run's data
edge coincided with the latch opening (65 ps clock-to-output instead of 74 ps). Against that
reference ordinary timings looked like more than 10 % push-out. The bench now clocks one full
ck400 period before the tested one, and the delay is 73.8 to 73.9 ps whether the data comes
1.25, 1.0 or 0.3 ns ahead (``make ser_timing``, schematic).

**The flow took 44 CPU-minutes against a budget of 20.** Each stage's CPU time is now read from the
flow's own logs (``stage_*_cpu_s`` in the bench's printout). Detailed routing takes about 70 % of
the flow. Its stock schedule re-routes every net in three full passes of 5 to 14 CPU-minutes each
before it repairs only where the violations lie. ``flow/detail_route.tcl`` now steps the router
through the stock schedule without its third full pass: after 2477 and 347 violations, the repair
steps leave 21 and then none. The flow also stops at the final report, which writes
``6_final.odb``, so the unused GDS merge no longer runs, and the final report skips the IR-drop
analysis. Side by side on four threads on a loaded machine the flow took 2359 CPU-s and 1147 s of
wall time against 2626 and 1249 s, with detailed routing at 1654 against 1864 CPU-s. Setup slack
went from 0.0244 to 0.0262 ns slow and 0.3599 to 0.3597 ns fast, hold slack from 0.0857 to 0.0849
ns slow and 0.0329 to 0.0297 ns fast, and both routes end with no violation and pass the antenna
check. Repairing straight after the first full pass was tried and rejected: its first repair step
cost 836 CPU-s against 663 for the full pass it replaced, and its routes failed the antenna rule on
one net, which cost another routing round of about 6 CPU-minutes. A 20 % margin on the antenna
repair after global routing changed nothing and was dropped. The remaining cost is mostly the two
full routing passes (about 11 CPU-minutes each), so the budget of 20 CPU-minutes needs less wiring
to route, not settings.

Power delivery
--------------

**rsil could not hold the decap's series resistance.** Its 3100 ppm/K and corner spread give a
factor of 2.2 between ff at -40 C and ss at 125 C, against the factor of 1.5 that 0.2 to 0.3 ohm
allows. The damping resistor is rppd, which stays within 0.89 to 1.12 of its tt value over the
corners and temperatures. The first rppd array (360 units) gave 0.213 ohm at ff, too close to the
floor, so it is now 345 units, 0.223 to 0.272 ohm (``signoff sim signoff/virefbyte.toml decap``).

**1.1 nF a rail let the in-phase pattern ring past 60 mV.** With eight DQs and the strobe switching
together, the model read 64.7 mV peak to peak on the near die's VDD at ff (55.8 mV at tt), against
56.9 mV in the pattern that is worst for the victim's eye. The predrivers' current dominates that
rail. Doubling the VDD decap alone left 59.2 mV, with VDDQ next. Both rails now carry 2.2 nF, which
gives 55.1 mV for the in-phase pattern at ff and moves the resonance from 424 to 328 MHz with a
peak of 0.36 ohm (``signoff sim signoff/virefbyte.toml model --corner ff`` on both variants, model
with the decap's schematic). The decap takes about 0.57 mm2 an end.

**An NMOS decap leaked 5.5 to 7 times more than a PMOS one.** At the same area and 1 um fingers
the kit's NMOS gate current is that much larger at every corner, for about the same capacitance,
so both rails use PMOS with the gate on VSS. The 1 um fingers keep the channel resistance, which
PSP leaves out, near 0.015 ohm, at the cost of density: 7.5 fF/um2 against the 12 fF/um2 of a
longer finger.

**A ladder's reference port named gnd was node 0.** ngspice reads a net named ``gnd`` as ground
even when it is a subcircuit port, so ``xline ... pkg_vss line_dq`` left the lines referred to board
ground, and the POD return current bypassed the package VSS plane and the bumps. A 0 V source on
the port read exactly zero current. The ladder's port is now ``ref``.

**m on a parent netlist does not multiply through.** ngspice passes m on a subcircuit call down as
a parameter, and an outer m replaces the m of a call inside, so ``tx_dq m=5`` would have given its
``predriver m=5`` five copies, not 25 (a wrapper at m=2 around ``drv_leg m=5`` drew twice one leg's
current). A parent with no m of its own inside failed with "0 formal but 1 actual params". The five
other DQs are therefore copies of ``tx_dq``, ``tx_out`` and ``rx_term`` that the lane writes with
every leaf's m, every capacitor and every resistor scaled by five (``lane.scaled_parents``).

**pu_code was kicked 0.5 V past VDD.** An on code device in the predriver sees its channel swing
from 0 to VDD less a threshold on every finger edge, which bootstraps its gate. With 40 um of bit-5
device (five predrivers) on a 20 fF route behind ``sg13g2_buf_1``, ``pu_code5`` reached 1.78 V at tt
and 1.88 V at ff, and the low lines went 0.11 to 0.13 V below VSS. A local inverter pair per bit,
its output PMOS 0.8 times and NMOS 0.25 times the code-device width it drives, leaves 62 to 71 mV at
every corner (``signoff sim signoff/virefbyte.toml tx``). The same pairs in ``rx_term`` take the kick
of an ODT enable change from 214 to 284 mV down to 28 to 37 mV (a transient deck of ``rx_term``
with toggled enables, not a bench).

**The code lines slowed the pad's rise.** With ``buf_1``-driven lines and the old ``tx_out``, the tt
pad rise was 71.5 ps, because the high code line drooped while the pull-up fingers turned on. With
the pairs it is 53.6 ps, near the 52.4 ps seen with tie nets.

**The model's supply currents did not balance to zero.** A few microamperes of the transmitter run
leave through node 0 (the ESD and substrate models), so the check on the measured currents allows
0.1 mA. At ss the falling clock-to-pad moves 1.28 ps/mV, over the first sanity bound of 1 ps/mV,
which stopped the run; the bound is now 5 ps/mV. The package decap rings for about 11 ns (10 nF
against about 300 pH), so the model's FFT keeps 120 ns of quiet after the record.

**The lane on the network held 1097 MOS devices.** The five other DQs, the code lines from kit
cells and four local code pairs added 392 devices to the 705 of the ideal-rail lane, 434,000 device
evaluations a bit at tt (a lane deck of this tree run by hand, 272 bits). The aggressor transmitters
(both strobes and the five others) now hold their code pairs at the levels they drive, the far
end's pu_code, which in the held form only sets the held ODT gates, is tied, and the code lines
are driven by ``sg13g2_inv_1``, the output stage of ``buf_1`` alone. That leaves 977 devices.

**A PWL current into the die's VDD stopped the ff lane.** The neighbours' predriver current went in
as triangles from a PWL current source, and at ff the run took nine Newton iterations a point and
ended with "Timestep too small" on ``vddq_near`` at 25 ns. The trapezoidal rule rang on the
triangles' corners. The same triangles now drive a transconductance through a 20 ps RC, and the
cut deck runs at 4.2 iterations a point (a 26.5 ns cut of the ff lane deck, run by hand).

Logic in the field
------------------

**The eye scan walked the grid it had before.** ``eye_scan`` took its steps from the ``SCAN``
fields, which load on the same clock edge as ``start``, so it walked the previous grid (8 by 8, 512
points) instead of the one written (9 by 7, 555 points). The scan now takes its steps and word
count from the starting write's data (``make logic``, case ``scan``).

**The logic bench's cycle limit was ignored.** vvp takes the first of two equal plusargs, and the
bench always passed its default limit first, so a longer limit for the scan cases had no effect.
The limit is now passed once.


**Training left the checkers locked on a stale word.** Training moved ``vref_code`` from 127 to the
centre and reseeded the checkers in the same cycle, so they seeded from a word still in the receive
gearbox from code 127 and stayed locked on it. The logic bench missed it because its lane model had
no latency. Training now ends with a checking pass at the chosen code, 8 cycles after the code
change, and traffic goes on from that pass. The checker locks only when the next word confirms its
seed and drops the lock after two bad words in a row, and an ``ERRCNT`` write reseeds its lane.
With the old checker and training put back in a copy, the new bench read 1,118 to 1,288 errors a
lane on a clean link.

**A CODES write during the pull-up search stood with zq_done set.** The search wrote the live
``pd_code`` only in its pull-down phase, and ``start`` did not reset ``zq_cal`` while it was
enabled. ``zq_cal`` now keeps its own ZQ-leg and replica codes, the live codes take the result when
bring-up ends, and ``start`` restarts the search with the pull-down phase.

**One failing Vref code split the window.** A failing code ended the run of passing codes, so
22..107 with 65 failing gave 43. A failing code with passing codes on both sides is now bridged.

**Both strobe lanes sent 0 in reset.** ``tx_gearbox`` reset every lane to 0, while the complement
lane idles at 16'hFFFF. A ``RESET_HIGH`` parameter sets lane 9 to ones; it costs no cells.

**Icarus 13 read a concatenation as unknown.** ``$isunknown`` on a concatenation returned 1 with
every bit known, depending on how the design compiled. The testbenches gather the outputs into one
vector first.

**The first partner pause passed the old checker.** The partner model's word count ran on through
the pause, so a checker that never dropped its lock stayed in step. The partner now holds its place
while paused, as a generator does when it stops sending.

**The open-pin phase of the drift case saw no failure.** A failed background search takes 2048
cycles, longer than the 2000-cycle hold of that phase. The open pin is now held three times as
long.

CI budget
---------

**The CI on the power delivery ran past 180 CPU-minutes and 35 minutes.** The first clean-clone
``.ci/run`` with the lane on the network took 2133 s of wall time and 211 CPU-minutes, and that
was without the energy fault, whose patch no longer applied to the changed ``rx_term`` (its model
bench rerun adds about 8 CPU-minutes and 5 minutes). The three lanes took 88 CPU-minutes, the
OpenROAD flow 44, the offset bench's 90 samples about 37 and the model bench 24. Three attempts
were made on it. The lane went from 1097 to 977 MOS devices (aggressor code pairs held, the far
end's codes tied, kit inverters on the code lines), which kept its evaluations at 342,521 to
434,740 a bit. The lane and model benches run their block runs three at a time, which took the
model bench from about 480 to 269 s of wall time at tt. The flow on two threads instead of four
spent 30 CPU-minutes in detailed routing alone, against about 29 on four, so it stays on four.
The final clean-clone run, with all five faults, took 2100 s and 196.1 CPU-minutes: the lanes 80,
the flow 35, the offset bench about 37 and the model bench 21 CPU-minutes. The wall time meets the
plan, and the CPU time stays open.

**The write lane stopped on a time step too small at ss and ff.** With the strobe trim in the
path, the transistor write lane stopped with a time step too small at ``vddq_near`` at ff (13 and
131 ns) and at ss (104 ns), and the read lane once at ss (56 ns), in the two clean-clone runs of
this tree. The serializer drive was not the cause: both ``sg13g2_inv_4`` and ``sg13g2_buf_4``
stopped. The second run's ss and ff decks, rerun by hand, stopped at the same instants, each
just after a source breakpoint, and in the last accepted points at ff every die net, VSS
included, moved by the same 30 mV: the die had lost its level against node 0. In this tree every
die net is referred to the die's own VSS (the victim's held code pairs and its tied ``pu_code``
lines took away the last drivers referred to node 0), so the die reaches node 0 only through the
package inductances, which are all but open at the femtosecond steps that follow a breakpoint.
Those decks also took 8.6 (ss) and 9.1 (ff) Newton iterations a time point against 4.3 at tt.
``.option method=gear`` and ``.option rshunt=1e9`` each stopped earlier (54 and 66 ns at ss).
A resistor across each package inductance ties the die to the board at any step: with 10, 100
or 1000 ohm the same decks ran past both instants (to 108 and 135 ns) at 4.2 to 4.5 iterations a
point, and the tt deck's count did not change (38,292 against 38,362 iterations to 60 ns). The
network first took 1 kohm, with which both lanes ran at every corner in two clean-clone runs. A
write lane at ss whose model had trained the trim to code 91 instead of 95 then stopped at
9.50 ns, again at a source breakpoint, with 1 kohm and with ``.option minbreak=1e-13``, while
100 and 10 ohm and ``.option gmin=1e-11`` ran through (the deck rerun by hand to 11 ns). The
network now takes 100 ohm (``model/supply.py``, ``INDUCTOR_SHUNT``), the value that ran all three
decks that had stopped. It adds 2 mohm in series with a 200 pH plane at the rails' 350 MHz
resonance and 10 mohm at 800 MHz; 10 ohm would add 0.6 ohm at 2 GHz and damp the planes, which
the supply rows must see undamped.

**The ff write lane ran out of its 3000 s guard.** A clean-clone ``.ci/run`` that shared the
machine with a two-run design study stopped the ff write lane at 163 of its 177 ns, when
``ngspice.run`` gave up after 3000 s of wall time, and every row of that lane went unmeasured.
The guard is wall time, which moves with the load, while the lane's work is fixed in counts. It
is now 5400 s (``LANE_TIMEOUT``), a hang guard rather than a budget, and the lane and read benches
may take 100 minutes instead of 60.

**The block runs and the model bench stayed above their lines.** The block runs that the lane, read
and model benches start with took 22.0 million MOS evaluations at tt, the strobe deck with its eight
samplers 5.7 million and the transmitter transient 5.4 million of it, and the model bench's energy
runs another 8.6 million. The strobe and energy decks now take the held ODT (``rx_term_held``),
which moves both strobe delays by 0.04 ps at tt, the strobe deck starts with its first edge half a
period in instead of after 2.5 ns of quiet input, and the pad deck shares one bias sweep among its
pads. That took the block runs to 19.5 million and the energy runs to 6.4 million, with every figure
of the model bench within 0.1 ps, 0.01 mV and 0.1 % at tt, ss and ff. The held ODT gates in the pad
deck read 1.8 fF more pad capacitance at ff, because the predrivers' output resistance sits behind
the legs' gate-drain capacitance, so that deck keeps ``rx_term``. The strobe trim held at code 0 in
the strobe deck moved both delays by 0.36 ps, the transmitter run at a 10 ps largest step instead of
5 ps moved ``clock_to_pad_fall`` by 0.53 ps, and tie nets for the transmitter's codes moved the ss
write model's sampling instant by 0.5 ps, so none of them was kept (schematic, sampler extracted).

**The ZQ comparator bench cost about 4.5 CPU seconds a sample under load against the plan's 2.4.**
Half of it is the two decision-time runs (about 550 time points each), and each of its 12 runs
starts from an operating point of about 160 iterations. The search compares took ngspice's default
step of a fiftieth of the run (0.22 ns). At a 1 ns cap they take 8 to 10 % fewer time points in
all, with all 90 trip points and decision times unchanged (``make zq_comp``).

**Which parts of the lane's cost could go without moving its answer.** The tt write lane deck of the
landed tree, cut to 60 ns, took 8,788 accepted and 1,695 rejected time points and 38,122 Newton
iterations with 955 MOS devices. Each lever was run on the same cut, one thread each, and compared
edge by edge with it at the data crossings of the slicer input, the strobe at the sampler's ports
and the slicer clocks (schematic, sampler extracted):

* Merging what is exactly parallel: the five ODT legs of the long setting (both enables high, so
  legs 1 to 4 take leg 0's held gates) and the trim's interpolator units that are steered alike
  (at code 130, five of six). Both left every edge unchanged to 0.01 ps, and they take 76 devices.
* Holding static inverters: the Vref DAC's bit inverters as sources, which left every edge
  unchanged, and the predrivers' enable and pull-down code inverters, which moved the data edges
  by 10 to 16 ps as sources. The pull-down code inverter holds ``pd_codeb`` against the kick of a
  9.6 um device, and an ideal source holds it harder. Keeping only the device that is on at the
  lane's codes moved every edge by less than 0.05 ps, and the ``pd_code`` lines are then tied.
* The 400 Mb/s inputs straight from their sources, without buffers: no edge moved.
* One clock buffer set for the victim and the five others (m = 6) and one for both strobe
  transmitters (m = 2), as one source of the byte's clock would give: the strobe came 7.7 ps and
  the victim's rising data edges 21 ps early. The clocked devices' gate load depends on the data
  they hold, and the others and the complementary strobe hold other data than the victim, so a
  shared net moves each transmitter's clock. A clock tree gives every lane its own leaf buffer, so
  each transmitter keeps its own buffers. That showed a fault of the reference as well: the five
  others' one buffer set drove five clock loads, which delayed their edges against the victim's;
  their buffers are now five in parallel, which moved the victim's rising data edges by 3.2 ps.
* Behavioural sources, which set no breakpoints, for the neighbours' levels and supply pulses:
  5.5 % fewer iterations, data edges within 0.5 ps and strobe edges within 1.05 ps. For every
  source, including the clocks: 18 % fewer iterations, but the strobe edges came 1.0 ps late on
  average and up to 4 ps, so the clocks keep their breakpoints. ``pwl()`` in a behavioural source
  goes on along its last segment, which blew a neighbour up after its last edge in the first full
  read lane at ss, so each such source ends on a flat corner a second later.
* ``trtol=10``: 10 % fewer iterations, strobe edges 0.5 ps late on average and up to 1.85 ps.
  ``chgtol=1e-13``: 24 % fewer, data and strobe edges 0.6 ps late on average and up to 2.0 ps. Both
  together: 30 % fewer, but strobe edges up to 4.2 ps late, and with behavioural clocks up to 11 ps.
  The held form takes ``chgtol=1e-13`` alone.

**The held lanes against the reference, at every corner.** ``make lane-accuracy CORNER=...`` runs
the write and read lanes in the held form and in ``LANE_FORM=reference`` (the held form before
this work, at ngspice's default tolerances, with the others' buffers five in parallel) and compares
them decision by decision (``benches/lane_accuracy.py``). All six pairs decided every compared bit
alike and stayed within the bounds: eye height within 1 mV, eye width within 0.005 UI, and each
slicer's sampling instant against the eye centre within 1 ps on average and 3 ps at worst
(schematic, sampler extracted, runs of this tree on a loaded machine, CPU seconds for comparison
only):

.. list-table::
   :header-rows: 1

   * - Lane, corner
     - Eye height, reference / held
     - Eye width
     - Instant shift, rise / fall, mean (worst)
     - Evaluations a bit, reference / held
     - Transient CPU-s
   * - write, tt
     - 273.8 / 273.6 mV
     - 0.935 / 0.936 UI
     - -0.13 (+1.46) / -0.57 (-1.76) ps
     - 391,322 / 225,343
     - 1578 / 896
   * - write, ss
     - 264.6 / 264.2 mV
     - 0.914 / 0.913 UI
     - -0.31 (-1.87) / -0.13 (-1.95) ps
     - 329,282 / 189,151
     - 1345 / 763
   * - write, ff
     - 277.9 / 277.7 mV
     - 0.954 / 0.955 UI
     - +0.71 (+2.27) / +0.68 (+2.36) ps
     - 444,345 / 264,527
     - 1708 / 976
   * - read, tt
     - 275.0 / 274.7 mV
     - 0.937 / 0.938 UI
     - -0.49 (-1.71) / -0.81 (-1.85) ps
     - 361,397 / 201,014
     - 739 / 411
   * - read, ss
     - 265.2 / 265.0 mV
     - 0.912 / 0.911 UI
     - -0.43 (-1.82) / -0.77 (-2.06) ps
     - 308,325 / 173,953
     - 631 / 362
   * - read, ff
     - 279.8 / 279.0 mV
     - 0.955 / 0.957 UI
     - +0.02 (+1.59) / -0.36 (-1.22) ps
     - 410,952 / 231,987
     - 825 / 467

The held form has 793 MOS devices against 955 and takes 30 to 36 % fewer time points and 7 %
more Newton iterations a point. The write lane at ff stays above 250,000 evaluations a bit, so
``lane_evaluations`` stays open (``signoff/pending``). The remaining levers all moved the
instants past the bounds on the 60 ns cut above, except merges that would change the circuit
(the off pull-down fingers of the ODT legs, the strobe transmitters' latches that hold constant
data) and holding their loads as capacitors, which was not tried.

**The CI came within its budget in one run of three.** The clean-clone ``.ci/run``
of commit 90ef9cb with an empty HOME took 1844 s of wall time and 192.7 CPU-minutes on 8 cores,
against 3163 s and 307.8 CPU-minutes for the tree before. The lanes went from 93.0 to 52.6
CPU-minutes and the read lanes from 54.0 to 30.3, the flow from 42.3 to 32.4 and the offset bench
from 38.2 to 21.5. The run of commit 24e7e08, which added ``trim_decode`` and moved the decoder
fault to it (the five faults then took 45 s of wall time against 292), took 2218 s and 263.1
CPU-minutes an hour later: every lane counted the same evaluations, and every bench read about 40 %
more CPU seconds (the model bench 31.7 against 17.5 CPU-minutes on identical decks), so the
machine, not the work, moved. The run of commit e005744, the same benches, took 1411 s and 158.8
CPU-minutes, within both caps. With CPU seconds moving by 1.66 times on the same work, and a
2-core machine short of CI's 120 minutes at the high end, the budget stays open, and three lines
of the plan are still missed: the flow
spends 70 % of its CPU in two full routing passes, the offset bench keeps its 20 ps step for its
0.25 mV resolution, and the lane, read and model benches each spend about 4.3 CPU-minutes a corner
(first run) in their block runs, where the strobe deck, the transmitter transient and the supply
runs keep the steps that their figures need (``signoff/pending``, ``ci_budget``).

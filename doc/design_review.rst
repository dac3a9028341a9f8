Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits and working concrete cases through them by hand, with no circuit simulation. The table
keeps each finding with its severity, the fix taken, and the test or run that covers it. Where the
part is not built yet, the last column gives its key in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 50 ohm line has only 1.63 ohm/mm of reactance at 800 MHz, so 0.24 dB/mm cannot come from
       skin effect on a low-resistance line. A skin-only ladder had a 124 ohm characteristic
       impedance at 800 MHz and a long tail.
     - blocks eye height and the model rows
     - The channel is derived from one stated cross-section with a DC resistance near 3.3 ohm/mm,
       skin and dielectric branches. The DC drop sets the far-pad levels (long centre 1.04 V), the
       Vref DAC spans 20 to 100 % of VDDQ and the strobe receiver takes common mode up to 1.15 V.
     - ``tests/test_channel.py``: attenuation at 800 MHz, DC resistance and impedance against the
       cross-section, ladder pulse against the inverse FFT of S21. ``make pda CHANNEL=long
       CORNER=tt|ss|ff`` prints the peak-distortion eye at each corner (model).
   * - DR2
     - A CMOS strobe receiver and tree slows by 40 to 60 % at ss, so a launch offset set at tt
       samples 110 to 170 ps late there, and falling-edge bits fail.
     - blocks PRBS at ss
     - Resistor-timed CML strobe path (``strobe_rx``, ``strobe_buf``, ``cml_bias``), converted to
       CMOS only inside the sampler.
     - ``make strobe CORNER=tt|ss|ff`` prints the pad-to-slicer-clock delay of both edges and the
       duty cycle. ``make lane`` counts errors on ``q_rise`` and ``q_fall`` separately and prints
       both sampling instants against the eye centre. The CML stages hold +8 % and -7 %, but the
       sampler's CML-to-CMOS stage still tracks mobility, so the whole path moves +25 % at ss
       and -15 % at ff against the +-15 % target (see the datasheet, Recorded runs). This target is open.
   * - DR3
     - With the ZQ resistor open the binary search still ends in six steps, so no time-out fires.
     - blocks ``logic_open_zq_flagged``
     - A code stands only if the comparator changes side between it and its neighbour.
     - ``make logic`` cases ``zq_open``, ``zq_short_to_vddq``, ``pullup_no_crossing`` (each ends in
       the time-out and ``zq_error``), ``crossing_0_1`` and ``crossing_62_63`` (each finishes
       without error); the fault ``tests/faults/zq_cal_no_crossing.patch``.
   * - DR4
     - A stopped strobe leaves the latches at 0 and a self-seeding checker predicts zeros, so every
       Vref code passes.
     - hides a dead lane
     - The checker seeds only from a non-zero state and counts a constant word as an error.
     - ``make logic`` cases ``strobe_stopped``, ``stuck_at_0``, ``stuck_at_1`` and
       ``no_passing_code`` (each ends in ``train_error``) and ``short_all_codes_pass`` (trains to
       the middle without error).
   * - DR5
     - The peak-distortion eye and a 254-bit PRBS eye differ by 47 to 80 % on a tailed channel.
     - blocks the model agreement rows
     - The agreement rows compare the model's bit-by-bit lane on the same bits and codes.
     - ``tests/test_pda.py`` holds a synthetic pulse whose peak-distortion and PRBS7 eyes are
       known. The lane prints the model's eye on the same bits and codes beside the transistor
       eye, and ``model_eye_height_error_pct`` and ``model_eye_width_error_pct``.
   * - DR6
     - The ss voltage budget was worked at 1.2 V instead of 1.14 V, without calibration error at
       both ends.
     - costs margin
     - Budget restated per corner at its own VDDQ; ``zq_comp`` offset held to 5 mV.
     - The model bench prints the voltage budget at each corner's own VDDQ and the long eye with
       the near pull-down one code weak and the far ODT one code strong (model, ``make model
       CORNER=ss``). The ``zq_comp_trip_error`` row holds the comparator to 5 mV.
   * - DR7
     - A slicer offset row without corners runs at tt only.
     - blocks the model at ss and ff
     - The locked row names tt, ss and ff, 30 fixed-seed samples each.
     - ``make offset CORNER=tt|ss|ff``: 30 fixed-seed samples at each corner, rise slicer on the
       locked row and fall slicer on ``slicer_offset_fall``.
   * - DR8
     - A de-emphasis post mux fed from the even and odd streams sends the wrong bit in even slots.
     - blocks eye height if built as drawn
     - De-emphasis is not in the first lane. When it is built, the post mux takes both inputs
       from the main mux output.
     - Not built; no run.
   * - DR9
     - After a short to long change the old Vref sits below the new low level.
     - every zero after a zero reads as one
     - Any setting change reruns Vref training.
     - ``make logic`` case ``link``: trains in short, switches to long, and passes PRBS only
       after retraining.
   * - DR10
     - The lane with its block runs costs about 7.6 CPU minutes a corner.
     - costs CI time
     - Neighbours stay bench drivers, signoff spreads the runs, faults aim at short benches.
     - ``make lane`` prints ``bits_simulated`` and ``cpu_s``; ``.ci/run`` prints its wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - One end only transmits, so its own Vref training sees no data and sets ``train_error``. The
       receiving end needs a calibrated partner sending PRBS and strobe during its own sweep, and
       nothing orders the two ends. A setting change retrains the receiver while the sender carries
       ordinary traffic.
     - blocks bring-up of a real link
     - ``CTRL`` gets a role bit. A transmitter skips training and sends PRBS and strobe after ZQ
       until software releases it. A receiver sweeps only after software confirms the partner is
       sending.
     - ``make logic`` case ``link``: two ``byte_ctrl`` instances, transmitter and receiver, with
       staggered starts and a setting change.
   * - R2.2
     - The leg impedance was only defined at VDDQ/2. In the short setting the ODT leg carries about
       1 V at a received low, where a PMOS with a small rppd share is about 15 % high at ff.
     - fails ``odt_short_ohm``
     - The impedance rows are the worst V/I over the pad levels of both settings as well as
       VDDQ/2, and the rppd share of ``drv_leg`` is chosen by that rule.
     - The ``zq`` bench judges the legs at the found codes as the worst V/I over VDDQ/2 and the
       pad levels of both settings (``make zq CORNER=tt|ss|ff``).
   * - R2.3
     - The logic finds its ZQ codes on a model that takes nothing from ``zq_comp``, so a 35 mV
       comparator offset (54 ohm driver) or a reversed polarity passes.
     - fails the driver rows silently
     - Simulate ``zq_comp`` with its divider at every corner and with fixed-seed mismatch, feed
       its polarity and worst trip error into the model that ``zq_cal`` searches, and judge the
       legs at those codes.
     - The ``zq_comp_trip_error`` row (30 samples at every corner), the ``zq`` bench's searches
       with the trip point moved by +5 and -5 mV, and the fault
       ``tests/faults/zq_comp_inputs_swapped.patch``, caught by ``driver_pulldown_ohm``.
   * - R2.4
     - ``zq_comp`` has no SR latch, so a flop clocked with the comparator can capture the
       precharge level, and ``zq_cal`` times out on a good chip.
     - false ``zq_error``
     - ``zq_comp`` gets an SR latch so its output holds through precharge. Its clock edge and the
       cycles from code change to valid result are stated and used in the logic bench's model.
     - The ``zq_comp`` bench waits 16 cycles after a step, clocks once and reads ``out`` 9 ns and
       29 ns after the rising edge, in both directions. The logic bench uses the same timing.

Review of the first lane
------------------------

The first lane was read netlist by netlist, its CI was run once on a clean clone, and its
waveforms were read at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - The lane's neighbours ended in 48 ohm at the far end whatever the setting, so in the short
       setting the aggressors were terminated five times harder than the victim and their far-end
       crosstalk was understated.
     - understates the short setting's crosstalk
     - The neighbours' far-end ODT follows the setting (48 ohm long, 240 ohm short). ``make lane``
       takes ``CHANNEL`` and ``SETTING`` apart.
     - ``make lane CHANNEL=short SETTING=short CORNER=tt`` on transistors; its errors, eye and
       crosstalk figures are in the datasheet (Recorded runs, Short setting lane).
   * - RV2
     - The lane costs 5 to 6 CPU seconds a bit. 444 of its 1,145 MOS devices are the receive pads'
       ODT legs and their predrivers, whose gates never switch in a run.
     - CI reaches 30 minutes before the layout is in
     - Cut the devices evaluated at each step without weakening a block, to 3 CPU seconds a bit or
       less, with the sampler's layout.
     - The lane prints ``mos_devices``, ``time_points`` and ``cpu_s_per_bit``; ``.ci/run`` prints
       its wall time. The held form (617 MOS devices) takes 0.56 of the full form's time side by
       side at tt, and 2.2 to 3.6 s a bit on the schematic on a shared machine where the full form
       took up to 6.7 s (``make lane``). With the extracted sampler (705 MOS devices) the
       ``.ci/run`` of this tree took 3.45 to 4.26 s a bit. The seconds target gave way to a count
       of device evaluations a bit (RV13), because seconds move with the machine's load.
   * - RV3
     - The sampler's CML-to-CMOS converter tracks mobility, so the strobe path moves +25 % at ss
       and -15 % at ff and the slicers sample 50 ps late at ss.
     - sampling off centre, more once drawn
     - Mend the converter before the sampler is drawn.
     - ``make strobe`` at tt, ss and ff and the lane's sampling instants. The converter's tails now
       follow a constant-gm bias in the sampler. Through the extracted sampler the path is 172.8,
       194.6 (+12.6 %) and 159.8 ps (-7.5 %), and the lane samples 27 ps late at ss and 9 ps early
       at ff. Closed for the locked corners. ``clk_rise`` was then high 59 % of the period at ss,
       and the path moved +22.8 % at ss -40 C. With the strobe trim in the path and the clock
       drivers' NMOS at 1.75 um, ``clk_rise`` is high 49.50, 52.26 and 47.75 % at tt, ss and ff
       (project row ``strobe_clock_duty``, clean-clone ``.ci/run`` of this tree).
   * - RV4
     - At ss the slicer decisions rise 146 ps slower than they fall, and the lane reads them just
       before the next edge of their own clock, which hides it.
     - fails the sampler's clock-to-q row once drawn
     - Balance the SR latch and output edges, and read each decision where the receive gearbox
       will capture it.
     - The sampler's ``clk_to_q`` row on the extracted layout. The lane reads each decision 75 ps
       before the opposite strobe crossing at the sampler's ports and prints the smallest slack,
       142 ps at ss on the schematic. With the extracted sampler the ``clk_to_q`` row is met
       (495.3 ps at ss against 550) and the lane's smallest slack at ss is 146 ps. Closed. The
       routed gearbox then showed that a flop on the opposite edge keeps too little of those
       75 ps at the slow corner, so the receive gearbox captures each decision on the next edge
       of its own direction, one strobe period less 550 ps after the latest decision, and the
       lane reads it 75 ps before that crossing (``make flow``, ``make lane``).
   * - RV5
     - A committed hand-run deck named the kit by an absolute path.
     - fails with another ``PDK_ROOT``
     - The deck is removed. Every deck is written by a bench from ``$SIGNOFF_HEADER``.
     - ``git grep /opt/pdk`` finds no deck.
   * - RV6
     - The launch offset uses a typical strobe delay copied from an earlier run, which goes stale
       silently when the strobe path changes.
     - wrong sampling instant after a change
     - The lane also measures the strobe path at its own corner and prints that delay beside the
       constant it assumes.
     - The lane prints ``strobe_delay_ps`` and ``strobe_delay_assumed_ps``.

Review of the plan for logic, model, corners, layout and flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Signoff reruns a fault's row in a copy with the cores split among the faults, so a fault
       caught only by a lane row reruns three lanes on two cores, past the inner 60-minute limit.
     - faults check fails, CI 90 to 140 minutes
     - Every fault aims at a short bench: ``zq``, ``logic``, the sampler's LVS or ``clk_to_q``,
       and the model bench.
     - The faults check of ``signoff run`` in CI, and its wall time. In the final clean-clone
       ``.ci/run`` the three faults (``zq``, ``logic`` and the model bench's energy row) were
       caught in 337 s and the whole run took 1953 s; the sampler's LVS fault took 3 s.
   * - P2
     - At 10 mV sigma the offset row reads over 35 mV about one time in six per corner, and at ss
       the converter and the slow rising decision already give 544 ps against the 550 ps
       clock-to-q row.
     - fails ``slicer_offset`` or ``clk_to_q``
     - The locked row judges the rise slicer and a project row the fall slicer. The slicers are
       sized for 8 mV sigma and run through the ``clk_to_q`` deck at ss before drawing.
     - ``offset`` at tt, ss and ff (both rows). On the extracted sampler the sigma is 6.3 to 7.0 mV
       and mean plus 3 sigma at most 24.8 mV, and ``clk_to_q`` is 495.3 ps at ss. Closed.
   * - P3
     - The ``zq`` bench gets no mismatch, because signoff gives it only to rows with samples, so
       legs judged without the comparator's trip error pass the R2.3 case.
     - fails the driver rows silently
     - ``zq_comp`` has its own 30-sample bench and row, and the ``zq`` bench searches with the
       trip point moved by +5 mV and -5 mV and judges the legs at both code sets.
     - The ``zq_comp_trip_error`` row and the ``zq`` rows.
   * - P4
     - A crossed corner kept as a corner would pull every row without a corner list, the lane
       included, onto it.
     - CI time and the faults check
     - Temperature and supply crosses become project rows with ``at`` on a locked corner. Process
       crosses go into their own configuration with only the failing block's short bench.
     - ``make crossings`` once; see the datasheet's table (Recorded runs, Crossed corners).

Review of the third landing
---------------------------

The landed tree was run once on a clean clone, and its netlists, benches, RTL and lane waveforms
were read at tt and ss, beside small decks and Icarus benches outside the tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV7
     - Every bench tied both chiplets to one ideal source, and no netlist held a supply decap.
       Eight legs behind 40 to 100 pH a rail lost 39 to 67 mV of eye height at tt.
     - margins claimed on ideal rails
     - Each end sits on its own die rails behind the package network (``model/supply.py``) with a
       ``decap`` block of 1.1 nF a rail behind 0.25 ohm. The five other DQs are one transmitter
       at m = 5 into a line of a fifth of the impedance, and the neighbours draw through the die
       rails. ``vref_dac`` splits its 4 pF 3:1 between VDDQ and VSS.
     - The lane's ``supply_noise_mv`` and every lane row on the network at tt, ss and ff
       (locked ``supply_noise``); the model bench's eye on ideal rails beside the eye on the
       network; the ``decap`` rows; ``vref`` prints ``vddq_ripple_gain`` (0.73 at 800 MHz).
       On the network the lane reads 0 errors, 264.7 to 277.5 mV and 0.928 to 0.968 UI, with
       24.0 to 36.7 mV of rail noise (clean-clone ``.ci/run`` of the tree with the strobe trim); the
       model's eye on the network is 1.6 to 1.9 mV below its eye on ideal rails.
   * - RV8
     - ZQ ran only at bring-up, and a leg at fixed codes moves 7 to 8 % between -40 and 125 C, so
       codes found hot at ss give about 41.5 ohm cold.
     - breaks the driver row after cooling
     - ``byte_ctrl`` recalibrates every ``zq_interval`` cycles (default 100,000) on the ZQ leg
       alone, and moves each live code at most one step toward the result at a word boundary.
     - ``make logic`` case ``drift``: the legs drift 8 % during traffic, the codes follow one
       step an update (39/40 to 36/37) and no error is counted. ``signoff sim ... zq --corner ss
       --at temp=-40`` finds pd/pu 41/43 against 44/46 at 125 C.
   * - RV9
     - Driven from ``sg13g2_buf_1`` through 20 fF, ``pu_code5`` swung 0.80 to 1.67 V on a 1.14 V
       supply at ss.
     - gate and junction stress
     - A local inverter pair per ``pu_code`` bit in ``tx_out`` and ``rx_term``; the ``tx``,
       ``legs``, ``zq`` and lane benches drive the code lines from kit cells.
     - ``tx`` row ``code_line_overshoot`` at tt, ss and ff: 62 to 71 mV against 529 to 624 mV
       without the pairs.
   * - RV10
     - The 1e-12 timing margin left out supply-induced jitter and path mismatch.
     - margin 8 to 19 % optimistic
     - The model bench runs the transmitter and the strobe path at VDD +-50 mV and adds the delay
       change times the rail noise to the timing budget as a deterministic term.
     - The model bench prints ``strobe_ps_per_mv``, ``clock_to_pad_ps_per_mv`` and
       ``supply_jitter_ps``, and ``timing_margin_ui`` holds them: 18.0 to 35.9 ps of supply jitter, and a
       margin of 0.390 to 0.435 UI against 0.419 to 0.455 UI before.
   * - RV11
     - The crosstalk cost was read at the best phase, about 210 ps from the sampling instant.
     - 0.19 % stated, more at the real instant
     - The peak-distortion eyes and the crosstalk cost are read at the lane's sampling instant,
       with the best-phase figures printed beside them.
     - The model bench's ``xtalk_cost_pct`` and ``xtalk_cost_best_phase_pct``: 1.05 to 1.77 % at the
       instant, 0.16 to 0.21 % at the best phase.
   * - RV12
     - The line called 50 ohm is about 79 ohm at 800 MHz.
     - wrong statement
     - The datasheet's channel row gives the line's impedance at 800 MHz.
     - The model bench prints ``line_z0_ohm`` and ``line_z0_deg`` (79.1 ohm, -31.2 degrees, that is
       67.7 - j41.1 ohm).
   * - RV13
     - The lane's CPU target was in seconds, which move with the machine's load.
     - a row met on a quiet machine and missed on a busy one
     - The lane prints MOS device evaluations a bit, devices times accepted and rejected points
       times Newton iterations a point over the bits simulated, and a project row holds it at
       450,000. The seconds target and the pending ``lane_cpu`` are gone.
     - Row ``lane_evaluations``: 342,521 to 434,740 with 977 MOS devices (``.ci/run``).
   * - LG1
     - After Vref training the checkers seeded from a word sampled at code 127 and never
       re-locked, so a clean link read about 9,700 errors.
     - the only error readout is wrong
     - A checking pass at the chosen code after the gearbox's latency, a lock only on a confirmed
       recurrence, the lock dropped after two bad words, and a reseed on an ``ERRCNT`` write.
     - ``make logic`` with a lane model of 4 cycles of latency: every bring-up reads ``ERRCNT`` as
       training left it (0), the cases ``partner_pause`` (exactly 50 error words a lane) and
       ``reseed`` (a flipped bit in the seed word). The old checker and training in a copy read
       1,118 to 1,288 errors a lane.
   * - LG2
     - A ``CODES`` write during the pull-up search stood with ``zq_done`` set, and ``start`` in that
       phase skipped the pull-down search.
     - silent wrong impedance
     - The search drives only the ZQ leg's own codes, the live codes take its result, and
       ``start`` restarts with the pull-down search.
     - ``make logic`` cases ``codes_override`` and ``restart``.
   * - LG3
     - One failing code inside the Vref window split it (22..107 with 65 failing gave 43).
     - Vref 21 codes off centre
     - A failing code with passing codes on both sides is bridged.
     - ``make logic`` cases with one failing code off and on the window's centre (64 for the
       example).
   * - LG4
     - In reset both strobe lanes sent 0.
     - no differential at the partner's receiver
     - The complement lane resets to ones.
     - ``make reset`` checks at every sample, setting changes included, that the two strobe lanes
       differ (0 of 111 samples equal).

Review of the plan for the next stage
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P5
     - A 220 ps trim saw only passing codes, so timing training could not find the eye's edges.
     - training centres nothing
     - A trim of at least 1100 ps in steps of at most 8 ps, centred between two failing zones.
     - ``strobe_trim`` reads 1195 to 1511 ps in steps of 5.45 to 7.59 ps at most and 3.2 to 4.3 ps
       at least (locked rows at tt, ss and ff); ``make logic`` cases with two zones, one zone and
       none, the read launch, a setting change and per-DQ skew; the trained rows of both lanes in
       the clean-clone ``.ci/run`` of this tree: the write lane samples -5.6 / -5.7, +5.9 / +5.5
       and -6.1 / -6.3 ps from the eye centre at tt, ss and ff and the read lane -6.5 / -6.0, +7.1 / +6.7
       and -4.9 / -5.1 ps, all with 0 errors (locked 20 ps). The model's centre misses its project
       row at ss on the write lane (5.7 ps, ``signoff/pending``).
   * - P6
     - 300 pF of on-die decap resonates at the strobe frequency with the 130 pH loop of bumps and
       package decap and rings 76 to 107 mV.
     - blocks ``supply_noise``
     - At least 1 nF a rail at each end with 0.2 to 0.3 ohm in series.
     - The ``decap`` rows (2.15 to 2.32 nF, 0.22 to 0.27 ohm, resonance 328 to 378 MHz with a peak
       of 0.35 to 0.36 ohm) and its planted fault, the lane's ``supply_noise_mv`` and the model's
       ``supply_noise_mv`` (row ``model_supply_noise``). The lane reads 24.0 to 36.7 mV and the
       model 32.1 to 49.2 mV in the worst pattern for the eye, 36.1 to 55.1 mV over every pattern
       (clean-clone ``.ci/run`` of the tree with the strobe trim).
       At 1.1 nF a rail the in-phase pattern read 64.7 mV at ff, so each rail carries 2.2 nF.
   * - P7
     - The trim budgets contradicted their rows.
     - trained rows out of reach
     - 8 and 5 bits, a duty change of at most 0.5 %, trained rows at 20 ps.
     - ``strobe_trim``: duty change 0.134 to 0.374 % and 0.104 to 0.147 ps/mV (project rows);
       ``deskew``: 71.5 to 120.3 ps in steps of 2.42 to 3.96 ps (locked rows), duty change at most
       0.28 % (project row). The model's trained instant against the transistors' is -0.2, +5.7
       and -3.6 ps at tt, ss and ff on the write lane and -2.4, +3.3 and -2.6 ps on the read lane
       (same run; project rows ``model_trained_centre`` and ``read_model_trained_centre``, ss of the
       write lane open in ``signoff/pending``).
   * - P8
     - An open far end centres at VDDQ/2, below the receivers' input range.
     - blocks ``short_open``
     - Receivers down to 0.5 V at ss.
     - Not built yet (``signoff/pending``, ``short_open``).
   * - P9
     - The write lane with the other lanes' current on the rails came to 165 to 178 CPU-minutes of
       CI against 160.
     - CI over its budget
     - The five other DQs are one transmitter at m = 5, mode lanes compare one PRBS7 period, the
       cap is 180 CPU-minutes.
     - ``.ci/run`` prints its wall and CPU time. The final clean-clone run before the timing work
       took 2100 s and 196.1 CPU-minutes. With timing training and the read path it took 3163 s
       and 307.8 CPU-minutes, so the budget is open (``signoff/pending``, ``ci_budget``). The write
       lanes hold 955 MOS devices and 339,099 to 447,597 evaluations a bit (row
       ``lane_evaluations``, 450,000).
   * - P10
     - The low-energy budget left out the strobe's unterminated lines.
     - ``energy_open`` out of reach
     - 0.7 pJ for the strobe, 0.3 pF pads and a sampler without static current.
     - Not built yet (``signoff/pending``, ``short_open``).

Review of the fourth and fifth landings
---------------------------------------

The landed tree's clean-clone ``.ci/run`` was read for where its CPU went, and its README for what
a new reader meets first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV19
     - CI took 248 CPU-minutes and 48 minutes of wall time on 8 cores (307.8 and 53 in the
       project's own run), 224 CPU-minutes of it in the spec phase: write lanes 78, read lanes
       44, offset 32, flow 30, model 21. A 2-core CI machine could not finish it in 120 minutes.
     - CI over its budget
     - The lanes run a held form of 793 MOS devices (exact merges of parallel legs and trim
       units, static inverters held by their on device, the neighbours without breakpoints,
       ``chgtol=1e-13``); the offset bench tests in two cycles instead of three, the trim bench
       sweeps a cut form of the decoder, the flow routes without the stock schedule's third full
       pass, the block runs hold the ODT predrivers, and the two faults on the logic and model
       benches moved to the zq bench. The others' stimulus buffers are five in parallel, which
       was a fault of the reference.
     - ``make lane-accuracy`` at tt, ss and ff (``doc/design_notes.rst``, CI budget): every
       decision alike, eyes within 0.8 mV and 0.002 UI, instants within 0.81 ps on average and
       2.36 ps at worst. Rows ``lane_evaluations`` (225,343, 189,151 and 264,527, ff open in
       ``signoff/pending``) and ``read_evaluations`` (201,014, 173,953 and 231,987).
       The clean-clone ``.ci/run`` of commit 90ef9cb took 1844 s and 192.7 CPU-minutes: the
       lanes 52.6, the read lanes 30.3, the flow 32.4, offset 21.5, model 17.5. That of 24e7e08
       took 2218 s and 263.1 CPU-minutes on the same counts, about 40 % more CPU seconds in every
       bench (``ci_budget`` open in ``signoff/pending``).
   * - RV20
     - The README opened with 190 lines of bring-up, scan and register detail before any result
       and had grown to 81 kB.
     - a reader finds neither the results nor the set-up
     - The README opens with the byte slice, its block diagram, its results table and the two
       set-up commands. The controller's description is in ``doc/controller.rst`` and the long
       result sections are in the datasheet.
     - ``make datasheet`` writes the README's results table from the same reports as the
       datasheet (``tests/test_datasheet.py``); the README is about 21 kB.

Review of the plan for the cost of proof
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P15
     - At 220,000 evaluations a bit the lanes take about 64 CPU-minutes, and the benches without
       a target about 160, so CI would stay near 224 CPU-minutes before the low-energy setting.
     - CI over its budget
     - Every long bench has a line in the plan's budget, the faults run on benches of at most 2
       minutes, and the comparison of the lanes against the reference is a make target outside
       CI.
     - The README's Cost of proof table gives each bench's CPU in the clean-clone ``.ci/run`` runs
       of commits 90ef9cb and 24e7e08 beside its line: 192.7 and 263.1 CPU-minutes against 160,
       1844 and 2218 s against 35 minutes. The five faults took 292 s of wall time with the
       decoder fault on the ``strobe_trim`` bench and 45 s with it on ``trim_decode``. ``make
       lane-accuracy`` ran at tt, ss and ff (``doc/design_notes.rst``, CI budget).

Review of the port documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV21
     - No document gave ck800's phase against ck400 (a divider on ck800 reverses bit pairs) or
       what ``en`` of ``strobe_path`` does.
     - training fails
     - Datasheet, Analog blocks
     - ``make lane`` runs this phase at tt, ss and ff. No bench switches ``en``.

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
       and -15 % at ff against the +-15 % target (see the README). This target is open.
   * - DR3
     - With the ZQ resistor open the binary search still ends in six steps, so no time-out fires.
     - blocks ``logic_open_zq_flagged``
     - A code stands only if the comparator changes side between it and its neighbour.
     - ``make train`` cases ``zq_open``, ``zq_short_to_vddq``, ``pullup_no_crossing`` (each ends in
       the time-out and ``zq_error``), ``crossing_0_1`` and ``crossing_62_63`` (each finishes
       without error); the fault ``tests/faults/zq_cal_no_crossing.patch``.
   * - DR4
     - A stopped strobe leaves the latches at 0 and a self-seeding checker predicts zeros, so every
       Vref code passes.
     - hides a dead lane
     - The checker seeds only from a non-zero state and counts a constant word as an error.
     - ``make train`` cases ``strobe_stopped``, ``stuck_at_0``, ``stuck_at_1`` and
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
     - ``make train`` case ``link``: trains in short, switches to long, and passes PRBS only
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
     - ``make train`` case ``link``: two ``byte_ctrl`` instances, transmitter and receiver, with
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
       crosstalk figures are in the README.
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
       at ff. Closed for the locked corners. ``clk_rise`` is still high 59 % of the period at ss,
       and the path moves +22.8 % at ss -40 C (pending ``strobe_converter``).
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
     - ``make crossings`` once; see the README's table.

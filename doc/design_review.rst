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
       cross-section, ladder pulse against the inverse FFT of S21. The peak-distortion eye per
       corner waits for ``make pda`` (pending ``pda``).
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
     - Logic bench cases (pending ``logic``).
   * - DR4
     - A stopped strobe leaves the latches at 0 and a self-seeding checker predicts zeros, so every
       Vref code passes.
     - hides a dead lane
     - The checker seeds only from a non-zero state and counts a constant word as an error.
     - Logic bench cases (pending ``logic``).
   * - DR5
     - The peak-distortion eye and a 254-bit PRBS eye differ by 47 to 80 % on a tailed channel.
     - blocks the model agreement rows
     - The agreement rows compare the model's bit-by-bit lane on the same bits and codes.
     - Pending ``model`` and ``virefbyte:spec:model_eye_height_error``.
   * - DR6
     - The ss voltage budget was worked at 1.2 V instead of 1.14 V, without calibration error at
       both ends.
     - costs margin
     - Budget restated per corner at its own VDDQ; ``zq_comp`` offset held to 5 mV.
     - The lane runs at each corner's supply. The ss run with the weak codes waits for the ZQ
       logic (pending ``zq_comp``, ``logic``).
   * - DR7
     - A slicer offset row without corners runs at tt only.
     - blocks the model at ss and ff
     - The locked row names tt, ss and ff, 30 fixed-seed samples each.
     - Pending ``virefbyte:spec:slicer_offset`` (offset bench).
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
     - Logic bench case (pending ``logic``).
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
     - Logic bench with two instances, staggered starts and a setting change (pending ``logic``).
   * - R2.2
     - The leg impedance was only defined at VDDQ/2. In the short setting the ODT leg carries about
       1 V at a received low, where a PMOS with a small rppd share is about 15 % high at ff.
     - fails ``odt_short_ohm``
     - The impedance rows are the worst V/I over the pad levels of both settings as well as
       VDDQ/2, and the rppd share of ``drv_leg`` is chosen by that rule.
     - ``benches/legs.py`` linearity table; the ``zq`` bench rows (pending ``virefbyte:spec:odt_short_ohm``).
   * - R2.3
     - The logic finds its ZQ codes on a model that takes nothing from ``zq_comp``, so a 35 mV
       comparator offset (54 ohm driver) or a reversed polarity passes.
     - fails the driver rows silently
     - Simulate ``zq_comp`` with its divider at every corner and with fixed-seed mismatch, feed
       its polarity and worst trip error into the model that ``zq_cal`` searches, and judge the
       legs at those codes.
     - Pending ``zq_comp``.
   * - R2.4
     - ``zq_comp`` has no SR latch, so a flop clocked with the comparator can capture the
       precharge level, and ``zq_cal`` times out on a good chip.
     - false ``zq_error``
     - ``zq_comp`` gets an SR latch so its output holds through precharge. Its clock edge and the
       cycles from code change to valid result are stated and used in the logic bench's model.
     - Pending ``zq_comp``.

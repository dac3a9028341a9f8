Controller and logic
====================

``byte_ctrl`` is the byte's controller, clocked at 100 MHz from the register port's clock. It
calibrates the driver and ODT legs against the ZQ resistor and keeps them calibrated in the
background, trains Vref and then the strobe delay, checks PRBS7 traffic on each DQ and scans the
eye on demand. ``byte_logic`` holds it with the transmit and receive gearboxes, and is the top that
goes through the OpenROAD flow. The RTL is in ``rtl/``.

Bring-up
--------

After ``start``, ``byte_ctrl`` always begins with the pull-down search. It calibrates the ZQ leg
against the ZQ resistor, then a replica pull-up against a replica pull-down at the found code.
Each search is a 6-bit successive approximation on ``zq_comp``, after which the code and its weaker
neighbour are compared again: the code stands only if the comparator changes side between them.
An open or shorted ZQ resistor has no such crossing, so the phase restarts until its time-out sets
``zq_error``. Because the stronger code of the crossing stands, a calibrated leg sits up to one step
(about 2.5 %) below 240 ohm, and the pull-up, calibrated against the found pull-down, carries that
error as well as its own: the ``zq`` bench finds the pull-up 5.6 % low at worst (schematic). The search drives
only ``zq_pd_code`` and ``zq_pu_code``, and the live ``pd_code`` and ``pu_code`` take the result when the
pull-up search stands, so a ``CODES`` write never lands in a running search and the result writes
over it. After a time-out the live codes keep their earlier values and ``ZQSTAT`` shows the last
codes tried.

A transmitter (``role`` = 1) then sends PRBS7 and the strobe until software sets ``release``. A
receiver waits until software sets ``partner_sending``, sweeps all 128 Vref codes with 32 PRBS7
words each, and centres the widest run of error-free codes. A failing code whose neighbours both
pass is bridged into the run, and the centre never lands on it. A second bridged code starts the
run again just after the first, so a run reaches at most two codes into a ragged eye edge. With
codes 22 to 107 passing and code 65 failing, training picks 64. Training ends with one checking
pass of 32 words at the chosen code, 8 cycles after the code change, which covers the receive
gearbox's latency (about 3.25 cycles) and a word. The pass must be error-free, or ``train_error`` is
set.

The receiver then trains the strobe delay (``timing_train``). It sweeps all 256 ``trim_code`` values
at the trained Vref, settling, reseeding and counting 32 words at each code as Vref training does,
and a code fails for a DQ when that DQ counts any error there. A code fails for the byte when any
DQ fails, and a failing zone is a run of failing codes. The byte's code goes to the centre of the
widest passing window between two consecutive zones of the byte, the lower of the two middle codes
when the window is even. With the byte failing at codes 59 to 71 and 190 to 202, the window is
72 to 189 and training picks 130. A passing run that reaches code 0 or code 255 is not bounded by
two zones and never counts. With fewer than two zones ``timing_error`` is set and ``trim_code`` returns
to the value it had before training (0 after reset, or a ``TRIM`` write). Each DQ's own centre,
found the same way from its own zones, stays in ``CENTRE0`` and ``CENTRE1`` for software, which sets
the partner's ``deskew`` codes from it. A DQ whose centre sits above the byte's code receives its
data late, so its partner lane needs less delay: its ``deskew_code`` goes down by the difference in
trim codes times the trim step over the deskew step. A DQ with fewer than two zones of its own
reads 0 and sets its bit of ``no_window``. The sweep takes about 10,800 cycles.

Timing training ends with one checking pass of 32 words at the final code, which must be
error-free, or ``timing_error`` is set. Traffic goes on from that pass in either case with the
checkers still locked, and ``ERRCNT`` counts from its first word. ``train_done`` is set when both
trainings are over, so a byte whose strobe delay could not be trained carries traffic on its
earlier code with ``train_done`` and ``timing_error`` both set. Any change of ``setting`` sends a
receiver back to Vref and then timing training, because the long setting's low level (0.89 V)
sits above a Vref trained for the short setting, and its eye moves in time as well.

The PRBS7 checker takes each non-constant word with a non-zero state as a candidate seed, and
locks only when the next word is exactly the word that seed predicts, so a flipped bit in the seed
word cannot make it lock wrongly. A locked checker counts the wrong bits of every word and drops
the lock after two words in a row with four or more wrong bits or a constant value, then hunts
again. An unlocked word counts its recurrence failures, plus one if it does not continue the word
before it. A constant word counts one more in either state, so a stuck stream or a stopped strobe
ends in ``train_error`` instead of a passing sweep. Writing ``ERRCNT`` k clears the count and reseeds
checker k.

``zq_comp`` evaluates on the rising edge of ``zq_clk`` and holds its result in an SR latch through
precharge. After every code change the logic waits 16 cycles for the ZQ node to settle, raises
``zq_clk`` for one cycle and takes ``zq_out`` through two flops three cycles after that edge, so one
step takes 20 cycles. The time-outs are 2048 cycles for each ZQ phase, 65536 for the partner,
16384 for Vref training and 16384 for timing training.

Background ZQ
-------------

At fixed codes a leg moves 7 to 8 % between -40 and 125 C (about 0.045 %/K). At ss the ``zq`` bench
finds pd/pu codes 44/46 at 125 C and 41/43 at -40 C (``signoff sim signoff/virefbyte.toml zq
--corner ss --at temp=-40``, schematic), three steps apart. While the byte sends or carries
traffic, ``byte_ctrl`` runs the same two searches every ``zq_interval`` cycles (default 100,000, or
1 ms), with the same crossing rule. Traffic and the checkers keep running, because the search
drives only the ZQ leg and its replica. When a search stands, each live code moves one step
toward its result on a ``clk`` edge, which is a word boundary. A search that finds no crossing in
2048 cycles moves no code and counts in ``ZQSTAT.failures``.

A leg may drift by at most one step (2.5 %) between updates, and the live code still catches up
at the next update. The leg then also stays inside the 3 % that ss leaves above the calibration
error (one step, 1.7 % of comparator error and the legs' nonlinearity), because 6.8 % plus 2.5 %
is below 10 %. One step is about 55 K, so at the default interval the die may change temperature
by up to 55 K a millisecond. While the background update is on, it walks a written ``CODES`` value
back toward the calibrated one, one step per update. Setting ``zq_interval`` to 0 keeps a written
code.

Eye scan
--------

While a receiver carries traffic, software can scan its eye over Vref and trim codes. A write to
``SCAN`` with ``start`` set takes the steps and the word count from that same write, because the
fields load on the same edge as the start. The scan walks Vref codes 0, ``vref_step``, 2 ``vref_step``
and on up to 127, and at each of them trim codes 0, ``trim_step`` and on up to 255. Steps of 9 and 7
give 15 times 37, or 555, points. At every point it waits 8 cycles for the codes to settle,
reseeds the checkers and counts, over ``words`` words, the DQ words that hold one or more errors,
summed over the eight DQs. A point therefore reads 0 to 8 times ``words``. We count failing words
rather than bit errors because a checker that cannot lock at a failing point counts recurrence
failures, not true bit errors, so only the word count means the same at every point.

Each result waits in ``POINT`` with its ``valid`` bit set, and the scan goes on only when software
has read it, so a whole scan can be read back with no memory in the block. At the end the Vref
and trim codes from before the scan return, the checkers reseed once more after the settling
time, and ``scan_done`` is set. ``ERRCNT`` does not count while a scan runs. A ``vref_code`` or
``trim_code`` written during a scan is lost when the scan restores its codes. A setting change or
``start`` ends a running scan and restores its codes for one cycle before training takes them, and
a ``start`` bit outside traffic, or in a transmitter, is ignored.

Ports
-----

``byte_ctrl``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``, ``rst_n``
     - in
     - 1
     - 100 MHz clock, asynchronous active-low reset
   * - ``paddr``, ``pwrite``, ``pwdata``, ``psel``, ``penable``
     - in
     - 8, 1, 32, 1, 1
     - register port (APB-like)
   * - ``prdata``, ``pready``
     - out
     - 32, 1
     - read data (0 when not selected), always ready
   * - ``pd_code``, ``pu_code``, ``vref_code``
     - out
     - 6, 6, 7
     - live leg codes and Vref DAC code
   * - ``trim_code``
     - out
     - 8
     - strobe delay code of ``strobe_trim``, 0 the least delay
   * - ``deskew_code``
     - out
     - 40
     - ``deskew`` codes for the partner's transmit lanes, DQ k in bits 5k+4:5k
   * - ``zq_pd_code``, ``zq_pu_code``
     - out
     - 6, 6
     - ZQ leg and replica codes, which only the ZQ search drives
   * - ``setting``, ``odt_en``
     - out
     - 1, 1
     - from ``CTRL``
   * - ``zq_phase``, ``zq_clk``
     - out
     - 1, 1
     - 0 pull-down, 1 pull-up; comparator clock
   * - ``zq_out``
     - in
     - 1
     - comparator output, asynchronous
   * - ``tx_data``, ``rx_data``
     - out, in
     - 128, 128
     - DQ k in bits 16k+15:16k, bit 0 sent first
   * - ``strobe_en``
     - out
     - 1
     - strobe enable while sending

``byte_logic``
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``, ``rst_n``, register port, analog controls
     -
     -
     - as ``byte_ctrl``
   * - ``ck400``
     - in
     - 1
     - 400 MHz from the source of ``clk``, rising edges on those of ``clk``. The serializers'
       ck800 must rise 412.5 ps (half a UI plus 100 ps) after each ck400 edge, as in every
       bench. A divide-by-two clocked by ck800 gives a phase that reverses each pair of bits
       (datasheet, Analog blocks).
   * - ``d``
     - out
     - 40
     - serializer inputs, lane k's d0 to d3 in bits 4k to 4k+3 (DQ 0 to 7, strobe true 8, complement 9)
   * - ``dqs``
     - in
     - 1
     - the received strobe as a CMOS clock, rising as ``ck_p`` rises through ``ck_n``
   * - ``q_rise``, ``q_fall``
     - in
     - 8, 8
     - slicer decisions of DQ 0 to 7

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - ``CTRL``
     - ``setting``
     - 0
     - RW
     - 0
     - 0 long, 1 short; a change sends a receiver back to Vref and timing training
   * -
     -
     - ``odt_en``
     - 1
     - RW
     - 0
     - ODT enable
   * -
     -
     - ``start``
     - 2
     - W
     - 0
     - 1 starts bring-up and clears ``STATUS`` and ``ERRCNT``; reads 0
   * -
     -
     - ``prbs_en``
     - 3
     - RW
     - 0
     - PRBS traffic after bring-up
   * -
     -
     - ``role``
     - 4
     - RW
     - 0
     - 1 transmitter: no training, sends PRBS and strobe after ZQ until ``release``
   * -
     -
     - ``partner_sending``
     - 5
     - RW
     - 0
     - a receiver may sweep Vref
   * -
     -
     - ``release``
     - 6
     - RW
     - 0
     - a transmitter leaves its forced send state
   * - 0x04
     - ``CODES``
     - ``pd_code``
     - 5:0
     - RW
     - 38
     - live pull-down code; a write overrides it until the bring-up result or the next background step
   * -
     -
     - ``pu_code``
     - 13:8
     - RW
     - 38
     - live pull-up code, as ``pd_code``
   * -
     -
     - ``vref_code``
     - 22:16
     - RW
     - 106
     - Vref DAC code
   * - 0x08
     - ``STATUS``
     - ``zq_done``, ``zq_error``, ``train_done``, ``train_error``
     - 0 to 3
     - R
     - 0
     - flags; ``train_error`` also when the checking pass sees an error
   * -
     -
     - ``timeout_phase``
     - 6:4
     - R
     - 0
     - 0 none, 1 ZQ pull-down, 2 ZQ pull-up, 3 partner wait, 4 Vref training, 5 timing training
   * -
     -
     - ``state``
     - 10:8
     - R
     - 0
     - 0 idle, 1 ZQ pull-down, 2 ZQ pull-up, 3 send, 4 wait for partner, 5 train (Vref, then timing), 6 traffic, 7 halted
   * -
     -
     - ``timing_done``, ``timing_error``
     - 12, 13
     - R
     - 0
     - timing training found its window and passed its check, or it did not and ``trim_code`` holds the code traffic runs on
   * -
     -
     - ``scan_busy``, ``scan_done``
     - 14, 15
     - R
     - 0
     - a scan runs; the last scan ended with every point read, until the next scan or ``start``
   * - 0x0C
     - ``ZQCTRL``
     - ``zq_interval``
     - 19:0
     - RW
     - 100000
     - ``clk`` cycles between background ZQ searches; 0 turns the background update off
   * - 0x10 + 4k
     - ``ERRCNT`` k
     - ``count``
     - 15:0
     - R, a write clears and reseeds
     - 0
     - DQ k bit errors plus one per constant word, saturating
   * - 0x30
     - ``ZQSTAT``
     - ``zq_pd_code``
     - 5:0
     - R
     - 38
     - ZQ leg code: the last result, or the code under test during a search
   * -
     -
     - ``zq_pu_code``
     - 13:8
     - R
     - 38
     - replica pull-up code
   * -
     -
     - ``updates``
     - 23:16
     - R
     - 0
     - background searches that stood, saturating; ``start`` clears it
   * -
     -
     - ``failures``
     - 31:24
     - R
     - 0
     - background searches with no crossing in 2048 cycles, saturating; ``start`` clears it
   * - 0x34
     - ``TRIM``
     - ``trim_code``
     - 7:0
     - RW
     - 0
     - strobe delay code; a write overrides it until the next timing training, and a scan restores it
   * - 0x38
     - ``DESKEW0``
     - ``deskew_code`` k, k = 0 to 3
     - 8k+4:8k
     - RW
     - 16
     - deskew code of DQ k's partner lane, on port bits 5k+4:5k
   * - 0x3C
     - ``DESKEW1``
     - ``deskew_code`` k, k = 4 to 7
     - 8k-28:8k-32
     - RW
     - 16
     - as in ``DESKEW0``
   * - 0x40
     - ``CENTRE0``
     - ``centre`` k, k = 0 to 3
     - 8k+7:8k
     - R
     - 0
     - DQ k's own window centre from the last timing training, 0 without a window
   * - 0x44
     - ``CENTRE1``
     - ``centre`` k, k = 4 to 7
     - 8k-25:8k-32
     - R
     - 0
     - as in ``CENTRE0``
   * - 0x48
     - ``TIMING``
     - ``no_window``
     - 7:0
     - R
     - 0xFF
     - bit k set: DQ k had fewer than two failing zones of its own
   * -
     -
     - ``zones``
     - 11:8
     - R
     - 0
     - failing zones of the byte in the last sweep, saturating at 15
   * -
     -
     - ``width``
     - 23:16
     - R
     - 0
     - codes in the byte's chosen window, 0 without one
   * - 0x4C
     - ``SCAN``
     - ``vref_step``
     - 6:0
     - RW
     - 8
     - Vref codes between scan points; 0 counts as 1
   * -
     -
     - ``trim_step``
     - 15:8
     - RW
     - 8
     - trim codes between scan points; 0 counts as 1
   * -
     -
     - ``words``
     - 23:16
     - RW
     - 32
     - words counted at each point; 0 counts as 1
   * -
     -
     - ``start``
     - 24
     - W
     - 0
     - 1 starts a scan with the fields of this write; reads 0
   * - 0x50
     - ``POINT``
     - ``count``
     - 15:0
     - R
     - 0
     - DQ words with one or more errors at the point, over the eight DQs
   * -
     -
     - ``trim_code``, ``vref_code``
     - 23:16, 30:24
     - R
     - 0
     - codes of the point
   * -
     -
     - ``valid``
     - 31
     - R, a read clears
     - 0
     - a result waits; reading it lets the scan go on

Gearboxes
---------

``byte_logic`` is the top that goes through the OpenROAD flow. It holds ``byte_ctrl``, the transmit
gearbox ``tx_gearbox`` (ten lanes: eight DQs, then the strobe's true and complement lanes) and the
receive gearbox ``rx_gearbox`` for the eight DQs. The strobe lanes send 16'h5555 and 16'hAAAA while
``strobe_en`` is set and a steady differential low (0 and 16'hFFFF) otherwise. ``strobe_en`` passes
through one flop first, which lines the strobe up with the first PRBS7 word.

The transmit gearbox sends nibble n of a word (bits 4n to 4n+3 on d0 to d3) in the n-th ck400
period of that word. A toggle flop on ``clk`` marks each word, and the ck400 side compares it with
its own sample to find the first period. The clocks are synchronous, so that is a timed path and
no synchroniser. The nibble is picked into a register on the ck400 rising edge 2.5 ns after the
``clk`` edge that launched the word, so the path from the ``byte_ctrl`` flops through the select has a
whole ck400 period. The serializer's first stage takes d0 and d1 at the ck400 rising edge and d2
and d3 at the falling edge, so each pair is launched half a period ahead of its own edge: d0 and
d1 from flops on the falling edge 3.75 ns after the ``clk`` edge, d2 and d3 of the same nibble from
flops on the rising edge after it. Every input then changes half a ck400 period away from the
edge that takes it.

The receive gearbox retimes ``q_rise`` on the next rising edge of ``dqs`` and ``q_fall`` on the next
falling edge, each a strobe period after the edge that fired its slicer. ``q_fall`` goes straight
into a 16-bit shift register per DQ, which runs on the falling edge with the whole write side, so
the one half-period step, from the ``q_rise`` flop into the shift register, goes from a rising to a
falling edge. The decisions are therefore allowed one strobe
period less 550 ps (the sampler's clock-to-q row) of setup, and hold rests on the slicer's
earliest change, 150 ps after its edge. Word bit 2m is the m-th rise decision and
bit 2m+1 the fall decision after it. Every eighth strobe period the eight registers are written
into a four-entry FIFO together. The write pointer crosses to ``clk`` Gray-coded through two-flop
synchronisers, counting quarter words, and the read pointer comes back the same way for the full
flag. The read side starts once a quarter word more than the next word has arrived and then takes
one word a cycle. That margin covers a synchroniser that resolves one cycle late, at a quarter
word of latency. A word is taken 2.3 to 3.2 ``clk`` cycles after the ``dqs`` edge that writes it
(at most 3.25 cycles), so the fourth entry is still free when the writer comes round. When the
FIFO runs empty (strobe stopped) the read side holds its last word, which ``prbs7_check`` counts as
an error in every cycle. No word alignment is sought, because the checker seeds itself from the
received bits. The ``dqs`` domain resets with ``rst_n`` and leaves reset on its second rising edge.

``tb_gearbox.sv`` sends words (four DQs from xorshift, four PRBS7) through ``tx_gearbox``, a
behavioural serializer that takes d0 and d1 on the ck400 rising edge and d2 and d3 on the falling
edge, a line, slicers with a 550 ps clock-to-q on a strobe launched a quarter strobe period after
the data, and ``rx_gearbox``. The line steps from 1.0 to 11.5 ns in 16 steps of 9/16 of a strobe
period, which reaches every sixteenth of a strobe period and the whole ``clk`` period. At each step
130 words a DQ must come back equal at one pair alignment and one a cycle, the FIFO must never
drop a word, and after the strobe stops every word must be flagged by ``prbs7_check``. Each bit
returns 72 or 88 bit times after its word entered ``tx_gearbox``,
constant within every step. ``tests/test_gearbox_order.py`` ties the bit order to the lane bench. It
compares each d_i of ``tx_gearbox`` with what ``tx_stimulus.serializer_drive`` puts on d_i
(``tx_stimulus.input_bits``), and feeds ``rx_gearbox`` with the rise and fall decisions that the
lane's slicer parity (``lane.SLICER_PARITY``) gives. A pair of swapped inputs or a reversed word
on either side fails it.

.. list-table::
   :header-rows: 1

   * - Top
     - Cells
     - Flops
   * - ``byte_ctrl``
     - 8,185
     - 1,152
   * - ``tx_gearbox``, ten lanes
     - 312
     - 104
   * - ``rx_gearbox``
     - 2,840
     - 889
   * - ``byte_logic``
     - 11,400
     - 2,132

The cell counts are from ``make cells`` (Yosys ``synth``, ``dfflibmap`` and ``abc`` on
``sg13g2_stdcell_typ_1p20V_25C.lib``, flattened). The receive gearbox holds 512 flops of FIFO
entries, 128 of shift register, 128 of output word and 32 of entry enables. The tb_byte and tb_link testbenches stay
on ``byte_ctrl`` with words, because a bit-level lane at 800 MHz through 60,000-cycle training runs
would multiply the bench's run time.

Verification
------------

``make train`` runs the logic bench: SystemVerilog testbenches in Icarus (``benches/sv/``) around
``byte_ctrl``, reading tables that ``benches/logic.py`` writes in the same run from the model (the ZQ
divider equations of ``model/zq_loop.py``, an eye window per setting, and the PRBS7 word period of
``model/bits.py``). cocotb is not used. Having no corner, the bench sweeps parameter sets that span
the corners: legs 0.6 to 1.7 times nominal, comparator trip error -5, 0 and +5 mV, VDDQ 1.14 to
1.26 V, and the eye centre and width of both settings. The short-setting eye in these sets
(0.65 V at 1.2 V) is the 0.95 V swing less a 30 % crosstalk allowance, narrower than the model
gives. Its cases are bring-up in both settings, a transmitter and a receiver with staggered starts
and a setting change, an open and a shorted ZQ resistor, a pull-up with no crossing, healthy
crossings at codes 0/1 and 62/63, a stopped strobe, streams stuck at 0 and at 1, no passing Vref
code, a short setting where every code passes, and register access. The lane model delivers
words 4 cycles after the partner sends them, as through the serializers, line and receive
gearbox, and every bring-up reads ``ERRCNT`` as training left it. Further cases hold the repairs: a
``CODES`` write and a ``start`` during the pull-up search, Vref windows with one failing code off and
on their centre, a 50-word partner pause that must re-lock and count exactly the 50 paused words,
an ``ERRCNT`` write on every lane with one flipped bit in its seed word, and the background ZQ
update while the legs drift 8 % (1 % steps every two intervals, then a 5 % step), with a ``CODES``
write during a running search and an open ZQ pin at the end. The codes follow one step an update
(39/40 to 36/37 over 10 updates), the two searches on the open pin fail and move nothing, and no
error is counted.

The lane model reads, per setting, the bit errors of a word at every pair of trim and Vref codes
(``timing_long.mem`` and ``timing_short.mem``, 256 times 128 entries at trim times 128 plus Vref), and a
trim offset per DQ (``trim_skew.mem``) that moves that DQ's eye up the trim. The bring-up sets above
give one Vref row that holds at every trim code, so their timing training finds no zone and ends in
``timing_error`` with the code kept, which those cases do not check. The timing cases run on synthetic
eyes with one diamond of passing codes per UI, 13 trim codes of failing zone at the Vref centre and
36 Vref codes high in the long setting: zones at 65 and 196 (the quarter-period launch, where the
code must land within one code of 130.5), one zone and no zone (both keep a ``TRIM`` value written
before the start), a setting change after which Vref and timing both train again to the short
setting's codes, the edge-aligned read launch with zones at 90 and 210, and DQ skews of -4 to +5
codes that the DQ centres must follow exactly. In each the swept failing pattern of every DQ must
match the table, and the code, the centres, ``no_window`` and ``zones`` must equal what the rule gives.
One case reads back a whole scan of 555 points (steps 9 and 7, 4 words a point, DQ skews of -11
to +14 codes), in which every point must come back once with exactly 4 words times the DQs that fail
there, after which the trained codes are back, the checkers are locked and no error is counted.
Another changes the setting while a scan waits on its sixth point, into a short setting with no
failing zone, and the trim code kept must then be the trained one, not the scan's. The bench writes
``training_trace.csv`` (Vref and trim codes against errors, and the ZQ search steps) to its run
folder.

The logic bench also runs the gearboxes end to end (``benches/sv/tb_gearbox.sv``, see
Gearboxes). ``make reset`` holds every output bit of ``byte_logic`` to a known value in reset, after it
and during register reads, with ``zq_out``, ``q_rise`` and ``q_fall`` unknown and both fast clocks
running. It also checks at every sample, setting changes included, that the two strobe lanes
differ: in reset the complement lane sends ones and the true lane zeros, as when idle. ``make lint`` runs ``verilator --lint-only -Wall`` and a Yosys read (``read_slang``,
``hierarchy -check``, ``synth``, ``check -assert``) on ``byte_logic`` and on ``byte_ctrl``, which the
register-level testbenches still use as their top. ``make cells`` maps each top to the kit's typical
Liberty with Yosys and prints its cell count.

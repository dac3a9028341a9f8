"""Bench gearbox and clock phases for one tx_dq instance."""

import operator

clock_period = 1.25e-9
UI = 625e-12

EDGE = 30e-12
WORD_PERIOD = 2 * clock_period
WORD_BITS = 4
INPUTS = ("d0", "d1", "d2", "d3")
CLOCKS = ("ck400", "ck400b", "ck800", "ck800b")
KEYS = INPUTS + CLOCKS

# The first ck400 edge comes late enough that every latch has been clocked
# once with word 0 before bit 0 is selected.
FIRST_CK400_RISE = 0.5e-9
LEAD_WORDS = 1

# ck800 rises so that its buffered edge comes half a UI after the first stage
# output settles, and the last stage samples in the middle of its 1.25 ns window.
# FIRST_STAGE_DELAY is the tt delay from a ck400 source edge to the first stage
# output (about 180 ps) less the ck800 buffer delay (about 80 ps).
FIRST_STAGE_DELAY = 100e-12
CK800_LAG = UI / 2 + FIRST_STAGE_DELAY

# ck800 source edge to the pad crossing mid-swing at tt, mean of rising and falling
# pad edges, tx_dq at codes 38/38 into 48 ohm to vddq and 200 fF
CLOCK_TO_PAD = 375e-12

# Typical pad-to-slicer-clock delay of the strobe path through the extracted sampler with the
# strobe trim at code 0, from `make strobe CORNER=tt`. The write launch is a quarter strobe
# period after the data, less this delay, so code 0 samples the eye centre at tt; it is negative
# once the trim is in the path, and timing training moves the strobe from there.
STROBE_DELAY_TT = 457.6e-12
LAUNCH_OFFSET = clock_period / 4 - STROBE_DELAY_TT


def _bit_list(bits):
    values = []
    for bit in bits:
        try:
            value = operator.index(bit)
        except TypeError:
            raise ValueError("bits must be 0 or 1, not %r" % (bit,)) from None
        if value not in (0, 1):
            raise ValueError("bits must be 0 or 1, not %r" % (bit,))
        values.append(value)
    if not values or len(values) % WORD_BITS:
        raise ValueError("bit count must be a positive multiple of %d, not %d" % (WORD_BITS, len(values)))
    return values


def input_bits(bits):
    """The bits of each serializer input, one per ck400 period: bit 4k+i on d_i in period k."""
    values = _bit_list(bits)
    return {key: values[index::WORD_BITS] for index, key in enumerate(INPUTS)}


def pwl_points(times_levels, initial):
    """PWL points for a logic waveform: initial level, then (centre time, new level) pairs."""
    points = [(0.0, initial)]
    level = initial
    for centre, new in times_levels:
        if new == level:
            continue
        points.append((centre - EDGE / 2, level))
        points.append((centre + EDGE / 2, new))
        level = new
    return points


def _source(prefix, key, node, points, vdd, vss, buffered=True, multiplier=1):
    net = "%s_%s_pwl" % (prefix, key) if buffered else node
    pairs = ["%.4fn %s" % (when * 1e9, "{vdd}" if level else "0") for when, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    lines = (["v%s_%s %s %s pwl(" % (prefix, key, net, vss)]
             + ["+ " + row for row in rows]
             + ["+ )"])
    if buffered:
        lines.append("x%s_%s %s %s %s %s sg13g2_buf_4%s"
                     % (prefix, key, node, net, vdd, vss, " m=%d" % multiplier if multiplier > 1 else ""))
    return "\n".join(lines)


def serializer_drive(prefix, bits, nodes, start=0.0, vdd="vdd", vss="vss", keys=KEYS, direct=(), multiplier=1):
    """Sources for the four 400 Mb/s inputs and the four clocks of one tx_dq.

    Word k (bits 4k to 4k+3 on d0 to d3) changes a quarter ck400 period before the ck400
    rising edge that launches d0 and d1, and the falling edge after it launches d2 and
    d3, so every input gets at least 625 ps of setup and of hold. ck800 rises CK800_LAG
    after every ck400 edge, so the last stage samples the first stage outputs with about
    310 ps of setup and hold, and sends d0 (or d2) in its high phase and d1 (or d3) in
    its low phase.

    Each net is a PWL source at the deck's vdd parameter, buffered by sg13g2_buf_4
    and named v or x plus prefix and key, and every edge moves by start. The nets in direct
    take their PWL source without a buffer, and the buffers are multiplier buf_4 in parallel,
    for a clock net that drives that many transmitters. The inputs
    hold word 0 for one ck400 period before it, so the pad sends that word twice.
    Returns the text and t_bit0, the time at which the pad crosses mid-swing into
    bit 0 at tt (the selecting ck800 source edge plus CLOCK_TO_PAD). Only the nets in keys
    get sources.
    """
    values = _bit_list(bits)
    missing = [key for key in keys if key not in nodes]
    if missing:
        raise ValueError("nodes lack %s" % ", ".join(missing))
    if start + FIRST_CK400_RISE - EDGE / 2 < 0:
        raise ValueError("start %.4g s puts the first clock edge before time 0" % start)
    words = len(values) // WORD_BITS

    # ck400 rising edge that launches word k
    def launch(word):
        return start + FIRST_CK400_RISE + (word + LEAD_WORDS) * WORD_PERIOD

    # one ck400 period after the last word keeps it clocked out of the pad
    ck400_edges = []
    for word in range(-LEAD_WORDS, words + 1):
        ck400_edges.append((launch(word), 1))
        ck400_edges.append((launch(word) + clock_period, 0))
    ck800_edges = []
    for half in range(4 * (words + LEAD_WORDS + 1)):
        ck800_edges.append((launch(-LEAD_WORDS) + CK800_LAG + half * UI, 1 - half % 2))

    waves = {
        "ck400": pwl_points(ck400_edges, 0),
        "ck400b": pwl_points([(when, 1 - level) for when, level in ck400_edges], 1),
        "ck800": pwl_points(ck800_edges, 0),
        "ck800b": pwl_points([(when, 1 - level) for when, level in ck800_edges], 1),
    }
    for key, lane in input_bits(values).items():
        changes = [(launch(word) - WORD_PERIOD / 4, lane[word]) for word in range(1, words)]
        waves[key] = pwl_points(changes, lane[0])

    if isinstance(multiplier, bool) or not isinstance(multiplier, int) or multiplier < 1:
        raise ValueError("multiplier must be a whole number, not %r" % (multiplier,))
    unknown = [key for key in direct if key not in keys]
    if unknown:
        raise ValueError("direct nets %s are not driven" % ", ".join(unknown))
    text = ["* %s serializer drive" % prefix]
    for key in keys:
        text.append(_source(prefix, key, nodes[key], waves[key], vdd, vss, key not in direct, multiplier))
    t_bit0 = launch(0) + CK800_LAG + CLOCK_TO_PAD
    return "\n".join(text) + "\n", t_bit0

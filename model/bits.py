"""Bit streams and logic decisions read from simulated waveforms."""

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1, Fibonacci form) as a uint8 array of 0 and 1.

    The 7-bit state holds the last seven bits sent, the newest in bit 0. Every
    step sends state bit 6 XOR state bit 5 (b[n] = b[n-7] ^ b[n-6]) and shifts
    that bit in at bit 0, so the first bit out is the feedback of the seed
    itself. From the seed 0x7F the stream starts 0000001000001100.
    """
    count = _count(count)
    state = int(state)
    if not 0 < state < 1 << 7:
        raise ValueError("PRBS7 state must be 1..127, got %d" % state)

    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for index in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        period[index] = bit
        state = ((state << 1) | bit) & 0x7F

    repeats = -(-count // PRBS7_PERIOD)
    return np.tile(period, repeats)[:count]


def words(bits, width=16):
    """Pack a serial stream into words. Bit 0 of the stream is the LSB of word 0."""
    width = _width(width)
    bits = bit_array(bits)
    if bits.size % width:
        raise ValueError("%d bits do not fill %d-bit words" % (bits.size, width))
    weights = np.left_shift(np.int64(1), np.arange(width, dtype=np.int64))
    return bits.reshape(-1, width).astype(np.int64) @ weights


def unwords(values, width=16):
    """Unpack words into the serial stream, LSB of word 0 first."""
    width = _width(width)
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError("words must be a 1-D array")
    if values.size and not np.issubdtype(values.dtype, np.integer):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError("words must be whole numbers")
    values = values.astype(np.int64)
    if np.any(values < 0) or np.any(values >= np.int64(1) << width):
        raise ValueError("a word does not fit in %d bits" % width)
    shifts = np.arange(width, dtype=np.int64)
    return ((values[:, None] >> shifts) & 1).astype(np.uint8).reshape(-1)


def split(bits, count=4):
    """Deal a serial stream into count streams: row k holds bits k, k+count, k+2*count, ..."""
    count = _width(count)
    bits = bit_array(bits)
    if bits.size % count:
        raise ValueError("%d bits do not split into %d streams" % (bits.size, count))
    return bits.reshape(-1, count).T.copy()


def crossings(time, voltage, level, direction):
    """Times where the waveform crosses level in the given direction ("rise" or "fall").

    A sample exactly at the level counts as above it, and each crossing time
    is interpolated linearly between the two samples around it.
    """
    if direction not in ("rise", "fall"):
        raise ValueError("direction must be 'rise' or 'fall', got %r" % (direction,))
    time, voltage = waveform(time, voltage)
    level = _finite(level, "level")

    above = voltage >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, voltage, instants, low, high):
    """Logic values at the instants: 1 above high, 0 below low, -1 (undecided) between."""
    time, voltage = waveform(time, voltage)
    low = _finite(low, "low")
    high = _finite(high, "high")
    if low > high:
        raise ValueError("low threshold %g is above high threshold %g" % (low, high))
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a 1-D array of finite times")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError("an instant lies outside the waveform (%g to %g s)" % (time[0], time[-1]))

    value = np.interp(instants, time, voltage)
    result = np.full(instants.size, -1, dtype=np.int8)
    result[value > high] = 1
    result[value < low] = 0
    return result


def compare(sent, received):
    """Compare received decisions with the bits sent. An undecided value (-1) is an error."""
    sent = bit_array(sent)
    received = np.asarray(received)
    if received.ndim != 1:
        raise ValueError("received must be a 1-D array")
    if received.dtype.kind not in "biuf":
        raise ValueError("received must be numeric")
    if sent.size != received.size:
        raise ValueError("sent %d bits but received %d" % (sent.size, received.size))
    if sent.size == 0:
        raise ValueError("no bits to compare")
    if not np.all(np.isin(received, (0, 1, -1))):
        raise ValueError("received holds values other than 0, 1 and -1")

    wrong = received != sent
    first = np.flatnonzero(wrong)
    return {
        "compared": int(sent.size),
        "errors": int(np.count_nonzero(wrong)),
        "undecided": int(np.count_nonzero(received == -1)),
        "first_error": int(first[0]) if first.size else None,
    }


def bit_array(bits):
    """A 1-D uint8 array of 0 and 1; anything else raises ValueError."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a 1-D array")
    if bits.size and bits.dtype.kind not in "biuf":
        raise ValueError("bits must be numeric")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits hold values other than 0 and 1")
    return bits.astype(np.uint8)


def waveform(time, voltage):
    """Check a simulated waveform: equal lengths, finite, strictly increasing time."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise ValueError("time and voltage must be 1-D arrays")
    if time.size != voltage.size:
        raise ValueError("%d time points but %d voltages" % (time.size, voltage.size))
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, voltage


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError("%s must be finite" % name)
    return value


def _count(count):
    if int(count) != count or count < 0:
        raise ValueError("count must be a whole number >= 0, got %r" % (count,))
    return int(count)


def _width(width):
    if int(width) != width or not 1 <= width <= 62:
        raise ValueError("width must be a whole number from 1 to 62, got %r" % (width,))
    return int(width)

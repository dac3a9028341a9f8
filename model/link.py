"""Terminated coupled lines: transfer functions, edge responses and DC levels."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import channel

STEP = 1e-12          # s, time grid of every response
SAMPLES = 1 << 17     # 131 ns, past the slowest dielectric branch (16 ns) by eight time constants
BAND = 40e9           # Hz; the 1 mm ladder sections stop passing near 49 GHz
TAPER = 30e9          # Hz, cosine roll-off from here to BAND


@dataclass(frozen=True)
class Line:
    """Terminations of one line: source resistance and pad capacitance at the near end, ODT and pad at the far end."""
    source_ohm: float
    near_farad: float
    far_ohm: float
    far_farad: float

    def __post_init__(self):
        for name in ("source_ohm", "near_farad", "far_ohm", "far_farad"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError("%s must be a finite number, got %r" % (name, value))
        if self.source_ohm <= 0 or self.far_ohm <= 0:
            raise ValueError("source and far-end resistances must be positive")
        if self.near_farad < 0 or self.far_farad < 0:
            raise ValueError("pad capacitance must not be negative")


def sections(length_mm):
    """Section count and length of the ladder with 1 mm sections, as channel.ladder_subckt builds it."""
    length = float(length_mm)
    if not (math.isfinite(length) and length > 0):
        raise ValueError("length must be positive, got %r" % (length_mm,))
    count = max(1, math.ceil(length - 1e-9))
    return count, length / count


def transfer(length_mm, lines, frequencies):
    """Near- and far-end node voltages per volt of source, shape (f, observed line, driven line).

    Each line has a Thevenin source at the near end and a resistor to AC ground
    at the far end, both ends loaded by their pad capacitance.
    """
    lines = list(lines)
    if not lines:
        raise ValueError("no lines")
    count = len(lines)
    number, step = sections(length_mm)
    f = np.atleast_1d(np.asarray(frequencies, dtype=float))
    z = channel.series_impedance_matrix(f, count) * step
    y = channel.shunt_admittance_matrix(f, count) * step
    unit = np.broadcast_to(np.eye(count), z.shape)
    section = np.block([[unit + z @ y / 2, z],
                        [y + y @ z @ y / 4, unit + y @ z / 2]])
    chain = np.linalg.matrix_power(section, number)
    a, b = chain[:, :count, :count], chain[:, :count, count:]
    c, d = chain[:, count:, :count], chain[:, count:, count:]

    omega = 2j * np.pi * f[:, None]
    near = np.zeros(z.shape, dtype=complex)
    far = np.zeros(z.shape, dtype=complex)
    index = np.arange(count)
    near[:, index, index] = (np.array([1 / line.source_ohm for line in lines])
                             + omega * np.array([line.near_farad for line in lines]))
    far[:, index, index] = (np.array([1 / line.far_ohm for line in lines])
                            + omega * np.array([line.far_farad for line in lines]))
    drive = np.broadcast_to(np.diag([1 / line.source_ohm for line in lines]), z.shape)

    # [V1; I1] = chain [V2; I2] with I2 leaving into the far load, I1 = drive - near V1
    gain = a + b @ far
    v_far = np.linalg.solve(c + d @ far + near @ gain, drive)
    return gain @ v_far, v_far


# Edges: each returns its samples from 0 to 1 on the STEP grid, starting at t = 0

def raised_cosine(duration):
    """Smooth edge of the given full duration; its 20-80 % time is 0.4097 of it."""
    if not duration > 0:
        raise ValueError("edge duration must be positive")
    t = np.arange(int(math.ceil(duration / STEP)) + 1) * STEP
    return 0.5 * (1 - np.cos(np.pi * np.clip(t / duration, 0, 1)))


def ramp(duration):
    """Linear edge, as a PWL source draws it."""
    if not duration > 0:
        raise ValueError("edge duration must be positive")
    t = np.arange(int(math.ceil(duration / STEP)) + 1) * STEP
    return np.clip(t / duration, 0, 1)


RAISED_COSINE_20_80 = (math.acos(-0.6) - math.acos(0.6)) / math.pi


def frequency_grid():
    return np.fft.rfftfreq(SAMPLES, STEP)


def band_window(f):
    window = np.ones_like(f)
    roll = (f > TAPER) & (f < BAND)
    window[roll] = 0.5 * (1 + np.cos(np.pi * (f[roll] - TAPER) / (BAND - TAPER)))
    window[f >= BAND] = 0
    return window


def step_response(transfer_function, edge):
    """Response on the STEP grid to a source that moves 0 to 1 along `edge`, from t = 0.

    transfer_function holds one complex value per frequency of frequency_grid()
    (zero above BAND). We filter the edge's sample differences and add them up,
    so the final value is the DC gain.
    """
    edge = np.asarray(edge, dtype=float)
    if edge.ndim != 1 or edge.size < 2 or edge.size >= SAMPLES // 2:
        raise ValueError("edge must be a short 1-D array")
    if abs(edge[0]) > 1e-12 or abs(edge[-1] - 1) > 1e-12:
        raise ValueError("edge must run from 0 to 1")
    steps = np.zeros(SAMPLES)
    steps[:edge.size] = np.diff(np.concatenate([[0.0], edge]))
    spectrum = np.fft.rfft(steps) * transfer_function
    return np.cumsum(np.fft.irfft(spectrum, SAMPLES))


# a few line sets serve every link of a bench, so their responses are kept, read-only
_GRID_CACHE = {}
GRID_CACHE_SIZE = 4


def transfer_on_grid(length_mm, lines):
    """transfer() on the FFT grid up to BAND, with the roll-off applied; zero above."""
    key = (float(length_mm), tuple(lines))
    if key in _GRID_CACHE:
        return _GRID_CACHE[key]
    f = frequency_grid()
    used = f < BAND
    near = np.zeros((f.size, len(lines), len(lines)), dtype=complex)
    far = np.zeros_like(near)
    near[used], far[used] = transfer(length_mm, lines, f[used])
    window = band_window(f)[:, None, None]
    result = (near * window, far * window)
    for array in result:
        array.flags.writeable = False
    if len(_GRID_CACHE) >= GRID_CACHE_SIZE:
        _GRID_CACHE.pop(next(iter(_GRID_CACHE)))
    _GRID_CACHE[key] = result
    return result


def crossing(response, level, start=0):
    """First time (s) the response crosses level upwards after sample `start`, interpolated."""
    response = np.asarray(response, dtype=float)
    above = np.flatnonzero(response[start:] >= level)
    if above.size == 0:
        raise ValueError("response never reaches %g" % level)
    index = start + int(above[0])
    if index == 0:
        return 0.0
    before, after = response[index - 1], response[index]
    return (index - 1 + (level - before) / (after - before)) * STEP


def phase_delay(length_mm, frequency):
    """Phase delay (s) of one line at the given frequency, from its propagation constant."""
    gamma = np.ravel(channel.propagation(np.array([float(frequency)])))[0]
    return float(np.imag(gamma)) / (2 * np.pi * frequency) * float(length_mm)


# DC levels from measured V/I curves

def curve(pad_v, current_a):
    """Current as a function of pad voltage from a swept table, extended linearly past its ends."""
    pad = np.asarray(pad_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if pad.ndim != 1 or pad.size < 3 or pad.shape != current.shape:
        raise ValueError("a V/I table needs matching voltage and current columns")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(current))):
        raise ValueError("V/I table holds NaN or infinity")
    if np.any(np.diff(pad) <= 0):
        raise ValueError("V/I table is not in voltage order")

    def evaluate(voltage):
        voltage = float(voltage)
        if voltage < pad[0]:
            slope = (current[1] - current[0]) / (pad[1] - pad[0])
            return float(current[0] + slope * (voltage - pad[0]))
        if voltage > pad[-1]:
            slope = (current[-1] - current[-2]) / (pad[-1] - pad[-2])
            return float(current[-1] + slope * (voltage - pad[-1]))
        return float(np.interp(voltage, pad, current))
    return evaluate


def low_level(vddq, sink, source, line_ohm):
    """Near and far pad voltage and line current with the driver low and the far pull-ups on.

    sink(v) is the current the driver draws from its pad at v, source(v) the
    current the far-end pull-ups push into theirs.
    """
    if not line_ohm >= 0:
        raise ValueError("line resistance must not be negative")

    def mismatch(v_near):
        current = sink(v_near)
        return source(v_near + current * line_ohm) - current

    if not (mismatch(0.0) > 0 and mismatch(vddq) < 0):
        raise ValueError("no low level between 0 and VDDQ: check the V/I tables' signs")
    v_near = brentq(mismatch, 0.0, vddq, xtol=1e-9)
    current = sink(v_near)
    return v_near, v_near + current * line_ohm, current


def slope_ohm(function, voltage, delta=0.01):
    """Small-signal resistance |dV/dI| of a V/I function at a voltage."""
    change = function(voltage + delta / 2) - function(voltage - delta / 2)
    if change == 0:
        raise ValueError("V/I function is flat at %g V" % voltage)
    return abs(delta / change)

"""Package channel: coupled RLGC ladder of one fine-line organic trace, as SPICE text and as a scikit-rf network."""

import argparse
import math
import re

import numpy as np
from scipy.optimize import brentq, nnls

# Cross-section of one trace
# We hold 50 ohm, 6.5 ps/mm and 0.24 dB/mm at 800 MHz exactly and solve the
# copper thickness for them (THICKNESS below, about 1.81 um), which puts R_DC at
# 3.66 ohm/mm instead of 3.3 because the bar's internal inductance adds to L.
RESISTIVITY = 1.72e-8          # ohm m, plated copper at room temperature
WIDTH = 2.6e-6                 # m
DIELECTRIC_HEIGHT = 2.5e-6     # m, trace to return plane
PERMITTIVITY = 4.0             # build-up film
EFFECTIVE_PERMITTIVITY = 3.80  # thin cover film over the trace, so part of the field is in air
LOSS_TANGENT = 0.02
PITCH = 6.0e-6                 # m, minimum trace pitch

# Line targets (per mm)
IMPEDANCE = 50.0
DELAY = 6.5e-12
LOSS_DB = 0.24
LOSS_FREQUENCY = 800e6
INDUCTANCE = IMPEDANCE * DELAY   # external, 325 pH/mm
CAPACITANCE = DELAY / IMPEDANCE  # at 800 MHz, 130 fF/mm

# Neighbours at minimum pitch
# Microstrip estimate: the field between neighbours runs partly in air, so the
# capacitive coupling is the weaker one and far-end crosstalk is negative.
KL = 0.12
KC = 0.06

LONG_MM = 25
SHORT_MM = 5

BAND = (10e6, 5e9)
SKIN_CORNERS = (10e9, 40e9)             # Hz, R||L branches of the skin fit
DIELECTRIC_CORNERS = (10e6, 200e6, 3e9) # Hz, series G-C branches of the dielectric fit
REFERENCE = 50.0

MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
ETA0 = MU0 * LIGHT


# Closed-form microstrip (Hammerstad and Jensen, with thickness correction)

def _impedance_air(u):
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))


def microstrip_inductance(width, thickness, height):
    """External inductance per mm of a strip over a plane, from its air impedance."""
    u = width / height
    ratio = thickness / height
    widening = ratio / math.pi * math.log(
        1 + 4 * math.e / (ratio / math.tanh(math.sqrt(6.517 * u)) ** 2))
    return _impedance_air(u + widening) / LIGHT * 1e-3


# Conductor: bar impedance and its R-L fit

def _bar(thickness):
    area = WIDTH * thickness
    perimeter = 2 * (WIDTH + thickness)
    r_dc = RESISTIVITY / area * 1e-3
    l_int = MU0 * area / (2 * perimeter ** 2) * 1e-3
    return r_dc, l_int


def bar_impedance(f, thickness):
    """Internal impedance per mm of the bar, R_DC sqrt(1 + jw/ws).

    The form has the bar's DC resistance and internal inductance at low frequency
    and the surface resistance over the whole perimeter at high frequency.
    """
    r_dc, l_int = _bar(thickness)
    corner = r_dc / (2 * l_int)
    return r_dc * np.sqrt(1 + 1j * 2 * np.pi * np.asarray(f, dtype=float) / corner)


def _fit_grid():
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 60)


def _fit_skin(thickness):
    r_dc, _ = _bar(thickness)
    grid = _fit_grid()
    target = bar_impedance(grid, thickness) - r_dc
    columns = [(1j * grid / corner) / (1 + 1j * grid / corner) for corner in SKIN_CORNERS]
    scale = np.abs(target)
    matrix = np.vstack([np.column_stack([c.real / scale for c in columns]),
                        np.column_stack([c.imag / scale for c in columns])])
    rhs = np.concatenate([target.real / scale, target.imag / scale])
    resistances, _ = nnls(matrix, rhs)
    return r_dc, tuple(zip(resistances, SKIN_CORNERS))


# Dielectric: Debye branches fitted to a flat loss tangent

def _fit_dielectric():
    grid = _fit_grid()
    columns = [(grid / corner) / (1 + (grid / corner) ** 2) for corner in DIELECTRIC_CORNERS]
    weights, _ = nnls(np.column_stack(columns), np.full(grid.size, LOSS_TANGENT))
    branches = tuple((w * CAPACITANCE, corner) for w, corner in zip(weights, DIELECTRIC_CORNERS))
    x = LOSS_FREQUENCY / np.array(DIELECTRIC_CORNERS)
    high = CAPACITANCE - sum(c / (1 + xk ** 2) for (c, _), xk in zip(branches, x))
    return high, branches


DIELECTRIC = _fit_dielectric()


def _series(f, skin):
    f = np.asarray(f, dtype=float)
    r_dc, branches = skin
    s = 1j * 2 * np.pi * f
    z = r_dc + s * INDUCTANCE
    for resistance, corner in branches:
        z = z + resistance * (1j * f / corner) / (1 + 1j * f / corner)
    return z


def _shunt(f):
    f = np.asarray(f, dtype=float)
    high, branches = DIELECTRIC
    s = 1j * 2 * np.pi * f
    y = s * high
    for capacitance, corner in branches:
        y = y + s * capacitance / (1 + 1j * f / corner)
    return y


def _loss_db(thickness):
    f = LOSS_FREQUENCY
    gamma = np.sqrt(_series(f, _fit_skin(thickness)) * _shunt(f))
    return 20 * math.log10(math.e) * gamma.real


THICKNESS = brentq(lambda t: _loss_db(t) - LOSS_DB, 1.0e-6, 4.0e-6, xtol=1e-13)
SKIN = _fit_skin(THICKNESS)
R_DC = SKIN[0]


# Per-mm line and coupled matrices

def series_impedance(f):
    """Series impedance per mm of one line (ohm/mm)."""
    return _series(_frequencies(f), SKIN)


def shunt_admittance(f):
    """Shunt admittance per mm of one line (S/mm)."""
    return _shunt(_frequencies(f))


def _neighbours(lines):
    return np.array([(i > 0) + (i < lines - 1) for i in range(lines)])


def series_impedance_matrix(f, lines):
    """Series impedance matrix per mm for `lines` side by side, shape (len(f), N, N)."""
    f = np.atleast_1d(_frequencies(f))
    lines = _lines(lines)
    z = np.zeros((f.size, lines, lines), dtype=complex)
    mutual = 1j * 2 * np.pi * f * KL * INDUCTANCE
    for i in range(lines):
        z[:, i, i] = series_impedance(f)
        if i + 1 < lines:
            z[:, i, i + 1] = z[:, i + 1, i] = mutual
    return z


def shunt_admittance_matrix(f, lines):
    """Shunt admittance matrix per mm (Maxwell form), shape (len(f), N, N).

    Each line keeps 130 fF/mm in total at 800 MHz, so a line with neighbours has
    less to ground. The coupling capacitance is taken as lossless.
    """
    f = np.atleast_1d(_frequencies(f))
    lines = _lines(lines)
    y = np.zeros((f.size, lines, lines), dtype=complex)
    coupling = 1j * 2 * np.pi * f * KC * CAPACITANCE
    for i, count in enumerate(_neighbours(lines)):
        y[:, i, i] = shunt_admittance(f) * (1 - count * KC) + count * coupling
        if i + 1 < lines:
            y[:, i, i + 1] = y[:, i + 1, i] = -coupling
    return y


def propagation(f):
    """Propagation constant (1/mm) and characteristic impedance of one line."""
    z = series_impedance(f)
    y = shunt_admittance(f)
    return np.sqrt(z * y), np.sqrt(z / y)


# Input checks

def _lines(lines):
    if isinstance(lines, bool) or not isinstance(lines, (int, np.integer)) or lines < 1:
        raise ValueError("lines must be a positive integer, got %r" % (lines,))
    return int(lines)


def _length(length_mm):
    try:
        length = float(length_mm)
    except (TypeError, ValueError):
        raise ValueError("length must be a number of mm, got %r" % (length_mm,)) from None
    if not math.isfinite(length) or length <= 0:
        raise ValueError("length must be positive, got %r" % (length_mm,))
    return length


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and non-negative")
    return f


def _sections(length_mm, max_section_mm):
    length = _length(length_mm)
    step = _length(max_section_mm)
    count = max(1, math.ceil(length / step - 1e-9))
    return count, length / count


# SPICE ladder

def ladder_subckt(name, lines, length_mm, max_section_mm=1.0, parallel=1):
    """SPICE text of `.subckt NAME n1..nN f1..fN ref`, a coupled RLGC ladder of pi sections.

    The reference port is not called gnd, because ngspice reads a net of that name as node 0
    even when it is a subcircuit port, which would take the line's return off its plane.

    With parallel = P each line stands for P equal lines that carry the same bits: the
    series elements divide by P and the shunt elements multiply by P.
    """
    lines = _lines(lines)
    if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
        raise ValueError("parallel must be a whole number of lines, not %r" % (parallel,))
    count, step = _sections(length_mm, max_section_mm)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)) or "eq" in str(name).lower():
        raise ValueError("bad subcircuit name %r" % (name,))
    r_dc, skin_branches = SKIN
    high, dielectric_branches = DIELECTRIC
    counts = _neighbours(lines)

    def node(line, k):
        if k == 0:
            return "n%d" % (line + 1)
        if k == count:
            return "f%d" % (line + 1)
        return "t%d_%d" % (line + 1, k)

    near = " ".join("n%d" % (i + 1) for i in range(lines))
    far = " ".join("f%d" % (i + 1) for i in range(lines))
    text = ["* %d line(s), %g mm, %d sections of %g mm, each line %d in parallel"
            % (lines, count * step, count, step, parallel),
            ".subckt %s %s %s ref" % (name, near, far)]

    for k in range(1, count + 1):
        text.append("* section %d" % k)
        for i in range(lines):
            tag = "%d_%d" % (i + 1, k)
            start = node(i, k - 1)
            inner = "s%s_0" % tag
            text.append("L%s %s %s %.6g" % (tag, start, inner, INDUCTANCE * step / parallel))
            for b, (resistance, corner) in enumerate(skin_branches):
                after = "s%s_%d" % (tag, b + 1)
                text.append("Rs%s_%d %s %s %.6g" % (tag, b, inner, after, resistance * step / parallel))
                text.append("Ls%s_%d %s %s %.6g" % (
                    tag, b, inner, after, resistance * step / parallel / (2 * np.pi * corner)))
                inner = after
            text.append("R%s %s %s %.6g" % (tag, inner, node(i, k), r_dc * step / parallel))
        for i in range(lines - 1):
            text.append("K%d_%d L%d_%d L%d_%d %.6g" % (i + 1, k, i + 1, k, i + 2, k, KL))

    for k in range(count + 1):
        share = step * (0.5 if k in (0, count) else 1.0)
        for i in range(lines):
            tag = "%d_%d" % (i + 1, k)
            ground = share * (1 - counts[i] * KC) * parallel
            text.append("Cg%s %s ref %.6g" % (tag, node(i, k), high * ground))
            for b, (capacitance, corner) in enumerate(dielectric_branches):
                middle = "d%s_%d" % (tag, b)
                text.append("Rd%s_%d %s %s %.6g" % (
                    tag, b, node(i, k), middle, 1 / (2 * np.pi * corner * capacitance * ground)))
                text.append("Cd%s_%d %s ref %.6g" % (tag, b, middle, capacitance * ground))
            if i + 1 < lines:
                text.append("Cm%s %s %s %.6g" % (tag, node(i, k), node(i + 1, k),
                                                  KC * CAPACITANCE * share * parallel))
    text.append(".ends %s" % name)
    return "\n".join(text) + "\n"


# Network of the same ladder

def s_parameters(lines, length_mm, frequencies):
    """S-matrix (len(f), 2N, 2N) of the ladder with 1 mm sections, ports n1..nN then f1..fN, 50 ohm."""
    lines = _lines(lines)
    count, step = _sections(length_mm, 1.0)
    f = np.atleast_1d(_frequencies(frequencies))
    z = series_impedance_matrix(f, lines) * step
    y = shunt_admittance_matrix(f, lines) * step
    unit = np.broadcast_to(np.eye(lines), z.shape)
    section = np.block([[unit + z @ y / 2, z],
                        [y + y @ z @ y / 4, unit + y @ z / 2]])
    chain = np.linalg.matrix_power(section, count)
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    left = np.block([[unit, -(a + b / REFERENCE)], [-unit, -(REFERENCE * c + d)]])
    right = np.block([[-unit, a - b / REFERENCE], [-unit, REFERENCE * c - d]])
    return np.linalg.solve(left, right)


def network(lines, length_mm, frequencies):
    """scikit-rf Network of the ladder (same sections as `ladder_subckt`)."""
    import skrf

    f = np.atleast_1d(_frequencies(frequencies))
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=frequency, s=s_parameters(lines, length_mm, f),
                        z0=REFERENCE, name="channel %g mm" % _length(length_mm))


def victim_s21(s, lines):
    """Through response of the middle line, from an S-matrix or Network."""
    s = getattr(s, "s", s)
    victim = _lines(lines) // 2
    return s[:, lines + victim, victim]


def far_end_crosstalk(s, lines):
    """Far-end crosstalk from the near end of one neighbour to the victim's far end."""
    s = getattr(s, "s", s)
    lines = _lines(lines)
    if lines < 2:
        raise ValueError("crosstalk needs two lines or more")
    victim = lines // 2
    return s[:, lines + victim, victim - 1]


# Figure

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, math.log10(5e9), 300)
    marker = np.array([LOSS_FREQUENCY])
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for length, style in ((SHORT_MM, "-"), (LONG_MM, "--")):
        s = s_parameters(3, length, f)
        point = s_parameters(3, length, marker)
        for curve, value, label in ((victim_s21(s, 3), victim_s21(point, 3), "|S21| victim"),
                                    (far_end_crosstalk(s, 3), far_end_crosstalk(point, 3),
                                     "far-end crosstalk, one neighbour")):
            axis.semilogx(f, 20 * np.log10(np.abs(curve)), style,
                          label="%s, %d mm" % (label, length))
            axis.plot(marker, 20 * np.log10(np.abs(value)), "ko", markersize=4)
    axis.axvline(LOSS_FREQUENCY, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (Hz), model")
    axis.set_ylabel("magnitude (dB), model")
    axis.set_title("Channel model: three coupled lines, 50 ohm ports")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Package channel model")
    parser.add_argument("--plot", metavar="FILE", help="write |S21| and crosstalk to FILE")
    arguments = parser.parse_args(argv)
    gamma, zc = propagation(LOSS_FREQUENCY)
    print("thickness_um = %.4f" % (THICKNESS * 1e6))
    print("r_dc_ohm_per_mm = %.4f" % R_DC)
    print("loss_db_per_mm = %.4f" % (20 * math.log10(math.e) * gamma.real))
    print("zc_abs_ohm = %.2f" % abs(zc))
    if arguments.plot:
        plot(arguments.plot)


if __name__ == "__main__":
    main()

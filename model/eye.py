"""Eye at the slicer input from a known bit sequence, and strobe placement in it."""

from dataclasses import dataclass

import numpy as np

from model.bits import bit_array, waveform

# bisection steps on each eye edge, far below a femtosecond from a 1 ps grid
EDGE_STEPS = 40


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    centre: float
    best_height: float
    phase_ui: float


def eye(time, voltage, bits, ui, t_bit0, reference, step=1e-12):
    """Eye of voltage minus reference for the given bits, bit k nominally at t_bit0 + k*ui.

    We sweep one sampling phase from t_bit0 - ui/2 to t_bit0 + 3*ui/2, sample
    every bit at that phase plus k*ui and take the opening (lowest one minus
    highest zero) at each phase. The eye is the contiguous run of phases around
    the best opening where every one is above the reference and every zero
    below it, so t_bit0 may be off by up to half a UI.

    Height is the opening at the eye centre (V), width_ui the length of that
    run, centre the absolute sampling time of bit 0, best_height the largest
    opening at any phase and phase_ui the centre from t_bit0 in UI. A run that
    reaches either end of the sweep is cut there, which means that t_bit0
    is off by about half a UI or more. A closed eye gives width 0 and the
    best opening as its height. That height is negative unless the reference
    lies outside an open eye.
    """
    time, voltage = waveform(time, voltage)
    bits = bit_array(bits)
    ui = float(ui)
    t_bit0 = float(t_bit0)
    step = float(step)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError("ui must be positive")
    if not np.isfinite(t_bit0):
        raise ValueError("t_bit0 must be finite")
    if not (np.isfinite(step) and 0 < step < ui):
        raise ValueError("step must be positive and below one UI")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the bits need both ones and zeros to form an eye")

    reference = np.asarray(reference, dtype=float)
    if reference.ndim == 0:
        difference = voltage - float(reference)
    elif reference.shape == time.shape:
        difference = voltage - reference
    else:
        raise ValueError("reference must be a number or an array on the waveform's time base")
    if not np.all(np.isfinite(difference)):
        raise ValueError("reference holds NaN or infinity")

    ones = bits == 1
    offsets = np.arange(bits.size) * ui
    start = t_bit0 - ui / 2
    stop = t_bit0 + 3 * ui / 2
    if start < time[0] or stop + offsets[-1] > time[-1]:
        raise ValueError("bits from %g to %g s are sampled outside the waveform (%g to %g s)"
                         % (start, stop + offsets[-1], time[0], time[-1]))

    def levels(phases):
        values = np.interp(np.add.outer(phases, offsets), time, difference)
        low_one = values[:, ones].min(axis=1)
        high_zero = values[:, ~ones].max(axis=1)
        return low_one, high_zero

    def margin(phase):
        low_one, high_zero = levels(np.array([phase]))
        return min(low_one[0], -high_zero[0])

    # phase sweep
    count = int(np.ceil((stop - start) / step - 1e-9)) + 1
    phases = np.linspace(start, stop, count)
    low_one, high_zero = levels(phases)
    opening = low_one - high_zero
    is_open = (low_one > 0) & (high_zero < 0)
    best = int(np.argmax(opening))
    best_height = float(opening[best])

    if not np.any(is_open):
        return Eye(best_height, 0.0, float(phases[best]), best_height,
                   float((phases[best] - t_bit0) / ui))

    # open run around the best opening
    if not is_open[best]:
        best = int(np.flatnonzero(is_open)[np.argmax(opening[is_open])])
    first = best
    while first > 0 and is_open[first - 1]:
        first -= 1
    last = best
    while last < count - 1 and is_open[last + 1]:
        last += 1

    # eye edges between grid phases
    left = phases[0] if first == 0 else _edge(margin, phases[first - 1], phases[first])
    right = phases[-1] if last == count - 1 else _edge(margin, phases[last + 1], phases[last])
    centre = (left + right) / 2
    low_one, high_zero = levels(np.array([centre]))
    return Eye(float(low_one[0] - high_zero[0]), float((right - left) / ui), float(centre),
               best_height, float((centre - t_bit0) / ui))


def sampling_offsets(edge_times, bit_indices, centre, ui):
    """Offset (s) of each clock edge from the eye centre of the bit it samples."""
    edge_times = np.asarray(edge_times, dtype=float)
    indices = np.asarray(bit_indices)
    if edge_times.ndim != 1 or indices.ndim != 1:
        raise ValueError("edge times and bit indices must be 1-D arrays")
    if edge_times.size != indices.size:
        raise ValueError("%d edges but %d bit indices" % (edge_times.size, indices.size))
    if edge_times.size == 0:
        raise ValueError("no edges")
    if indices.dtype.kind not in "iu":
        if indices.dtype.kind != "f" or not np.all(np.isfinite(indices)) \
                or np.any(indices != np.round(indices)):
            raise ValueError("bit indices must be whole numbers")
    if not np.all(np.isfinite(edge_times)):
        raise ValueError("edge times hold NaN or infinity")
    centre = float(centre)
    ui = float(ui)
    if not (np.isfinite(centre) and np.isfinite(ui) and ui > 0):
        raise ValueError("centre must be finite and ui positive")
    return edge_times - (centre + indices.astype(np.int64) * ui)


def summary(offsets):
    """Mean offset and the worst one, the largest in magnitude with its sign (the first on a tie)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0:
        raise ValueError("offsets must be a non-empty 1-D array")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinity")
    return {"mean": float(offsets.mean()), "worst": float(offsets[np.argmax(np.abs(offsets))])}


def _edge(margin, closed, opened):
    """Phase where the slicing margin turns positive, by bisection between two grid phases."""
    for _ in range(EDGE_STEPS):
        middle = (closed + opened) / 2
        if margin(middle) > 0:
            opened = middle
        else:
            closed = middle
    return (closed + opened) / 2

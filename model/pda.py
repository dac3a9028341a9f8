"""Peak-distortion eyes from pulse responses, under each aggressor pattern, and the bathtub."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

PATTERNS = ("quiet", "worst", "even", "odd")


@dataclass(frozen=True)
class PdaEye:
    pattern: str
    height: float          # V, lowest one minus highest zero at the best phase
    width_ui: float        # open run of phases around the best one, slicing at vref
    best: int              # sample index of the best phase
    centre: float          # sample index midway across the open run
    vref: float            # V, midway between the worst levels at the best phase
    phases: np.ndarray     # sample indices swept
    top: np.ndarray        # V, lowest one at each phase
    bottom: np.ndarray     # V, highest zero at each phase


def _pulse(pulse, name):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2:
        raise ValueError("%s must be a 1-D response" % name)
    if not np.all(np.isfinite(pulse)):
        raise ValueError("%s holds NaN or infinity" % name)
    return pulse


def _cursor_table(pulse, ui_samples):
    rows = -(-pulse.size // ui_samples)
    table = np.zeros(rows * ui_samples)
    table[:pulse.size] = pulse
    return table.reshape(rows, ui_samples)


def levels(pulse, ui_samples, phases, aggressors=(), pattern="quiet", base=0.0):
    """Worst one and worst zero at each phase for a victim pulse and aggressor pulses.

    A one-bit pulse of the victim is `pulse` (V above base), and each aggressor's
    one-bit pulse, seen at the victim, is in `aggressors`. A phase is the sample
    index of the main cursor; the other cursors sit whole UIs away on either side.
    Patterns: quiet (aggressors hold), worst (each aggressor bit chosen against
    the victim, independently of it), even (aggressors send the victim's bits)
    and odd (their complement).
    """
    if pattern not in PATTERNS:
        raise ValueError("pattern must be one of %s, not %r" % (", ".join(PATTERNS), pattern))
    ui_samples = int(ui_samples)
    if ui_samples < 2:
        raise ValueError("a UI needs at least two samples")
    pulse = _pulse(pulse, "victim pulse")
    aggressors = [_pulse(item, "aggressor pulse") for item in aggressors]
    phases = np.asarray(phases, dtype=int)
    if phases.ndim != 1 or phases.size == 0 or phases.min() < 0 or phases.max() >= pulse.size:
        raise ValueError("phases must index the victim pulse")

    column = phases % ui_samples
    offset = np.zeros(phases.size)
    combined = pulse.copy()
    if pattern in ("even", "odd"):
        sign = 1.0 if pattern == "even" else -1.0
        for aggressor in aggressors:
            size = min(aggressor.size, combined.size)
            combined[:size] += sign * aggressor[:size]
            if pattern == "odd":
                # the complement of the victim's bits leaves the aggressor's DC part
                offset += _cursor_table(aggressor, ui_samples).sum(axis=0)[column]

    table = _cursor_table(combined, ui_samples)
    main = table[phases // ui_samples, column]
    negative = np.minimum(table, 0).sum(axis=0)[column] - np.minimum(main, 0)
    positive = np.maximum(table, 0).sum(axis=0)[column] - np.maximum(main, 0)
    top = base + offset + main + negative
    bottom = base + offset + positive

    if pattern == "worst":
        for aggressor in aggressors:
            cursors = _cursor_table(aggressor, ui_samples)
            top = top + np.minimum(cursors, 0).sum(axis=0)[column]
            bottom = bottom + np.maximum(cursors, 0).sum(axis=0)[column]
    return top, bottom


def eye(pulse, ui_samples, phases, aggressors=(), pattern="quiet", base=0.0, vref=None):
    """Peak-distortion eye: height at the best phase and the width open around it at vref."""
    phases = np.asarray(phases, dtype=int)
    top, bottom = levels(pulse, ui_samples, phases, aggressors, pattern, base)
    opening = top - bottom
    best = int(np.argmax(opening))
    if vref is None:
        vref = float(top[best] + bottom[best]) / 2
    is_open = (top > vref) & (bottom < vref)
    width = 0
    centre = float(phases[best])
    if is_open[best]:
        first = last = best
        while first > 0 and is_open[first - 1]:
            first -= 1
        while last < is_open.size - 1 and is_open[last + 1]:
            last += 1
        width = last - first + 1
        centre = (phases[first] + phases[last]) / 2
    return PdaEye(pattern, float(opening[best]), width / ui_samples, int(phases[best]), float(centre),
                  float(vref), phases, top, bottom)


def height_at(pda_eye, phase):
    """Opening (V) of a peak-distortion eye at a phase (sample index, fractions interpolated)."""
    phase = float(phase)
    phases = np.asarray(pda_eye.phases, dtype=float)
    if not (math.isfinite(phase) and phases[0] <= phase <= phases[-1]):
        raise ValueError("phase %r lies outside the swept phases %g to %g" % (phase, phases[0], phases[-1]))
    return float(np.interp(phase, phases, np.asarray(pda_eye.top) - np.asarray(pda_eye.bottom)))


def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def bathtub(pda_eye, noise_v, jitter_samples):
    """Bit error rate at each phase of a peak-distortion eye, with Gaussian noise and jitter.

    Each bit takes the worst levels of the eye's pattern, so this bounds the rate
    from above. The sampling phase moves by Gaussian jitter (sigma in samples) and
    the voltage by Gaussian noise (sigma in V) before the comparison with vref.
    Phases within 6 sigma of the sweep's ends see fewer jitter samples.
    """
    if not (noise_v > 0 and math.isfinite(noise_v)):
        raise ValueError("noise must be a positive number of volts")
    if not (jitter_samples >= 0 and math.isfinite(jitter_samples)):
        raise ValueError("jitter must be a non-negative number of samples")
    errors = 0.5 * (q_function((pda_eye.top - pda_eye.vref) / noise_v)
                    + q_function((pda_eye.vref - pda_eye.bottom) / noise_v))
    if jitter_samples == 0:
        return errors
    reach = int(math.ceil(6 * jitter_samples))
    shifts = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (shifts / jitter_samples) ** 2)
    weights /= weights.sum()
    padded = np.concatenate([np.full(reach, errors[0]), errors, np.full(reach, errors[-1])])
    return np.convolve(padded, weights[::-1], mode="valid")


def opening(rates, phases, target, around):
    """First and last phase (samples) of the run at or below target that holds phase `around`."""
    rates = np.asarray(rates, dtype=float)
    phases = np.asarray(phases, dtype=int)
    index = int(np.argmin(np.abs(phases - around)))
    if rates[index] > target:
        best = int(np.argmin(rates))
        if rates[best] > target:
            return None
        index = best
    first = last = index
    while first > 0 and rates[first - 1] <= target:
        first -= 1
    while last < rates.size - 1 and rates[last + 1] <= target:
        last += 1
    return int(phases[first]), int(phases[last])

"""Voltage and timing budgets of one DQ at its corner, and the BER estimate behind the timing margin."""

import math

import numpy as np
from scipy.special import erfcinv, log_ndtr

from model import lane_model, link, pda

TARGET_BER = 1e-12
BOLTZMANN = 1.380649e-23

# Gaussian figures of the estimate. ngspice transient noise is off, so neither is simulated:
# NOISE_V is an allowance for the slicer's input-referred noise and supply noise on top of the
# far pad's kT/C (computed from the measured pad load), and JITTER_S an allowance for random
# jitter of the transmit clocks and the strobe path together.
NOISE_V = 2.0e-3
JITTER_S = 2.0e-12

# The block runs carry no mismatch, so the random part of each slicer's offset is the bound
# that the offset rows hold (mean +-3 sigma of 30 samples within 35 mV), taken on top of the
# nominal offset in the budget and in the estimate.
OFFSET_BOUND_V = 35e-3


def q_inverse(rate):
    return math.sqrt(2) * float(erfcinv(2 * rate))


def noise_v(model, temperature_c):
    """Gaussian noise (V rms): the allowance and the far pad's kT/C, summed in power."""
    thermal = BOLTZMANN * (temperature_c + 273.15) / model.far_farad
    return math.sqrt(NOISE_V ** 2 + thermal)


def voltage_budget(nominal, calibrated, blocks, launch_offset=None, supply_cost_v=0.0):
    """Rows (name, value) of the voltage budget; levels in V, the rest in mV.

    nominal is the byte's Link with calibrated codes and calibrated the same Link
    with one code of error at both ends. Eye heights are peak-distortion heights
    under the worst aggressor pattern, read at the best phase, or at the slicers'
    sampling instants when launch_offset is given. supply_cost_v is what the rails'
    noise takes from the eye (V), which the model lane on the network gives.
    """
    if not (math.isfinite(supply_cost_v) and supply_cost_v >= 0):
        raise ValueError("the supply's eye cost must be a number of volts, not negative")
    if launch_offset is None:
        eyes = {pattern: opening.height for pattern, opening in nominal.pda_eyes().items()}
        worst_calibrated = calibrated.pda_eyes(("worst",))["worst"].height
    else:
        eyes = nominal.pda_heights(launch_offset)
        worst_calibrated = calibrated.pda_heights(launch_offset, ("worst",))["worst"]
    levels = np.asarray(blocks["vref_levels_v"])
    step = float(np.max(np.diff(levels)))
    offset = max(abs(blocks["slicer_offset_v"]["rise"]), abs(blocks["slicer_offset_v"]["fall"]))
    swing = nominal.swing
    eye = worst_calibrated - supply_cost_v
    return [
        ("vddq_v", nominal.vddq),
        ("far_low_v", nominal.far_low),
        ("far_high_v", nominal.far_high),
        ("swing_mv", swing * 1e3),
        ("isi_mv", (eyes["quiet"] - swing) * 1e3),
        ("crosstalk_mv", (eyes["worst"] - eyes["quiet"]) * 1e3),
        ("calibration_mv", (worst_calibrated - eyes["worst"]) * 1e3),
        ("supply_mv", -supply_cost_v * 1e3),
        ("eye_mv", eye * 1e3),
        ("slicer_offset_mv", offset * 1e3),
        ("slicer_offset_random_mv", OFFSET_BOUND_V * 1e3),
        ("vref_half_step_mv", step / 2 * 1e3),
        ("slicer_margin_mv", (eye / 2 - offset - OFFSET_BOUND_V - step / 2) * 1e3),
    ]


def sampling_phases(model, launch_offset):
    """Sampling instant of the rise (bit 0) and fall (bit 1) slicer as a sample index of the one-bit pulse."""
    return model.sampling_phases(launch_offset)


def supply_jitter(sensitivity, noise):
    """Deterministic jitter (s, peak to peak) from VDD noise: strobe path at the far die, clock-to-pad at the near.

    sensitivity holds strobe_s_per_v and clock_to_pad_s_per_v, noise the peak-to-peak
    VDD-VSS (V) of each die as near_vdd and far_vdd. The two delays move independently,
    so their magnitudes add.
    """
    try:
        terms = [(sensitivity["strobe_s_per_v"], noise["far_vdd"]),
                 (sensitivity["clock_to_pad_s_per_v"], noise["near_vdd"])]
    except (KeyError, TypeError):
        raise ValueError("supply jitter needs both sensitivities and both dies' VDD noise") from None
    total = 0.0
    for slope, volts in terms:
        if not (math.isfinite(slope) and math.isfinite(volts) and volts >= 0):
            raise ValueError("a sensitivity or a noise figure is not a number")
        total += abs(slope) * volts
    return total


def timing(model, launch_offset, temperature_c, target=TARGET_BER, deterministic_s=0.0):
    """Bathtub at the worst aggressor pattern, the BER at each slicer's instant, and the margins (s).

    The margin of a slicer is the distance from its sampling instant to the nearer
    edge of the run of phases at or below the target rate, less half the driver's
    rise-to-fall clock-to-pad difference, which the mean-edge pulse does not hold,
    and less half of deterministic_s, the peak-to-peak jitter from the supply.
    """
    if not (math.isfinite(deterministic_s) and deterministic_s >= 0):
        raise ValueError("deterministic jitter must be a number of seconds, not negative")
    worst = model.pda_eyes(("worst",))["worst"]
    noise = noise_v(model, temperature_c)
    jitter = JITTER_S / link.STEP
    rates = pda.bathtub(worst, noise, jitter)
    phases = sampling_phases(model, launch_offset)
    tx = model.blocks["tx"]
    skew = abs(tx["clock_to_pad_rise_s"] - tx["clock_to_pad_fall_s"])
    centre = worst.centre * link.STEP
    edges = pda.opening(rates, worst.phases, target, int(round(np.mean(list(phases.values())))))
    result = {"noise_v": noise, "jitter_s": JITTER_S, "skew_s": skew, "deterministic_s": deterministic_s,
              "width_s": worst.width_ui * lane_model.UI, "pda_centre_s": centre}
    margins = []
    estimates = []
    for name, phase in phases.items():
        index = int(np.clip(round(phase) - worst.phases[0], 0, rates.size - 1))
        result["offset_%s_s" % name] = phase * link.STEP - centre
        if edges is None:
            margins.append(-lane_model.UI / 2)
        else:
            margins.append(min(phase - edges[0], edges[1] - phase) * link.STEP - skew / 2 - deterministic_s / 2)
        # The bathtub underflows far from its walls, so the estimate at the instant is taken
        # in logs: the voltage margin there against the noise, and the distance to the
        # peak-distortion eye's edges against the jitter.
        volts = (min(worst.top[index] - worst.vref, worst.vref - worst.bottom[index])
                 - abs(model.blocks["slicer_offset_v"][name]) - OFFSET_BOUND_V)
        open_phases = worst.phases[(worst.top > worst.vref) & (worst.bottom < worst.vref)]
        if volts <= 0 or open_phases.size == 0:
            estimates.append(0.0)
            continue
        samples = min(phase - open_phases[0], open_phases[-1] - phase) - deterministic_s / 2 / link.STEP
        if samples <= 0:
            estimates.append(0.0)
            continue
        result["q_voltage_%s" % name] = volts / noise
        result["q_timing_%s" % name] = samples / jitter
        estimates.append(float(np.logaddexp(log_ndtr(-volts / noise), log_ndtr(-samples / jitter)))
                         / math.log(10))
    result["ber_log10"] = max(estimates)
    result["bathtub_s"] = 0.0 if edges is None else (edges[1] - edges[0]) * link.STEP
    result["margin_s"] = min(margins)
    return result


def timing_budget(model, launch_offset, temperature_c, strobe_delay_tt, deterministic_s=0.0):
    """Rows (name, ps) of the timing budget."""
    figures = timing(model, launch_offset, temperature_c, deterministic_s=deterministic_s)
    strobe = model.blocks["strobe"]
    return [
        ("ui_ps", lane_model.UI * 1e12),
        ("isi_crosstalk_closure_ps", (lane_model.UI - figures["width_s"]) * 1e12),
        ("driver_rise_fall_skew_ps", figures["skew_s"] * 1e12),
        ("strobe_shift_rise_ps", (strobe["delay_rise_s"] - strobe_delay_tt) * 1e12),
        ("strobe_shift_fall_ps", (strobe["delay_fall_s"] - strobe_delay_tt) * 1e12),
        ("sampling_rise_after_centre_ps", figures["offset_rise_s"] * 1e12),
        ("sampling_fall_after_centre_ps", figures["offset_fall_s"] * 1e12),
        ("random_jitter_at_ber_ps", 2 * q_inverse(TARGET_BER) * figures["jitter_s"] * 1e12),
        ("supply_jitter_ps", deterministic_s * 1e12),
        ("bathtub_at_ber_ps", figures["bathtub_s"] * 1e12),
        ("margin_at_ber_ps", figures["margin_s"] * 1e12),
    ], figures

#!/usr/bin/env python3
"""Model bench: block runs at the corner, then peak distortion, budgets, BER and the model lane."""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks as block_runs, energy, lane, ngspice, tx_stimulus  # noqa: E402
from model import bits as bitstream, budget, channel, eye as eyes, lane_model  # noqa: E402

UI = lane_model.UI
WORDS = lane.WORDS
NEIGHBOUR_STATES = lane.NEIGHBOUR_STATES
BYTE_DQS = 8

STROBE_DELAY_TT = tx_stimulus.STROBE_DELAY_TT
LAUNCH_OFFSET = tx_stimulus.LAUNCH_OFFSET
LINE_FREQUENCY = 800e6


def vref_nearest(levels, voltage):
    return int(numpy.argmin(numpy.abs(numpy.asarray(levels) - voltage)))


def lane_eye(results, data, neighbours, others=None, network=False, **options):
    """Bit-by-bit model lane, long channel and setting, with Vref at the DAC code nearest the level centre."""
    link = lane_model.Link(results, "long", "long", "bench", **options)
    time_axis, voltage, arrival = link.waveform(data, neighbours, others=others, network=network,
                                                launch_offset=LAUNCH_OFFSET)
    code = vref_nearest(results["vref_levels_v"], (link.far_low + link.far_high) / 2)
    opening = eyes.eye(time_axis, voltage, data[lane_model.SKIP_BITS:], UI,
                       arrival + lane_model.SKIP_BITS * UI, results["vref_levels_v"][code])
    return link, opening, code


def print_rows(prefix, rows):
    for name, value in rows:
        print("%s%s = %.4g" % (prefix, name, value))


def byte_table(results, channel_name, setting, temperature):
    """Peak-distortion eyes and voltage budget of all eight DQs; DQ0 and DQ7 have one neighbour."""
    print("pda_channel_mm = %d" % lane_model.CHANNELS[channel_name])
    print("pda_odt_legs = %d" % (5 if setting == "long" else 1))
    links = {}
    for lines in (2, 3):
        nominal = lane_model.Link(results, channel_name, setting, "byte", lines=lines)
        calibrated = lane_model.Link(results, channel_name, setting, "byte", lines=lines,
                                     weak_pulldown=True, strong_odt=True)
        links[lines] = (nominal, calibrated)
    for dq in range(BYTE_DQS):
        nominal, calibrated = links[2 if dq in (0, BYTE_DQS - 1) else 3]
        eyes_of = nominal.pda_eyes()
        heights = nominal.pda_heights(LAUNCH_OFFSET)
        for pattern, opening in eyes_of.items():
            print("dq%d_%s_eye_mv = %.1f" % (dq, pattern, heights[pattern] * 1e3))
            print("dq%d_%s_eye_best_phase_mv = %.1f" % (dq, pattern, opening.height * 1e3))
            print("dq%d_%s_width_ui = %.3f" % (dq, pattern, opening.width_ui))
        print("dq%d_xtalk_cost_pct = %.2f" % (dq, 100 * (1 - heights["worst"] / heights["quiet"])))
        print("dq%d_xtalk_cost_best_phase_pct = %.2f"
              % (dq, 100 * (1 - eyes_of["worst"].height / eyes_of["quiet"].height)))
        print_rows("dq%d_budget_" % dq, budget.voltage_budget(nominal, calibrated, results, LAUNCH_OFFSET))
        timing = budget.timing(nominal, LAUNCH_OFFSET, temperature)
        print("dq%d_bathtub_ui = %.3f" % (dq, timing["bathtub_s"] / UI))
        print("dq%d_timing_margin_ui = %.3f" % (dq, timing["margin_s"] / UI))
        print("dq%d_ber_log10 = %.1f" % (dq, timing["ber_log10"]))


def has_decap(corner):
    text = Path(corner.netlist).read_text()
    return re.search(r"^\s*\.subckt\s+decap\s", text, re.MULTILINE | re.IGNORECASE) is not None


def print_supply_blocks(found):
    decap = found["decap_figures"]
    for rail in ("vddq", "vdd"):
        print("decap_%s_nf = %.3f" % (rail, decap["%s_f" % rail] * 1e9))
        print("decap_%s_esr_ohm = %.3f" % (rail, decap["%s_esr_ohm" % rail]))
    print("decap_leak_ua = %.3f" % (decap["leak_a"] * 1e6))
    transmitter = found["currents"]["transmitter"]
    print("tx_odt_current_ma = %.2f" % (-transmitter["static_low"]["vddq_far"] * 1e3))
    for direction in ("rise", "fall"):
        for node in ("vddq_near", "vdd_near"):
            print("tx_%s_%s_peak_ma = %.2f"
                  % (direction, node, -min(transmitter[direction][node]) * 1e3))
    receive = found["currents"]["receive"]
    for part in ("sampler", "strobe_path"):
        print("rx_%s_vdd_ma = %.3f" % (part, -numpy.mean(receive[part]["vdd_far"]) * 1e3))
    sensitivity = found["sensitivity"]
    print("strobe_ps_per_mv = %.3f" % (sensitivity["strobe_s_per_v"] * 1e9))
    print("strobe_converter_ps_per_mv = %.3f" % (sensitivity["converter_s_per_v"] * 1e9))
    print("clock_to_pad_ps_per_mv = %.3f" % (sensitivity["clock_to_pad_s_per_v"] * 1e9))
    print("clock_to_pad_rise_ps_per_mv = %.3f" % (sensitivity["clock_to_pad_rise_s_per_v"] * 1e9))
    print("clock_to_pad_fall_ps_per_mv = %.3f" % (sensitivity["clock_to_pad_fall_s_per_v"] * 1e9))
    for run, seconds in found["cpu_s"].items():
        print("%s_cpu_s = %.1f" % (run, seconds))


def print_energy(spent, vref_code):
    parts = spent["parts"]
    groups = {
        "tx": ("tx_vdd", "tx_vddq"),
        "channel_odt": ("channel_odt_vdd", "channel_odt_vddq"),
        "rx": ("rx_vdd", "rx_vddq"),
        "strobe_share": ("strobe_tx_vdd", "strobe_tx_vddq", "strobe_path_vdd"),
        "decap_leak": ("decap_leak_vdd", "decap_leak_vddq"),
    }
    print("energy_pj_per_bit = %.3f" % (spent["total"] * 1e12))
    for group, names in groups.items():
        print("energy_%s_pj = %.3f" % (group, sum(parts[name] for name in names) * 1e12))
    for name, value in parts.items():
        print("energy_%s_pj = %.3f" % (name, value * 1e12))
    for supply in ("vdd", "vddq"):
        print("energy_%s_pj = %.3f" % (supply, sum(value for name, value in parts.items()
                                                   if name.endswith("_" + supply)) * 1e12))
    print("energy_tx_clock_pj = %.3f" % (spent["tx_clock"] * 1e12))
    print("energy_strobe_clock_pj = %.3f" % (spent["strobe_clock"] * 1e12))
    print("energy_gearbox_drive_pj = %.3f" % (spent["gearbox_drive"] * 1e12))
    print("energy_vref_code = %d" % vref_code)
    for run, count in spent["bits"].items():
        print("energy_%s_bits = %d" % (run, count))
        print("energy_%s_bits_simulated = %d" % (run, spent["bits_simulated"][run]))
    for run, seconds in spent["cpu_s"].items():
        print("energy_%s_cpu_s = %.1f" % (run, seconds))


def main():
    started = ngspice.cpu_seconds()
    corner = ngspice.Corner()
    folder = corner.directory
    pda_channel = os.environ.get("PDA_CHANNEL")
    pda_setting = os.environ.get("PDA_SETTING", pda_channel)
    if pda_channel is not None and (pda_channel not in lane_model.CHANNELS
                                    or pda_setting not in lane_model.SETTINGS):
        raise ValueError("PDA_CHANNEL and PDA_SETTING must be long or short")

    # block runs at this corner; the supply runs need the decap among the bench's cells
    on_network = has_decap(corner)
    results = block_runs.measure(corner, folder, "long", supply_currents=on_network, supply_sensitivity=on_network)
    blocks_cpu = ngspice.cpu_seconds() - started
    tx = results["tx"]
    print("pd_code = %d" % results["pd_code"])
    print("pu_code = %d" % results["pu_code"])
    print("pad_rise_ps = %.1f" % (tx["rise_20_80_s"] * 1e12))
    print("pad_fall_ps = %.1f" % (tx["fall_20_80_s"] * 1e12))
    print("clock_to_pad_ps = %.1f" % (tx["clock_to_pad_s"] * 1e12))
    print("clock_to_pad_rise_fall_ps = %.1f" % ((tx["clock_to_pad_rise_s"] - tx["clock_to_pad_fall_s"]) * 1e12))
    print("clock_to_pad_even_odd_ps = %.1f" % ((tx["clock_to_pad_even_s"] - tx["clock_to_pad_odd_s"]) * 1e12))
    middle = len(results["pad"]["bias_v"]) // 2
    print("pad_esd_ff = %.1f" % (results["pad"]["esd_farad"][middle] * 1e15))
    print("driver_pad_ff = %.1f" % (results["pad"]["driver_farad"][middle] * 1e15))
    print("odt_long_pad_ff = %.1f" % (results["pad"]["odt_farad"]["long"][middle] * 1e15))
    print("slicer_offset_rise_mv = %.2f" % (results["slicer_offset_v"]["rise"] * 1e3))
    print("slicer_offset_fall_mv = %.2f" % (results["slicer_offset_v"]["fall"] * 1e3))
    print("strobe_delay_rise_ps = %.1f" % (results["strobe"]["delay_rise_s"] * 1e12))
    print("strobe_delay_fall_ps = %.1f" % (results["strobe"]["delay_fall_s"] * 1e12))
    print("strobe_duty_pct = %.2f" % results["strobe"]["duty_pct"])
    if on_network:
        print_supply_blocks(results["supply"])
    else:
        print("note: decap is not among this bench's cells, so the supply network is left out")
    print("blocks_cpu_s = %.1f" % blocks_cpu)

    # the line at the strobe frequency
    impedance = complex(numpy.ravel(channel.propagation(numpy.array([LINE_FREQUENCY]))[1])[0])
    print("line_z0_ohm = %.1f" % abs(impedance))
    print("line_z0_deg = %.1f" % numpy.degrees(numpy.angle(impedance)))
    print("line_z0_real_ohm = %.1f" % impedance.real)
    print("line_z0_imag_ohm = %.1f" % impedance.imag)

    # crosstalk cost: short channel and setting, the byte's own neighbours, read at the sampling
    # instant and at the best phase
    short = lane_model.Link(results, "short", "short", "byte")
    short_eyes = short.pda_eyes()
    short_heights = short.pda_heights(LAUNCH_OFFSET)
    for pattern, opening in short_eyes.items():
        print("pda_short_%s_eye_mv = %.1f" % (pattern, short_heights[pattern] * 1e3))
        print("pda_short_%s_eye_best_phase_mv = %.1f" % (pattern, opening.height * 1e3))
    print("xtalk_cost_pct = %.2f" % (100 * (1 - short_heights["worst"] / short_heights["quiet"])))
    print("xtalk_cost_best_phase_pct = %.2f"
          % (100 * (1 - short_eyes["worst"].height / short_eyes["quiet"].height)))
    phases = short.sampling_phases(LAUNCH_OFFSET)
    print("pda_short_instant_after_best_ps = %.1f"
          % ((numpy.mean(list(phases.values())) - short_eyes["worst"].best) * lane_model.link.STEP * 1e12))

    # model lane: the transistor lane's bits, neighbours, start-up and codes
    data = bitstream.prbs7(16 * WORDS)
    neighbours = [bitstream.prbs7(len(data), state) for state in NEIGHBOUR_STATES]

    # the byte's worst pattern, and its rails
    supply_cost = 0.0
    jitter = 0.0
    if on_network:
        worst = lane_model.worst_pattern(results, data)
        print("note: worst pattern for the victim's eye: %s" % worst["name"])
        for index, (name, (height, width)) in enumerate(worst["scores"].items()):
            print("pattern%d_eye_mv = %.1f" % (index, height * 1e3))
        names = list(worst["scores"])
        print("worst_pattern_index = %d" % names.index(worst["name"]))
        noise = lane_model.supply_noise(results, data, worst["neighbours"], worst["others"],
                                        launch_offset=LAUNCH_OFFSET)
        print("supply_noise_mv = %.1f" % (noise["worst"] * 1e3))
        for part in ("near_vddq", "near_vdd", "far_vddq", "far_vdd"):
            print("supply_noise_%s_mv = %.1f" % (part, noise[part] * 1e3))
        largest = max(lane_model.supply_noise(results, data, candidate["neighbours"], candidate["others"],
                                              launch_offset=LAUNCH_OFFSET)["worst"]
                      for candidate in lane_model.pattern_candidates(data))
        print("supply_noise_all_patterns_mv = %.1f" % (largest * 1e3))
        _, ideal, _ = lane_eye(results, data, worst["neighbours"])
        _, on_rails, _ = lane_eye(results, data, worst["neighbours"], worst["others"], network=True)
        supply_cost = max(0.0, ideal.height - on_rails.height)
        print("eye_ideal_mv = %.1f" % (ideal.height * 1e3))
        print("eye_network_mv = %.1f" % (on_rails.height * 1e3))
        print("eye_supply_cost_mv = %.1f" % ((ideal.height - on_rails.height) * 1e3))
        print("eye_ideal_width_ui = %.3f" % ideal.width_ui)
        print("eye_network_width_ui = %.3f" % on_rails.width_ui)
        sensitivity = results["supply"]["sensitivity"]
        jitter = budget.supply_jitter(sensitivity, noise)
        print("supply_jitter_ps = %.2f" % (jitter * 1e12))

    # budgets and BER: long channel and setting, peak distortion at the sampling instant
    nominal = lane_model.Link(results, "long", "long", "byte")
    calibrated = lane_model.Link(results, "long", "long", "byte", weak_pulldown=True, strong_odt=True)
    long_eyes = nominal.pda_eyes()
    long_heights = nominal.pda_heights(LAUNCH_OFFSET)
    for pattern, opening in long_eyes.items():
        print("pda_long_%s_eye_mv = %.1f" % (pattern, long_heights[pattern] * 1e3))
        print("pda_long_%s_eye_best_phase_mv = %.1f" % (pattern, opening.height * 1e3))
        print("pda_long_%s_width_ui = %.3f" % (pattern, opening.width_ui))
    print_rows("vbudget_", budget.voltage_budget(nominal, calibrated, results, LAUNCH_OFFSET, supply_cost))
    rows, figures = budget.timing_budget(nominal, LAUNCH_OFFSET, corner.temp, STROBE_DELAY_TT, jitter)
    print_rows("tbudget_", rows)
    print("noise_mv_rms = %.3f" % (figures["noise_v"] * 1e3))
    print("jitter_ps_rms = %.2f" % (figures["jitter_s"] * 1e12))
    print("ber_log10 = %.1f" % figures["ber_log10"])
    for name in ("rise", "fall"):
        print("q_voltage_%s = %.1f" % (name, figures.get("q_voltage_" + name, 0.0)))
        print("q_timing_%s = %.1f" % (name, figures.get("q_timing_" + name, 0.0)))
    print("timing_margin_ui = %.3f" % (figures["margin_s"] / UI))

    # model lane on the transistor lane's bits and ideal rails
    link, opening, code = lane_eye(results, data, neighbours)
    print("far_low_v = %.4f" % link.far_low)
    print("far_high_v = %.4f" % link.far_high)
    print("vref_code = %d" % code)
    print("eye_height_mv = %.1f" % (opening.height * 1e3))
    print("eye_width_ui = %.3f" % opening.width_ui)
    instants = link.sampling_instants(len(data), LAUNCH_OFFSET)
    compared = instants[lane_model.SKIP_BITS:]
    offsets = compared - (opening.centre + numpy.arange(compared.size) * UI)
    print("sample_rise_offset_ps = %.1f" % (offsets[0::2].mean() * 1e12))
    print("sample_fall_offset_ps = %.1f" % (offsets[1::2].mean() * 1e12))

    # Vref training input: errors per word at each code
    errors = lane_model.vref_word_errors(results, data, neighbours, LAUNCH_OFFSET)
    passing = [index for index, count in enumerate(errors) if count == 0]
    print("vref_pass_codes = %d" % len(passing))
    if passing:
        print("vref_pass_first = %d" % passing[0])
        print("vref_pass_last = %d" % passing[-1])

    # one code of calibration error at both ends
    _, weak, weak_code = lane_eye(results, data, neighbours, weak_pulldown=True, strong_odt=True)
    print("dr6_pd_code = %d" % (results["pd_code"] - 1))
    print("dr6_odt_code = %d" % (results["pu_code"] + 1))
    print("dr6_vref_code = %d" % weak_code)
    print("dr6_eye_height_mv = %.1f" % (weak.height * 1e3))
    print("dr6_eye_width_ui = %.3f" % weak.width_ui)

    # energy per bit, short setting, supply charge of each block on transistors
    energy_cpu = ngspice.cpu_seconds()
    short_vref = vref_nearest(results["vref_levels_v"], (short.far_low + short.far_high) / 2)
    leak = results["supply"]["decap_figures"] if on_network else None
    spent = energy.measure(corner, folder, {"pd_code": results["pd_code"], "pu_code": results["pu_code"]},
                           short_vref, (short.far_low, short.far_high), leak)
    print_energy(spent, short_vref)
    print("energy_cpu_s = %.1f" % (ngspice.cpu_seconds() - energy_cpu))

    if pda_channel is not None:
        byte_table(results, pda_channel, pda_setting, corner.temp)

    print("bits_simulated = %d" % len(data))
    print("cpu_s = %.1f" % (ngspice.cpu_seconds() - started))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print("model failed: %s" % error, file=sys.stderr)
        sys.exit(1)

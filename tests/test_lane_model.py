"""Model lane from synthetic block results: checks, levels, superposition, sampling and word errors."""

import copy
import math

import numpy
import pytest

from model import bits as bitstream, channel, eye as eyes, link, lane_model

VDD = 1.2
UI = lane_model.UI


def linear_iv(ohm, pull_up):
    pad = numpy.linspace(0, VDD, 25)
    current = (VDD - pad) / ohm if pull_up else pad / ohm
    return {"pad_v": pad.tolist(), "current_a": current.tolist()}


def synthetic_blocks():
    """Linear 48 ohm driver and ODT, 200 fF pads, 50 ps edges, a 7-bit DAC from 0.24 V to VDDQ."""
    bias = [0.3, 0.6, 0.9, 1.2]
    return {
        "corner": "tt", "vdd": VDD, "setting": "long",
        "pd_code": 38, "pu_code": 38,
        "pd_table": [math.inf] + [240.0 * 38 / code for code in range(1, 64)],
        "pu_table": [math.inf] + [240.0 * 38 / code for code in range(1, 64)],
        "tx": {"rise_20_80_s": 50e-12, "fall_20_80_s": 50e-12, "clock_to_pad_s": 375e-12,
               "clock_to_pad_rise_s": 375e-12, "clock_to_pad_fall_s": 375e-12,
               "clock_to_pad_even_s": 375e-12, "clock_to_pad_odd_s": 375e-12,
               "clock_to_pad_assumed_s": 375e-12, "low_v": 0.6, "high_v": VDD,
               "far_ohm": 48.0, "far_farad": 200e-15},
        "driver_iv": {"nominal": {"low": linear_iv(48.0, False), "high": linear_iv(48.0, True)},
                      "pd_weak": {"low": linear_iv(49.3, False), "high": linear_iv(48.0, True)}},
        "odt_iv": {"long": linear_iv(48.0, True), "long_strong": linear_iv(46.8, True),
                   "short": linear_iv(240.0, True), "short_strong": linear_iv(234.0, True)},
        "pad": {"bias_v": bias, "esd_farad": [200e-15] * 4, "driver_farad": [200e-15] * 4,
                "odt_farad": {"long": [200e-15] * 4, "short": [200e-15] * 4}},
        "slicer_offset_v": {"rise": 0.0, "fall": 0.0},
        "strobe": {"delay_rise_s": 175.2e-12, "delay_fall_s": 175.2e-12, "duty_pct": 50.0},
        "vref_levels_v": numpy.linspace(0.24, VDD, 128).tolist(),
    }


@pytest.fixture(scope="module")
def blocks():
    return synthetic_blocks()


@pytest.fixture(scope="module")
def long_link(blocks):
    return lane_model.Link(blocks, "long", "long", "bench")


def test_levels_follow_the_dc_divider(long_link):
    line = channel.R_DC * channel.LONG_MM
    assert long_link.far_low == pytest.approx(VDD * (48 + line) / (96 + line), rel=1e-4)
    assert long_link.far_high == VDD
    assert long_link.source_ohm == pytest.approx(48.0, rel=1e-3)
    assert long_link.odt_ohm == pytest.approx(48.0, rel=1e-3)


def test_waveform_is_the_superposition_of_its_edges(long_link):
    # the lane built edge by edge against one FFT of the whole source waveform
    data = numpy.array([0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0], dtype=numpy.uint8)
    time_axis, voltage, _ = long_link.waveform(data)
    source = numpy.zeros(link.SAMPLES)
    edge = link.raised_cosine(long_link.edges["rise"]["duration"])
    for index in range(1, data.size):
        change = int(data[index]) - int(data[index - 1])
        if change:
            first = int(round(long_link.victim_start(index, "rise" if change > 0 else "fall",
                                                     lane_model.START) / link.STEP))
            source[first:first + edge.size] += change * edge
            source[first + edge.size:] += change
    _, far = link.transfer_on_grid(long_link.length_mm, long_link.lines)
    direct = numpy.fft.irfft(numpy.fft.rfft(source) * far[:, 1, 1], link.SAMPLES)[:time_axis.size]
    superposed = (voltage - long_link.far_low) / long_link.victim_scale
    assert numpy.max(numpy.abs(superposed - direct)) < 1e-6
    assert numpy.max(superposed) > 0.9 * long_link.gain


def test_neighbour_edge_adds_its_crosstalk(long_link):
    quiet = numpy.zeros(40, dtype=numpy.uint8)
    switching = quiet.copy()
    switching[20:] = 1
    _, alone, _ = long_link.waveform(quiet, [quiet, quiet])
    _, disturbed, _ = long_link.waveform(quiet, [switching, quiet])
    difference = disturbed - alone
    start = int(round((lane_model.START + 20 * UI - 40e-12) / link.STEP))
    expected = long_link.vddq * long_link.crosstalk[0][:difference.size - start]
    assert numpy.allclose(difference[start:], expected, atol=1e-9)
    assert numpy.allclose(difference[:start], 0.0)
    assert difference.min() < -1e-3


def test_model_lane_eye_is_open_and_centred(long_link):
    data = bitstream.prbs7(16 * 17)
    neighbours = [bitstream.prbs7(data.size, state) for state in (0x35, 0x4B)]
    time_axis, voltage, arrival = long_link.waveform(data, neighbours)
    centre = (long_link.far_low + long_link.far_high) / 2
    opening = eyes.eye(time_axis, voltage, data[16:], UI, arrival + 16 * UI, centre)
    assert 0.8 * long_link.swing < opening.height < long_link.swing
    assert opening.width_ui > 0.8
    assert abs(opening.phase_ui - 0.5) < 0.25


def test_sampling_instants_take_each_slicers_delay(blocks):
    unequal = copy.deepcopy(blocks)
    unequal["strobe"]["delay_fall_s"] = 225.2e-12
    even = lane_model.Link(blocks, "long", "long", "bench").sampling_instants(4, 137.3e-12)
    moved = lane_model.Link(unequal, "long", "long", "bench").sampling_instants(4, 137.3e-12)
    assert numpy.allclose(moved[0::2], even[0::2])
    assert numpy.allclose(moved[1::2] - even[1::2], 50e-12)
    assert numpy.allclose(numpy.diff(even), UI)


def test_word_errors_count_each_word_against_vref_and_offset():
    time_axis = numpy.arange(0, 40 * UI, 1e-12)
    data = numpy.tile(numpy.array([1, 0, 0, 1], dtype=numpy.uint8), 8)
    voltage = numpy.where(data[numpy.minimum((time_axis // UI).astype(int), data.size - 1)] == 1, 1.2, 0.9)
    instants = (numpy.arange(data.size) + 0.5) * UI
    levels = [0.8, 0.95, 1.05, 1.15, 1.25]
    offsets = {"rise": 0.0, "fall": 0.0}
    assert lane_model.word_errors(time_axis, voltage, data, instants, levels, offsets) == [8, 0, 0, 0, 8]
    # a rise slicer offset of +0.1 V moves its threshold up: at 1.15 V it now calls even ones zero
    shifted = {"rise": 0.1, "fall": 0.0}
    assert lane_model.word_errors(time_axis, voltage, data, instants, levels, shifted) == [4, 0, 0, 4, 8]


def test_vref_word_errors_pass_a_window_around_the_centre(blocks):
    data = bitstream.prbs7(16 * 17)
    neighbours = [bitstream.prbs7(data.size, state) for state in (0x35, 0x4B)]
    errors = lane_model.vref_word_errors(blocks, data, neighbours, 137.3e-12)
    assert len(errors) == 128 and all(isinstance(count, int) for count in errors)
    passing = [code for code, count in enumerate(errors) if count == 0]
    assert passing == list(range(passing[0], passing[-1] + 1))
    levels = numpy.asarray(blocks["vref_levels_v"])
    link_model = lane_model.Link(blocks, "long", "long", "bench")
    centre = int(numpy.argmin(numpy.abs(levels - (link_model.far_low + VDD) / 2)))
    assert passing[0] < centre < passing[-1]
    assert errors[0] > 0 and errors[-1] > 0


def test_fitted_edge_reproduces_the_measured_pad_edge():
    duration, _ = lane_model.fit_edge(50e-12, 48.0, 48.0, 0.0)
    assert duration == pytest.approx(50e-12 / link.RAISED_COSINE_20_80, rel=0.01)
    slower, to_pad = lane_model.fit_edge(50e-12, 48.0, 48.0, 1e-12)
    assert slower < duration
    pad = lane_model._pad_edge(slower, 48.0, 48.0, 1e-12)
    assert link.crossing(pad, 0.8) - link.crossing(pad, 0.2) == pytest.approx(50e-12, abs=0.5e-12)
    assert to_pad > slower / 2
    with pytest.raises(ValueError):
        lane_model.fit_edge(5e-12, 48.0, 48.0, 2e-12)


@pytest.mark.parametrize("damage", [
    lambda blocks: blocks.pop("strobe"),
    lambda blocks: blocks.pop("vref_levels_v"),
    lambda blocks: blocks["vref_levels_v"].pop(),
    lambda blocks: blocks["vref_levels_v"].__setitem__(5, float("nan")),
    lambda blocks: blocks["vref_levels_v"].reverse(),
    lambda blocks: blocks["tx"].__setitem__("rise_20_80_s", "fast"),
    lambda blocks: blocks["tx"].pop("clock_to_pad_even_s"),
    lambda blocks: blocks["slicer_offset_v"].pop("fall"),
    lambda blocks: blocks["odt_iv"].pop("short_strong"),
    lambda blocks: blocks["driver_iv"]["nominal"]["low"]["current_a"].pop(),
    lambda blocks: blocks["pad"]["odt_farad"]["long"].__setitem__(0, -1e-15),
    lambda blocks: blocks.__setitem__("pd_code", 0),
    lambda blocks: blocks.__setitem__("pu_code", 38.0),
    lambda blocks: blocks["pd_table"].pop(),
])
def test_missing_or_garbled_block_results_fail(blocks, damage):
    broken = copy.deepcopy(blocks)
    damage(broken)
    with pytest.raises(ValueError):
        lane_model.Link(broken, "long", "long", "bench")


def test_unknown_channel_setting_or_neighbours_fail(blocks):
    for arguments in (("medium", "long", "bench"), ("long", "open", "bench"), ("long", "long", "ideal")):
        with pytest.raises(ValueError):
            lane_model.Link(blocks, *arguments)


# supply network

def quiet_currents():
    """Supply currents of a byte that draws nothing: every template zero."""
    from model import supply
    period = supply.PERIOD_BITS * supply.UI_STEPS
    zero = {node: 0.0 for node in supply.TEMPLATE_NODES}
    waves = {node: [0.0] * 300 for node in supply.TEMPLATE_NODES}
    part = {node: [0.0] * period for node in supply.RECEIVE_NODES}
    return {"step_s": supply.STEP,
            "transmitter": {"pre_s": 100e-12, "static_low": dict(zero), "static_high": dict(zero),
                            "period": {node: [0.0] * period for node in supply.TEMPLATE_NODES},
                            "rise": copy.deepcopy(waves), "fall": copy.deepcopy(waves)},
            "receive": {"sampler": copy.deepcopy(part), "strobe_path": copy.deepcopy(part), "clock_s": 90e-12}}


def odt_currents(milliamps):
    """Each DQ draws milliamps from far VDDQ into near VSS while low, switching in 50 ps."""
    currents = quiet_currents()
    transmitter = currents["transmitter"]
    ramp = numpy.clip((numpy.arange(300) - 20) / 10.0, 0, 1) * milliamps * 1e-3
    transmitter["static_low"]["vddq_far"] = -milliamps * 1e-3
    transmitter["static_low"]["vss_near"] = milliamps * 1e-3
    transmitter["rise"]["vddq_far"] = ramp.tolist()
    transmitter["rise"]["vss_near"] = (-ramp).tolist()
    transmitter["fall"]["vddq_far"] = (-ramp).tolist()
    transmitter["fall"]["vss_near"] = ramp.tolist()
    return currents


def on_network(blocks, currents):
    powered = copy.deepcopy(blocks)
    powered["supply"] = {"currents": currents, "decap": {"vddq": (1e-9, 0.25), "vdd": (1e-9, 0.25)}}
    return powered


def test_network_off_keeps_the_old_lane_and_ignores_the_others(blocks):
    data = bitstream.prbs7(64)
    neighbours = [bitstream.prbs7(64, state) for state in (0x35, 0x4B)]
    _, before, _ = lane_model.lane(blocks, data, neighbours)
    _, after, _ = lane_model.lane(blocks, data, neighbours, others=[1 - bit for bit in data])
    assert numpy.array_equal(before, after)


def test_quiet_network_leaves_the_lane_as_it_was(blocks):
    data = bitstream.prbs7(64)
    neighbours = [bitstream.prbs7(64, state) for state in (0x35, 0x4B)]
    _, ideal, _ = lane_model.lane(blocks, data, neighbours)
    _, powered, _ = lane_model.lane(on_network(blocks, quiet_currents()), data, neighbours, others=data,
                                    supply=True)
    assert numpy.max(numpy.abs(powered - ideal)) < 1e-9


def test_slicer_shift_from_a_steady_far_vddq_drop(blocks):
    # far VDDQ held 10 mV low: the far pad moves by the ODT's share of the DC divider,
    # Vref by its ladder ratio, and the slicer sees the difference
    from model import supply
    model = lane_model.Link(blocks, "long", "long", "bench")
    count = 4000
    rails = {node: numpy.zeros(count) for node in supply.nodes()}
    rails["vddq_far"][:] = -0.010
    data = numpy.zeros(8, dtype=numpy.uint8)
    shift = model.supply_shift(data, rails)
    line = channel.R_DC * channel.LONG_MM
    pad = -0.010 * (48 + line) / (96 + line)
    vref = -0.010 * model.vref_fraction
    assert shift[-1] == pytest.approx(pad - vref, rel=0.01)
    # the near VSS 10 mV high while the victim is low lifts the pad by the source's share
    rails = {node: numpy.zeros(count) for node in supply.nodes()}
    rails["vss_near"][:] = 0.010
    assert model.supply_shift(data, rails)[-1] == pytest.approx(0.010 * 48 / (96 + line), rel=0.01)
    # and does nothing while the victim is high
    assert abs(model.supply_shift(numpy.ones(8, dtype=numpy.uint8), rails)[-1]) < 1e-6


def test_odt_current_of_the_byte_loads_the_far_rail(blocks):
    from model import supply
    powered = on_network(blocks, odt_currents(6.0))
    data = numpy.array([0] * 40 + [1] * 120, dtype=numpy.uint8)
    model = lane_model.Link(powered, "long", "long", "bench")
    time, rails = model.rails(data, [data, data], data, tail=30e-9)
    far = rails["vddq_far"] - rails["vss_far"]

    def settled(bit):
        return numpy.interp(lane_model.START + (bit + 0.5) * UI, time, far)

    # Eight DQs stop drawing 48 mA from far VDDQ into the near VSS bumps. The far VDDQ
    # path is 55 mohm and the shared VSS plane's vias 25 mohm, so the far rail rises 3.84 mV
    # once the package decap's ring (about 11 ns) has died down.
    assert settled(159) - settled(39) == pytest.approx(0.048 * 0.080, rel=0.02)
    noise = lane_model.supply_noise(powered, data, [data, data], data, skip=0)
    assert noise["far_vddq"] >= 0.048 * 0.080
    assert noise["worst"] == max(noise[key] for key in ("near_vddq", "near_vdd", "far_vddq", "far_vdd"))


def test_network_needs_its_currents_and_the_others(blocks):
    data = bitstream.prbs7(32)
    neighbours = [data, data]
    with pytest.raises(ValueError):
        lane_model.lane(blocks, data, neighbours, others=data, supply=True)
    powered = on_network(blocks, quiet_currents())
    with pytest.raises(ValueError):
        lane_model.lane(powered, data, neighbours, supply=True)
    with pytest.raises(ValueError):
        lane_model.lane(powered, data, neighbours, others=data[:-1], supply=True)
    with pytest.raises(ValueError):
        lane_model.lane(powered, data, neighbours, others=[2] * data.size, supply=True)


def test_pattern_candidates_hold_the_stated_set():
    data = bitstream.prbs7(48)
    candidates = {candidate["name"]: candidate for candidate in lane_model.pattern_candidates(data)}
    victim = [int(bit) for bit in data]
    prbs = [[int(bit) for bit in bitstream.prbs7(48, seed)] for seed in (0x35, 0x4B)]
    assert candidates["neighbours_prbs_others_equal"]["neighbours"] == prbs
    assert candidates["neighbours_prbs_others_inverted"]["others"] == [1 - bit for bit in victim]
    assert candidates["neighbours_prbs_others_held_low"]["others"] == [0] * 48
    assert candidates["neighbours_equal_others_prbs"]["neighbours"] == [victim, victim]
    assert candidates["neighbours_inverted_others_equal"]["neighbours"][0] == [1 - bit for bit in victim]
    assert len(candidates) == 15
    for candidate in candidates.values():
        assert all(type(bit) is int for bits in candidate["neighbours"] + [candidate["others"]] for bit in bits)


def test_pick_worst_takes_the_lowest_eye_in_either_order():
    assert lane_model.pick_worst([(0.30, 0.95), (0.28, 0.97)]) == 1
    assert lane_model.pick_worst([(0.28, 0.97), (0.30, 0.95)]) == 0
    assert lane_model.pick_worst([(0.28, 0.97), (0.28, 0.95)]) == 1
    assert lane_model.pick_worst([(0.28, 0.95), (0.28, 0.97)]) == 0
    with pytest.raises(ValueError):
        lane_model.pick_worst([])
    with pytest.raises(ValueError):
        lane_model.pick_worst([(float("nan"), 0.9)])


def test_worst_pattern_returns_plain_bits_as_long_as_the_data(blocks):
    powered = on_network(blocks, odt_currents(6.0))
    data = bitstream.prbs7(48)
    worst = lane_model.worst_pattern(powered, data)
    assert worst["name"] in worst["scores"]
    assert len(worst["others"]) == 48 and len(worst["neighbours"]) == 2
    assert all(len(bits) == 48 for bits in worst["neighbours"])
    heights = [height for height, _ in worst["scores"].values()]
    assert worst["scores"][worst["name"]][0] == min(heights)
    # inverted neighbours cost more than neighbours that follow the victim
    scores = worst["scores"]
    assert scores["neighbours_inverted_others_equal"][0] < scores["neighbours_equal_others_equal"][0]


def test_pda_heights_read_the_eye_at_the_sampling_instant(blocks):
    from model import pda
    model = lane_model.Link(blocks, "short", "short", "byte")
    eyes_of = model.pda_eyes()
    phases = model.sampling_phases(137.3e-12)
    heights = model.pda_heights(137.3e-12)
    for pattern, opening in eyes_of.items():
        expected = min(pda.height_at(opening, phase) for phase in phases.values())
        assert heights[pattern] == pytest.approx(expected)
        assert heights[pattern] <= opening.height + 1e-12

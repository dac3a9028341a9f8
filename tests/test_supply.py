"""Package network in the time domain, the byte's current templates and the rail noise."""

import copy

import numpy
import pytest

from model import supply

DECAP = {"vddq": (1e-9, 0.25), "vdd": (1e-9, 0.25)}
PERIOD = supply.PERIOD_BITS * supply.UI_STEPS


def zeros(length):
    return {node: [0.0] * length for node in supply.TEMPLATE_NODES}


def synthetic_currents(step_ma=6.0, pre_steps=40, length=400):
    """A transmitter that draws step_ma from far VDDQ into near VSS while low, with a 100 ps ramp at each edge."""
    ramp = numpy.clip((numpy.arange(length) - pre_steps) / 20.0, 0, 1)
    drawn = step_ma * 1e-3
    transmitter = {
        "pre_s": pre_steps * supply.STEP,
        "static_low": {node: 0.0 for node in supply.TEMPLATE_NODES},
        "static_high": {node: 0.0 for node in supply.TEMPLATE_NODES},
        "period": zeros(PERIOD),
        "rise": zeros(length),
        "fall": zeros(length),
    }
    transmitter["static_low"]["vddq_far"] = -drawn
    transmitter["static_low"]["vss_near"] = drawn
    transmitter["rise"]["vddq_far"] = (drawn * ramp).tolist()
    transmitter["rise"]["vss_near"] = (-drawn * ramp).tolist()
    transmitter["fall"]["vddq_far"] = (-drawn * ramp).tolist()
    transmitter["fall"]["vss_near"] = (drawn * ramp).tolist()
    part = {node: [0.0] * PERIOD for node in supply.RECEIVE_NODES}
    return {"step_s": supply.STEP, "transmitter": transmitter,
            "receive": {"sampler": copy.deepcopy(part), "strobe_path": copy.deepcopy(part), "clock_s": 100e-12}}


def test_dc_impedance_is_the_bumps_and_planes_in_series():
    names, impedance = supply.node_impedance([0.0], DECAP)
    index = {node: k for k, node in enumerate(names)}
    # four VDDQ bumps of 20 mohm, then the plane's 50 mohm to the board
    assert impedance[0, index["vddq_near"], index["vddq_near"]].real == pytest.approx(0.055, rel=1e-9)
    assert impedance[0, index["vdd_near"], index["vdd_near"]].real == pytest.approx(0.060, rel=1e-9)
    # both ends' VSS planes are one, so its two plane vias are in parallel
    assert impedance[0, index["pkg_vss"], index["pkg_vss"]].real == pytest.approx(0.025, rel=1e-9)


def test_port_impedance_agrees_with_the_node_impedance():
    frequency = [500e6]
    names, impedance = supply.node_impedance(frequency, DECAP)
    index = {node: k for k, node in enumerate(names)}
    plus, minus = index["vddq_far"], index["vss_far"]
    expected = (impedance[0, plus, plus] - impedance[0, plus, minus]
                - impedance[0, minus, plus] + impedance[0, minus, minus])
    assert supply.port_impedance(frequency, DECAP)[0, 2, 2] == pytest.approx(expected, rel=1e-9)


def test_drawn_current_lowers_the_rail_by_its_ir_drop():
    count = 2000
    injection = {node: numpy.zeros(count) for node in supply.TEMPLATE_NODES}
    injection["vddq_near"][:] = -0.1
    injection["vss_near"][:] = 0.1
    rails = supply.rail_voltages(injection, DECAP)
    difference = rails["vddq_near"] - rails["vss_near"]
    # VDDQ bumps and plane (55 mohm), then the VSS plane's two vias in parallel and the VSS bumps (30 mohm)
    assert numpy.allclose(difference, -0.1 * 0.085, atol=1e-9)
    assert numpy.allclose(rails["vddq_far"], 0.0, atol=1e-9)


def test_sine_current_gives_the_impedance_at_its_frequency():
    count = 40000
    frequency = 200e6
    time = numpy.arange(count) * supply.STEP
    current = 0.05 * numpy.sin(2 * numpy.pi * frequency * time)
    injection = {node: numpy.zeros(count) for node in supply.TEMPLATE_NODES}
    injection["vdd_far"] = -current
    injection["vss_far"] = current
    rails = supply.rail_voltages(injection, DECAP)
    late = slice(count // 2, None)
    amplitude = numpy.ptp((rails["vdd_far"] - rails["vss_far"])[late]) / 2
    expected = 0.05 * abs(supply.port_impedance([frequency], DECAP)[0, 3, 3])
    assert amplitude == pytest.approx(expected, rel=0.02)


def test_unbalanced_or_garbled_injection_fails():
    injection = {node: numpy.zeros(100) for node in supply.TEMPLATE_NODES}
    injection["vddq_near"][50:] = -0.1
    with pytest.raises(ValueError):
        supply.rail_voltages(injection, DECAP)
    short = {node: numpy.zeros(100) for node in supply.TEMPLATE_NODES}
    short["line"] = numpy.zeros(99)
    with pytest.raises(ValueError):
        supply.rail_voltages(short, DECAP)
    missing = {node: numpy.zeros(100) for node in supply.TEMPLATE_NODES[1:]}
    with pytest.raises(ValueError):
        supply.rail_voltages(missing, DECAP)


@pytest.mark.parametrize("decap", [{"vddq": (1e-9, 0.25)}, {"vddq": (0.0, 0.25), "vdd": (1e-9, 0.25)},
                                   {"vddq": (1e-9, -0.1), "vdd": (1e-9, 0.25)},
                                   {"vddq": ("1n", 0.25), "vdd": (1e-9, 0.25)}])
def test_garbled_decap_fails(decap):
    with pytest.raises(ValueError):
        supply.node_impedance([1e9], decap)


def test_decap_figures_take_the_decap_benchs_keys():
    figures = {"vddq_f": 1.1e-9, "vddq_esr_ohm": 0.24, "vdd_f": 1.2e-9, "vdd_esr_ohm": 0.26}
    assert supply.decap_from_figures(figures) == {"vddq": (1.1e-9, 0.24), "vdd": (1.2e-9, 0.26)}
    with pytest.raises(ValueError):
        supply.decap_from_figures({"vddq_f": 1e-9, "vddq_esr_ohm": 0.25})


def test_transmitter_injection_places_each_edge_and_holds_its_state():
    currents = supply.check_currents(synthetic_currents())
    count = 3000
    bits = [0, 0, 1, 1, 1, 0, 0, 0]
    t_bit0 = 2e-9
    injection = supply.transmitter_injection(currents, bits, t_bit0, count, weight=5)
    drawn = -injection["vddq_far"]
    rise = int(round((t_bit0 + 2 * supply.UI) / supply.STEP))
    fall = int(round((t_bit0 + 5 * supply.UI) / supply.STEP))
    assert drawn[rise - 5] == pytest.approx(0.030)
    assert drawn[rise + 25] == pytest.approx(0.0)
    assert drawn[fall + 25] == pytest.approx(0.030)
    assert drawn[rise + 10] == pytest.approx(0.015)
    assert numpy.allclose(injection["vss_near"], -injection["vddq_far"])


def test_transmitter_injection_follows_the_clock_period():
    currents = synthetic_currents()
    currents["transmitter"]["period"]["vdd_near"] = [-1e-3] + [0.0] * (PERIOD - 1)
    currents["transmitter"]["period"]["vss_near"] = [1e-3] + [0.0] * (PERIOD - 1)
    supply.check_currents(currents)
    t_bit0 = 100 * supply.STEP
    injection = supply.transmitter_injection(currents, [1, 1, 1, 1], t_bit0, 1200)
    pulses = numpy.flatnonzero(injection["vdd_near"] < -0.5e-3)
    assert pulses.tolist() == [100, 100 + PERIOD, 100 + 2 * PERIOD]


def test_receive_injection_starts_its_period_before_the_slicer_clock():
    currents = synthetic_currents()
    currents["receive"]["sampler"]["vdd_far"] = [-1e-3] + [0.0] * (PERIOD - 1)
    currents["receive"]["sampler"]["vss_far"] = [1e-3] + [0.0] * (PERIOD - 1)
    supply.check_currents(currents)
    injection = supply.receive_injection(currents, 600 * supply.STEP, 1200, samplers=8)
    # clock_s is 100 ps, 20 samples
    pulses = numpy.flatnonzero(injection["vdd_far"] < 0)
    assert pulses.tolist() == [80, 80 + PERIOD, 80 + 2 * PERIOD]
    assert injection["vdd_far"][80] == pytest.approx(-8e-3)


@pytest.mark.parametrize("damage", [
    lambda currents: currents.__setitem__("step_s", 1e-12),
    lambda currents: currents["transmitter"]["rise"].pop("line"),
    lambda currents: currents["transmitter"]["fall"]["vss_near"].pop(),
    lambda currents: currents["transmitter"]["period"]["vdd_near"].append(0.0),
    lambda currents: currents["transmitter"]["static_low"].__setitem__("vddq_far", -1.0),
    lambda currents: currents["transmitter"]["rise"]["vddq_far"].__setitem__(3, float("nan")),
    lambda currents: currents["transmitter"].__setitem__("pre_s", -1e-12),
    lambda currents: currents["receive"].pop("strobe_path"),
    lambda currents: currents["receive"].__setitem__("clock_s", "late"),
    lambda currents: currents.pop("transmitter"),
])
def test_missing_or_garbled_currents_fail(damage):
    currents = synthetic_currents()
    damage(currents)
    with pytest.raises(ValueError):
        supply.check_currents(currents)


def test_rail_noise_is_the_peak_to_peak_of_each_rail_against_its_vss():
    count = 100
    voltages = {node: numpy.zeros(count) for node in supply.nodes()}
    voltages["vddq_near"][40] = -0.030
    voltages["vss_near"][60] = 0.010
    voltages["vdd_far"][10] = 0.020
    voltages["vss_far"][:] = 0.5
    noise = supply.rail_noise(voltages)
    assert noise["near_vddq"] == pytest.approx(0.030)
    assert noise["near_vdd"] == pytest.approx(0.010)
    assert noise["far_vdd"] == pytest.approx(0.020)
    assert noise["far_vddq"] == pytest.approx(0.0)
    assert supply.rail_noise(voltages, start=50)["near_vddq"] == pytest.approx(0.010)


def test_filtered_keeps_its_first_value_and_scales():
    size = supply.grid_size(500)
    signal = numpy.concatenate([numpy.full(200, 0.2), numpy.full(300, -0.1)])
    half = numpy.full(size // 2 + 1, 0.5, dtype=complex)
    assert numpy.allclose(supply.filtered(signal, half, size), signal / 2, atol=1e-12)
    with pytest.raises(ValueError):
        supply.filtered(signal, half[:-1], size)


def test_vref_follows_the_ladder_at_dc_and_the_split_decap_above():
    low, high = supply.vref_transfer([0.0, 5e9], 0.87)
    assert low == pytest.approx(0.87)
    assert abs(high) == pytest.approx(0.75, abs=1e-3)
    with pytest.raises(ValueError):
        supply.vref_transfer([1e9], 1.2)


def test_rail_voltages_are_the_sum_of_each_sources_response():
    # the transform of the summed spectra equals the sum of each node pair's response, by superposition
    count = 3000
    generator = numpy.random.default_rng(7)
    injection = {node: numpy.cumsum(generator.normal(0, 1e-4, count)) for node in supply.TEMPLATE_NODES}
    injection["vss_far"] = -sum(wave for node, wave in injection.items() if node != "vss_far")
    rails = supply.rail_voltages(injection, DECAP)
    size = supply.grid_size(count)
    names, impedance = supply._grid_impedance(DECAP, size)
    index = {node: k for k, node in enumerate(names)}
    for node in names:
        expected = numpy.zeros(count)
        for source, wave in injection.items():
            column = index[supply.network_node(source)]
            initial, steps = supply._steps(wave)
            spectrum = numpy.fft.rfft(steps, size)
            expected += initial * impedance[0, index[node], column].real
            expected += numpy.cumsum(numpy.fft.irfft(impedance[:, index[node], column] * spectrum, size))[:count]
        assert numpy.allclose(rails[node], expected, rtol=1e-9, atol=1e-12)


def test_rail_voltages_tell_the_sources_apart():
    # 100 mA into one die's rails drops most across that die's own bumps and planes
    count = 2000
    drops = {}
    for rail, ground in (("vddq_near", "vss_near"), ("vdd_far", "vss_far")):
        injection = {node: numpy.zeros(count) for node in supply.TEMPLATE_NODES}
        injection[rail][:] = -0.1
        injection[ground][:] = 0.1
        rails = supply.rail_voltages(injection, DECAP)
        drops[rail] = {"vddq_near": float((rails["vddq_near"] - rails["vss_near"])[-1]),
                       "vdd_far": float((rails["vdd_far"] - rails["vss_far"])[-1])}
    assert drops["vddq_near"]["vddq_near"] == pytest.approx(-0.0085, abs=1e-6)
    assert drops["vdd_far"]["vdd_far"] == pytest.approx(-0.009, abs=1e-6)
    assert -0.004 < drops["vddq_near"]["vdd_far"] < 0
    assert -0.004 < drops["vdd_far"]["vddq_near"] < 0

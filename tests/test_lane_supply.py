"""The lane's supply network: the SPICE network against its Python twin, rail noise, neighbours, cost."""

import subprocess

import numpy
import pytest

from benches import lane, ngspice
from model import supply

DECAP = {"vddq": (1.0e-9, 0.25), "vdd": (1.2e-9, 0.3)}


def spice_impedance(tmp_path, frequency, port):
    """ngspice AC impedance of one die supply port of the network with an ideal decap at each end."""
    ends = [(end, rail) for end in supply.ENDS for rail in supply.SUPPLIES]
    end, rail = ends[port]
    plus, minus = supply.die_rail(end, rail), supply.die_rail(end, "vss")
    rails = " ".join(supply.die_rail(e, r) for e in supply.ENDS for r in ("vddq", "vdd", "vss"))
    lines = ["* network impedance", supply.network_subckt("net").strip(),
             "xnet %s pkg_vss board_vddq board_vdd net" % rails,
             "vq board_vddq 0 0", "vd board_vdd 0 0"]
    for e in supply.ENDS:
        for r, (farad, ohm) in DECAP.items():
            lines += ["rd_%s_%s %s mid_%s_%s %g" % (r, e, supply.die_rail(e, r), r, e, ohm),
                      "cd_%s_%s mid_%s_%s %s %g" % (r, e, r, e, supply.die_rail(e, "vss"), farad)]
    lines += ["iport %s %s dc 0 ac 1" % (minus, plus),
              ".control", "ac lin 1 %g %g" % (frequency, frequency),
              "let zr = real(v(%s) - v(%s))" % (plus, minus),
              "let zi = imag(v(%s) - v(%s))" % (plus, minus),
              "print zr zi", ".endc", ".end"]
    deck = tmp_path / "net.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60).stdout
    values = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("zr", "zi"):
            values[words[0]] = float(words[1])
    return values["zr"] + 1j * values["zi"]


@pytest.mark.parametrize("port", [0, 1, 2, 3])
def test_spice_network_matches_its_python_impedance(tmp_path, port):
    for frequency in (100e6, 450e6, 2e9):
        expected = supply.port_impedance([frequency], DECAP)[0, port, port]
        assert spice_impedance(tmp_path, frequency, port) == pytest.approx(expected, rel=1e-3)


def test_network_values_per_end():
    rows = {row[0]: row for row in supply.branches()}
    # four VDDQ bumps of 100 pH and 20 mohm in parallel
    assert rows["bump_vddq_near"][3:5] == pytest.approx((5e-3, 25e-12))
    assert rows["bump_vdd_far"][3:5] == pytest.approx((10e-3, 50e-12))
    assert rows["bump_vss_near"][2] == rows["bump_vss_far"][2] == "pkg_vss"
    assert rows["pkgcap_vddq_near"][3:] == pytest.approx((5e-3, 100e-12, 10e-9))
    assert rows["plane_vss_far"][1:3] == ("pkg_vss", "0")


def test_decap_damps_the_resonance():
    frequencies = numpy.logspace(7, 10, 600)
    damped = numpy.abs(supply.port_impedance(frequencies, {"vddq": (1e-9, 0.25), "vdd": (1e-9, 0.25)})[:, 0, 0])
    small = numpy.abs(supply.port_impedance(frequencies, {"vddq": (300e-12, 0.01), "vdd": (300e-12, 0.01)})[:, 0, 0])
    assert damped.max() < 0.6
    assert small.max() > 4 * damped.max()
    # 300 pF against the loop of about 130 pH rings near the strobe frequency
    assert 0.6e9 < frequencies[numpy.argmax(small)] < 1.1e9


def test_network_rejects_a_missing_decap():
    with pytest.raises(ValueError):
        supply.port_impedance([1e9], {"vddq": (0.0, 0.25), "vdd": (1e-9, 0.25)})
    with pytest.raises(ValueError):
        supply.die_rail("middle", "vdd")


def rails(time_axis, near_vddq, far_vdd):
    flat = numpy.zeros_like(time_axis)
    return {lane.NEAR["vddq"]: 1.2 + near_vddq, lane.NEAR["vdd"]: 1.2 + flat, lane.NEAR["vss"]: flat,
            lane.FAR["vddq"]: 1.2 + flat, lane.FAR["vdd"]: 1.2 + far_vdd, lane.FAR["vss"]: flat - far_vdd / 2}


def test_rail_noise_peak_to_peak_in_window():
    time_axis = numpy.linspace(0, 10e-9, 10001)
    ring = 0.010 * numpy.sin(2 * numpy.pi * 1e9 * time_axis)
    step = numpy.where(time_axis > 5e-9, 0.004, 0.0)
    noise = lane.rail_noise(time_axis, rails(time_axis, ring, step), 1e-9, 9e-9)
    assert noise["near_vddq"] == pytest.approx(0.020, rel=1e-3)
    # far VDD rises while far VSS falls, so VDD-VSS moves by one and a half times the step
    assert noise["far_vdd"] == pytest.approx(0.006, rel=1e-6)
    assert noise["near_vdd"] == pytest.approx(0.0, abs=1e-12)
    # a glitch outside the window is not counted
    spike = ring.copy()
    spike[50] = 0.5
    assert lane.rail_noise(time_axis, rails(time_axis, spike, step), 1e-9, 9e-9)["near_vddq"] == \
        pytest.approx(0.020, rel=1e-3)


def test_rail_noise_worst_is_either_end():
    time_axis = numpy.linspace(0, 10e-9, 1001)
    small = 0.002 * numpy.sin(2 * numpy.pi * 1e9 * time_axis)
    large = 0.030 * numpy.sin(2 * numpy.pi * 1e9 * time_axis)
    first = lane.rail_noise(time_axis, rails(time_axis, small, large), 1e-9, 9e-9)
    second = lane.rail_noise(time_axis, rails(time_axis, large, small), 1e-9, 9e-9)
    # far VSS moves against far VDD by half, so far VDD-VSS is 1.5 x 60 mV
    assert max(first.values()) == pytest.approx(0.090, rel=0.02)
    assert max(second.values()) == pytest.approx(0.060, rel=0.02)
    assert max(first, key=first.get) == "far_vdd"
    assert max(second, key=second.get) == "near_vddq"


def test_rail_noise_rejects_bad_input():
    time_axis = numpy.linspace(0, 10e-9, 101)
    flat = numpy.zeros_like(time_axis)
    with pytest.raises(ValueError):
        lane.rail_noise(time_axis, rails(time_axis, flat, flat), 5e-9, 20e-9)
    broken = flat.copy()
    broken[50] = numpy.nan
    with pytest.raises(ValueError):
        lane.rail_noise(time_axis, rails(time_axis, broken, flat), 1e-9, 9e-9)
    with pytest.raises(KeyError):
        lane.rail_noise(time_axis, {lane.NEAR["vddq"]: flat}, 1e-9, 9e-9)


def test_evaluations_count_devices_points_and_iterations():
    statistics = {"time_points": 30000, "rejected_points": 10000, "iterations": 160000}
    assert lane.iterations_per_point(statistics) == pytest.approx(4.0)
    # every Newton iteration loads every device once: 700 x 160000 over 272 bits
    assert lane.evaluations_per_bit(700, statistics, 272) == pytest.approx(700 * 160000 / 272)
    with pytest.raises(ValueError):
        lane.evaluations_per_bit(700, {"time_points": 0, "rejected_points": 0, "iterations": 0}, 272)
    with pytest.raises(ValueError):
        lane.evaluations_per_bit(0, statistics, 272)


def test_neighbour_draws_from_the_die_rails():
    text = lane.bench_driver("left", [0, 1, 1, 0], 1e-9, "left_near", "left_far", "long")
    up = next(line for line in text.splitlines() if line.startswith("bleft_up"))
    down = next(line for line in text.splitlines() if line.startswith("bleft_down"))
    odt = next(line for line in text.splitlines() if line.startswith("rleft_odt"))
    assert up.split()[1:3] == [lane.NEAR["vddq"], "left_near"]
    assert down.split()[1:3] == ["left_near", lane.NEAR["vss"]]
    assert odt.split()[1:4] == ["left_far", lane.FAR["vddq"], "48"]
    # the level source ramps 0 to 1 over the neighbour's edge, centred on bit 1's start
    level = next(line for line in text.splitlines() if line.startswith("vleft"))
    assert "1.0000e-09" not in level and "1.5850e-09 0" in level and "1.6650e-09 1" in level


def test_code_nets_follow_the_rails():
    assert ngspice.code_nets(5, 4, "vdd_far", "vss_far") == "vss_far vdd_far vss_far vdd_far"
    assert lane.odt_nets(1, "vdd_far", "vss_far") == "vdd_far vss_far"
    assert lane.odt_nets(5) == "vdd vdd"


def gaussian_template(step, pre, charge, centre, width):
    time_axis = numpy.arange(400) * step - pre
    shape = numpy.exp(-0.5 * ((time_axis - centre) / width) ** 2)
    return -(charge * shape / (shape.sum() * step))


def test_edge_pulse_keeps_charge_and_peak_time():
    step, pre = 5e-12, 1e-9
    template = gaussian_template(step, pre, 2e-12, 60e-12, 20e-12)
    start, top, end, peak = lane.edge_pulse(template, step, pre)
    assert peak * (end - start) / 2 == pytest.approx(2e-12, rel=1e-6)
    assert top == pytest.approx(60e-12, abs=step)
    assert peak == pytest.approx(2e-12 / (20e-12 * numpy.sqrt(2 * numpy.pi)), rel=0.01)
    # twice the charge at the same width doubles the peak, not the width
    doubled = lane.edge_pulse(2 * template, step, pre)
    assert doubled[3] == pytest.approx(2 * peak) and doubled[2] - doubled[0] == pytest.approx(end - start)


def test_edge_pulse_rejects_a_template_that_gives_charge_back():
    step, pre = 5e-12, 1e-9
    with pytest.raises(ValueError):
        lane.edge_pulse(-gaussian_template(step, pre, 2e-12, 60e-12, 20e-12), step, pre)
    with pytest.raises(ValueError):
        lane.edge_pulse([0.0, numpy.nan, 0.0], step, pre)


def test_neighbour_supply_draws_a_pulse_at_each_edge_of_its_direction():
    step, pre = 5e-12, 1e-9
    transmitter = {"pre_s": pre,
                   "rise": {"vdd_near": gaussian_template(step, pre, 3e-12, 50e-12, 20e-12)},
                   "fall": {"vdd_near": gaussian_template(step, pre, 1e-12, 80e-12, 20e-12)}}
    text, pulses = lane.neighbour_supply("left", [0, 1, 1, 0, 0], 10e-9, transmitter, step)
    cards = {line.split()[0]: line.split() for line in text.splitlines()}
    # one ampere a volt from the near die's VDD to its VSS, behind a 20 ps RC
    assert cards["gleft_vdd"][1:] == [lane.NEAR["vdd"], lane.NEAR["vss"], "left_vdd_smooth", "0", "1"]
    assert cards["rleft_vdd"][3] == "1k" and cards["cleft_vdd"][3] == "20f"
    words = cards["vleft_vdd"]
    assert words[1:3] == ["left_vdd_shape", "0"]
    values = [float(word) for word in " ".join(words[3:])[4:-1].split()]
    times, currents = values[0::2], values[1::2]
    assert times == sorted(times)
    # a rise at bit 1 and a fall at bit 3, each peaking at its own template's time
    peaks = [time for time, current in zip(times, currents) if current > 0]
    assert peaks == pytest.approx([10e-9 + lane.UI + pulses["rise"][1], 10e-9 + 3 * lane.UI + pulses["fall"][1]])
    assert max(currents) == pytest.approx(pulses["rise"][3], rel=1e-5)


PARENT = """* a parent around a leaf
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt inner a b
x1 a mid leaf m=2
r2 mid b 500
c1 mid b 2f ; wire estimate
b1 g 0 v = v(a) > 0.5 ? 1 : 0
.ends inner
.subckt outer a b
xin a b inner
.ends outer
"""


def test_scaled_parents_multiply_leaves_and_passives():
    text = lane.scaled_parents([PARENT], ["outer", "inner"], 5)
    lines = text.splitlines()
    assert ".subckt outer_x5 a b" in lines and ".subckt inner_x5 a b" in lines
    assert "xin a b inner_x5" in lines
    assert "x1 a mid leaf m=10" in lines
    assert "r2 mid b 100" in lines and "c1 mid b 1e-14" in lines
    assert any(line.startswith("b1 g 0") for line in lines)
    assert ".subckt leaf" not in text


def test_scaled_parent_draws_five_times_the_current(tmp_path):
    deck = tmp_path / "scaled.sp"
    deck.write_text(PARENT + lane.scaled_parents([PARENT], ["outer", "inner"], 5)
                    + "v1 one 0 1\nv2 five 0 1\nx1 one 0 outer\nx5 five 0 outer_x5\n"
                      ".control\nop\nprint i(v1) i(v2)\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60).stdout
    currents = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(v1)", "i(v2)"):
            currents[words[0]] = float(words[1])
    # leaf at m=2 with 500 ohm makes 1 kohm; the copy is 200 ohm
    assert currents["i(v1)"] == pytest.approx(-1e-3, rel=1e-6)
    assert currents["i(v2)"] == pytest.approx(-5e-3, rel=1e-6)


def test_scaled_parents_refuse_what_they_cannot_scale():
    with pytest.raises(ValueError):
        lane.scaled_parents([PARENT.replace("xin a b inner", "xin a b inner m=2")], ["outer", "inner"], 5)
    with pytest.raises(ValueError):
        lane.scaled_parents([PARENT.replace("r2 mid b 500", "l2 mid b 1n")], ["inner"], 5)
    with pytest.raises(ValueError):
        lane.scaled_parents([PARENT], ["nothing"], 5)
    with pytest.raises(ValueError):
        lane.scaled_parents([PARENT], ["inner"], 0)


def test_held_code_buffers_replace_each_pair_by_a_source():
    source = (lane.CIRCUITS / "tx_dq.spice").read_text()
    held = lane.held_code_buffers(source, ["tx_dq", "tx_out"])
    lines = held.splitlines()
    sources = [line for line in lines if line.startswith("Bpu_local")]
    assert len(sources) == 6
    assert "Bpu_local5 pu_local5 vss v = v(pu_code5, vss) > v(vdd, vss) / 2 ? v(vdd, vss) : 0" in sources
    assert not any("pu_codeb" in line for line in lines)
    assert any(line.startswith("Xout ") and line.endswith(" tx_out_held") for line in lines)
    # every other device of tx_out stays, the 24 pair devices go
    def devices(text):
        return sum(1 for line in lane._cards(text) if line.split()[0].upper().startswith("X"))
    assert devices(source) - devices(held) == 24
    with pytest.raises(ValueError):
        lane.held_code_buffers(PARENT, ["inner"])


def test_each_package_inductance_has_its_shunt():
    lines = [line.split() for line in supply.network_subckt("net").splitlines()]
    inductors = {(words[1], words[2]) for words in lines if words[0].startswith("L")}
    shunts = {(words[1], words[2]): float(words[3]) for words in lines if words[0].startswith("Rshunt_")}
    assert len(inductors) == len(supply.branches()) == 16
    assert set(shunts) == inductors
    assert set(shunts.values()) == {supply.INDUCTOR_SHUNT}


def test_inductor_shunt_barely_moves_the_supply_impedance(monkeypatch):
    frequencies = [100e6, 800e6, 2e9]
    shunted = supply.port_impedance(frequencies, DECAP)
    monkeypatch.setattr(supply, "INDUCTOR_SHUNT", 1e12)
    bare = supply.port_impedance(frequencies, DECAP)
    assert numpy.max(numpy.abs(shunted - bare) / numpy.abs(bare)) < 0.02
    # a shunt of 10 ohm would damp the planes by several per cent at the strobe frequency
    monkeypatch.setattr(supply, "INDUCTOR_SHUNT", 10.0)
    damped = supply.port_impedance(frequencies, DECAP)
    assert numpy.max(numpy.abs(damped - bare) / numpy.abs(bare)) > 0.05


def test_neighbour_sources_without_breakpoints_keep_their_corners(tmp_path):
    bits = [0, 1, 1, 0, 1]
    with_breaks = lane.bench_driver("left", bits, 1e-9, "left_near", "left_far", "long")
    without = lane.bench_driver("left", bits, 1e-9, "left_near", "left_far", "long", breakpoints=False)
    pwl = next(line for line in with_breaks.splitlines() if line.startswith("vleft "))
    behavioural = next(line for line in without.splitlines() if line.startswith("bleft "))
    assert not any(line.startswith("vleft ") for line in without.splitlines())
    corners = pwl.split("pwl(")[1].rstrip(")").split()
    values = behavioural.split("pwl(time, ")[1].rstrip(")").split(", ")
    assert [float(value) for value in values[:-2]] == [float(value) for value in corners]
    # a last corner a second on holds the final level, which pwl() would otherwise extrapolate
    assert float(values[-2]) == pytest.approx(float(corners[-2]) + 1.0)
    assert float(values[-1]) == float(corners[-1])
    assert behavioural.split()[1:3] == ["left_level", "0"]
    # the same corners in ngspice: the level is 0.5 halfway through each ramp
    deck = tmp_path / "level.sp"
    deck.write_text("* neighbour level\n%s\nrload left_level 0 1k\n.control\ntran 1p 6n\n"
                    "meas tran up when v(left_level)=0.5 rise=1\nmeas tran down when v(left_level)=0.5 fall=1\n"
                    "meas tran last find v(left_level) at=5.9n\n.endc\n.end\n" % behavioural)
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    values = ngspice.printed(log.stdout, ["up", "down", "last"])
    assert values["last"] == pytest.approx(1.0, abs=1e-9)
    assert values["up"] == pytest.approx(1e-9 + lane.UI, abs=0.5e-12)
    assert values["down"] == pytest.approx(1e-9 + 3 * lane.UI, abs=0.5e-12)

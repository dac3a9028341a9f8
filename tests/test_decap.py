"""Decap bench: impedance, leakage, resonance and area, without the PDK."""

import math

import pytest

from benches import decap, ngspice

OMEGA = 2 * math.pi * decap.FREQUENCY
AREA = 3e-7


class FakeCorner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


def series_admittance(farad, ohm):
    return 1 / (ohm + 1 / (1j * OMEGA * farad))


def log_text(vddq=(1.1e-9, 0.25), vdd=(1.2e-9, 0.22), branches=(-7.5e-6, -8.0e-6),
             frequency=decap.FREQUENCY, other=(0.0, 0.0), drop=None):
    lines = ["vddq_branch = %.10e" % branches[0], "vdd_branch = %.10e" % branches[1]]
    for rail, (farad, ohm), stray in (("vddq", vddq, other[0]), ("vdd", vdd, other[1])):
        admittance = series_admittance(farad, ohm)
        lines += ["%s_f = %.10e" % (rail, frequency),
                  "%s_y_re = %.10e" % (rail, admittance.real),
                  "%s_y_im = %.10e" % (rail, admittance.imag),
                  "%s_other = %.10e" % (rail, stray)]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


# impedance

@pytest.mark.parametrize("farad, ohm", [(1e-9, 0.25), (2e-9, 0.25), (1e-9, 0.5), (300e-12, 0.0)])
def test_series_rc_returns_known_values(farad, ohm):
    found_farad, found_ohm = decap.series_rc(series_admittance(farad, ohm), decap.FREQUENCY)
    assert found_farad == pytest.approx(farad, rel=1e-9)
    assert found_ohm == pytest.approx(ohm, rel=1e-9, abs=1e-12)


def test_series_rc_at_wrong_frequency_misreads():
    farad, _ = decap.series_rc(series_admittance(1e-9, 0.25), decap.FREQUENCY / 2)
    assert farad == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize("admittance", [1 / (0.25 + 1j * OMEGA * 1e-9), 0j, complex(math.nan, 1.0)])
def test_series_rc_refuses_what_is_not_a_capacitor(admittance):
    with pytest.raises(ngspice.SimulationError):
        decap.series_rc(admittance, decap.FREQUENCY)


# leakage

def test_leakage_is_current_out_of_the_source():
    assert decap.leakage(-7.5e-6, "vddq") == pytest.approx(7.5e-6)


def test_leakage_into_the_source_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.leakage(2e-6, "vdd")


def test_leakage_noise_reads_zero():
    assert decap.leakage(1e-12, "vdd") == 0.0


def test_leakage_not_a_number_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.leakage(math.nan, "vdd")


# resonance with the package loop

def test_resonance_of_a_lightly_damped_decap():
    frequency, peak = decap.package_resonance(1e-9, 0.02)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(decap.PACKAGE_LOOP * 1e-9)), rel=0.01)
    assert peak == pytest.approx(decap.PACKAGE_LOOP / (0.02 * 1e-9), rel=0.03)


def test_damping_lowers_the_peak():
    light = decap.package_resonance(1e-9, 0.05)[1]
    damped = decap.package_resonance(1e-9, 0.25)[1]
    assert damped < light / 3


def test_resonance_needs_a_capacitor():
    with pytest.raises(ValueError):
        decap.package_resonance(0.0, 0.25)


# figures from a log

def test_figures_from_a_log():
    result = decap.figures(log_text(), 1.2, AREA)
    assert result["vddq_f"] == pytest.approx(1.1e-9, rel=1e-6)
    assert result["vdd_f"] == pytest.approx(1.2e-9, rel=1e-6)
    assert result["vddq_esr_ohm"] == pytest.approx(0.25, rel=1e-6)
    assert result["vdd_esr_ohm"] == pytest.approx(0.22, rel=1e-6)
    assert result["leak_vddq_a"] == pytest.approx(7.5e-6)
    assert result["leak_vdd_a"] == pytest.approx(8.0e-6)
    assert result["leak_a"] == pytest.approx(15.5e-6)
    assert result["leak_j_per_bit"] == pytest.approx(15.5e-6 * 1.2 / 12.8e9)
    assert result["area_m2"] == AREA


@pytest.mark.parametrize("vddq, vdd, worst", [
    ((1.0e-9, 0.2), (1.5e-9, 0.3), "vddq"),
    ((1.5e-9, 0.3), (1.0e-9, 0.2), "vdd"),
])
def test_figures_take_the_higher_peak_in_either_order(vddq, vdd, worst):
    result = decap.figures(log_text(vddq=vddq, vdd=vdd), 1.2, AREA)
    expected = decap.package_resonance(*(vddq if worst == "vddq" else vdd))
    assert result["peak_rail"] == worst
    assert result["peak_ohm"] == pytest.approx(expected[1])
    assert result["resonance_hz"] == pytest.approx(expected[0])


@pytest.mark.parametrize("drop", ["vddq_branch", "vdd_y_im", "vddq_f", "vdd_other"])
def test_missing_value_fails(drop):
    with pytest.raises(ngspice.SimulationError):
        decap.figures(log_text(drop=drop), 1.2, AREA)


def test_garbled_value_fails():
    log = log_text().replace("vddq_y_re = ", "vddq_y_re = nan")
    with pytest.raises(ngspice.SimulationError):
        decap.figures(log, 1.2, AREA)


def test_run_at_another_frequency_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.figures(log_text(frequency=1e9), 1.2, AREA)


def test_stale_plot_with_the_other_rail_driven_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.figures(log_text(other=(0.0, 5.0)), 1.2, AREA)


# deck

def test_deck_drives_each_rail_alone():
    deck = decap.deck_text(FakeCorner())
    assert "xdut vddq vdd vss decap" in deck
    runs = deck.split("destroy all\n")[1:]
    assert len(runs) == 2
    assert runs[0].startswith("alter vvddq acmag = 1\nalter vvdd acmag = 0\n")
    assert runs[1].startswith("alter vvdd acmag = 1\nalter vvddq acmag = 0\n")
    assert "ac lin 1 8e+08 8e+08" in runs[0]


# drawn area

NETLIST = """* cells
.subckt other a b
XM1 a b b b sg13_lv_nmos w=1u l=1u ng=1
.ends other
.subckt decap vddq vdd vss
XRQ vddq vddq_cap vss rppd w=10u l=3u m=345
XMQ vddq_cap vss vddq_cap vddq_cap sg13_lv_pmos w=160u
+ l=1u ng=16 m=570 ; wrapped card
.ends decap
"""


def test_area_from_drawn_sizes():
    area = decap.drawn_area(decap.subckt_cards(NETLIST))
    mos = 570 * 16 * (1e-6 + decap.FINGER_DIFFUSION) * (10e-6 + decap.FINGER_ENDS)
    resistor = 345 * (10e-6 + decap.RESISTOR_SPACE) * (3e-6 + decap.RESISTOR_HEADS)
    assert area == pytest.approx(mos + resistor, rel=1e-9)
    assert area == pytest.approx(0.1497e-6, rel=1e-3)


def test_missing_subckt_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.subckt_cards(NETLIST.replace(".subckt decap", ".subckt decoupling"))


def test_decap_without_sized_devices_fails():
    with pytest.raises(ngspice.SimulationError):
        decap.drawn_area(["C1 vddq vss 1n"])

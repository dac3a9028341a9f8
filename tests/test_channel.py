"""Channel model: loss, impedance and R_DC of the cross-section, ladder pulse against the FFT of S21."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from model import channel

MU0 = 4e-7 * math.pi
F0 = 800e6
STEP = 0.5e-12
POINTS = 8000
RISE = 30e-12
WIDTH = 625e-12
START = 100e-12


def test_attenuation_at_800_mhz():
    # from the propagation constant of the per-mm model
    gamma, _ = channel.propagation(F0)
    loss = 20 * math.log10(math.e) * gamma.real
    assert loss == pytest.approx(0.24, rel=0.05)

    # from the 25 mm ladder's own S-matrix: voltage ratio across it with a Zc load
    _, zc = channel.propagation(F0)
    s = channel.s_parameters(1, channel.LONG_MM, [F0])[0]
    z = 50 * (np.eye(2) + s) @ np.linalg.inv(np.eye(2) - s)
    ratio = zc * z[1, 0] / (z[0, 0] * (zc + z[1, 1]) - z[0, 1] * z[1, 0])
    ladder_loss = -20 * math.log10(abs(ratio)) / channel.LONG_MM
    assert ladder_loss == pytest.approx(0.24, rel=0.05)


def test_dc_resistance_matches_cross_section():
    expected = channel.RESISTIVITY / (channel.WIDTH * channel.THICKNESS) * 1e-3
    assert channel.series_impedance(0.0).real == pytest.approx(expected, rel=0.01)
    assert 3.0 < expected < 3.8

    # 25 mm line between 50 ohm ports at 1 kHz
    s21 = abs(channel.s_parameters(1, channel.LONG_MM, [1e3])[0, 1, 0])
    assert s21 == pytest.approx(100 / (100 + expected * channel.LONG_MM), rel=0.01)


def test_impedance_against_cross_section():
    inductance = 50 * 6.5e-12
    capacitance = 6.5e-12 / 50
    assert math.sqrt(channel.INDUCTANCE / channel.CAPACITANCE) == pytest.approx(50, rel=1e-6)
    assert math.sqrt(channel.INDUCTANCE * channel.CAPACITANCE) == pytest.approx(6.5e-12, rel=1e-6)
    y = channel.shunt_admittance(F0)
    assert y.imag / (2 * math.pi * F0) == pytest.approx(capacitance, rel=1e-6)

    # closed-form microstrip inductance of the stated geometry
    geometry = channel.microstrip_inductance(channel.WIDTH, channel.THICKNESS,
                                             channel.DIELECTRIC_HEIGHT)
    assert geometry == pytest.approx(inductance, rel=0.01)

    # bar resistance and internal inductance, flat tan delta, recomputed here
    width, thickness = channel.WIDTH, channel.THICKNESS
    resistance = 1.72e-8 / (width * thickness) * 1e-3
    internal = MU0 * width * thickness / (2 * (2 * (width + thickness)) ** 2) * 1e-3
    omega = 2 * math.pi * F0
    z = resistance + 1j * omega * (inductance + internal)
    y = omega * capacitance * (0.02 + 1j)
    _, zc = channel.propagation(F0)
    assert abs(zc) == pytest.approx(abs(np.sqrt(z / y)), rel=0.01)
    assert 70 < abs(zc) < 90


def test_loss_tangent_over_band():
    f = np.logspace(7, math.log10(5e9), 40)
    y = channel.shunt_admittance(f)
    tangent = y.real / y.imag
    assert np.all((tangent > 0.015) & (tangent < 0.025))
    assert np.mean(tangent) == pytest.approx(0.02, rel=0.1)


def test_far_end_crosstalk_is_negative():
    frequencies = np.fft.rfftfreq(POINTS, STEP)
    s = channel.s_parameters(3, channel.LONG_MM, frequencies)
    drive = _pulse_spectrum()
    far = np.fft.irfft(drive * channel.far_end_crosstalk(s, 3) / 2, POINTS)
    near = np.fft.irfft(drive * s[:, 1, 0] / 2, POINTS)

    # kL above kC: the rising edge couples negative to the far end, positive to the near end
    assert np.argmin(far) < np.argmax(far)
    assert np.argmax(near) < np.argmin(near)
    assert 0.005 < -far.min() < 0.1


def _pulse_points():
    return [(0, 0), (START, 0), (START + RISE, 1), (START + RISE + WIDTH, 1),
            (START + 2 * RISE + WIDTH, 0)]


def _pulse_spectrum():
    times, values = zip(*_pulse_points())
    t = np.arange(POINTS) * STEP
    return np.fft.rfft(np.interp(t, times, values))


def _run_ladder(tmp_path, driven):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = 3
    pwl = " ".join("%.4gp %g" % (t * 1e12, v) for t, v in _pulse_points())
    deck = ["ladder pulse",
            channel.ladder_subckt("chan", lines, channel.LONG_MM),
            "vsrc src 0 pwl(%s)" % pwl]
    for i in range(1, lines + 1):
        source = "src" if i == driven else "0"
        deck.append("rn%d %s n%d 50" % (i, source, i))
        deck.append("rf%d f%d 0 50" % (i, i))
    deck += ["xline n1 n2 n3 f1 f2 f3 0 chan",
             ".tran %gp %gp 0 %gp" % (STEP * 1e12, POINTS * STEP * 1e12, STEP * 1e12),
             ".control", "set num_threads=1", "run",
             "wrdata %s v(f1) v(f2) v(f3) v(n1) v(n2) v(n3)" % (tmp_path / "out.txt"),
             ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "ladder.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "ladder.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "out.txt")
    t = np.arange(POINTS) * STEP
    return {name: np.interp(t, data[:, 2 * k], data[:, 2 * k + 1])
            for k, name in enumerate(("f1", "f2", "f3", "n1", "n2", "n3"))}


def _expected(lines, column):
    frequencies = np.fft.rfftfreq(POINTS, STEP)
    s = channel.s_parameters(lines, channel.LONG_MM, frequencies)
    drive = _pulse_spectrum()
    return {name: np.fft.irfft(drive * s[:, row, column] / 2, POINTS)
            for row, name in enumerate(("n1", "n2", "n3", "f1", "f2", "f3"))}


def _half_peak_time(wave):
    t = np.arange(POINTS) * STEP
    k = int(np.argmax(wave >= wave.max() / 2))
    return np.interp(wave.max() / 2, wave[k - 1:k + 1], t[k - 1:k + 1])


def test_ladder_pulse_matches_fft_of_s21(tmp_path):
    spice = _run_ladder(tmp_path, driven=2)
    model = _expected(3, 1)
    peak = model["f2"].max()
    assert spice["f2"].max() == pytest.approx(peak, rel=0.03)
    assert np.max(np.abs(spice["f2"] - model["f2"])) < 0.03 * peak
    assert abs(_half_peak_time(spice["f2"]) - _half_peak_time(model["f2"])) < 10e-12
    delay = _half_peak_time(spice["f2"]) - (START + RISE / 2)
    assert 150e-12 < delay < 200e-12
    for name in ("f1", "f3", "n1", "n3"):
        assert np.max(np.abs(spice[name] - model[name])) < 0.03 * peak


def test_ladder_crosstalk_matches_fft(tmp_path):
    spice = _run_ladder(tmp_path, driven=1)
    model = _expected(3, 0)
    assert abs(_half_peak_time(spice["f1"]) - _half_peak_time(model["f1"])) < 10e-12
    for name in ("f1", "f2", "f3", "n2"):
        size = max(np.abs(model[name]).max(), 1e-3)
        assert np.max(np.abs(spice[name] - model[name])) < 0.1 * size, name


@pytest.mark.parametrize("call", [
    lambda: channel.ladder_subckt("chan", 3, -5),
    lambda: channel.ladder_subckt("chan", 0, 5),
    lambda: channel.ladder_subckt("chan", 1, 5, max_section_mm=0),
    lambda: channel.ladder_subckt("chan eq", 1, 5),
    lambda: channel.network(0, 5, [1e9]),
    lambda: channel.network(3, float("nan"), [1e9]),
    lambda: channel.s_parameters(3, 5, [-1e9]),
    lambda: channel.series_impedance_matrix([1e9], 2.5),
    lambda: channel.far_end_crosstalk(np.zeros((1, 2, 2)), 1),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_network_ports_and_sections():
    net = channel.network(3, channel.SHORT_MM, [10e6, F0, 5e9])
    assert net.nports == 6
    assert np.allclose(net.z0, 50)
    assert np.allclose(net.s, np.transpose(net.s, (0, 2, 1)), atol=1e-9)
    assert abs(channel.victim_s21(net, 3)[1]) == pytest.approx(10 ** (-0.24 * 5 / 20), rel=0.15)
    text = channel.ladder_subckt("chan", 3, channel.LONG_MM)
    assert text.count("\nK") == 2 * 25
    assert ".subckt chan n1 n2 n3 f1 f2 f3 ref" in text
    assert " gnd" not in text
    assert "eq" not in text.lower().replace(".ends", "")

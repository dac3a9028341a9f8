"""Power delivery of the two byte ends: bumps, package planes, package decap and board supply."""

import math
import re

import numpy as np

# bumps per byte end, each with its via
BUMP_INDUCTANCE = 100e-12
BUMP_RESISTANCE = 20e-3
BUMPS = {"vddq": 4, "vss": 4, "vdd": 2}

# package plane to the board supply, a rail
PLANE_INDUCTANCE = 200e-12
PLANE_RESISTANCE = 50e-3

# package decap, a rail to the VSS plane
PACKAGE_DECAP = 10e-9
PACKAGE_DECAP_ESL = 100e-12
PACKAGE_DECAP_ESR = 5e-3

# A resistor across each package inductance. With every die net referred to the die's own VSS,
# the die reaches node 0 only through these inductances, which are all but open at a step of a
# few femtoseconds; without it the lane's solver lost the die's level at such steps and stopped.
# It adds 2 mohm in series with a 200 pH plane at the rails' 350 MHz resonance, 10 mohm at the
# 800 MHz strobe, and at most 4 mohm with a bump group at 2 GHz. 1 kohm was not enough for every
# lane deck (doc/design_notes.rst, Lane).
INDUCTOR_SHUNT = 100.0

ENDS = ("near", "far")
SUPPLIES = ("vddq", "vdd")


def _check_end(end):
    if end not in ENDS:
        raise ValueError("end must be near or far, not %r" % (end,))


def die_rail(end, rail):
    """Net name of a die rail in the lane deck."""
    _check_end(end)
    if rail not in BUMPS:
        raise ValueError("rail must be vddq, vdd or vss, not %r" % (rail,))
    return "%s_%s" % (rail, end)


def branches():
    """Every branch of the network as (name, node, node, ohm, henry, farad); farad 0 is a short.

    Each inductance has INDUCTOR_SHUNT across it.

    Nodes: the die rails (die_rail names), each end's VDDQ and VDD package planes, the one
    package VSS plane that the lines take as their reference (pkg_vss), the board supplies
    (board_vddq, board_vdd) and board ground (0). The two chiplets sit on one package, so
    they share its VSS plane, and each end reaches the board through its own plane vias.
    """
    rows = []
    for end in ENDS:
        for rail, count in BUMPS.items():
            plane = "pkg_vss" if rail == "vss" else "pkg_%s_%s" % (rail, end)
            rows.append(("bump_%s_%s" % (rail, end), die_rail(end, rail), plane,
                         BUMP_RESISTANCE / count, BUMP_INDUCTANCE / count, 0.0))
        for rail in SUPPLIES:
            plane = "pkg_%s_%s" % (rail, end)
            rows.append(("plane_%s_%s" % (rail, end), plane, "board_" + rail,
                         PLANE_RESISTANCE, PLANE_INDUCTANCE, 0.0))
            rows.append(("pkgcap_%s_%s" % (rail, end), plane, "pkg_vss",
                         PACKAGE_DECAP_ESR, PACKAGE_DECAP_ESL, PACKAGE_DECAP))
        rows.append(("plane_vss_%s" % end, "pkg_vss", "0", PLANE_RESISTANCE, PLANE_INDUCTANCE, 0.0))
    return rows


def network_subckt(name="supply_network"):
    """SPICE text of `.subckt NAME <die rails> pkg_vss board_vddq board_vdd`, grounded at node 0.

    The die rails come in the order vddq, vdd, vss of the near end, then of the far end.
    """
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)) or "eq" in str(name).lower():
        raise ValueError("bad subcircuit name %r" % (name,))
    ports = [die_rail(end, rail) for end in ENDS for rail in ("vddq", "vdd", "vss")]
    text = ["* bumps, package planes and package decap of both byte ends",
            ".subckt %s %s pkg_vss board_vddq board_vdd" % (name, " ".join(ports))]
    for label, first, second, ohm, henry, farad in branches():
        middle = "%s_l" % label
        end = "%s_c" % label if farad else second
        text.append("R%s %s %s %.6g" % (label, first, middle, ohm))
        text.append("L%s %s %s %.6g" % (label, middle, end, henry))
        text.append("Rshunt_%s %s %s %.6g" % (label, middle, end, INDUCTOR_SHUNT))
        if farad:
            text.append("C%s %s %s %.6g" % (label, end, second, farad))
    text.append(".ends %s" % name)
    return "\n".join(text) + "\n"


def _check_decap(decap):
    if not isinstance(decap, dict):
        raise ValueError("decap must map vddq and vdd to (farad, ohm)")
    for rail in SUPPLIES:
        try:
            farad, ohm = decap[rail]
            farad, ohm = float(farad), float(ohm)
        except (KeyError, TypeError, ValueError):
            raise ValueError("decap %s needs a capacitance and a series resistance" % rail) from None
        if not (math.isfinite(farad) and math.isfinite(ohm) and farad > 0 and ohm >= 0):
            raise ValueError("decap %s needs a positive capacitance and a series resistance" % rail)


def _rows(decap):
    rows = list(branches())
    for end in ENDS:
        for rail in SUPPLIES:
            farad, ohm = decap[rail]
            rows.append(("decap_%s_%s" % (rail, end), die_rail(end, rail), die_rail(end, "vss"),
                         float(ohm), 0.0, float(farad)))
    return rows


GROUNDED = ("0", "board_vddq", "board_vdd")


def nodes():
    """Nodes of the network that are not grounded, in the order of node_impedance."""
    return sorted({node for row in branches() for node in row[1:3]} - set(GROUNDED))


def node_impedance(frequencies, decap):
    """Impedance matrix (len(f), n, n) between every node of nodes() and ground, f = 0 allowed.

    Entry [k, a, b] is the voltage at node a for 1 A injected into node b. The board
    supplies are AC ground; the on-die decap (decap as in port_impedance) sits at both ends.
    """
    _check_decap(decap)
    rows = _rows(decap)
    names = nodes()
    index = {node: k for k, node in enumerate(names)}
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be finite and not negative")
    matrix = np.zeros((frequencies.size, len(names), len(names)), dtype=complex)
    omega = 2 * np.pi * frequencies
    # a branch through a capacitor carries nothing at DC
    blocking = np.where(omega > 0, omega, 1.0)
    for _, first, second, ohm, henry, farad in rows:
        inductive = 1j * omega * henry
        if henry:
            inductive = inductive * INDUCTOR_SHUNT / (INDUCTOR_SHUNT + inductive)
        if farad:
            impedance = ohm + inductive + 1 / (1j * blocking * farad)
            admittance = np.where(omega > 0, 1 / impedance, 0.0)
        else:
            admittance = 1 / (ohm + inductive)
        a, b = index.get(first), index.get(second)
        if a is not None:
            matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
        if a is not None and b is not None:
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance
    return names, np.linalg.inv(matrix)


def port_impedance(frequencies, decap):
    """Impedance matrix (len(f), 4, 4) between the die's supply ports.

    Ports: near VDDQ-VSS, near VDD-VSS, far VDDQ-VSS, far VDD-VSS, each a current into the
    supply rail and out of that end's VSS rail. The board supplies are AC ground. decap
    maps "vddq" and "vdd" to (farad, ohm) of the on-die decap from each supply to VSS,
    the same at both ends.
    """
    _check_decap(decap)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    names, impedance = node_impedance(frequencies, decap)
    index = {node: k for k, node in enumerate(names)}
    ports = [(index[die_rail(end, rail)], index[die_rail(end, "vss")]) for end in ENDS for rail in SUPPLIES]
    plus = np.array([port[0] for port in ports])
    minus = np.array([port[1] for port in ports])
    # voltage difference across each port for a current pair injected at each port
    into = impedance[:, :, plus] - impedance[:, :, minus]
    return into[:, plus, :] - into[:, minus, :]


def decap_from_figures(figures):
    """The decap bench's figures (farad and ohm of each rail) in the form port_impedance takes."""
    try:
        decap = {rail: (float(figures["%s_f" % rail]), float(figures["%s_esr_ohm" % rail])) for rail in SUPPLIES}
    except (KeyError, TypeError, ValueError):
        raise ValueError("decap figures lack a rail's capacitance or series resistance") from None
    _check_decap(decap)
    return decap


# Supply currents of the byte on the noise grid

STEP = 5e-12            # s, grid of the supply currents and rail voltages
UI = 625e-12
PERIOD_BITS = 4         # the transmit clocks repeat every ck400 period, four bits
SETTLE = 120e-9         # s of quiet after the last current change, before the FFT wraps
UI_STEPS = int(round(UI / STEP))

# A transmitter's template is the current that one DQ (its tx_dq, line and far pad with ODT)
# injects into each network node; "line" is the line's reference conductor, the package VSS.
TEMPLATE_NODES = ("vddq_near", "vdd_near", "vss_near", "line", "vddq_far", "vdd_far", "vss_far")
RECEIVE_NODES = ("vddq_far", "vdd_far", "vss_far")
RECEIVE_PARTS = ("sampler", "strobe_path")

# Vref of the far end: the R-2R ladder's output resistance and its split decap
VREF_DAC_OHM = 32e3
VREF_TO_VDDQ = 3e-12
VREF_TO_VSS = 1e-12


def network_node(name):
    """Network node that a template node injects into."""
    if name == "line":
        return "pkg_vss"
    if name not in TEMPLATE_NODES:
        raise ValueError("unknown supply node %r" % (name,))
    rail, end = name.split("_")
    return die_rail(end, rail)


def _trace(values, name, length=None):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError("supply current %s is not a list" % name)
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError("supply current %s must be a finite 1-D list" % name)
    if length is not None and array.size != length:
        raise ValueError("supply current %s has %d samples, not %d" % (name, array.size, length))
    if np.max(np.abs(array)) > 10.0:
        raise ValueError("supply current %s exceeds 10 A" % name)
    return array


def _balanced(parts, name, nodes_of, tolerance=1e-4):
    total = sum(np.asarray(parts[node], dtype=float) for node in nodes_of)
    if np.max(np.abs(total)) > tolerance:
        raise ValueError("supply current %s does not add up to zero over its nodes (%.3g A)"
                         % (name, np.max(np.abs(total))))


def check_currents(currents):
    """Raise ValueError unless the supply currents are complete, on the grid and balanced."""
    if not isinstance(currents, dict):
        raise ValueError("supply currents must be a dict")
    if currents.get("step_s") != STEP:
        raise ValueError("supply currents must be sampled every %g s" % STEP)
    transmitter = currents.get("transmitter")
    if not isinstance(transmitter, dict):
        raise ValueError("supply currents lack the transmitter")
    pre = transmitter.get("pre_s")
    if isinstance(pre, bool) or not isinstance(pre, (int, float)) or not 0 <= pre < 4 * UI:
        raise ValueError("transmitter pre_s must lie in 0 to 4 UI")
    for key in ("static_low", "static_high", "period", "rise", "fall"):
        part = transmitter.get(key)
        if not isinstance(part, dict) or set(part) != set(TEMPLATE_NODES):
            raise ValueError("transmitter %s must hold every node of %s" % (key, ", ".join(TEMPLATE_NODES)))
    for key in ("static_low", "static_high"):
        for node in TEMPLATE_NODES:
            _trace([transmitter[key][node]], "%s.%s" % (key, node))
        _balanced(transmitter[key], key, TEMPLATE_NODES)
    lengths = {}
    for key in ("period", "rise", "fall"):
        for node in TEMPLATE_NODES:
            size = PERIOD_BITS * UI_STEPS if key == "period" else lengths.get(key)
            lengths[key] = _trace(transmitter[key][node], "%s.%s" % (key, node), size).size
        _balanced(transmitter[key], key, TEMPLATE_NODES)
    if lengths["rise"] <= pre / STEP or lengths["fall"] <= pre / STEP:
        raise ValueError("an edge template ends before its edge")
    receive = currents.get("receive")
    if not isinstance(receive, dict):
        raise ValueError("supply currents lack the receive side")
    clock = receive.get("clock_s")
    if isinstance(clock, bool) or not isinstance(clock, (int, float)) or not 0 <= clock < 2 * UI:
        raise ValueError("receive clock_s must lie in 0 to 2 UI")
    for part in RECEIVE_PARTS:
        waves = receive.get(part)
        if not isinstance(waves, dict) or set(waves) != set(RECEIVE_NODES):
            raise ValueError("receive %s must hold every node of %s" % (part, ", ".join(RECEIVE_NODES)))
        for node in RECEIVE_NODES:
            _trace(waves[node], "%s.%s" % (part, node), PERIOD_BITS * UI_STEPS)
        _balanced(waves, part, RECEIVE_NODES)
    return currents


def grid_size(count):
    """FFT length for a record of count samples and the quiet time after it."""
    return 1 << int(math.ceil(math.log2(count + SETTLE / STEP)))


def _place(target, held, template, first, final):
    """Add a step-like template at sample first; from its end on, held carries its final value."""
    if first >= target.size:
        return
    if first < 0:
        template = template[-first:]
        first = 0
    span = min(template.size, target.size - first)
    target[first:first + span] += template[:span]
    held[first + span] += final


def transmitter_injection(currents, bits, t_bit0, count, weight=1.0, injection=None):
    """Add one transmitter's node currents (A into each node, count samples) to injection.

    Bit k reaches the near pad at t_bit0 + k*UI; the bits before bit 0 hold bit 0. weight
    stands for that many transmitters sending the same bits (m = 5).
    """
    transmitter = currents["transmitter"]
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("transmitter bits must be a non-empty list of 0 and 1")
    if injection is None:
        injection = {node: np.zeros(count) for node in TEMPLATE_NODES}
    time = np.arange(count) * STEP
    phase = np.mod(np.rint((time - t_bit0) / STEP).astype(int), PERIOD_BITS * UI_STEPS)
    first_state = "static_high" if bits[0] else "static_low"
    edges = [(index, bits[index] > bits[index - 1]) for index in range(1, len(bits))
             if bits[index] != bits[index - 1]]
    for node in TEMPLATE_NODES:
        templates = {True: np.asarray(transmitter["rise"][node], dtype=float),
                     False: np.asarray(transmitter["fall"][node], dtype=float)}
        step = transmitter["static_high"][node] - transmitter["static_low"][node]
        wave = np.full(count, float(transmitter[first_state][node]))
        wave += np.asarray(transmitter["period"][node], dtype=float)[phase]
        held = np.zeros(count + 1)
        for index, rising in edges:
            start = int(round((t_bit0 + index * UI - transmitter["pre_s"]) / STEP))
            _place(wave, held, templates[rising], start, step if rising else -step)
        wave += np.cumsum(held)[:count]
        injection[node] = injection[node] + weight * wave
    return injection


def receive_injection(currents, first_clock, count, samplers=8, injection=None):
    """Add the far end's receive currents: samplers and the strobe path, periodic in the strobe.

    first_clock is when a slicer clock (clk_rise) of an even bit fires; the templates start
    at the strobe's rising crossing at the sampler ports, receive clock_s before it.
    """
    receive = currents["receive"]
    if injection is None:
        injection = {node: np.zeros(count) for node in TEMPLATE_NODES}
    time = np.arange(count) * STEP
    reference = first_clock - receive["clock_s"]
    phase = np.mod(np.rint((time - reference) / STEP).astype(int), PERIOD_BITS * UI_STEPS)
    for part, weight in (("sampler", samplers), ("strobe_path", 1)):
        for node in RECEIVE_NODES:
            injection[node] = injection[node] + weight * np.asarray(receive[part][node])[phase]
    return injection


def _steps(signal):
    signal = np.asarray(signal, dtype=float)
    return signal[0], np.diff(signal, prepend=signal[0])


_IMPEDANCE_CACHE = {}


def _grid_impedance(decap, size):
    key = (tuple(tuple(float(value) for value in decap[rail]) for rail in SUPPLIES), size)
    if key not in _IMPEDANCE_CACHE:
        frequencies = np.fft.rfftfreq(size, STEP)
        _IMPEDANCE_CACHE.clear()
        _IMPEDANCE_CACHE[key] = node_impedance(frequencies, decap)
    return _IMPEDANCE_CACHE[key]


def rail_voltages(injection, decap):
    """Voltage of every network node (V, against board ground) for the node injections.

    The record starts in the steady state of its first samples, so a current that is
    drawn from the start gives its IR drop and no turn-on ringing.
    """
    _check_decap(decap)
    if not isinstance(injection, dict) or set(injection) != set(TEMPLATE_NODES):
        raise ValueError("injection must hold every node of %s" % ", ".join(TEMPLATE_NODES))
    counts = {np.asarray(wave).size for wave in injection.values()}
    if len(counts) != 1:
        raise ValueError("injections must be equally long")
    count = counts.pop()
    total = sum(np.asarray(wave, dtype=float) for wave in injection.values())
    if not np.all(np.isfinite(total)):
        raise ValueError("an injection holds NaN or infinity")
    if np.max(np.abs(total)) > 1e-3:
        raise ValueError("injections do not add up to zero (%.3g A)" % np.max(np.abs(total)))
    size = grid_size(count)
    names, impedance = _grid_impedance(decap, size)
    index = {node: k for k, node in enumerate(names)}
    # One inverse transform a node: the sources' spectra are summed through their impedances first.
    columns = [index[network_node(source)] for source in injection]
    initials = np.zeros(len(columns))
    spectra = np.zeros((len(columns), size // 2 + 1), dtype=complex)
    for position, wave in enumerate(injection.values()):
        initials[position], steps = _steps(wave)
        spectra[position] = np.fft.rfft(steps, size)
    voltages = {}
    for node in names:
        row = impedance[:, index[node], columns]
        response = np.cumsum(np.fft.irfft(np.einsum("fs,sf->f", row, spectra), size))[:count]
        voltages[node] = float(np.dot(initials, row[0].real)) + response
    return voltages


def rail_noise(voltages, start=0):
    """Peak-to-peak (V) of VDDQ-VSS and VDD-VSS at each die from sample start on."""
    result = {}
    for end in ENDS:
        ground = np.asarray(voltages[die_rail(end, "vss")])[start:]
        for rail in SUPPLIES:
            difference = np.asarray(voltages[die_rail(end, rail)])[start:] - ground
            if difference.size == 0:
                raise ValueError("no samples after the start")
            result["%s_%s" % (end, rail)] = float(difference.max() - difference.min())
    return result


def filtered(signal, transfer, size):
    """Signal through a transfer function given on rfftfreq(size, STEP), from its steady first value."""
    signal = np.asarray(signal, dtype=float)
    transfer = np.asarray(transfer)
    if transfer.shape != (size // 2 + 1,):
        raise ValueError("transfer function must have one value per grid frequency")
    initial, steps = _steps(signal)
    response = np.cumsum(np.fft.irfft(np.fft.rfft(steps, size) * transfer, size))[:signal.size]
    return initial * transfer[0].real + response


def vref_transfer(frequencies, dc_fraction):
    """Vref's share of VDDQ-VSS: the ladder's ratio at DC, the split decap's above its corner."""
    if not 0 < dc_fraction < 1:
        raise ValueError("Vref must lie between VSS and VDDQ")
    frequencies = np.asarray(frequencies, dtype=float)
    lowpass = 1 / (1 + 2j * np.pi * frequencies * VREF_DAC_OHM * (VREF_TO_VDDQ + VREF_TO_VSS))
    divider = VREF_TO_VDDQ / (VREF_TO_VDDQ + VREF_TO_VSS)
    return dc_fraction * lowpass + divider * (1 - lowpass)

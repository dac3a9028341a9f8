"""Power delivery of the two byte ends: bumps, package planes, package decap and board supply."""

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
        text.append("R%s %s %s %.6g" % (label, first, middle, ohm))
        if farad:
            text.append("L%s %s %s_c %.6g" % (label, middle, label, henry))
            text.append("C%s %s_c %s %.6g" % (label, label, second, farad))
        else:
            text.append("L%s %s %s %.6g" % (label, middle, second, henry))
    text.append(".ends %s" % name)
    return "\n".join(text) + "\n"


def _branch_admittance(omega, ohm, henry, farad):
    impedance = ohm + 1j * omega * henry
    if farad:
        impedance = impedance + 1 / (1j * omega * farad)
    return 1 / impedance


def port_impedance(frequencies, decap):
    """Impedance matrix (len(f), 4, 4) between the die's supply ports.

    Ports: near VDDQ-VSS, near VDD-VSS, far VDDQ-VSS, far VDD-VSS, each a current into the
    supply rail and out of that end's VSS rail. The board supplies are AC ground. decap
    maps "vddq" and "vdd" to (farad, ohm) of the on-die decap from each supply to VSS,
    the same at both ends.
    """
    for rail in SUPPLIES:
        farad, ohm = decap[rail]
        if not (farad > 0 and ohm >= 0):
            raise ValueError("decap %s needs a positive capacitance and a series resistance" % rail)
    rows = list(branches())
    for end in ENDS:
        for rail in SUPPLIES:
            farad, ohm = decap[rail]
            rows.append(("decap_%s_%s" % (rail, end), die_rail(end, rail), die_rail(end, "vss"),
                         ohm, 0.0, farad))
    grounded = {"0", "board_vddq", "board_vdd"}
    nodes = sorted({node for row in rows for node in row[1:3]} - grounded)
    index = {node: k for k, node in enumerate(nodes)}
    ports = [(die_rail(end, rail), die_rail(end, "vss")) for end in ENDS for rail in SUPPLIES]

    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    result = np.zeros((frequencies.size, len(ports), len(ports)), dtype=complex)
    for step, frequency in enumerate(frequencies):
        omega = 2 * np.pi * frequency
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for _, first, second, ohm, henry, farad in rows:
            admittance = _branch_admittance(omega, ohm, henry, farad)
            a, b = index.get(first), index.get(second)
            if a is not None:
                matrix[a, a] += admittance
            if b is not None:
                matrix[b, b] += admittance
            if a is not None and b is not None:
                matrix[a, b] -= admittance
                matrix[b, a] -= admittance
        injection = np.zeros((len(nodes), len(ports)), dtype=complex)
        for k, (plus, minus) in enumerate(ports):
            injection[index[plus], k] += 1
            injection[index[minus], k] -= 1
        voltages = np.linalg.solve(matrix, injection)
        for k, (plus, minus) in enumerate(ports):
            result[step, k, :] = voltages[index[plus], :] - voltages[index[minus], :]
    return result

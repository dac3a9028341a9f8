"""ZQ divider voltages and the comparator decisions that zq_cal searches."""

import math

CODES = 64
TARGET_OHM = 240.0


def divider(vddq, upper_ohm, lower_ohm):
    """Node voltage of a divider from VDDQ through upper_ohm to the node and lower_ohm to ground.

    An infinite resistance is an open leg. With both sides open the node is taken as 0 V,
    as for an open ZQ resistor.
    """
    if upper_ohm < 0 or lower_ohm < 0 or math.isnan(upper_ohm) or math.isnan(lower_ohm):
        raise ValueError("resistances must be 0 or more, got %r and %r" % (upper_ohm, lower_ohm))
    if math.isinf(upper_ohm):
        return 0.0
    if math.isinf(lower_ohm):
        return vddq
    if upper_ohm + lower_ohm == 0:
        raise ValueError("a divider of two shorts has no node voltage")
    return vddq * lower_ohm / (upper_ohm + lower_ohm)


def compare(v_zq, vddq, trip_v=0.0, polarity=1):
    """zq_comp output: 1 when v(zq) is above VDDQ/2 plus the trip error (polarity +1)."""
    if polarity not in (1, -1):
        raise ValueError("polarity must be +1 or -1, got %r" % (polarity,))
    above = v_zq > vddq / 2 + trip_v
    return int(above) if polarity == 1 else int(not above)


def _table(ohms, name):
    ohms = [float(value) for value in ohms]
    if len(ohms) != CODES:
        raise ValueError("%s needs %d codes, got %d" % (name, CODES, len(ohms)))
    if any(math.isnan(value) or value <= 0 for value in ohms):
        raise ValueError("%s holds a resistance that is not positive" % name)
    return ohms


def _supply(vddq):
    vddq = float(vddq)
    if not 0 < vddq < 5:
        raise ValueError("VDDQ of %r V is not a supply" % (vddq,))
    return vddq


def pulldown_compare(pd_ohm, vddq, trip_v=0.0, polarity=1, zq_ohm=TARGET_OHM):
    """Comparator output at each pull-down code: the leg from zq to ground, zq_ohm from VDDQ to zq.

    zq_ohm = inf is an open resistor (zq at 0 V at every code), 0 a short to VDDQ.
    """
    pd_ohm = _table(pd_ohm, "pd_ohm")
    vddq = _supply(vddq)
    zq_ohm = float(zq_ohm)
    if math.isinf(zq_ohm):
        return [compare(0.0, vddq, trip_v, polarity) for _ in pd_ohm]
    return [compare(divider(vddq, zq_ohm, leg), vddq, trip_v, polarity) for leg in pd_ohm]


def pullup_compare(pu_ohm, pd_ohm, vddq, trip_v=0.0, polarity=1):
    """Comparator output indexed [pd_code][pu_code]: replica pull-up from VDDQ over replica pull-down."""
    pu_ohm = _table(pu_ohm, "pu_ohm")
    pd_ohm = _table(pd_ohm, "pd_ohm")
    vddq = _supply(vddq)
    return [[compare(divider(vddq, up, down), vddq, trip_v, polarity) for up in pu_ohm]
            for down in pd_ohm]

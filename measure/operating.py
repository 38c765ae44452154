"""Operating-point checks of the benches."""

import re

from measure import MeasurementError
from measure._checks import finite_number

# outputs that a regulating IP can give at any code and corner (code 0 at
# ff_hot gives about 1.00 V, code 15 at ss_cold about 1.37 V)
OUTPUT_RANGE = (0.9, 1.5)
TOLERANCE = 0.01


def printed(log, name):
    """The one value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"the log prints {name} {len(found)} times, not once")
    return finite_number(found[0], name)


def regulated(log, powered_up):
    """(vout, load current) of a deck's operating point, failing unless the output regulates.

    The regulated value is the output at the end of the bench's own power-up.
    The operating point must lie within TOLERANCE of it, with the VCO load's
    whole current flowing. A dead or stuck power-up fails on OUTPUT_RANGE.
    """
    powered_up = finite_number(powered_up, "power-up output")
    vout, current, wanted = (printed(log, name) for name in ("op_vout", "op_iload", "op_iset"))
    low, high = OUTPUT_RANGE
    if not low <= powered_up <= high:
        raise MeasurementError(f"the power-up ends at {powered_up:.4f} V, outside {low} to {high} V")
    if abs(vout - powered_up) > TOLERANCE * powered_up:
        raise MeasurementError(f"the operating point gives {vout:.4f} V against {powered_up:.4f} V after the power-up")
    if wanted < 0 or abs(current - wanted) > TOLERANCE * wanted + 1e-9:
        raise MeasurementError(f"the load draws {current * 1e3:.4f} mA of its {wanted * 1e3:.4f} mA")
    return vout, current

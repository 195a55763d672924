# ---------------------------------------------------------------------------
# mim.py  MiM unit capacitance at each capacitor corner
# ---------------------------------------------------------------------------

import math
import tempfile
from functools import lru_cache

from clamp_sizer.spice import header, run_deck

CAP_CORNERS = ("nom", "high", "low")
DEVICE      = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY   = 1e6     # Hz


class MimError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

# The current of a 1 V AC source across one unit gives C = |I| / (2 pi f).
DECK = """
Vtop  top  0  dc 0 ac 1
Xunit top  0  {device} w={side_um} l={side_um}

.control
ac lin 1 {frequency} {frequency}
let unit_ff = abs(i(vtop)) / (2 * pi * {frequency}) * 1e15
print unit_ff
.endc

.end
"""


def check_side(side):
    if isinstance(side, bool) or not isinstance(side, (int, float)):
        raise MimError(f"unit side {side!r} is not a number")
    if not math.isfinite(side) or side <= 0:
        raise MimError(f"unit side {side!r} must be a positive length in m")
    return float(side)


# The kit's MiM model has no process or temperature term, so each capacitor
# corner is measured once at tt and 27 C with matching resistor skew.
@lru_cache(maxsize=None)
def measured_unit(side, cap):
    deck = DECK.format(device=DEVICE, side_um=f"{side * 1e6:.6g}", frequency=f"{FREQUENCY:g}")
    with tempfile.TemporaryDirectory(prefix="mim_") as folder:
        figures = run_deck(header("tt", 27.0, 1.8, res=cap, cap=cap) + deck, folder, "mim",
                           expect=("unit_ff",))
    capacitance = figures["unit_ff"] * 1e-15
    if not capacitance > 0:
        raise MimError(f"the {cap} unit of side {side} m measured {capacitance} F")
    return capacitance


def unit_capacitance(side, cap="nom"):
    if cap not in CAP_CORNERS:
        raise MimError(f"unknown capacitor corner {cap!r}, expected one of {', '.join(CAP_CORNERS)}")
    return measured_unit(check_side(side), cap)


def unit_capacitances(side):
    return {cap: unit_capacitance(side, cap) for cap in CAP_CORNERS}


def corner_cap(corner):
    cap = corner.get("cap", "nom")
    if cap not in CAP_CORNERS:
        raise MimError(f"corner {corner.get('name', '?')} has unknown cap {cap!r}")
    return cap

# ---------------------------------------------------------------------------
# booster.py  Devices and sizes of the boot1 bootstrap cell
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from clamp_sizer.ota import NFET, PFET, Device

PORTS = ("clk", "clkb", "track", "gate", "vdd", "vss")

# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------
#
# clk high: the bottom plate bot follows track through mtrk and the top
# plate top drives gate through mpass, so gate rides Cb's charge above
# track. clk low: mbot grounds bot, mpre charges top to vdd, and the
# cascoded pair mcas and mdis pulls gate to vss. The PMOS wells of mpre and
# mpass sit on top, the highest node of the cell. L = 0.35 um keeps the
# leakage at ff_hot, and with it the droop of gate over a phase, near 1 mV.

TOPOLOGY = (
    #  name    kind  drain   gate    source   body    W um   L um
    ("mpre",   PFET, "top",  "gate", "vdd",   "top",  0.84,  0.35),
    ("mpass",  PFET, "gate", "pg",   "top",   "top",  0.84,  0.35),
    ("mpg",    PFET, "pg",   "clk",  "vdd",   "vdd",  0.42,  0.35),
    ("mnpg",   NFET, "pg",   "clk",  "bot",   "vss",  0.42,  0.35),
    ("mtrk",   NFET, "bot",  "gate", "track", "vss",  0.84,  0.35),
    ("mbot",   NFET, "bot",  "clkb", "vss",   "vss",  0.84,  0.35),
    ("mcas",   NFET, "gate", "vdd",  "mid",   "vss",  0.42,  0.35),
    ("mdis",   NFET, "mid",  "clkb", "vss",   "vss",  0.42,  0.35),
)

CAPACITOR = ("top", "bot")    # top plate, bottom plate
MIM_GRID  = 0.01              # um


@dataclass(frozen=True)
class BoosterSizes:
    devices:   tuple      # ota.Device
    cap_side:  float      # um, square cap_mim_m3_1
    cap:       float      # F, the sizer's target Cb


def booster_devices():
    return tuple(Device(name, kind, width, length, 1, drain, gate, source, body)
                 for name, kind, drain, gate, source, body, width, length in TOPOLOGY)


# Square MiM side for Cb at the area density of the MiM unit
def cap_side(target, unit, unit_side):
    if not (target > 0 and unit > 0 and unit_side > 0):
        raise ValueError(f"a booster capacitor of {target!r} F from a unit of {unit!r} F has no side")
    density = unit / unit_side ** 2
    return round(MIM_GRID * math.ceil(math.sqrt(target / density) / MIM_GRID - 1e-9), 3)


def booster_sizes(target, unit, unit_side):
    return BoosterSizes(booster_devices(), cap_side(target, unit, unit_side), target)

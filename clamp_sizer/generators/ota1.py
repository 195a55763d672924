# ---------------------------------------------------------------------------
# ota1.py  Hdl21 generator of the ota1 telescopic cascode OTA
# ---------------------------------------------------------------------------

from clamp_sizer.generators import mos_module, write_module

PORTS = ("inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss")


def ota1(sizes):
    module, _ = mos_module("ota1", PORTS, sizes.devices)
    return module


def write_netlist(sizes, path):
    write_module(ota1(sizes), path)

# ---------------------------------------------------------------------------
# ota1.py  Hdl21 generator of the ota1 telescopic cascode OTA
# ---------------------------------------------------------------------------

from decimal import Decimal

import hdl21 as h
import sky130_hdl21 as sky130

from clamp_sizer.ota import NFET, PFET

PORTS = ("inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss")

PRIMITIVES = {
    NFET: sky130.primitives.NMOS_1p8V_STD,
    PFET: sky130.primitives.PMOS_1p8V_STD,
}


def _micron(value):
    return Decimal(f"{value:.3f}").normalize()


def ota1(sizes):
    module = h.Module(name="ota1")
    for port in PORTS:
        module.add(h.Port(name=port))

    nets = {port: getattr(module, port) for port in PORTS}
    for device in sizes.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets[net] = module.add(h.Signal(name=net))

    for device in sizes.devices:
        params = sky130.Sky130MosParams(w=_micron(device.w), l=_micron(device.l), nf=device.nf)
        instance = PRIMITIVES[device.kind](params)(
            d=nets[device.drain], g=nets[device.gate],
            s=nets[device.source], b=nets[device.body])
        module.add(instance, name=device.name)
    return module


def write_netlist(sizes, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        h.netlist(ota1(sizes), stream, fmt="spice")

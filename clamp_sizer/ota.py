# ---------------------------------------------------------------------------
# ota.py  First-cut device sizes of the ota1 OTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

NFET = "nfet_01v8"
PFET = "pfet_01v8"


@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str
    w:       float   # total width over all fingers, um
    l:       float   # um
    nf:      int
    drain:   str
    gate:    str
    source:  str
    body:    str

    @property
    def finger_width(self):
        return self.w / self.nf


@dataclass(frozen=True)
class OtaSizes:
    devices: tuple
    ibias_ua: float
    notes:   dict

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"ota1 has no device {name}")

    def with_device(self, name, **changes):
        devices = tuple(replace(d, **changes) if d.name == name else d for d in self.devices)
        self.device(name)
        return replace(self, devices=devices)


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------
#
# Settling (architecture 4.2)
#   tau      = t_linear / ln(1 / error)               = 160 ns / ln 2000 = 21.05 ns
#   beta     = Cint / (Cint + Cs + Cp)
#   C_eff    = C_load + Cint (Cs + Cp) / (Cint + Cs + Cp)
#   gm       = C_eff * mim_high / (beta * tau) * gm_margin
#   I_side   = gm / (gm/ID at 125 C)
#
# Gain
#   A0       = gm1 * (gm2 ro2 ro1 || gm3 ro3 ro4)
#            = gm1/gds1 * [ (gm2/gds2) || (gm3/gds3 * gds1/gds4) ]
#   Intrinsic gains below are taken at the chosen lengths in weak inversion.
#   The gm/ID sizer of the next issue replaces these estimates with tables.

SETTLING = {
    "t_linear_ns":      160.0,
    "error":            0.0005,
    "cs_pf":            2.0,
    "cint_pf":          4.0,
    "cp_pf":            0.1,
    "c_load_pf":        0.4,
    "mim_high":         1.127,
    "gm_margin":        1.15,
    "gm_over_id_hot":   16.0,
}

GAIN = {
    "target_db":        55.0,
    "margin_db":        6.0,
    "gm_ro_input":      28.0,    # nfet_01v8, L = 0.5 um
    "gm_ro_ncascode":   90.0,    # nfet_01v8, L = 0.5 um, VDS 0.4 V
    "gm_ro_pcascode":  120.0,    # pfet_01v8, L = 0.5 um
    "gds_ratio_p":       4.0,    # gds1 / gds4, pfet_01v8 source at L = 1 um
    "corner_loss_db":    3.0,
}

IBIAS_UA        = 2.0
TAIL_FINGERS    = 11
UNIT_WIDTH      = 2.0
UNIT_LENGTH     = 1.0


def settling_gm_us(s=SETTLING):
    tau_ns = s["t_linear_ns"] / math.log(1.0 / s["error"])
    cs_cp = s["cs_pf"] + s["cp_pf"]
    beta = s["cint_pf"] / (s["cint_pf"] + cs_cp)
    c_eff_pf = s["c_load_pf"] + s["cint_pf"] * cs_cp / (s["cint_pf"] + cs_cp)
    gm_us = c_eff_pf * s["mim_high"] / (beta * tau_ns) * 1e3 * s["gm_margin"]
    return {"tau_ns": tau_ns, "beta": beta, "c_eff_pf": c_eff_pf, "gm_us": gm_us}


def gain_estimate_db(g=GAIN):
    n_side = g["gm_ro_ncascode"]
    p_side = g["gm_ro_pcascode"] * g["gds_ratio_p"]
    parallel = n_side * p_side / (n_side + p_side)
    return 20.0 * math.log10(g["gm_ro_input"] * parallel)


# ---------------------------------------------------------------------------
# First cut
# ---------------------------------------------------------------------------

def first_cut(settling_inputs=SETTLING, gain_inputs=GAIN):
    settling = settling_gm_us(settling_inputs)
    side_current_ua = settling["gm_us"] / settling_inputs["gm_over_id_hot"]
    tail_fingers = math.ceil(2.0 * side_current_ua / IBIAS_UA)

    gain_db = gain_estimate_db(gain_inputs)
    if gain_db - gain_inputs["corner_loss_db"] < gain_inputs["target_db"] + gain_inputs["margin_db"]:
        raise ValueError(f"first-cut gain {gain_db:.1f} dB misses the target with its margin")

    n, p = NFET, PFET
    devices = (
        # name                kind  w      l     nf            drain     gate     source   body
        Device("mtail",        n, UNIT_WIDTH * tail_fingers, UNIT_LENGTH, tail_fingers,
                                                               "tail",   "ibias", "vss",   "vss"),
        Device("min_p",        n, 20.0,  0.5,  4,            "nd_p",   "inp",   "tail",  "vss"),
        Device("min_n",        n, 20.0,  0.5,  4,            "nd_n",   "inn",   "tail",  "vss"),
        Device("mncas_p",      n,  8.0,  0.5,  2,            "outn",   "vcn",   "nd_p",  "vss"),
        Device("mncas_n",      n,  8.0,  0.5,  2,            "outp",   "vcn",   "nd_n",  "vss"),
        Device("mpcas_p",      p, 20.0,  0.5,  4,            "outn",   "vcp",   "pd_p",  "vdd"),
        Device("mpcas_n",      p, 20.0,  0.5,  4,            "outp",   "vcp",   "pd_n",  "vdd"),
        Device("mpsrc_p",      p, 10.0,  1.0,  5,            "pd_p",   "cmfb",  "vdd",   "vdd"),
        Device("mpsrc_n",      p, 10.0,  1.0,  5,            "pd_n",   "cmfb",  "vdd",   "vdd"),
        Device("mbias_ref",    n, UNIT_WIDTH, UNIT_LENGTH, 1, "ibias",  "ibias", "vss",   "vss"),
        Device("mbias_vcp_sink", n, UNIT_WIDTH, UNIT_LENGTH, 1, "vcp",  "ibias", "vss",   "vss"),
        Device("mbias_vcp",    p,  1.0,  2.0,  1,            "vcp",    "vcp",   "vdd",   "vdd"),
        Device("mbias_vbp_sink", n, UNIT_WIDTH, UNIT_LENGTH, 1, "vbp",  "ibias", "vss",   "vss"),
        Device("mbias_vbp",    p,  2.0,  1.0,  1,            "vbp",    "vbp",   "vdd",   "vdd"),
        Device("mbias_vcn_source", p, 2.0, 1.0, 1,           "vcn",    "vbp",   "vdd",   "vdd"),
        Device("mbias_vcn",    n,  0.42, 10.0, 1,            "vcn",    "vcn",   "vss",   "vss"),
    )
    notes = dict(settling)
    notes.update({"side_current_ua": side_current_ua, "gain_estimate_db": gain_db})
    return OtaSizes(devices=devices, ibias_ua=IBIAS_UA, notes=notes)

# ---------------------------------------------------------------------------
# ota.py  gm/ID sizer of the ota1 cascode OTA
# ---------------------------------------------------------------------------

import functools
import itertools
import math
import tomllib
from dataclasses import dataclass, field, replace

from clamp_sizer.zoom import zoom_quantities

NFET = "nfet_01v8"
PFET = "pfet_01v8"


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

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
    devices:  tuple
    ibias_ua: float
    notes:    dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"ota1 has no device {name}")

    def with_device(self, name, **changes):
        self.device(name)
        devices = tuple(replace(d, **changes) if d.name == name else d for d in self.devices)
        return replace(self, devices=devices)


# ---------------------------------------------------------------------------
# Design choices
# ---------------------------------------------------------------------------
#
# Operating drain-source voltages are the bias design's targets at vcm = 0.9 V.
# The tables hold VSB = 0, so the threshold rise of the input pair (source
# near 0.3 V) and of the nMOS cascode (source near 0.55 V) is an allowance,
# checked by the ota bench on the extracted layout.

LENGTHS         = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)     # um, gain devices
VDS             = {
    "input":     0.30,
    "ncascode":  0.40,
    "pcascode":  0.40,
    "source":    0.35,
    "tail":      0.25,
    "unit":      0.50,
}
GM_ID_TT        = {     # 1/V at tt
    "ncascode":  18.0,
    "pcascode":  14.0,
    "source":    10.0,
}
BODY            = {     # V, threshold rise
    "input":     0.05,
    "ncascode":  0.10,
}
WEAK_FRACTION   = 0.90     # of the largest gm/ID the pair may use
FINGER_MIN      = 1.25     # um, three metal2 bars over a pair finger
FINGER_MAX      = 6.0      # um
FINGER_GRID     = 0.01     # um
UNIT_WIDTH      = 4.0      # um, mirror and bias unit
UNIT_LENGTH     = 1.0
DIODE_WIDTH_N   = 0.42     # um, long vcn diode
DIODE_WIDTH_P   = 1.0      # um, long vcp diode
DIODE_LENGTHS   = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
HEADROOM        = 0.05     # V over the saturation voltage at ss_cold
BIAS_TOLERANCE  = 0.15     # V, diode VGS against its target at tt
OUTPUT_SWING    = 0.2      # V per side about vcm, the integrator's largest state
MAX_TAIL_UNITS  = 60
SETTLING_CORNER = "ss_hot"
HEADROOM_CORNER = "ss_cold"


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def limit_of(limits_path, row, bound):
    with open(limits_path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    for entry in rows:
        if entry.get("name") == row:
            if bound not in entry:
                raise SizingError(f"the {row} row of {limits_path} has no {bound}")
            return float(entry[bound])
    raise SizingError(f"{limits_path} has no {row} row")


# ---------------------------------------------------------------------------
# Settling need
# ---------------------------------------------------------------------------
#
#   tau      = window linear_share / ln(1 / error)
#   beta     = Cint / (Cint + Cs + Cp)
#   CLeff    = Cnext + Ccmfb + Cint (Cs + Cp) / (Cint + Cs + Cp)
#   gm_need  = CLeff / (beta tau) (1 + gm_margin)
#
# Cs, Cint and the CMFB capacitors are MiM units and follow the corner's
# capacitor skew. Cp and the next stage's load are held nominal.

@dataclass(frozen=True)
class Load:
    beta:     float
    c_eff:    float   # F
    gm_need:  float   # S


def settling_tau(spec):
    s = spec.settling
    return s.window * s.linear_share / math.log(1.0 / s.error)


def settling_load(spec, cs, cint, mim_factor):
    integrator = spec.integrator
    cs, cint = cs * mim_factor, cint * mim_factor
    cp = integrator.input_parasitic
    beta = cint / (cint + cs + cp)
    c_eff = (integrator.next_stage_load + integrator.cmfb_load * mim_factor
             + cint * (cs + cp) / (cint + cs + cp))
    gm_need = c_eff / (beta * settling_tau(spec)) * (1.0 + spec.settling.gm_margin)
    return Load(beta, c_eff, gm_need)


# ---------------------------------------------------------------------------
# Slewing
# ---------------------------------------------------------------------------
#
#   step     = Cs/Cint (2M + 1) VLSB / 2        output step of one side
#   t_slew   = step CLeff / (I_tail / 2)        all of one side's change at the full swing of the pair
#
# The bound counts the whole step as slewing, which overstates it, and is
# held to slew_share of the window at every corner.

def slew_time(spec, load, tail_current):
    step = spec.integrator.cs_over_cint * zoom_quantities(spec).residue_worst / 2.0
    return step * load.c_eff / (tail_current / 2.0)


# ---------------------------------------------------------------------------
# Table operations
# ---------------------------------------------------------------------------

# The sizer asks the same points many times over its length sets
@functools.lru_cache(maxsize=65536)
def operating_point(table, current, width, length, vds):
    id_w = current / width
    vgs = table.vgs_at(id_w, vds, length)
    gm_id = table.lookup("gm_id", vgs, vds, length)
    gds_id = table.lookup("gds_id", vgs, vds, length)
    cgg = table.lookup("cgg_w", vgs, vds, length) * width
    return {"vgs": vgs, "gm": gm_id * current, "gds": gds_id * current, "gm_id": gm_id, "cgg": cgg}


def vgs_for_gm_id(table, target, vds, length):
    low, high = table.vgs[0], table.vgs[-1]
    if table.lookup("gm_id", low, vds, length) < target:
        raise SizingError(f"gm/ID {target:g} is beyond {table.label()} at L {length} um")
    if table.lookup("gm_id", high, vds, length) > target:
        raise SizingError(f"gm/ID {target:g} is below the strongest inversion of {table.label()}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.lookup("gm_id", middle, vds, length) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def largest_gm_id(table, vds, length):
    values = table.lookup("gm_id", table.vgs, vds, length)
    return float(max(values))


def fingers(width, multiple=1):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    count = multiple * math.ceil(count / multiple)
    finger = max(FINGER_MIN, FINGER_GRID * math.ceil(width / count / FINGER_GRID - 1e-9))
    return count, round(finger * count, 3)


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------
#
# The least tail current whose pair meets gm_need at every corner, with the
# pair's gate capacitance within Cp and the pair no deeper in weak inversion
# than WEAK_FRACTION of the largest gm/ID at the settling corner. For that
# current the narrowest width that meets gm_need is taken, in whole fingers.

def pair_gm(tables, corners, current, width, length):
    return {name: operating_point(tables.get(NFET, name), current, width, length, VDS["input"])
            for name in corners}


def bisect_width(low, high, wide_enough):
    for _ in range(24):
        middle = 0.5 * (low + high)
        if wide_enough(middle):
            high = middle
        else:
            low = middle
    return high


def size_pair(spec, tables, corners, loads, length):
    hot = tables.get(NFET, SETTLING_CORNER)
    vds = VDS["input"]
    weak_vgs = vgs_for_gm_id(hot, WEAK_FRACTION * largest_gm_id(hot, vds, length), vds, length)
    weak_id_w = hot.lookup("id_w", weak_vgs, vds, length)
    strong_id_w = hot.lookup("id_w", hot.vgs[-1], vds, length)

    # Cgg / ID falls as VGS rises, so Cgg <= Cp sets a least ID/W for each current
    id_w_curve = hot.lookup("id_w", hot.vgs, vds, length)
    cgg_per_current = hot.lookup("cgg_w", hot.vgs, vds, length) / id_w_curve

    for units in range(1, MAX_TAIL_UNITS + 1):
        current = units * spec.ota.ibias / 2.0
        allowed = cgg_per_current * current <= spec.integrator.input_parasitic
        if not allowed.any():
            continue
        least_id_w = max(weak_id_w, float(id_w_curve[allowed.argmax()]))
        narrowest, widest = current / strong_id_w, current / least_id_w

        def meets_gm(width):
            points = pair_gm(tables, corners, current, width, length)
            return all(points[name]["gm"] >= loads[name].gm_need for name in corners)
        if not meets_gm(widest):
            continue

        count, width = fingers(bisect_width(narrowest, widest, meets_gm), multiple=4)
        return units, count, width
    raise SizingError(f"no tail current up to {MAX_TAIL_UNITS} units meets the settling gm at L {length} um")


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------
#
#   A0 = gm1 / (gds1 gds2 / gm2 + gds3 gds4 / gm3)
#
# with 1 the input device, 2 the nMOS cascode, 3 the pMOS cascode and 4 the
# pMOS source, each at its own current density and VDS at the corner.

def stage_points(tables, corner, current, design):
    n, p = tables.get(NFET, corner), tables.get(PFET, corner)
    return {
        "input":    operating_point(n, current, design["input"][1], design["input"][0], VDS["input"]),
        "ncascode": operating_point(n, current, design["ncascode"][1], design["ncascode"][0], VDS["ncascode"]),
        "pcascode": operating_point(p, current, design["pcascode"][1], design["pcascode"][0], VDS["pcascode"]),
        "source":   operating_point(p, current, design["source"][1], design["source"][0], VDS["source"]),
    }


def gain_db(points):
    g1, g2, g3, g4 = (points[name] for name in ("input", "ncascode", "pcascode", "source"))
    conductance = g1["gds"] * g2["gds"] / g2["gm"] + g3["gds"] * g4["gds"] / g3["gm"]
    return 20.0 * math.log10(g1["gm"] / conductance)


def width_for(table, current, target, vds, length):
    vgs = vgs_for_gm_id(table, target, vds, length)
    return current / table.lookup("id_w", vgs, vds, length)


def worst_gain(gains):
    corner = min(gains, key=lambda name: gains[name])
    return corner, gains[corner]


def least_area(candidates, evaluate, floor):
    for candidate in sorted(candidates, key=lambda item: item[0]):
        points, gains = evaluate(candidate)
        if worst_gain(gains)[1] >= floor:
            return candidate, (points, gains)
    raise SizingError(f"no length set reaches {floor:g} dB at every corner")


# ---------------------------------------------------------------------------
# Bias branch
# ---------------------------------------------------------------------------
#
#   vcn = vcm - VGS1 - body1 + VDS1 + VGS2 + body2     nMOS cascode gate
#   vcp = vdd - VSD4 - VSG3                            pMOS cascode gate
#
# Each is made by a long diode at ibias. Its length is the swept one whose
# VGS at tt lies nearest the target.

def diode_length(table, current, width, target):
    best = None
    for length in DIODE_LENGTHS:
        vgs = table.vgs_at(current / width, min(target, table.vds[-1]), length)
        if best is None or abs(vgs - target) < abs(best[1] - target):
            best = (length, vgs)
    return best


# ---------------------------------------------------------------------------
# Headroom
# ---------------------------------------------------------------------------
#
# Node voltages of one half at a corner, from the diodes and the VGS of each
# device at its current, with the output at vcm -/+ OUTPUT_SWING. The
# saturation voltage is taken as 2 / (gm/ID), which holds from weak to
# strong inversion within some 20 mV.

def stack_headroom(spec, tables, corner, vdd, points, units, current, vcn_length, vcp_length):
    vcm, ibias = spec.converter.vcm, spec.ota.ibias
    n, p = tables.get(NFET, corner), tables.get(PFET, corner)
    tail = operating_point(n, 2 * current, units * UNIT_WIDTH, UNIT_LENGTH, VDS["tail"])
    vcn = n.vgs_at(ibias / DIODE_WIDTH_N, VDS["unit"], vcn_length)
    vcp = vdd - p.vgs_at(ibias / DIODE_WIDTH_P, VDS["unit"], vcp_length)

    source = vcm - points["input"]["vgs"] - BODY["input"]
    drain = vcn - points["ncascode"]["vgs"] - BODY["ncascode"]
    upper = vcp + points["pcascode"]["vgs"]
    saturation = {name: 2.0 / points[name]["gm_id"] + HEADROOM for name in points}
    return {
        "tail":              (source, 2.0 / tail["gm_id"] + HEADROOM),
        "input pair":        (drain - source, saturation["input"]),
        "nMOS cascode":      (vcm - OUTPUT_SWING - drain, saturation["ncascode"]),
        "pMOS cascode":      (upper - vcm - OUTPUT_SWING, saturation["pcascode"]),
        "pMOS source":       (vdd - upper, saturation["source"]),
    }


# ---------------------------------------------------------------------------
# Sizer
# ---------------------------------------------------------------------------

def size_ota(spec, cs_result, tables, corners, mim_factors, limits_path):
    gain_floor = limit_of(limits_path, "gain", "min") + spec.ota.gain_margin
    supply_max = limit_of(limits_path, "supply_current", "max") * 1e-6
    names = list(corners)

    # settling need at every corner
    loads = {name: settling_load(spec, cs_result.cs, cs_result.cint, mim_factors[name]) for name in names}

    # input pair for each length that can meet the settling gm
    pairs = {}
    for length in LENGTHS:
        try:
            pairs[length] = size_pair(spec, tables, names, loads, length)
        except SizingError:
            continue
    if not pairs:
        raise SizingError(f"no input-pair length of {LENGTHS} meets the settling gm within Cp")

    # other devices from gm/ID at tt, for each length and tail current
    tt = {"ncascode": tables.get(NFET, "tt"), "pcascode": tables.get(PFET, "tt"),
          "source": tables.get(PFET, "tt")}
    widths = {}
    for units in {pair[0] for pair in pairs.values()}:
        current = units * spec.ota.ibias / 2.0
        for name, length in itertools.product(tt, LENGTHS):
            width = width_for(tt[name], current, GM_ID_TT[name], VDS[name], length)
            count, width = fingers(width)
            widths[units, name, length] = (length, width, count)

    candidates = []
    for l_in, l_nc, l_pc, l_ps in itertools.product(pairs, LENGTHS, LENGTHS, LENGTHS):
        units, pair_count, pair_width = pairs[l_in]
        design = {
            "input":    (l_in, pair_width, pair_count),
            "ncascode": widths[units, "ncascode", l_nc],
            "pcascode": widths[units, "pcascode", l_pc],
            "source":   widths[units, "source", l_ps],
        }
        area = 2.0 * sum(design[name][0] * design[name][1] for name in design)
        candidates.append((area, units, units * spec.ota.ibias / 2.0, design))

    # least area that meets the gain floor at every corner
    def evaluate(candidate):
        area, units, current, design = candidate
        points = {name: stage_points(tables, name, current, design) for name in names}
        return points, {name: gain_db(points[name]) for name in names}

    (area, units, current, design), (points, gains) = least_area(candidates, evaluate, gain_floor)

    supply = (units + 4) * spec.ota.ibias
    if supply > supply_max:
        raise SizingError(f"supply current {supply * 1e6:.1f} uA exceeds {supply_max * 1e6:g} uA")

    return assemble(spec, tables, corners, loads, units, current, design, points, gains, area, supply)


def assemble(spec, tables, corners, loads, units, current, design, points, gains, area, supply):
    vcm, ibias = spec.converter.vcm, spec.ota.ibias
    names = list(corners)
    tt = points["tt"]

    # bias diodes at tt
    vcn_target = (vcm - tt["input"]["vgs"] - BODY["input"] + VDS["input"]
                  + tt["ncascode"]["vgs"] + BODY["ncascode"])
    vcp_target = VDS["source"] + tt["pcascode"]["vgs"]
    vcn_length, vcn_vgs = diode_length(tables.get(NFET, "tt"), ibias, DIODE_WIDTH_N, vcn_target)
    vcp_length, vcp_vsg = diode_length(tables.get(PFET, "tt"), ibias, DIODE_WIDTH_P, vcp_target)
    for label, made, target in (("vcn", vcn_vgs, vcn_target), ("vcp", vcp_vsg, vcp_target)):
        if abs(made - target) > BIAS_TOLERANCE:
            raise SizingError(f"the {label} diode gives {made:.3f} V against {target:.3f} V at tt")

    # headroom at ss_cold
    headroom = stack_headroom(spec, tables, HEADROOM_CORNER, corners[HEADROOM_CORNER]["vdd"],
                              points[HEADROOM_CORNER], units, current, vcn_length, vcp_length)
    for label, (have, need) in headroom.items():
        if have < need:
            raise SizingError(f"{label} has {have:.3f} V at {HEADROOM_CORNER}, needs {need:.3f} V")

    # slewing at every corner
    slew_limit = spec.settling.slew_share * spec.settling.window
    for name in names:
        slew = slew_time(spec, loads[name], 2 * current)
        if slew > slew_limit:
            raise SizingError(f"slewing takes {slew * 1e9:.1f} ns at {name}, over {slew_limit * 1e9:.1f} ns")

    # predictions, with the two planted faults
    t_linear = spec.settling.window * spec.settling.linear_share
    half_width = dict(design, input=(design["input"][0], design["input"][1] / 2, design["input"][2]))
    predictions = {}
    for name in names:
        gm = points[name]["input"]["gm"]
        tau = loads[name].c_eff / (loads[name].beta * gm)
        half_tail = operating_point(tables.get(NFET, name), current / 2, design["input"][1],
                                    design["input"][0], VDS["input"])
        tau_half = loads[name].c_eff / (loads[name].beta * half_tail["gm"])
        predictions[name] = {
            "gm_us":               gm * 1e6,
            "gm_need_us":          loads[name].gm_need * 1e6,
            "tau_ns":              tau * 1e9,
            "slew_ns":             slew_time(spec, loads[name], 2 * current) * 1e9,
            "settling_pct":        100.0 * math.exp(-t_linear / tau),
            "gain_db":             gains[name],
            "half_tail_gm_us":     half_tail["gm"] * 1e6,
            "half_tail_settling_pct": 100.0 * math.exp(-t_linear / tau_half),
            "half_width_gain_db":  gain_db(stage_points(tables, name, current, half_width)),
        }

    n, p = NFET, PFET
    l_in, w_in, nf_in = design["input"]
    l_nc, w_nc, nf_nc = design["ncascode"]
    l_pc, w_pc, nf_pc = design["pcascode"]
    l_ps, w_ps, nf_ps = design["source"]
    devices = (
        # name, kind, total W and L in um, fingers, drain, gate, source, body
        Device("mtail",            n, units * UNIT_WIDTH,  UNIT_LENGTH, units,  "tail",  "ibias", "vss",  "vss"),
        Device("min_p",            n, w_in,                l_in,        nf_in,  "nd_p",  "inp",   "tail", "vss"),
        Device("min_n",            n, w_in,                l_in,        nf_in,  "nd_n",  "inn",   "tail", "vss"),
        Device("mncas_p",          n, w_nc,                l_nc,        nf_nc,  "outn",  "vcn",   "nd_p", "vss"),
        Device("mncas_n",          n, w_nc,                l_nc,        nf_nc,  "outp",  "vcn",   "nd_n", "vss"),
        Device("mpcas_p",          p, w_pc,                l_pc,        nf_pc,  "outn",  "vcp",   "pd_p", "vdd"),
        Device("mpcas_n",          p, w_pc,                l_pc,        nf_pc,  "outp",  "vcp",   "pd_n", "vdd"),
        Device("mpsrc_p",          p, w_ps,                l_ps,        nf_ps,  "pd_p",  "cmfb",  "vdd",  "vdd"),
        Device("mpsrc_n",          p, w_ps,                l_ps,        nf_ps,  "pd_n",  "cmfb",  "vdd",  "vdd"),
        Device("mbias_ref",        n, UNIT_WIDTH,          UNIT_LENGTH, 1,      "ibias", "ibias", "vss",  "vss"),
        Device("mbias_vcp_sink",   n, UNIT_WIDTH,          UNIT_LENGTH, 1,      "vcp",   "ibias", "vss",  "vss"),
        Device("mbias_vcp",        p, DIODE_WIDTH_P,       vcp_length,  1,      "vcp",   "vcp",   "vdd",  "vdd"),
        Device("mbias_vbp_sink",   n, UNIT_WIDTH,          UNIT_LENGTH, 1,      "vbp",   "ibias", "vss",  "vss"),
        Device("mbias_vbp",        p, UNIT_WIDTH,          UNIT_LENGTH, 1,      "vbp",   "vbp",   "vdd",  "vdd"),
        Device("mbias_vcn_source", p, UNIT_WIDTH,          UNIT_LENGTH, 1,      "vcn",   "vbp",   "vdd",  "vdd"),
        Device("mbias_vcn",        n, DIODE_WIDTH_N,       vcn_length,  1,      "vcn",   "vcn",   "vss",  "vss"),
    )

    # operating point of every device at tt
    roles = {"mtail": ("tail", 2 * current), "min_p": ("input", current), "min_n": ("input", current),
             "mncas_p": ("ncascode", current), "mncas_n": ("ncascode", current),
             "mpcas_p": ("pcascode", current), "mpcas_n": ("pcascode", current),
             "mpsrc_p": ("source", current), "mpsrc_n": ("source", current)}
    devices_tt = {}
    for device in devices:
        role, flowing = roles.get(device.name, ("unit", ibias))
        point = operating_point(tables.get(device.kind, "tt"), flowing, device.w, device.l, VDS[role])
        devices_tt[device.name] = {"id_ua": flowing * 1e6, "gm_id": point["gm_id"], "vgs": point["vgs"]}

    notes = {
        "devices_tt": devices_tt,
        "tail_units": units, "side_current_ua": current * 1e6, "supply_ua": supply * 1e6,
        "gain_area_um2": area, "headroom": headroom,
        "vcn_target": vcn_target, "vcn_tt": vcn_vgs, "vcp_target": vcp_target, "vcp_tt": vcp_vsg,
        "predictions": predictions,
    }
    return OtaSizes(devices=devices, ibias_ua=ibias * 1e6, notes=notes)

# ---------------------------------------------------------------------------
# budgets.py  Noise and offset budgets that size Cs
# ---------------------------------------------------------------------------

import math
import re
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from scipy.constants import epsilon_0, k as BOLTZMANN

from clamp_sizer.mim import CAP_CORNERS, corner_cap, unit_capacitances
from clamp_sizer.ota import SizingError, limit_of
from clamp_sizer.spice import corner_header, kit_library, limits_corners, run_deck
from clamp_sizer.zoom import zoom_quantities

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "integrator1.limits.toml"

# Corners named by the plan for each switch limit (architecture 3.3)
MISMATCH_CORNER = "tt"
CHARGE_CORNER   = "ff_hot"
RON_CORNER      = "ss_cold"

MOST_UNITS      = 10000
ZERO_CELSIUS    = 273.15   # K


class BudgetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def finite(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{label}: {value!r} is not a finite number")
    return float(value)


def positive(label, value):
    if finite(label, value) <= 0:
        raise BudgetError(f"{label}: {value!r} must be positive")
    return float(value)


def non_negative(label, value):
    if finite(label, value) < 0:
        raise BudgetError(f"{label}: {value!r} must not be negative")
    return float(value)


def fraction(label, value):
    if not 0 <= finite(label, value) < 1:
        raise BudgetError(f"{label}: {value!r} must be a fraction from 0 to below 1")
    return float(value)


def check_spec(spec):
    converter, integrator, noise, offset = spec.converter, spec.integrator, spec.noise, spec.offset
    positive("converter.sample_rate",          converter.sample_rate)
    positive("converter.bandwidth",            converter.bandwidth)
    positive("integrator.cs_over_cint",        integrator.cs_over_cint)
    non_negative("integrator.next_stage_load", integrator.next_stage_load)
    non_negative("integrator.cmfb_load",       integrator.cmfb_load)
    non_negative("integrator.input_parasitic", integrator.input_parasitic)
    positive("noise.target",                   noise.target)
    fraction("noise.margin",                   noise.margin)
    fraction("noise.cmfb_bias_share",          noise.cmfb_bias_share)
    fraction("noise.flicker_share",            noise.flicker_share)
    fraction("noise.scatter_share",            noise.scatter_share)
    fraction("the sum of the noise shares",    noise_shares(spec))
    positive("offset.target",                  offset.target)
    fraction("offset.margin",                  offset.margin)
    fraction("offset.ota_share",               offset.ota_share)
    positive("capacitor.unit_side",            spec.capacitor.unit_side)
    oversampling_ratio(spec)


def oversampling_ratio(spec):
    finite("converter.sample_rate", spec.converter.sample_rate)
    finite("converter.bandwidth", spec.converter.bandwidth)
    osr = zoom_quantities(spec).oversampling_ratio
    if not math.isfinite(osr) or osr <= 0:
        raise BudgetError(f"oversampling ratio {osr!r} from converter.sample_rate and bandwidth must be positive")
    return osr


def noise_shares(spec):
    return spec.noise.cmfb_bias_share + spec.noise.flicker_share + spec.noise.scatter_share


def corner_name(corner):
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise BudgetError(f"corner {corner!r} has no name")
    return name


def corner_kelvin(corner):
    name = corner_name(corner)
    if "temp" not in corner:
        raise BudgetError(f"corner {name} has no temp")
    kelvin = finite(f"corner {name} temp", corner["temp"]) + ZERO_CELSIUS
    if kelvin <= 0:
        raise BudgetError(f"corner {name} temp {corner['temp']!r} is below absolute zero")
    return kelvin


def check_units(units):
    for cap in CAP_CORNERS:
        if cap not in units:
            raise BudgetError(f"no MiM unit capacitance for the {cap} corner")
        positive(f"MiM unit capacitance at {cap}", units[cap])


def named_corner(corners, name):
    if name not in corners:
        raise BudgetError(f"the corners have no {name}")
    return corners[name]


# Cint is Cs / cs_over_cint rounded to the nearest whole unit, halves up.
def cint_units(cs_units, cs_over_cint):
    return max(1, math.floor(cs_units / positive("integrator.cs_over_cint", cs_over_cint) + 0.5))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
#
# Equations of architecture 4.2, per side unless marked
#
#   k       Boltzmann constant
#   T       corner temperature, K
#   OSR     oversampling ratio                     = fs / (2 BW)
#   m       MiM factor of the corner               = unit(corner cap) / unit(nom)
#   Cs      sampling capacitor at the corner       = ns unit(corner cap)
#   Cint    integration capacitor at the corner    = ni unit(corner cap)
#   Cp      parasitic at the virtual ground        = input_parasitic, fixed
#   Ccmfb   CMFB capacitors on one output          = cmfb_load m
#   Cnext   next stage's sampling load             = next_stage_load, fixed, on in phi2 only
#   Cload   output load in phi2                    = Cnext + Ccmfb
#   Cphi1   OTA load in unity feedback in phi1     = Cs + Cp + Ccmfb
#   beta    feedback factor in phi2                = Cint / (Cint + Cs + Cp)
#   CLeff   effective load in phi2                 = Cload + Cint (Cs + Cp) / (Cint + Cs + Cp)
#   gamma   channel noise coefficient              = 2/3
#   nf      OTA noise excess factor                = 1.5
#
#   switch kT/C of phi1 and phi2                   v2sw  = 2 kT / Cs
#   OTA white noise sampled in phi1 and phi2       v2ota = gamma nf kT (1/Cphi1 + beta/CLeff) (1 + Cp/Cs)^2
#   in band, differential over both sides          v2th  = 2 (v2sw + v2ota) / OSR
#   CMFB and bias, flicker and scatter shares      v2n   = v2th / (1 - s_cmfb - s_flicker - s_scatter)
#   met when                                       vn   <= target (1 - margin)
#
# Cint floats on its held plate in phi1 and the next stage samples in phi2,
# so neither loads the OTA in phi1. The CMFB capacitors are MiM units
# (architecture 3.4) and follow the corner, while Cp and the next stage's
# load are held at their nominal values as the plan states.
#
# gamma is the long-channel value in saturation. The pair runs near weak
# inversion, where the value is n/2, 0.65 at n = 1.3. nf is 1 + gm_source /
# gm_input of the ota1 first cut, for which an operating point of
# benches/ota.sp gave gm_source / gm_input = 0.47 at tt and 0.51 at ff_hot.
#
# The model leaves out the cascode and tail devices of the OTA, the filtering
# of the phi2 switch noise by the OTA bandwidth, the noise of the DAC levels
# and of vcm, clock jitter, and the next stage's noise referred back through
# the integrator gain. CMFB and bias noise, 1/f noise after CDS and the
# scatter of the bench's estimate are fixed shares of the power, not models.

GAMMA  = 2.0 / 3.0
EXCESS = 1.5


@dataclass(frozen=True)
class NoiseCorner:
    corner:       str
    temperature:  float   # K
    cs:           float   # F at the corner
    cint:         float   # F at the corner
    switch:       float   # V^2 in band, differential
    ota:          float   # V^2 in band, differential
    total:        float   # V rms with the shares
    limit:        float   # V rms, target (1 - margin)

    @property
    def passes(self):
        return self.total <= self.limit


def switch_noise(kelvin, cs, osr):
    return 2.0 * (2.0 * BOLTZMANN * kelvin / cs) / osr


def ota_noise(kelvin, cs, cint, cp, ccmfb, cnext, osr, gamma=GAMMA, excess=EXCESS):
    cphi1 = cs + cp + ccmfb
    beta  = cint / (cint + cs + cp)
    cleff = cnext + ccmfb + cint * (cs + cp) / (cint + cs + cp)
    side  = gamma * excess * BOLTZMANN * kelvin * (1.0 / cphi1 + beta / cleff) * (1.0 + cp / cs) ** 2
    return 2.0 * side / osr


def noise_limit(spec):
    return spec.noise.target * (1.0 - spec.noise.margin)


def noise_at(spec, corner, units, cs_count, cint_count):
    check_spec(spec)
    check_units(units)
    name, kelvin = corner_name(corner), corner_kelvin(corner)
    unit  = units[corner_cap(corner)]
    scale = unit / units["nom"]
    cs, cint = cs_count * unit, cint_count * unit
    if cs <= 0 or cint <= 0:
        raise BudgetError(f"Cs of {cs_count} and Cint of {cint_count} units must be positive")

    integrator = spec.integrator
    osr   = oversampling_ratio(spec)
    ccmfb = integrator.cmfb_load * scale
    switch = switch_noise(kelvin, cs, osr)
    ota    = ota_noise(kelvin, cs, cint, integrator.input_parasitic, ccmfb,
                       integrator.next_stage_load, osr)
    total  = math.sqrt((switch + ota) / (1.0 - noise_shares(spec)))
    return NoiseCorner(name, kelvin, cs, cint, switch, ota, total, noise_limit(spec))


def noise_corners(spec, corners, units, cs_count, cint_count):
    corners = list(corners.values()) if isinstance(corners, dict) else list(corners)
    if not corners:
        raise BudgetError("no corners to evaluate the noise at")
    return tuple(noise_at(spec, corner, units, cs_count, cint_count) for corner in corners)


# ties go to the corner listed first
def worst_noise(figures):
    if not figures:
        raise BudgetError("no noise figures to pick the worst of")
    worst = figures[0]
    for figure in figures[1:]:
        if figure.total > worst.total:
            worst = figure
    return worst


def noise_units(spec, corners, units):
    for count in range(1, MOST_UNITS + 1):
        figures = noise_corners(spec, corners, units, count, cint_units(count, spec.integrator.cs_over_cint))
        if all(figure.passes for figure in figures):
            return count
    raise BudgetError(f"no Cs up to {MOST_UNITS} units meets the noise target")


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------
#
# Equations, with the kit's parameters read from its models_global.spice
#
#   Avt,x   threshold matching of one device       = sw_mm_vth0_<device>, sigma(dVth) = Avt / sqrt(W L)
#   Cox     gate capacitance per area              = 3.9 eps0 / sw_tox_lv_nom
#   alpha   share of the channel charge that lands on the held node = 1/2
#   sigq    charge mismatch of one gate            = alpha Cox sqrt(Avt,n^2 Wn Ln + Avt,p^2 Wp Lp)
#   nsw     switches per side that open on integrated charge = 2
#   Cs,tt   Cs at the mismatch corner              = ns unit(nom)
#   vinj    injection offset, 3 sigma              = 3 sqrt(2 nsw) sigq / Cs,tt
#   Voff    OTA pair offset, 3 sigma               = 3 sqrt(2) Avt,pair / sqrt(Wpair Lpair)
#   A       minimum OTA gain                       = 10^(gain row min / 20)
#   vota    OTA offset after CDS                   = Voff / A
#   met when vota <= sqrt(ota_share) target (1 - margin)
#        and vinj <= sqrt(1 - ota_share) target (1 - margin)
#
# The nsw switches are the CDS feedback switch onto the virtual ground and
# the Cint switch onto the held plate. Each leaves its charge in the
# integrated state, worth q / Cs at the input, and CDS never sees it. The
# next stage's switch is not counted because the outputs are taken from the
# OTA side of the Cint switches (integrator1 rules, section 2).
#
# alpha is one half when the gate falls faster than the channel empties
# through its ends. Runs of tests/cases/lvt_gate_injection.sp at tt_mm with
# falls of 0.1 ns and 1 ns gave the same sigma within 1 %, so the edge is fast here.
#
# The model takes the drawn W and L, and only the threshold term of the
# kit's mismatch, which is the only one the kit varies for these devices.
# It leaves out the kit's length and width factors on the nfet_01v8
# threshold (1.10 for a 20/0.5 device), the offset of the OTA's PMOS sources
# and cascodes, and the signal dependence of the injected charge, which
# gives a gain error and not an offset. The mean injected charge is equal on
# both sides and moves only the common mode.

SWITCHES_PER_SIDE = 2
SPLIT             = 0.5
EPSILON_OXIDE     = 3.9 * epsilon_0
SIGMAS            = 3.0


@dataclass(frozen=True)
class Gate:
    n_width:   float   # m
    n_length:  float
    p_width:   float
    p_length:  float


MINIMUM_GATE = Gate(0.42e-6, 0.35e-6, 0.84e-6, 0.35e-6)

KIT_NUMBER = re.compile(r"^\+?\s*(sw_\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:;.*)?$")


@lru_cache(maxsize=None)
def kit_parameters():
    path = kit_library().parent / "continuous" / "models_global.spice"
    if not path.is_file():
        raise BudgetError(f"no kit parameter file at {path}")
    parameters = {}
    for line in path.read_text().splitlines():
        match = KIT_NUMBER.match(line)
        if match:
            parameters[match.group(1)] = float(match.group(2))
    return parameters


def kit_parameter(name):
    parameters = kit_parameters()
    if name not in parameters:
        raise BudgetError(f"the kit's models_global.spice has no {name}")
    return parameters[name]


def threshold_matching(device):
    # V um in the kit, V m here
    return kit_parameter(f"sw_mm_vth0_sky130_fd_pr__{device}") * 1e-6


def oxide_capacitance():
    return EPSILON_OXIDE / kit_parameter("sw_tox_lv_nom")


def gate_charge_sigma(gate=MINIMUM_GATE):
    for label in ("n_width", "n_length", "p_width", "p_length"):
        positive(f"gate {label}", getattr(gate, label))
    n = threshold_matching("nfet_01v8_lvt") ** 2 * gate.n_width * gate.n_length
    p = threshold_matching("pfet_01v8_lvt") ** 2 * gate.p_width * gate.p_length
    return SPLIT * oxide_capacitance() * math.sqrt(n + p)


def pair_offset(pair_area):
    area = positive("input pair area", pair_area)
    return SIGMAS * math.sqrt(2.0) * threshold_matching("nfet_01v8") / math.sqrt(area)


# W L of one input device before the OTA is sized, 20 um by 0.5 um. The
# sizer solves Cs again with the sized pair.
INITIAL_PAIR_AREA = 10e-12


def minimum_gain(limits=LIMITS):
    try:
        return 10.0 ** (finite("gain row min", limit_of(limits, "gain", "min")) / 20.0)
    except SizingError as error:
        raise BudgetError(str(error)) from error


@dataclass(frozen=True)
class OffsetFigures:
    cs:               float   # F at the mismatch corner
    charge_sigma:     float   # C, one gate
    pair:             float   # V at 3 sigma, Voff
    gain:             float   # V/V
    ota:              float   # V at 3 sigma, Voff / A
    injection:        float   # V at 3 sigma
    total:            float   # V at 3 sigma
    ota_limit:        float
    injection_limit:  float
    limit:            float   # target (1 - margin)

    @property
    def passes(self):
        return self.ota <= self.ota_limit and self.injection <= self.injection_limit


def offset_limit(spec):
    return spec.offset.target * (1.0 - spec.offset.margin)


def offset_at(spec, cs, charge_sigma, pair, gain):
    check_spec(spec)
    cs           = positive("Cs", cs)
    charge_sigma = non_negative("charge sigma", charge_sigma)
    pair         = non_negative("pair offset", pair)
    gain         = positive("OTA gain", gain)

    limit     = offset_limit(spec)
    ota       = pair / gain
    injection = SIGMAS * math.sqrt(2.0 * SWITCHES_PER_SIDE) * charge_sigma / cs
    return OffsetFigures(cs, charge_sigma, pair, gain, ota, injection, math.hypot(ota, injection),
                         math.sqrt(spec.offset.ota_share) * limit,
                         math.sqrt(1.0 - spec.offset.ota_share) * limit, limit)


def offset_units(spec, unit, charge_sigma, pair, gain):
    unit = positive("MiM unit capacitance", unit)
    figures = offset_at(spec, unit, charge_sigma, pair, gain)
    if figures.ota > figures.ota_limit:
        raise BudgetError(f"the OTA offset after CDS, {figures.ota * 1e6:.2f} uV at 3 sigma, exceeds its "
                          f"share of {figures.ota_limit * 1e6:.2f} uV, which Cs cannot fix")

    # closed form, then stepped to the least whole count
    needed = SIGMAS * math.sqrt(2.0 * SWITCHES_PER_SIDE) * charge_sigma / figures.injection_limit
    count  = max(1, math.floor(needed / unit))
    while not offset_at(spec, count * unit, charge_sigma, pair, gain).passes:
        count += 1
    while count > 1 and offset_at(spec, (count - 1) * unit, charge_sigma, pair, gain).passes:
        count -= 1
    return count


# ---------------------------------------------------------------------------
# Switch runs
# ---------------------------------------------------------------------------

# Ron from the slope of the current through the gate at vcm
RON_DECK = """
Vdd   vdd  0  {{vdd}}
Vin   a    0  {vcm}
Vx    b    0  {vcm}
Xn    a    vdd  b  0    sky130_fd_pr__nfet_01v8_lvt  w={wn} l={ln}
Xp    a    0    b  vdd  sky130_fd_pr__pfet_01v8_lvt  w={wp} l={lp}

.control
dc vx {low} {high} 0.01
let ron_ohm = 0.02 / abs(i(vin)[2] - i(vin)[0])
print ron_ohm
.endc

.end
"""

# The gate opens onto a held capacitor with its source held at vcm
CHARGE_DECK = """
Vdd   vdd  0  {{vdd}}
Vs    s    0  {vcm}
Vgn   gn   0  pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
Vgp   gp   0  pwl(0 0 5n 0 5.1n {{vdd}})
Xn    s    gn  c  0    sky130_fd_pr__nfet_01v8_lvt  w={wn} l={ln}
Xp    s    gp  c  vdd  sky130_fd_pr__pfet_01v8_lvt  w={wp} l={lp}
Chold c    0   2p

.control
tran 5p 20n
let step = v(c) - v(s)
meas tran before find step at=4.9n
meas tran after  find step at=19n
let charge_ac = (after - before) * 2e-12 * 1e18
print charge_ac
.endc

.end
"""


@dataclass(frozen=True)
class SwitchFigures:
    ron:     float   # Ohm at RON_CORNER and vcm
    charge:  float   # C, mean onto the held node at CHARGE_CORNER


def gate_sizes(gate):
    return {"wn": f"{gate.n_width * 1e6:.4g}", "ln": f"{gate.n_length * 1e6:.4g}",
            "wp": f"{gate.p_width * 1e6:.4g}", "lp": f"{gate.p_length * 1e6:.4g}"}


def switch_runs(corners, vcm, gate=MINIMUM_GATE, folder=None):
    vcm = positive("converter.vcm", vcm)
    ron_deck = RON_DECK.format(vcm=f"{vcm:.6g}", low=f"{vcm - 0.01:.6g}", high=f"{vcm + 0.01:.6g}",
                               **gate_sizes(gate))
    charge_deck = CHARGE_DECK.format(vcm=f"{vcm:.6g}", **gate_sizes(gate))
    with tempfile.TemporaryDirectory(prefix="switch_") as scratch:
        folder = Path(folder or scratch)
        ron = run_deck(corner_header(named_corner(corners, RON_CORNER)) + ron_deck,
                       folder / "ron", "ron", expect=("ron_ohm",))["ron_ohm"]
        charge = run_deck(corner_header(named_corner(corners, CHARGE_CORNER)) + charge_deck,
                          folder / "charge", "charge", expect=("charge_ac",))["charge_ac"]
    return SwitchFigures(ron=positive("Ron", ron), charge=charge * 1e-18)


# ---------------------------------------------------------------------------
# Cs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CsResult:
    unit:            float   # F, nominal unit
    cs_units:        int
    cint_units:      int
    cs:              float   # F at nominal capacitance
    cint:            float
    noise_units:     int
    offset_units:    int
    set_by:          str     # noise, offset, or both
    noise:           tuple   # NoiseCorner at every corner
    worst_noise:     NoiseCorner
    offset:          OffsetFigures
    noise_margin:    float   # 1 - worst vn / target
    offset_margin:   float   # 1 - total offset / target
    ron:             float   # Ohm at RON_CORNER
    tau:             float   # s, Ron times Cs at RON_CORNER
    charge:          float   # C, mean injected at CHARGE_CORNER
    charge_step:     float   # V, mean charge on Cs at CHARGE_CORNER


def size_cs(spec, limits=LIMITS, pair_area=None, gate=MINIMUM_GATE, folder=None):
    check_spec(spec)
    corners = limits_corners(limits)
    units   = unit_capacitances(spec.capacitor.unit_side)
    ratio   = spec.integrator.cs_over_cint

    # noise need
    noise_count = noise_units(spec, corners, units)

    # offset need
    typical = named_corner(corners, MISMATCH_CORNER)
    unit_tt = units[corner_cap(typical)]
    sigma   = gate_charge_sigma(gate)
    pair    = pair_offset(INITIAL_PAIR_AREA if pair_area is None else pair_area)
    gain    = minimum_gain(limits)
    offset_count = offset_units(spec, unit_tt, sigma, pair, gain)

    # larger need
    count = max(noise_count, offset_count)
    if noise_count == offset_count:
        set_by = "both"
    else:
        set_by = "noise" if noise_count > offset_count else "offset"
    integration = cint_units(count, ratio)

    noise  = noise_corners(spec, corners, units, count, integration)
    worst  = worst_noise(noise)
    offset = offset_at(spec, count * unit_tt, sigma, pair, gain)

    # switch limits
    switch = switch_runs(corners, spec.converter.vcm, gate, folder)
    ron_unit    = units[corner_cap(named_corner(corners, RON_CORNER))]
    charge_unit = units[corner_cap(named_corner(corners, CHARGE_CORNER))]

    return CsResult(
        unit=units["nom"], cs_units=count, cint_units=integration,
        cs=count * units["nom"], cint=integration * units["nom"],
        noise_units=noise_count, offset_units=offset_count, set_by=set_by,
        noise=noise, worst_noise=worst, offset=offset,
        noise_margin=1.0 - worst.total / spec.noise.target,
        offset_margin=1.0 - offset.total / spec.offset.target,
        ron=switch.ron, tau=switch.ron * count * ron_unit,
        charge=switch.charge, charge_step=switch.charge / (count * charge_unit))

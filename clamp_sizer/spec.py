# ---------------------------------------------------------------------------
# spec.py  Reader of the integrator specification file
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path


class SpecError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Converter:
    sample_rate:      float   # Hz
    bandwidth:        float   # Hz
    coarse_bits:      int     # N
    over_range:       int     # M, coarse LSB
    vrefp:            float   # V
    vrefn:            float   # V
    vcm:              float   # V


@dataclass(frozen=True)
class Integrator:
    cs_over_cint:     float
    next_stage_load:  float   # F per side
    cmfb_load:        float   # F per side
    input_parasitic:  float   # F per side
    state_swing:      float   # V, largest integrator state, differential


@dataclass(frozen=True)
class Noise:
    target:           float   # V rms
    margin:           float   # fraction of the target
    cmfb_bias_share:  float   # fraction of the noise power
    flicker_share:    float
    scatter_share:    float


@dataclass(frozen=True)
class Offset:
    target:           float   # V at 3 sigma
    margin:           float   # fraction of the target
    ota_share:        float   # fraction of the offset power


@dataclass(frozen=True)
class Settling:
    error:            float   # fraction
    window:           float   # s
    linear_share:     float   # fraction of the window
    clock_share:      float
    slew_share:       float
    gate_share:       float   # fraction of tau
    gm_margin:        float   # fraction


@dataclass(frozen=True)
class Ota:
    gain_margin:      float   # dB
    ibias:            float   # A


@dataclass(frozen=True)
class Capacitor:
    unit_side:        float   # m


@dataclass(frozen=True)
class Specification:
    converter:        Converter
    integrator:       Integrator
    noise:            Noise
    offset:           Offset
    settling:         Settling
    ota:              Ota
    capacitor:        Capacitor


TABLES = {
    "converter":   Converter,
    "integrator":  Integrator,
    "noise":       Noise,
    "offset":      Offset,
    "settling":    Settling,
    "ota":         Ota,
    "capacitor":   Capacitor,
}


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

COUNT  = "count"    # plain TOML integer
NUMBER = "number"   # plain TOML integer or float

PREFIXES = {
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "µ": Decimal("1e-6"),    # micro sign
    "μ": Decimal("1e-6"),    # Greek mu
    "m": Decimal("1e-3"),
    "":  Decimal("1"),
    "k": Decimal("1e3"),
    "M": Decimal("1e6"),
    "G": Decimal("1e9"),
}

# Percent and dB take no prefix
PLAIN_UNITS = {"%": Decimal("0.01"), "dB": Decimal("1")}

QUANTITY = re.compile(r"\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*(\S*)\s*")


def parse_quantity(label, text, unit):
    match = QUANTITY.fullmatch(text)
    if not match:
        raise SpecError(f'{label}: "{text}" is not a quantity, expected a number and {unit}')
    number, written = match.groups()

    if unit in PLAIN_UNITS:
        if written != unit:
            raise SpecError(f'{label}: "{text}" has the wrong unit, expected {unit}')
        return Decimal(number) * PLAIN_UNITS[unit]

    prefix = written[:-len(unit)]
    if not written.endswith(unit) or prefix not in PREFIXES:
        raise SpecError(f'{label}: "{text}" has the wrong unit, expected {unit}')
    return Decimal(number) * PREFIXES[prefix]


# ---------------------------------------------------------------------------
# Keys and physical ranges
# ---------------------------------------------------------------------------
#
# The reference and common-mode voltages stay inside the lowest supply of
# the corners (ss at 1.62 V), since every binding row holds at all seven.
# The static upper limits of bandwidth, over_range and window are those of
# the cross-key rules at the extreme sample rate and coarse resolution.

@dataclass(frozen=True)
class Key:
    table:  str
    name:   str
    unit:   str
    low:    str
    high:   str

    @property
    def label(self):
        return f"{self.table}.{self.name}"


KEYS = (
    #   table         key                 unit     low             high
    Key("converter",  "sample_rate",      "Hz",    ">= 1 kHz",     "<= 1 GHz"),
    Key("converter",  "bandwidth",        "Hz",    "> 0 Hz",       "< 500 MHz"),
    Key("converter",  "coarse_bits",      COUNT,   ">= 1",         "<= 12"),
    Key("converter",  "over_range",       COUNT,   ">= 0",         "<= 2047"),
    Key("converter",  "vrefp",            "V",     "> 0 V",        "<= 1.62 V"),
    Key("converter",  "vrefn",            "V",     ">= 0 V",       "< 1.62 V"),
    Key("converter",  "vcm",              "V",     "> 0 V",        "< 1.62 V"),
    Key("integrator", "cs_over_cint",     NUMBER,  ">= 0.05",      "<= 4"),
    Key("integrator", "next_stage_load",  "F",     ">= 0 F",       "<= 100 pF"),
    Key("integrator", "cmfb_load",        "F",     ">= 0 F",       "<= 100 pF"),
    Key("integrator", "input_parasitic",  "F",     ">= 0 F",       "<= 100 pF"),
    Key("integrator", "state_swing",      "V",     ">= 0 V",       "<= 3.24 V"),
    Key("noise",      "target",           "V",     ">= 0.1 uV",    "<= 10 mV"),
    Key("noise",      "margin",           "%",     ">= 0 %",       "< 50 %"),
    Key("noise",      "cmfb_bias_share",  "%",     ">= 0 %",       "< 100 %"),
    Key("noise",      "flicker_share",    "%",     ">= 0 %",       "< 100 %"),
    Key("noise",      "scatter_share",    "%",     ">= 0 %",       "< 100 %"),
    Key("offset",     "target",           "V",     ">= 0.1 uV",    "<= 10 mV"),
    Key("offset",     "margin",           "%",     ">= 0 %",       "< 50 %"),
    Key("offset",     "ota_share",        "%",     ">= 0 %",       "< 100 %"),
    Key("settling",   "error",            "%",     "> 0 %",        "< 10 %"),
    Key("settling",   "window",           "s",     "> 0 s",        "<= 500 us"),
    Key("settling",   "linear_share",     "%",     "> 0 %",        "<= 100 %"),
    Key("settling",   "clock_share",      "%",     ">= 0 %",       "< 100 %"),
    Key("settling",   "slew_share",       "%",     ">= 0 %",       "< 100 %"),
    Key("settling",   "gate_share",       "%",     "> 0 %",        "< 100 %"),
    Key("settling",   "gm_margin",        "%",     ">= 0 %",       "<= 100 %"),
    Key("ota",        "gain_margin",      "dB",    ">= 0 dB",      "<= 40 dB"),
    Key("ota",        "ibias",            "A",     ">= 0.1 uA",    "<= 100 uA"),
    Key("capacitor",  "unit_side",        "m",     ">= 2 um",      "<= 30 um"),
)

COMPARISONS = {
    ">=": lambda value, limit: value >= limit,
    ">":  lambda value, limit: value > limit,
    "<=": lambda value, limit: value <= limit,
    "<":  lambda value, limit: value < limit,
}


def limit_value(key, bound):
    operator, text = bound.split(" ", 1)
    if key.unit in (COUNT, NUMBER):
        return operator, Decimal(text)
    return operator, parse_quantity(key.label, text, key.unit)


# ---------------------------------------------------------------------------
# Cross-key rules
# ---------------------------------------------------------------------------
#
# Values reach the rules as exact decimals, so a window of exactly half the
# sample period or shares summing to exactly 100 % compare without rounding.

@dataclass(frozen=True)
class Rule:
    keys:   tuple
    text:   str
    holds:  object


RULES = (
    Rule(("converter.bandwidth", "converter.sample_rate"),
         "converter.bandwidth must be below converter.sample_rate / 2",
         lambda v: 2 * v["converter.bandwidth"] < v["converter.sample_rate"]),
    Rule(("converter.over_range", "converter.coarse_bits"),
         "converter.over_range must be at most 2^(converter.coarse_bits - 1) - 1",
         lambda v: v["converter.over_range"] <= 2 ** (v["converter.coarse_bits"] - 1) - 1),
    Rule(("converter.vrefn", "converter.vrefp"),
         "converter.vrefn must be below converter.vrefp",
         lambda v: v["converter.vrefn"] < v["converter.vrefp"]),
    Rule(("converter.vcm", "converter.vrefn"),
         "converter.vcm must be above converter.vrefn",
         lambda v: v["converter.vcm"] > v["converter.vrefn"]),
    Rule(("converter.vcm", "converter.vrefp"),
         "converter.vcm must be below converter.vrefp",
         lambda v: v["converter.vcm"] < v["converter.vrefp"]),
    Rule(("settling.window", "converter.sample_rate"),
         "settling.window must be at most half the period of converter.sample_rate",
         lambda v: 2 * v["settling.window"] * v["converter.sample_rate"] <= 1),
    Rule(("settling.linear_share", "settling.clock_share", "settling.slew_share"),
         "the settling shares must sum to at most 100 %",
         lambda v: v["settling.linear_share"] + v["settling.clock_share"]
                   + v["settling.slew_share"] <= 1),
    Rule(("noise.cmfb_bias_share", "noise.flicker_share", "noise.scatter_share"),
         "the noise shares must sum below 100 %",
         lambda v: v["noise.cmfb_bias_share"] + v["noise.flicker_share"]
                   + v["noise.scatter_share"] < 1),
)


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def shown(raw):
    # Values as written in TOML
    if isinstance(raw, bool):
        return "true" if raw else "false"
    return f'"{raw}"' if isinstance(raw, str) else repr(raw)


def read_value(key, raw):
    label = key.label

    if key.unit == COUNT:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise SpecError(f"{label}: {shown(raw)} has the wrong unit, expected a plain integer")
        return raw

    if key.unit == NUMBER:
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise SpecError(f"{label}: {shown(raw)} has the wrong unit, expected a plain number")
        if not math.isfinite(raw):
            raise SpecError(f"{label}: {shown(raw)} is not a finite number")
        return Decimal(repr(raw))

    if isinstance(raw, (int, float)) and not isinstance(raw, bool):
        raise SpecError(f"{label}: {shown(raw)} is a bare number, expected a quantity in {key.unit}")
    if not isinstance(raw, str):
        raise SpecError(f"{label}: {shown(raw)} has the wrong unit, expected a quantity in {key.unit}")
    return parse_quantity(label, raw, key.unit)


def check_range(key, value, raw):
    for bound in (key.low, key.high):
        operator, limit = limit_value(key, bound)
        if not COMPARISONS[operator](value, limit):
            raise SpecError(f"{key.label}: {shown(raw)} breaks the limit {bound}")


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification file ({error.strerror})") from error

    try:
        return tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: the specification file is not UTF-8 text") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from error


def check_layout(document):
    for table, content in document.items():
        if table not in TABLES:
            raise SpecError(f"{table}: unknown table")
        if not isinstance(content, dict):
            raise SpecError(f"{table}: expected a table")
        known = {key.name for key in KEYS if key.table == table}
        for name in content:
            if name not in known:
                raise SpecError(f"{table}.{name}: unknown key")

    for key in KEYS:
        if key.table not in document:
            raise SpecError(f"{key.table}: missing table")
        if key.name not in document[key.table]:
            raise SpecError(f"{key.label}: missing key")


def load_spec(path):
    path = Path(path)
    document = read_toml(path)
    check_layout(document)

    # Per-key values and ranges
    raws   = {key.label: document[key.table][key.name] for key in KEYS}
    values = {}
    for key in KEYS:
        values[key.label] = read_value(key, raws[key.label])
        check_range(key, values[key.label], raws[key.label])

    # Cross-key rules
    for rule in RULES:
        if not rule.holds(values):
            written = ", ".join(f"{label} = {shown(raws[label])}" for label in rule.keys)
            raise SpecError(f"{rule.text} ({written})")

    # Tables in SI units
    tables = {}
    for table, cls in TABLES.items():
        fields = {}
        for key in KEYS:
            if key.table == table:
                value = values[key.label]
                fields[key.name] = value if key.unit == COUNT else float(value)
        tables[table] = cls(**fields)
    return Specification(**tables)

# ---------------------------------------------------------------------------
# test_ota_sizes.py  gm/ID sizer of ota1 against hand values
# ---------------------------------------------------------------------------

from dataclasses import replace

import pytest

from clamp_sizer import ota
from clamp_sizer.gmid import load_tables
from clamp_sizer.mim import corner_cap, unit_capacitances
from clamp_sizer.ota import (SizingError, least_area, limit_of, settling_load, settling_tau, size_ota,
                             worst_gain)
from clamp_sizer.spec import load_spec
from clamp_sizer.spice import limits_corners

from conftest import LIMITS, SPEC, TABLES


@pytest.fixture(scope="module")
def inputs(design):
    corners = limits_corners(LIMITS)
    units = unit_capacitances(design.spec.capacitor.unit_side)
    mim = {name: units[corner_cap(corner)] / units["nom"] for name, corner in corners.items()}
    return design.spec, design.cs, load_tables(LIMITS, TABLES, workers=2), corners, mim


def limits_copy(tmp_path, row, bound, value):
    text = LIMITS.read_text()
    start = text.index(f'name   = "{row}"')
    line = text.index(f"{bound} ", start)
    end = text.index("\n", line)
    copy = tmp_path / "limits.toml"
    copy.write_text(text[:line] + f"{bound}    = {value}" + text[end:])
    return copy


# ---------------------------------------------------------------------------
# Settling need
# ---------------------------------------------------------------------------

def test_tau_against_hand_value():
    # 200 ns * 0.8 / ln 2000
    assert settling_tau(load_spec(SPEC)) * 1e9 == pytest.approx(21.050, abs=0.001)


def test_load_against_hand_values():
    # Cs 2 pF, Cint 4 pF, Cp 0.1 pF, Cnext 0.3 pF, Ccmfb 0.1 pF, nominal MiM
    load = settling_load(load_spec(SPEC), 2e-12, 4e-12, 1.0)
    assert load.beta == pytest.approx(4 / 6.1)
    assert load.c_eff == pytest.approx(0.4e-12 + 4e-12 * 2.1e-12 / 6.1e-12)
    assert load.gm_need * 1e6 == pytest.approx(1.7770 / (0.65574 * 21.050) * 1e3 * 1.15, rel=1e-3)


def test_high_mim_raises_the_need():
    spec = load_spec(SPEC)
    assert settling_load(spec, 2e-12, 4e-12, 1.136).gm_need > settling_load(spec, 2e-12, 4e-12, 1.0).gm_need


# ---------------------------------------------------------------------------
# Worst corner and least area
# ---------------------------------------------------------------------------

def test_worst_gain_in_both_orders():
    assert worst_gain({"tt": 64.0, "ss_hot": 61.0}) == ("ss_hot", 61.0)
    assert worst_gain({"ss_hot": 61.0, "tt": 64.0}) == ("ss_hot", 61.0)


def test_least_area_in_both_orders():
    small, large = (10.0, "small"), (20.0, "large")
    gains = {"small": {"tt": 60.0}, "large": {"tt": 62.0}}

    def evaluate(candidate):
        return None, gains[candidate[1]]
    assert least_area([small, large], evaluate, 59.0)[0] == small
    assert least_area([large, small], evaluate, 59.0)[0] == small
    assert least_area([small, large], evaluate, 61.0)[0] == large
    assert least_area([large, small], evaluate, 61.0)[0] == large
    with pytest.raises(SizingError):
        least_area([small, large], evaluate, 62.01)


# ---------------------------------------------------------------------------
# Sized design
# ---------------------------------------------------------------------------

def test_design_meets_its_floors(design):
    predictions = design.ota.notes["predictions"]
    floor = limit_of(LIMITS, "gain", "min") + design.spec.ota.gain_margin
    assert min(figures["gain_db"] for figures in predictions.values()) >= floor
    assert all(figures["gm_us"] >= figures["gm_need_us"] * (1 - 1e-6) for figures in predictions.values())
    assert design.ota.notes["supply_ua"] <= limit_of(LIMITS, "supply_current", "max")


def test_pair_fingers_suit_the_common_centroid(design):
    pair = design.ota.device("min_p")
    assert pair.nf % 4 == 0
    assert pair.finger_width >= ota.FINGER_MIN


def test_gain_floor_just_past_the_design(tmp_path, inputs, design):
    spec, cs, tables, corners, mim = inputs
    worst = min(figures["gain_db"] for figures in design.ota.notes["predictions"].values())
    below = limits_copy(tmp_path, "gain", "min", f"{worst - spec.ota.gain_margin - 0.01:.4f}")
    assert size_ota(spec, cs, tables, corners, mim, below).devices == design.ota.devices
    above = limits_copy(tmp_path, "gain", "min", f"{worst - spec.ota.gain_margin + 0.01:.4f}")
    resized = size_ota(spec, cs, tables, corners, mim, above)
    assert resized.devices != design.ota.devices
    assert min(f["gain_db"] for f in resized.notes["predictions"].values()) >= worst + 0.01


def test_supply_limit_just_past_the_design(tmp_path, inputs, design):
    spec, cs, tables, corners, mim = inputs
    supply = design.ota.notes["supply_ua"]
    size_ota(spec, cs, tables, corners, mim, limits_copy(tmp_path, "supply_current", "max", supply + 0.01))
    with pytest.raises(SizingError, match="supply current"):
        size_ota(spec, cs, tables, corners, mim, limits_copy(tmp_path, "supply_current", "max", supply - 0.01))


def test_headroom_just_past_the_design(monkeypatch, inputs, design):
    spec, cs, tables, corners, mim = inputs
    slack = min(have - need for have, need in design.ota.notes["headroom"].values())
    monkeypatch.setattr(ota, "HEADROOM", ota.HEADROOM + slack - 0.001)
    size_ota(spec, cs, tables, corners, mim, LIMITS)
    monkeypatch.setattr(ota, "HEADROOM", ota.HEADROOM + 0.002)
    with pytest.raises(SizingError, match="at ss_cold, needs"):
        size_ota(spec, cs, tables, corners, mim, LIMITS)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_limits_without_gain_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name   = "gain"', 'name   = "gain_renamed"'))
    with pytest.raises(SizingError, match="no gain row"):
        limit_of(limits, "gain", "min")


def test_tables_without_a_corner_fail(inputs):
    spec, cs, tables, corners, mim = inputs
    with pytest.raises(KeyError):
        size_ota(spec, cs, tables, dict(corners, nokit=dict(corners["tt"], name="nokit")),
                 dict(mim, nokit=1.0), LIMITS)


def test_unsolvable_settling_fails(inputs):
    spec, cs, tables, corners, mim = inputs
    hungry = replace(spec, settling=replace(spec.settling, window=2e-9))
    with pytest.raises(SizingError, match="settling gm"):
        size_ota(hungry, cs, tables, corners, mim, LIMITS)


# ---------------------------------------------------------------------------
# Slewing
# ---------------------------------------------------------------------------

def test_slew_against_hand_value():
    # step 0.5 * 225 mV / 2 = 56.25 mV per side, 17 uA into 1.777 pF
    spec = load_spec(SPEC)
    load = settling_load(spec, 2e-12, 4e-12, 1.0)
    assert ota.slew_time(spec, load, 34e-6) * 1e9 == pytest.approx(56.25e-3 * 1.7770e-12 / 17e-6 * 1e9, rel=1e-3)


def test_slew_share_just_past_the_design(inputs, design):
    spec, cs, tables, corners, mim = inputs
    slowest = max(figures["slew_ns"] for figures in design.ota.notes["predictions"].values()) * 1e-9
    window = spec.settling.window
    roomy = replace(spec, settling=replace(spec.settling, slew_share=(slowest + 1e-11) / window))
    size_ota(roomy, cs, tables, corners, mim, LIMITS)
    tight = replace(spec, settling=replace(spec.settling, slew_share=(slowest - 1e-11) / window))
    with pytest.raises(SizingError, match="slewing"):
        size_ota(tight, cs, tables, corners, mim, LIMITS)

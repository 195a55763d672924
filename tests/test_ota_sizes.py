# ---------------------------------------------------------------------------
# test_ota_sizes.py  First-cut OTA sizes against hand values
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from clamp_sizer.generators.ota1 import write_netlist
from clamp_sizer.ota import GAIN, SETTLING, first_cut, gain_estimate_db, settling_gm_us
from clamp_sizer.spice import header, run_deck

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota.sp"

GM_PROBE = """
.control
op
let gm_input_us = @m.xdut.xmin_p.msky130_fd_pr__nfet_01v8[gm]*1e6
let id_input_ua = @m.xdut.xmin_p.msky130_fd_pr__nfet_01v8[id]*1e6
print gm_input_us id_input_ua
.endc
.end
"""


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settling_gm_against_hand_values():
    # 160 ns / ln 2000, beta = 4 / 6.1, C_eff = 0.4 + 4 * 2.1 / 6.1 pF
    figures = settling_gm_us()
    assert figures["tau_ns"] == pytest.approx(21.050, abs=0.001)
    assert figures["beta"] == pytest.approx(0.6557, abs=1e-4)
    assert figures["c_eff_pf"] == pytest.approx(1.7770, abs=1e-4)
    assert figures["gm_us"] == pytest.approx(1.7770 * 1.127 / (0.6557 * 21.050) * 1e3 * 1.15, rel=1e-3)


def test_tail_follows_settling_current():
    sizes = first_cut()
    side_ua = sizes.notes["side_current_ua"]
    assert side_ua == pytest.approx(settling_gm_us()["gm_us"] / SETTLING["gm_over_id_hot"])
    assert sizes.device("mtail").nf == math.ceil(2 * side_ua / sizes.ibias_ua)


def test_predicted_gm_against_simulation_at_ss_hot(tmp_path):
    sizes = first_cut()
    write_netlist(sizes, tmp_path / "ota1.spice")
    bench = BENCH.read_text()
    deck = header("ss", 125, 1.62) + ".include ota1.spice\n" + bench[:bench.index(".control")] + GM_PROBE
    figures = run_deck(deck, tmp_path, "gm", expect=("gm_input_us", "id_input_ua"))
    predicted_us = SETTLING["gm_over_id_hot"] * sizes.ibias_ua * sizes.device("mtail").nf / 2
    assert figures["gm_input_us"] == pytest.approx(predicted_us, rel=0.15)
    assert figures["gm_input_us"] >= settling_gm_us()["gm_us"]


# ---------------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------------

def gain_with_input_intrinsic(gm_ro_input):
    return dict(GAIN, gm_ro_input=gm_ro_input)


def input_intrinsic_at(gain_db):
    parallel = 10 ** (gain_estimate_db(gain_with_input_intrinsic(1.0)) / 20)
    return 10 ** (gain_db / 20) / parallel


def test_gain_just_above_margin_passes():
    floor_db = GAIN["target_db"] + GAIN["margin_db"] + GAIN["corner_loss_db"]
    sizes = first_cut(gain_inputs=gain_with_input_intrinsic(input_intrinsic_at(floor_db + 0.01)))
    assert sizes.notes["gain_estimate_db"] == pytest.approx(floor_db + 0.01, abs=1e-6)


def test_gain_just_below_margin_fails():
    floor_db = GAIN["target_db"] + GAIN["margin_db"] + GAIN["corner_loss_db"]
    with pytest.raises(ValueError, match="misses the target"):
        first_cut(gain_inputs=gain_with_input_intrinsic(input_intrinsic_at(floor_db - 0.01)))


# ---------------------------------------------------------------------------
# Device lookup
# ---------------------------------------------------------------------------

def test_unknown_device_fails():
    with pytest.raises(KeyError):
        first_cut().with_device("mnothing", w=1.0)

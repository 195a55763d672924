# ---------------------------------------------------------------------------
# test_lvt_gate_probe.py  Minimum lvt gate resistance at ss_cold
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from clamp_sizer.spice import corner_header, limits_corners, run_deck

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "lvt_gate_ron.sp"
CORNERS = limits_corners(ROOT / "signoff" / "integrator1.limits.toml")


# The design review quotes this run for the CDS and Cint switch positions.
def test_minimum_lvt_gate_at_ss_cold(tmp_path):
    figures = run_deck(corner_header(CORNERS["ss_cold"]) + CASE.read_text(), tmp_path, "gate",
                       expect=("ron_kohm", "tau_2p_ns"))
    assert figures["ron_kohm"] == pytest.approx(27.3, rel=0.05)
    assert figures["tau_2p_ns"] == pytest.approx(2.0 * figures["ron_kohm"], rel=1e-3)

# ---------------------------------------------------------------------------
# test_ota_bench.py  ota bench against the sizer and a second simulation
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from clamp_sizer.generators.ota1 import write_netlist
from clamp_sizer.spice import SpiceError, corner_header, limits_corners, parse_figures, run_deck

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota.sp"
CASES = ROOT / "tests" / "cases"

GM_PROBE = """
.control
op
let gm_input_us = @m.xdut.xmin_p.msky130_fd_pr__nfet_01v8[gm]*1e6
let cm_error_mv = abs((v(outp) + v(outn))/2 - 0.9)*1e3
print gm_input_us cm_error_mv
.endc
.end
"""


CORNERS = limits_corners(ROOT / "signoff" / "integrator1.limits.toml")


def bench_deck(folder, sizes, body, corner="tt"):
    write_netlist(sizes, folder / "ota1.spice")
    return corner_header(CORNERS[corner]) + ".include ota1.spice\n" + body


def gm_deck(folder, sizes, corner="tt"):
    bench = BENCH.read_text()
    return bench_deck(folder, sizes, bench[:bench.index(".control")] + GM_PROBE, corner)


# ---------------------------------------------------------------------------
# DC gain against a DC transfer sweep
# ---------------------------------------------------------------------------

def test_gain_matches_dc_transfer_slope(tmp_path, design):
    bench = run_deck(bench_deck(tmp_path, design.ota, BENCH.read_text()), tmp_path, "bench",
                     expect=("gain_db", "idd_ua", "psrr_db"))
    sweep = run_deck(bench_deck(tmp_path, design.ota, (CASES / "ota_dc_transfer.sp").read_text()),
                     tmp_path, "sweep", expect=("dc_gain_db",))
    assert abs(bench["gain_db"] - sweep["dc_gain_db"]) < 1.0


# ---------------------------------------------------------------------------
# Sizer predictions against the bench
# ---------------------------------------------------------------------------

def test_predictions_at_tt_against_the_bench(tmp_path, design):
    predicted = design.ota.notes["predictions"]["tt"]
    bench = run_deck(bench_deck(tmp_path, design.ota, BENCH.read_text()), tmp_path, "bench",
                     expect=("gain_db", "idd_ua"))
    op = run_deck(gm_deck(tmp_path, design.ota), tmp_path, "gm", expect=("gm_input_us",))
    assert op["gm_input_us"] == pytest.approx(predicted["gm_us"], rel=0.15)
    assert bench["gain_db"] == pytest.approx(predicted["gain_db"], abs=2.0)
    assert bench["idd_ua"] == pytest.approx(design.ota.notes["supply_ua"], rel=0.15)


# The tables hold VSB = 0 and the raised sources carry a fixed allowance,
# which misses the gain at ss_cold by 2.9 dB on the schematic.
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="listed miss: 2.9 dB at ss_cold"))
    if name == "ss_cold" else name
    for name in CORNERS])
def test_gain_prediction_at_every_corner(tmp_path, design, name):
    bench = run_deck(bench_deck(tmp_path, design.ota, BENCH.read_text(), name), tmp_path, "bench",
                     expect=("gain_db",))
    assert bench["gain_db"] == pytest.approx(design.ota.notes["predictions"][name]["gain_db"], abs=2.0)


def test_settling_corner_gm_against_the_bench(tmp_path, design):
    predicted = design.ota.notes["predictions"]["ss_hot"]
    op = run_deck(gm_deck(tmp_path, design.ota, "ss_hot"), tmp_path, "gm",
                  expect=("gm_input_us", "cm_error_mv"))
    assert op["cm_error_mv"] < 5.0
    assert op["gm_input_us"] == pytest.approx(predicted["gm_us"], rel=0.15)


def test_halved_width_gain_against_the_bench(tmp_path, design):
    pair = design.ota.device("min_p")
    halved = design.ota.with_device("min_p", w=pair.w / 2).with_device("min_n", w=pair.w / 2)
    bench = run_deck(bench_deck(tmp_path, halved, BENCH.read_text()), tmp_path, "bench", expect=("gain_db",))
    assert bench["gain_db"] == pytest.approx(design.ota.notes["predictions"]["tt"]["half_width_gain_db"], abs=2.0)


def test_halved_tail_gm_against_the_bench(tmp_path, design):
    tail = design.ota.device("mtail")
    halved = design.ota.with_device("mtail", w=tail.w / 2, nf=tail.nf // 2 or 1)
    op = run_deck(gm_deck(tmp_path, halved, "ss_hot"), tmp_path, "gm",
                  expect=("gm_input_us",))
    hot = design.ota.notes["predictions"]["ss_hot"]
    predicted = hot["half_tail_gm_us"] * (tail.nf // 2) / (tail.nf / 2)
    assert op["gm_input_us"] < 0.8 * hot["gm_us"]
    assert op["gm_input_us"] == pytest.approx(predicted, rel=0.15)


# ---------------------------------------------------------------------------
# Supply current and PSRR cap
# ---------------------------------------------------------------------------

def test_psrr_of_symmetric_netlist_is_capped(tmp_path, design):
    bench = run_deck(bench_deck(tmp_path, design.ota, BENCH.read_text()), tmp_path, "bench",
                     expect=("psrr_db",))
    assert bench["psrr_db"] == pytest.approx(120.0, abs=0.01)


def test_psrr_of_unbalanced_loads_is_finite(tmp_path, design):
    source = design.ota.device("mpsrc_n")
    sizes = design.ota.with_device("mpsrc_n", w=round(source.w * 0.9, 2))
    bench = run_deck(bench_deck(tmp_path, sizes, BENCH.read_text()), tmp_path, "bench",
                     expect=("psrr_db",))
    assert 20.0 < bench["psrr_db"] < 119.0


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_bench_without_cell_fails(tmp_path):
    deck = corner_header(CORNERS["tt"]) + BENCH.read_text()
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, "bench", expect=("gain_db",))


def test_garbled_output_fails():
    with pytest.raises(SpiceError):
        parse_figures("Error: unknown subckt: xdut inp inn outp outn cmfb ibias vdd vss ota1\n")

# ---------------------------------------------------------------------------
# test_ota_bench.py  ota bench figures against a second simulation
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from clamp_sizer.generators.ota1 import write_netlist
from clamp_sizer.ota import first_cut
from clamp_sizer.spice import SpiceError, header, parse_figures, run_deck

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota.sp"
CASES = ROOT / "tests" / "cases"


def bench_deck(folder, sizes, body):
    write_netlist(sizes, folder / "ota1.spice")
    return header("tt", 27, 1.8) + ".include ota1.spice\n" + body


# ---------------------------------------------------------------------------
# DC gain
# ---------------------------------------------------------------------------

def test_gain_matches_dc_transfer_slope(tmp_path):
    sizes = first_cut()
    bench = run_deck(bench_deck(tmp_path, sizes, BENCH.read_text()), tmp_path, "bench",
                     expect=("gain_db", "idd_ua", "psrr_db"))
    sweep = run_deck(bench_deck(tmp_path, sizes, (CASES / "ota_dc_transfer.sp").read_text()),
                     tmp_path, "sweep", expect=("dc_gain_db",))
    assert abs(bench["gain_db"] - sweep["dc_gain_db"]) < 1.0


# ---------------------------------------------------------------------------
# Supply current
# ---------------------------------------------------------------------------

def test_supply_current_counts_bias_and_tail(tmp_path):
    sizes = first_cut()
    bench = run_deck(bench_deck(tmp_path, sizes, BENCH.read_text()), tmp_path, "bench",
                     expect=("idd_ua",))
    tail_ua = sizes.ibias_ua * sizes.device("mtail").nf
    branches_ua = 4 * sizes.ibias_ua
    assert 0.8 * (tail_ua + branches_ua) < bench["idd_ua"] < 1.25 * (tail_ua + branches_ua)


# ---------------------------------------------------------------------------
# PSRR cap
# ---------------------------------------------------------------------------

def test_psrr_of_symmetric_netlist_is_capped(tmp_path):
    bench = run_deck(bench_deck(tmp_path, first_cut(), BENCH.read_text()), tmp_path, "bench",
                     expect=("psrr_db",))
    assert bench["psrr_db"] == pytest.approx(120.0, abs=0.01)


def test_psrr_of_unbalanced_loads_is_finite(tmp_path):
    sizes = first_cut().with_device("mpsrc_n", w=9.0)
    bench = run_deck(bench_deck(tmp_path, sizes, BENCH.read_text()), tmp_path, "bench",
                     expect=("psrr_db",))
    assert 20.0 < bench["psrr_db"] < 119.0


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_bench_without_cell_fails(tmp_path):
    deck = header("tt", 27, 1.8) + BENCH.read_text()
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, "bench", expect=("gain_db",))


def test_garbled_output_fails():
    with pytest.raises(SpiceError):
        parse_figures("Error: unknown subckt: xdut inp inn outp outn cmfb ibias vdd vss ota1\n")

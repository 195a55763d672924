# ---------------------------------------------------------------------------
# test_guard_ring.py  Tests of the input pair guard ring check
# ---------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db
import pytest

from clamp_sizer.checks.guard_ring import (
    DIFF, GDS_HEADER, LABELS, LI1, LICON, MET1, MET2, PAIR_CELL, PSDM, SUPPLY, TAP,
    check_guard_ring, main)

BUILT_GDS = Path(__file__).resolve().parents[1] / "build" / "gds" / "ota1.gds"
TOP       = "ota1"
GAP       = 0.5    # width of each cut, um


# ---------------------------------------------------------------------------
# Layout copies
# ---------------------------------------------------------------------------

def _built():
    assert BUILT_GDS.is_file(), f"{BUILT_GDS} is missing, run make build first"
    layout = db.Layout()
    layout.read(str(BUILT_GDS))
    return layout


def _flat(layout, layer):
    top = layout.cell(TOP)
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _replace(layout, layer, region):
    # The layer moves flat into the top cell so that a cut reaches every level
    index = layout.layer(*layer)
    layout.clear_layer(index)
    layout.cell(TOP).shapes(index).insert(region)


def _pair_box(layout):
    pair = layout.cell(PAIR_CELL)
    diffusion = pair.bbox(layout.layer(*DIFF))
    box = db.Box()
    instances = layout.cell(TOP).begin_instances_rec()
    instances.targets = [pair.cell_index()]
    while not instances.at_end():
        box += diffusion.transformed(instances.trans() * instances.inst_trans())
        instances.next()
    return box


def _ring(layout):
    box = _pair_box(layout)
    tap = _flat(layout, TAP) & _flat(layout, PSDM)
    rings = [polygon for polygon in tap.merged().each()
             if polygon.holes() > 0 and box.inside(polygon.bbox())]
    assert rings, "the built layout has no tap ring around the input pair"
    return db.Region(rings)


def _gap(layout, side):
    box = _pair_box(layout)
    outer = _ring(layout).bbox()
    half = round(GAP / 2 / layout.dbu)
    middle = box.center()
    return {
        "left":   db.Box(outer.left - 1, middle.y - half, box.left, middle.y + half),
        "right":  db.Box(box.right, middle.y - half, outer.right + 1, middle.y + half),
        "bottom": db.Box(middle.x - half, outer.bottom - 1, middle.x + half, box.bottom),
        "top":    db.Box(middle.x - half, box.top, middle.x + half, outer.top + 1),
    }[side]


def _check(layout, tmp_path):
    path = tmp_path / "ota1.gds"
    layout.write(str(path))
    return check_guard_ring(path, TOP)


def _failed_on(result, words):
    assert not result.passed, result.messages
    assert any(line.startswith("fail") and words in line for line in result.messages), \
        result.messages


# ---------------------------------------------------------------------------
# Built layout
# ---------------------------------------------------------------------------

def test_built_layout_passes():
    _built()
    result = check_guard_ring(BUILT_GDS, TOP)
    assert result.passed, result.messages


def test_command_line_on_built_layout(capsys):
    _built()
    assert main([str(BUILT_GDS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard_ring: PASS"


def test_ring_removed_fails(tmp_path):
    layout = _built()
    _replace(layout, TAP, _flat(layout, TAP) - _ring(layout))
    _failed_on(_check(layout, tmp_path), "ring")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_open_on_one_side_fails(tmp_path, side):
    layout = _built()
    _replace(layout, TAP, _flat(layout, TAP) - db.Region(_gap(layout, side)))
    _failed_on(_check(layout, tmp_path), f"open on {side}")


def test_ring_contacts_removed_fails(tmp_path):
    layout = _built()
    licon = _flat(layout, LICON)
    _replace(layout, LICON, licon - licon.interacting(_ring(layout)))
    _failed_on(_check(layout, tmp_path), "not tied to vss")


def test_ring_metal_tie_cut_fails(tmp_path):
    layout = _built()
    hull = db.Region([db.Polygon(list(ring.each_point_hull())) for ring in _ring(layout).each()])
    band = hull.sized(round(GAP / layout.dbu)) - hull

    # The band isolates the ring only while the vss pin lies outside it
    for layer in (layer for layers in LABELS.values() for layer in layers):
        pins = db.Texts(layout.cell(TOP).begin_shapes_rec(layout.layer(*layer)))
        assert pins.with_text(SUPPLY, False).interacting(hull).is_empty(), "vss pin inside the ring"

    for layer in (LI1, MET1, MET2):
        _replace(layout, layer, _flat(layout, layer) - band)
    _failed_on(_check(layout, tmp_path), "not tied to vss")


def test_pair_cell_renamed_fails(tmp_path):
    layout = _built()
    layout.rename_cell(layout.cell(PAIR_CELL).cell_index(), "ota1_pair")
    _failed_on(_check(layout, tmp_path), f"no cell {PAIR_CELL}")


def test_pair_instance_deleted_fails(tmp_path):
    layout = _built()
    top = layout.cell(TOP)
    pair = layout.cell(PAIR_CELL).cell_index()
    instances = [instance for instance in top.each_inst() if instance.cell_index == pair]
    assert instances, f"{PAIR_CELL} is not placed directly in {TOP}"
    for instance in instances:
        instance.delete()
    _failed_on(_check(layout, tmp_path), f"no instance of {PAIR_CELL}")


def test_top_cell_missing_fails(tmp_path):
    layout = _built()
    layout.rename_cell(layout.cell(TOP).cell_index(), "ota2")
    path = tmp_path / "ota2.gds"
    layout.write(str(path))
    _failed_on(check_guard_ring(path, TOP), f"no cell {TOP}")


# ---------------------------------------------------------------------------
# Unreadable files
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard_ring: FAIL"
    assert "not found" in lines[0]


@pytest.mark.parametrize("header", [b"", GDS_HEADER])
def test_garbled_file_fails(tmp_path, header):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(1).randbytes(4096))
    result = check_guard_ring(path, TOP)
    assert not result.passed, result.messages

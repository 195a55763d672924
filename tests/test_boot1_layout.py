# ---------------------------------------------------------------------------
# test_boot1_layout.py  Tests of the boot1 layout generator
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import replace

import klayout.db as db
import pytest

from clamp_sizer.booster import PORTS, BoosterSizes, booster_devices
from clamp_sizer.layout.boot1 import (MIM_MAX_SIDE, MIM_PLATE, SPACE, TOP_WIRE_HALF, VIA_HALF, VIA_INSET,
                                      Boot1Layout, build_layout)
from clamp_sizer.layout.ota1 import MIN_LENGTH, TAP, LayoutError
from clamp_sizer.ota import NFET, PFET

SIDE  = 5.83      # um, the booster MiM of the default specification
CAPM  = (89, 44)


def sizes(side=SIDE, **changes):
    devices = []
    for device in booster_devices():
        devices.append(replace(device, **changes.get(device.name, {})))
    return BoosterSizes(tuple(devices), side, 70e-15)


def refused(boot_sizes, message):
    with pytest.raises(LayoutError, match=message):
        Boot1Layout(boot_sizes)


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

def test_ports_are_labelled_in_schematic_order():
    script = Boot1Layout(sizes()).tcl("boot1.gds")
    labels = re.findall(r"label (\w+) c metal[12]\nport make (\d)", script)
    assert labels == [(port, str(index)) for index, port in enumerate(PORTS, start=1)]


@pytest.mark.parametrize("side", [SIDE, 12.4])
def test_mim_is_drawn_at_the_design_side(side):
    layout = Boot1Layout(sizes(side))
    assert f"{{w {side:g} l {side:g}}}" in layout.tcl("boot1.gds")
    assert layout.cap.x1 - layout.cap.x0 == pytest.approx(side)
    assert layout.cap.y1 - layout.cap.y0 == pytest.approx(side)


def test_capm_clears_every_drawn_shape():
    layout = Boot1Layout(sizes())
    for layer, rect in layout.canvas.shapes:
        if layer not in ("metal3", "metal4"):
            assert rect.x1 <= layout.cap.x0 - SPACE["mim"] + 1e-9, f"{layer} {rect} reaches the capm"


@pytest.mark.parametrize("narrow, wide", [(("mtrk", "mbot"), ("mdis", "mcas")),
                                          (("mdis", "mcas"), ("mtrk", "mbot"))])
def test_nmos_row_takes_its_widest_pair(narrow, wide):
    changes = {name: {"w": 0.84} for name in narrow} | {name: {"w": 1.26} for name in wide}
    layout = Boot1Layout(sizes(**changes))
    assert layout.n_top == pytest.approx(TAP + SPACE["tap"] + 1.26)


@pytest.mark.parametrize("mpg, shared", [(1.26, 0.84), (0.84, 1.26)])
def test_supply_rail_clears_the_tallest_pmos(mpg, shared):
    layout = Boot1Layout(sizes(mpg={"w": mpg}, mpre={"w": shared}, mpass={"w": shared}))
    assert layout.p_top == pytest.approx(layout.p_bottom + 1.26)
    assert layout.rail_y[0] >= layout.p_top + SPACE["tap"] - 1e-9


# ---------------------------------------------------------------------------
# Refused sizes
# ---------------------------------------------------------------------------

def test_missing_device_is_refused():
    devices = tuple(device for device in booster_devices() if device.name != "mdis")
    refused(BoosterSizes(devices, SIDE, 70e-15), "devices .* are not those of")


def test_extra_device_is_refused():
    devices = booster_devices()
    refused(BoosterSizes(devices + (replace(devices[0], name="mspare"),), SIDE, 70e-15),
            "devices .* are not those of")


def test_wrong_kind_is_refused():
    refused(sizes(mpg={"kind": NFET}), "mpg is not a pMOS")
    refused(sizes(mbot={"kind": PFET}), "mbot is not an nMOS")


def test_pass_well_on_the_supply_is_refused():
    refused(sizes(mpass={"body": "vdd"}), "wells are not top")


def test_other_cascode_gate_is_refused():
    refused(sizes(mcas={"gate": "clkb"}), "mcas gate are not vdd")


def test_two_fingers_are_refused():
    refused(sizes(mbot={"nf": 2, "w": 1.68}), "mbot has 2 fingers")


@pytest.mark.parametrize("first, second", [("mtrk", "mbot"), ("mbot", "mtrk")])
def test_unequal_widths_on_a_shared_diffusion_are_refused(first, second):
    refused(sizes(**{first: {"w": 0.84}, second: {"w": 1.26}}), "share a diffusion but differ in width")


def test_unequal_lengths_are_refused():
    refused(sizes(mdis={"l": 0.5}), "mdis l = 0.5 um differs")


def test_length_just_below_the_contact_geometry_is_refused():
    short = {name: {"l": MIN_LENGTH - 0.01} for name in
             ("mpre", "mpass", "mpg", "mnpg", "mtrk", "mbot", "mcas", "mdis")}
    refused(sizes(**short), "is below the")
    at_limit = {name: {"l": MIN_LENGTH} for name in short}
    Boot1Layout(sizes(**at_limit))


def test_track_and_bot_vias_need_the_mtrk_width():
    least = round(2 * (VIA_INSET + 2 * VIA_HALF) + SPACE["metal"], 2)
    Boot1Layout(sizes(mtrk={"w": least}, mbot={"w": least}))
    narrow = round(least - 0.01, 2)
    refused(sizes(mtrk={"w": narrow}, mbot={"w": narrow}), "mtrk is too narrow")


def test_mim_too_small_for_the_top_wire_is_refused():
    layout = Boot1Layout(sizes())
    least = math.ceil((layout.top_stack[1] + TOP_WIRE_HALF + MIM_PLATE - layout.cap_y) * 100 - 1e-6) / 100
    Boot1Layout(sizes(least))
    refused(sizes(round(least - 0.01, 2)), "the top wire misses the MiM's top plate")


def test_mim_side_past_the_generator_range_is_refused():
    Boot1Layout(sizes(MIM_MAX_SIDE))
    refused(sizes(MIM_MAX_SIDE + 0.01), "outside 0 to")


def test_mim_side_off_the_grid_is_refused():
    refused(sizes(5.835), "off the 0.01 um grid")


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def test_build_keeps_other_cells_and_redraws_boot1(tmp_path):
    layout_dir = tmp_path / "layout"
    layout_dir.mkdir()
    (layout_dir / "boot1.mag").write_text("stale\n")
    (layout_dir / "ota1.mag").write_text("another cell\n")

    gds = build_layout(sizes(), tmp_path)
    assert gds == tmp_path / "gds" / "boot1.gds"
    assert (layout_dir / "ota1.mag").read_text() == "another cell\n"
    assert (layout_dir / "boot1.mag").read_text() != "stale\n"
    assert (layout_dir / "boot1.tcl").is_file()

    library = db.Layout()
    library.read(str(gds))
    top = library.cell("boot1")
    capm = db.Region(top.begin_shapes_rec(library.layer(*CAPM))).merged()
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width() * library.dbu, box.height() * library.dbu) == pytest.approx((SIDE, SIDE))

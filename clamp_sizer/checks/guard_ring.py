# ---------------------------------------------------------------------------
# guard_ring.py  Guard ring check around the ota1 input pair
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and names
# ---------------------------------------------------------------------------

DIFF  = (65, 20)
TAP   = (65, 44)
PSDM  = (94, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)

# Conductors from the ring upwards, each touching the next
STACK = (
    ("tap",   None),
    ("licon", LICON),
    ("li1",   LI1),
    ("mcon",  MCON),
    ("met1",  MET1),
    ("via1",  VIA1),
    ("met2",  MET2),
)

# Magic writes plain labels on datatype 5 and port labels on 16
LABELS = {
    "li1":  ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
}

PAIR_CELL   = "ota1_input_pair"
SUPPLY      = "vss"
GDS_HEADER  = b"\x00\x06\x00\x02"
DEFAULT_GDS = Path("build/gds/ota1.gds")
SIDES       = ("left", "right", "bottom", "top")


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------

@dataclass
class Finding:
    passed: bool
    text:   str

    def line(self):
        return f"{'pass' if self.passed else 'fail'}  {self.text}"


@dataclass
class Result:
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.findings) and all(finding.passed for finding in self.findings)

    @property
    def messages(self):
        return [finding.line() for finding in self.findings]

    def add(self, passed, text):
        self.findings.append(Finding(passed, text))
        return passed


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def _microns(layout, box):
    return str(box.to_dtype(layout.dbu))


def _flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _top_texts(layout, cell, layer):
    shapes = cell.begin_shapes_rec(layout.layer(*layer))
    shapes.max_depth = 0
    return db.Texts(shapes)


def _hole_encloses(polygon, box):
    for hole in range(polygon.holes()):
        hole_region = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if (db.Region(box) - hole_region).is_empty():
            return True
    return False


def _walled_sides(tap, box):
    outer = tap.bbox() + box
    bands = {
        "left":   (db.Box(outer.left, box.bottom, box.left, box.top), "height"),
        "right":  (db.Box(box.right, box.bottom, outer.right, box.top), "height"),
        "bottom": (db.Box(box.left, outer.bottom, box.right, box.bottom), "width"),
        "top":    (db.Box(box.left, box.top, box.right, outer.top), "width"),
    }
    walled = []
    for side in SIDES:
        band, span = bands[side]
        if band.empty() or band.width() == 0 or band.height() == 0:
            continue
        pieces = (tap & db.Region(band)).merged()
        if any(getattr(piece.bbox(), span)() == getattr(band, span)() for piece in pieces.each()):
            walled.append(side)
    return walled


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def _read_layout(path, result):
    if not path.is_file():
        result.add(False, f"layout file not found: {path}")
        return None

    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        result.add(False, f"not a GDSII stream: {path}")
        return None

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        result.add(False, f"unreadable GDS {path}: {error}")
        return None
    return layout


def _pair_box(layout, top, result):
    pair = layout.cell(PAIR_CELL)
    if pair is None:
        result.add(False, f"no cell {PAIR_CELL} in the layout")
        return None

    diffusion = pair.bbox(layout.layer(*DIFF))
    box = db.Box()
    count = 0
    instances = top.begin_instances_rec()
    instances.targets = [pair.cell_index()]
    while not instances.at_end():
        box += diffusion.transformed(instances.trans() * instances.inst_trans())
        count += 1
        instances.next()

    if count == 0:
        result.add(False, f"no instance of {PAIR_CELL} in {top.name}")
        return None
    if diffusion.empty():
        result.add(False, f"no diffusion {DIFF[0]}/{DIFF[1]} in {PAIR_CELL}")
        return None

    result.add(True, f"input pair: {count} instance(s) of {PAIR_CELL}, "
                     f"diffusion box {_microns(layout, box)} um")
    return box


def _rings(layout, top, box, result):
    tap = _flat(layout, top, TAP) & _flat(layout, top, PSDM)
    tap.merge()
    if tap.is_empty():
        result.add(False, f"no ring: no tap {TAP[0]}/{TAP[1]} under psdm "
                          f"{PSDM[0]}/{PSDM[1]} in {top.name}")
        return None, tap

    rings = [polygon for polygon in tap.each() if _hole_encloses(polygon, box)]
    if rings:
        for ring in rings:
            result.add(True, f"ring: closed tap ring {_microns(layout, ring.bbox())} um "
                             f"encloses the input pair")
        return rings, tap

    holed = sum(1 for polygon in tap.each() if polygon.holes() > 0)
    walled = _walled_sides(tap, box)
    open_sides = [side for side in SIDES if side not in walled]
    if not walled:
        shape = "no tap on any side of the input pair"
    elif open_sides:
        shape = (f"tap walls on {', '.join(walled)}, "
                 f"open on {', '.join(open_sides)}")
    else:
        shape = "tap walls on all four sides that do not close at a corner"
    result.add(False, f"no closed tap ring around the input pair: {tap.count()} tap "
                      f"polygon(s) under psdm, {holed} with a hole, {shape}")
    return None, tap


def _ring_net(layout, top, ring, tap):
    conductors = [tap] + [_flat(layout, top, layer) for _, layer in STACK[1:]]
    net = [db.Region(ring)] + [db.Region() for _ in STACK[1:]]

    size = -1
    while size != sum(region.count() for region in net):
        size = sum(region.count() for region in net)
        for index in range(len(STACK)):
            neighbours = db.Region()
            if index > 0:
                neighbours += net[index - 1]
            if index + 1 < len(STACK):
                neighbours += net[index + 1]
            net[index] = (net[index] + conductors[index].interacting(neighbours)).merged()
    return {name: region for (name, _), region in zip(STACK, net)}


def _tie(layout, top, ring, tap, result):
    net = _ring_net(layout, top, ring, tap)

    carried = {}
    for conductor, layers in LABELS.items():
        for layer in layers:
            for text in _top_texts(layout, top, layer).interacting(net[conductor]).each():
                carried.setdefault(text.string, set()).add(conductor)

    where = _microns(layout, ring.bbox())
    if SUPPLY in carried:
        result.add(True, f"tie: ring {where} um is on net {SUPPLY} "
                         f"(label on {', '.join(sorted(carried[SUPPLY]))})")
        return

    reach = ", ".join(f"{name} {region.count()}" for name, region in net.items() if name != "tap")
    labels = ", ".join(sorted(carried)) if carried else "none"
    result.add(False, f"tie: ring {where} um is not tied to {SUPPLY}: its net reaches "
                      f"{reach} polygon(s) and carries top-level labels {labels}")


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_guard_ring(gds_path=DEFAULT_GDS, top="ota1"):
    result = Result()
    path = Path(gds_path)

    layout = _read_layout(path, result)
    if layout is None:
        return result

    top_cell = layout.cell(top)
    if top_cell is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        result.add(False, f"no cell {top} in {path} (top cells: {names})")
        return result

    box = _pair_box(layout, top_cell, result)
    if box is None:
        return result

    rings, tap = _rings(layout, top_cell, box, result)
    if rings is None:
        return result

    for ring in rings:
        _tie(layout, top_cell, ring, tap, result)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clamp_sizer.checks.guard_ring")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS), help="layout to check")
    parser.add_argument("--top", default="ota1", help="top cell")
    args = parser.parse_args(argv)

    # A crash of the check is reported as a failure, never as a pass
    try:
        result = check_guard_ring(args.gds, args.top)
    except Exception as error:
        result = Result()
        result.add(False, f"check crashed: {type(error).__name__}: {error}")

    for line in result.messages:
        print(line)
    print(f"guard_ring: {'PASS' if result.passed else 'FAIL'}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

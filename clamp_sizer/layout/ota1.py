# ---------------------------------------------------------------------------
# ota1.py  Magic layout generator of the ota1 OTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from clamp_sizer.generators.ota1 import PORTS
from clamp_sizer.layout.magic import draw, port_lines, script_head, script_tail
from clamp_sizer.ota import NFET, PFET

TOP_CELL  = "ota1"
PAIR_CELL = "ota1_input_pair"

# ---------------------------------------------------------------------------
# Device generator geometry
# ---------------------------------------------------------------------------
#
# Read from the cells that sky130::mos_draw paints with guard 0 and
# full_metal 1. Contact column j of nf sits at (j - nf/2) * (l + PITCH_EXTRA)
# from the cell origin; even columns are the generator's drain. The cell
# origin is the centre of the outline of diffusion, poly and gate contacts.
# Where that centre falls between two grid points, as for a pMOS with gate
# contacts on one side only, the generator moves the diffusion away from the
# origin to the next grid point.

GRID          = 0.005
PITCH_EXTRA   = 0.29      # finger pitch minus l
DIFF_END      = 0.145     # contact column centre to diffusion end
STRIP_HALF    = 0.115     # half width of a source or drain metal1 strip
PAD_HALF      = 0.115     # half height of a gate pad in metal1
PAD_INSET     = 0.02      # gate pad metal1 inside each end of the gate
POLY_PAD      = 0.165     # gate contact centre to poly pad edge
POLY_END      = 0.13      # poly end cap without a contact
GATE_OFFSET   = {NFET: 0.275, PFET: 0.32}
GENCELL       = {NFET: "sky130_fd_pr__nfet_01v8", PFET: "sky130_fd_pr__pfet_01v8"}
MIN_LENGTH    = 0.33      # shorter gates make the generator move its contacts
LENGTH_GRID   = 0.01      # the generator rounds l to it
MIN_FINGER    = 0.42

# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------

VIA           = 0.26      # Magic via1, cut with its metal enclosure
VIA_OVER      = 0.03      # metal past a via1 in one direction
BAR_INSET     = 0.03      # metal2 bar inside the ends of a strip
BAR_PAST_VIA  = 0.06
BAR_HEIGHT    = 0.5
BAR_GAP       = 0.26
GATE_BAR      = 0.23
JOIN_HALF     = 0.25      # half width of a metal2 join between bars
TAIL_HALF     = 0.5
SPINE_HALF    = 0.15
STUB_HALF     = 0.15
TAP           = 0.29      # width of tap strips and ring sides
TAP_CONTACT   = 0.17
TAP_END       = 0.12      # tap past the end of its contact row
LI_PAST       = 0.08      # local interconnect past a contact row
METAL1_AREA   = 0.083     # um2, met1.6

SPACE = {
    "unit":      0.35,    # diffusion gap between input-pair units
    "row":       0.8,     # diffusion gap between devices of a row
    "mirror":    0.6,     # diffusion gap in the current-mirror row
    "halves":    1.0,     # diffusion gap between the two halves
    "pad_bar":   0.16,    # gate pads to a gate bar that skips them
    "gate_bars": 0.5,     # facing gate bars, npc.2 needs 0.4 at least
    "ring":      0.3,     # ring tap to anything of the pair
    "tap":       0.4,     # diffusion to a tap strip
    "well":      0.5,     # n-diffusion to n-well
    "n_to_p":    1.0,     # nMOS diffusion top to pMOS diffusion bottom
    "metal":     0.14,
    "spine":     0.6,     # devices to the first spine edge
    "spines":    0.4,     # spine to spine
    "edge":      0.3,     # outer spines and taps to the cell edge
    "exit":      0.6,     # gate bar past the pair for its via
    "pin":       0.8,     # pin stub past the ring
}

# Contacts go last so that they land on their own layers
PAINT_ORDER = ("nwell", "psd", "nsd", "psc", "nsc", "locali", "metal1", "metal2", "mcon", "via1")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-9) * GRID, 3)


def number(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


class LayoutError(ValueError):
    pass


def expect(condition, message):
    if not condition:
        raise LayoutError(f"ota1 layout: {message}")


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        return Rect(x0, y0, x1, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect.of(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect.of(min(self.x0, other.x0), min(self.y0, other.y0),
                       max(self.x1, other.x1), max(self.y1, other.y1))

    def tcl(self, dx=0.0, dy=0.0):
        return (f"box values {number(self.x0 + dx)}um {number(self.y0 + dy)}um "
                f"{number(self.x1 + dx)}um {number(self.y1 + dy)}um")


class Canvas:
    order = PAINT_ORDER

    def __init__(self):
        self.shapes = []
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        expect(layer in self.order, f"no paint order for layer {layer}")
        rect = Rect.of(x0, y0, x1, y1)
        self.shapes.append((layer, rect))
        return rect

    def via_box(self, x0, y0, x1, y1, metal2_pad=True):
        # A via inside a metal2 bar gets no metal2 pad, which would notch the bar
        via = self.rect("via1", x0, y0, x1, y1)
        pad = via.grow(VIA_OVER)
        for layer in ("metal1", "metal2") if metal2_pad else ("metal1",):
            self.rect(layer, pad.x0, pad.y0, pad.x1, pad.y1)
        return via

    def via(self, cx, cy):
        return self.via_box(cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def pin(self, net, layer, rect):
        expect(net not in self.pins, f"two pins for {net}")
        self.pins[net] = (layer, rect)

    def bbox(self):
        box = self.shapes[0][1]
        for _, rect in self.shapes[1:]:
            box = box.union(rect)
        return box

    def tcl(self, dx=0.0, dy=0.0):
        lines = []
        for layer in self.order:
            for shape_layer, rect in self.shapes:
                if shape_layer == layer:
                    lines += [rect.tcl(dx, dy), f"paint {layer}"]
        return lines


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name:    str
    kind:    str
    finger:  float    # width of one finger, um
    length:  float
    nf:      int
    nets:    tuple    # net of each contact column, left to right before a flip
    x:       float    # diffusion centre
    y:       float
    flip:    bool     # mirrored left to right
    top:     bool     # gate contacts above the diffusion
    bottom:  bool     # gate contacts below

    @property
    def pitch(self):
        return self.length + PITCH_EXTRA

    @property
    def gate_offset(self):
        return GATE_OFFSET[self.kind]

    @property
    def left(self):
        return snap(self.x - self.nf * self.pitch / 2 - DIFF_END)

    @property
    def right(self):
        return snap(self.x + self.nf * self.pitch / 2 + DIFF_END)

    @property
    def upper(self):
        return snap(self.y + self.finger / 2)

    @property
    def lower(self):
        return snap(self.y - self.finger / 2)

    def columns(self):
        sign = -1.0 if self.flip else 1.0
        return sorted((snap(self.x + sign * (j - self.nf / 2) * self.pitch), net)
                      for j, net in enumerate(self.nets))

    def columns_of(self, net):
        return [x for x, column_net in self.columns() if column_net == net]

    def fingers(self):
        return [snap(self.x + (i - (self.nf - 1) / 2) * self.pitch) for i in range(self.nf)]

    def pad_row(self, side):
        centre = self.upper + self.gate_offset if side == "top" else self.lower - self.gate_offset
        return snap(centre - PAD_HALF), snap(centre + PAD_HALF)

    def pads(self, side):
        y0, y1 = self.pad_row(side)
        half = self.length / 2 - PAD_INSET
        return [Rect.of(x - half, y0, x + half, y1) for x in self.fingers()]

    def strip(self, x):
        return Rect.of(x - STRIP_HALF, self.lower, x + STRIP_HALF, self.upper)

    def _cap(self, contacts):
        return self.gate_offset + POLY_PAD if contacts else POLY_END

    def extent(self):
        return Rect.of(self.left, self.lower - self._cap(self.bottom),
                       self.right, self.upper + self._cap(self.top))

    def origin(self):
        shift = (self._cap(self.top) - self._cap(self.bottom)) / 2
        steps = math.ceil(abs(shift) / GRID - 1e-6)
        return self.x, self.y + math.copysign(steps * GRID, shift)

    def parameters(self):
        return (f"w {number(self.finger)} l {number(self.length)} nf {self.nf} guard 0 "
                f"topc {int(self.top)} botc {int(self.bottom)}")


def finger_width(device):
    # A 10 nm grid keeps the generator's half width on the 5 nm grid
    return round(device.finger_width, 2)


def device_width(device, nf=None):
    nf = device.nf if nf is None else nf
    return nf * (device.l + PITCH_EXTRA) + 2 * DIFF_END


def transistor(device, x, y, flip=False, top=False, bottom=False, nf=None, nets=None):
    nf = device.nf if nf is None else nf
    if nets is None:
        nets = tuple(device.drain if j % 2 == 0 else device.source for j in range(nf + 1))
    finger = finger_width(device)
    expect(device.l >= MIN_LENGTH, f"{device.name} l = {device.l} um is below the {MIN_LENGTH} um "
                                   "that the contact geometry here assumes")
    expect(abs(device.l / LENGTH_GRID - round(device.l / LENGTH_GRID)) < 1e-6,
           f"{device.name} l = {device.l} um is off the {LENGTH_GRID} um grid that the generator draws")
    expect(finger >= MIN_FINGER, f"{device.name} finger width {finger} um is below {MIN_FINGER} um")
    return Transistor(device.name, device.kind, finger, device.l, nf, tuple(nets),
                      snap(x), snap(y), flip, top, bottom)


# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------

# Sizes with another connectivity than this floorplan's are refused

def check_topology(sizes):
    d = sizes.device
    for side in ("p", "n"):
        psrc, pcas, ncas, pair = (d(f"mpsrc_{side}"), d(f"mpcas_{side}"),
                                  d(f"mncas_{side}"), d(f"min_{side}"))
        expect(psrc.drain == pcas.source, f"mpsrc_{side} drain is not mpcas_{side} source")
        expect(pcas.drain == ncas.drain, f"mpcas_{side} drain is not mncas_{side} drain")
        expect(ncas.source == pair.drain, f"mncas_{side} source is not min_{side} drain")
        expect(pair.source == d("mtail").drain, f"min_{side} source is not the mtail drain")
    for name in ("mpsrc", "mpcas", "mncas"):
        expect(d(f"{name}_p").gate == d(f"{name}_n").gate, f"the two {name} gates differ")
    expect(d("mpsrc_p").source == d("mpsrc_n").source, "the two mpsrc sources differ")

    vdd, vss = d("mpsrc_p").source, d("mtail").source
    ibias, vcp, vcn, vbp = d("mtail").gate, d("mpcas_p").gate, d("mncas_p").gate, d("mbias_vbp").drain
    for name in ("mbias_ref", "mbias_vcp_sink", "mbias_vbp_sink", "mbias_vcn"):
        expect(d(name).source == vss, f"{name} source is not {vss}")
    for name in ("mbias_vcp", "mbias_vbp", "mbias_vcn_source"):
        expect(d(name).source == vdd, f"{name} source is not {vdd}")
    expect(d("mbias_ref").drain == d("mbias_ref").gate == ibias, "mbias_ref is not the ibias diode")
    expect(d("mbias_vcp_sink").gate == d("mbias_vbp_sink").gate == ibias, "a sink gate is not ibias")
    expect(d("mbias_vcp").drain == d("mbias_vcp").gate == d("mbias_vcp_sink").drain == vcp,
           "mbias_vcp is not the vcp diode of mbias_vcp_sink")
    expect(d("mbias_vbp").gate == d("mbias_vbp_sink").drain == d("mbias_vcn_source").gate == vbp,
           "vbp does not join mbias_vbp, mbias_vbp_sink and mbias_vcn_source")
    expect(d("mbias_vcn").drain == d("mbias_vcn").gate == d("mbias_vcn_source").drain == vcn,
           "mbias_vcn is not the vcn diode of mbias_vcn_source")
    for device in sizes.devices:
        expect(device.kind in GENCELL, f"{device.name} is a {device.kind}")
        expect(device.body == (vdd if device.kind == PFET else vss),
               f"{device.name} body is not {vdd if device.kind == PFET else vss}")


# Order of the input-pair units, A for min_p and B for min_n, and fingers per unit

def centroid_pattern(nf):
    if nf % 4 == 0:
        return "ABBA" * (nf // 4), 2
    if nf % 2 == 0:
        return "ABBA" * (nf // 2), 1

    # An odd count has no exact centroid in one row
    return "ABBA" * (nf // 2) + "AB", 1


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
#
# Rows from the top: supply rail on an n-tap, current sources with the bias
# pMOS, pMOS cascodes, nMOS cascodes, the input pair in its P+ ring whose
# lower side is the ground rail, the tail mirror row and the long vcn diode.
# The p half is drawn left, the n half mirrored right. Metal2 carries the
# drains down each column and the bias nets up three spines at the sides.

class Ota1Layout:
    def __init__(self, sizes):
        check_topology(sizes)
        self.sizes = sizes
        self.top = Canvas()
        self.pair = Canvas()
        self.top_devices = []
        self.pair_devices = []
        self.vdd, self.vss = sizes.device("mpsrc_p").source, sizes.device("mtail").source

        self._input_pair()
        self._ring()
        self._mirror_rows()
        self._cascode_columns()
        self._supply_row()
        self._bias_spines()
        self._rails()
        placed = {device.name for device in self.top_devices} | {unit.name for _, unit in self.pair_devices}
        unplaced = sorted({device.name for device in sizes.devices} - placed)
        expect(not unplaced, f"no place for devices {unplaced}")
        missing = [port for port in PORTS if port not in self.top.pins]
        expect(not missing, f"no pin drawn for ports {missing}")

    # -----------------------------------------------------------------------
    # Wiring helpers
    # -----------------------------------------------------------------------

    def _bar(self, canvas, device, net, y0, y1):
        xs = device.columns_of(net)
        for x in xs:
            canvas.via_box(x - VIA / 2, y0, x + VIA / 2, y1, metal2_pad=False)
        return canvas.rect("metal2", min(xs) - VIA / 2 - BAR_PAST_VIA, y0,
                           max(xs) + VIA / 2 + BAR_PAST_VIA, y1)

    def _device_bars(self, device, upper_net, lower_net):
        usable = device.finger - 2 * BAR_INSET
        height = min(BAR_HEIGHT, snap_down((usable - BAR_GAP) / 2))
        expect(height >= VIA, f"{device.name} is too narrow for two metal2 bars")
        bars = {}
        if upper_net is not None:
            y1 = device.upper - BAR_INSET
            bars[upper_net] = self._bar(self.top, device, upper_net, y1 - height, y1)
        if lower_net is not None:
            y0 = device.lower + BAR_INSET
            bars[lower_net] = self._bar(self.top, device, lower_net, y0, y0 + height)
        return bars

    def _join(self, upper, lower):
        x0, x1 = max(upper.x0, lower.x0), min(upper.x1, lower.x1)
        expect(x1 - x0 >= 2 * SPINE_HALF, "two metal2 bars of a column do not overlap")
        return self.top.rect("metal2", x0, lower.y0, x1, upper.y1)

    def _gate_bar(self, devices, side, x0=None, x1=None, diodes=()):
        y0, y1 = devices[0].pad_row(side)
        for device in devices:
            expect(device.pad_row(side) == (y0, y1), f"{device.name} gate pads are off the row")
        pads = [pad for device in devices for pad in device.pads(side)]
        left = min(pad.x0 for pad in pads) if x0 is None else x0
        right = max(pad.x1 for pad in pads) if x1 is None else x1

        # Diode strips into the bar
        for device, x in diodes:
            strip = device.strip(x)
            left, right = min(left, strip.x0), max(right, strip.x1)
            if side == "top":
                self.top.rect("metal1", strip.x0, device.upper - GATE_BAR, strip.x1, y1)
            else:
                self.top.rect("metal1", strip.x0, y0, strip.x1, device.lower + GATE_BAR)
        return self.top.rect("metal1", left, y0, right, y1)

    def _min_area_pad(self, pad):
        # Widths on a 10 nm grid keep the pad centred on its gate
        height = pad.y1 - pad.y0
        width = max(pad.x1 - pad.x0, math.ceil(METAL1_AREA / height / (2 * GRID) - 1e-9) * 2 * GRID)
        return Rect.of(pad.cx - width / 2, pad.y0, pad.cx + width / 2, pad.y1)

    def _strips_to(self, device, net, y):
        for x in device.columns_of(net):
            strip = device.strip(x)
            if y > device.upper:
                self.top.rect("metal1", strip.x0, device.upper - GATE_BAR, strip.x1, y)
            else:
                self.top.rect("metal1", strip.x0, y, strip.x1, device.lower + GATE_BAR)

    def _stub(self, device, net, x_end):
        x = device.columns_of(net)[0]
        reach = VIA / 2 + VIA_OVER
        end = x_end - reach if x_end < x else x_end + reach
        return self.top.rect("metal1", x, device.y - STUB_HALF, end, device.y + STUB_HALF)

    def _tap_line(self, diffusion, contact, x0, y0, x1, y1, row):
        self.top.rect(diffusion, x0, y0, x1, y1)
        self.top.rect("metal1", x0, y0, x1, y1)
        self.top.rect(contact, row.x0, row.y0, row.x1, row.y1)
        self.top.rect("mcon", row.x0, row.y0, row.x1, row.y1)

    # -----------------------------------------------------------------------
    # Input pair
    # -----------------------------------------------------------------------

    def _input_pair(self):
        d = self.sizes.device
        a, b = d("min_p"), d("min_n")
        expect(a.nf == b.nf, "min_p and min_n need one finger count for a common centroid")
        expect(a.source == b.source, "the input pair has no common source")
        self.pattern, unit_nf = centroid_pattern(a.nf)

        # Units in a row, common source at the ends of two-finger units
        devices = [a if key == "A" else b for key in self.pattern]
        widths = [device_width(device, unit_nf) for device in devices]
        x = -(sum(widths) + SPACE["unit"] * (len(widths) - 1)) / 2
        units = []
        for index, (device, width) in enumerate(zip(devices, widths)):
            if unit_nf == 2:
                nets = (device.source, device.drain, device.source)
            else:
                nets = (device.drain, device.source)
            units.append(transistor(device, x + width / 2, 0.0, flip=index >= len(devices) / 2,
                                    top=True, bottom=True, nf=unit_nf, nets=nets))
            x += width + SPACE["unit"]
        self.pair_devices = [(f"x{index}_{unit.name}", unit) for index, unit in enumerate(units)]
        a_units = [unit for unit in units if unit.name == a.name]
        b_units = [unit for unit in units if unit.name == b.name]
        left, right = units[0].left, units[-1].right

        # Gate bars, min_p above and min_n below
        a_pads = [pad for unit in a_units for pad in unit.pads("top")]
        y0 = max(unit.pad_row("top")[1] for unit in units) + SPACE["pad_bar"]
        self.inp_bar = self.pair.rect("metal1", left - SPACE["exit"], y0,
                                      max(pad.x1 for pad in a_pads), y0 + GATE_BAR)
        for pad in a_pads:
            self.pair.rect("metal1", pad.x0, pad.y0, pad.x1, self.inp_bar.y1)
        b_pads = [pad for unit in b_units for pad in unit.pads("bottom")]
        y1 = min(unit.pad_row("bottom")[0] for unit in units) - SPACE["pad_bar"]
        self.inn_bar = self.pair.rect("metal1", min(pad.x0 for pad in b_pads), y1 - GATE_BAR,
                                      right + SPACE["exit"], y1)
        for pad in b_pads:
            self.pair.rect("metal1", pad.x0, self.inn_bar.y0, pad.x1, pad.y1)

        # Gate pads that no bar reaches stand alone, and on a gate shorter
        # than 0.41 um the generator's pad is below the metal1 minimum area
        for unit in units:
            for pad in unit.pads("bottom" if unit.name == a.name else "top"):
                widened = self._min_area_pad(pad)
                expect(widened.x1 - widened.x0 + SPACE["metal"] <= unit.pitch,
                       f"{unit.name} gate pads of minimum area would touch")
                self.pair.rect("metal1", widened.x0, widened.y0, widened.x1, widened.y1)

        # Drain and tail bars, min_n on top so that both drains leave upwards
        narrow = min(unit.finger for unit in units)
        height = min(BAR_HEIGHT, snap_down((narrow - 2 * BAR_INSET - 2 * BAR_GAP) / 3))
        expect(height >= VIA, "the input-pair fingers are too narrow for three metal2 bars")
        self.pair_bars = {}
        for row, net in enumerate((b.drain, a.drain, a.source)):
            y1 = snap(narrow / 2 - BAR_INSET - row * (height + BAR_GAP))
            xs = [x for unit in units for x in unit.columns_of(net)]
            for x in xs:
                self.pair.via_box(x - VIA / 2, y1 - height, x + VIA / 2, y1, metal2_pad=False)
            self.pair_bars[net] = self.pair.rect("metal2", min(xs) - VIA / 2 - BAR_PAST_VIA, y1 - height,
                                                 max(xs) + VIA / 2 + BAR_PAST_VIA, y1)

        # Drain exits, min_p beside the min_n bar and min_n through its middle
        b_bar = self.pair_bars[b.drain]
        self.drop_x = {
            a.drain: a_units[0].columns_of(a.drain)[0],
            b.drain: snap(min(max(0.0, b_bar.x0 + JOIN_HALF), b_bar.x1 - JOIN_HALF)),
        }
        expect(self.drop_x[a.drain] + JOIN_HALF + SPACE["metal"] <= b_bar.x0,
               "the min_p drain exit would cross the min_n drain bar")

        self.pair_extent = self.pair.bbox()
        for unit in units:
            self.pair_extent = self.pair_extent.union(unit.extent())

    # -----------------------------------------------------------------------
    # Guard ring, its ground rail and the input pins
    # -----------------------------------------------------------------------

    def _ring(self):
        d = self.sizes.device
        top = self.top

        # Gate vias inside the ring
        inp_via = top.via(self.inp_bar.x0 + VIA_OVER + VIA / 2, self.inp_bar.cy)
        inn_via = top.via(self.inn_bar.x1 - VIA_OVER - VIA / 2, self.inn_bar.cy)
        inner = self.pair_extent.union(inp_via).union(inn_via).grow(SPACE["ring"])
        outer = inner.grow(TAP)
        self.ring_outer = outer

        # Closed P+ ring, contacts clear of the corners
        half = TAP_CONTACT / 2
        middle = {"bottom": inner.y0 - TAP / 2, "top": inner.y1 + TAP / 2,
                  "left": inner.x0 - TAP / 2, "right": inner.x1 + TAP / 2}
        for y in (middle["bottom"], middle["top"]):
            self._tap_line("psd", "psc", outer.x0, y - TAP / 2, outer.x1, y + TAP / 2,
                           Rect.of(inner.x0 + TAP_END, y - half, inner.x1 - TAP_END, y + half))
            top.rect("locali", middle["left"] - half, y - half, middle["right"] + half, y + half)
        for x in (middle["left"], middle["right"]):
            self._tap_line("psd", "psc", x - TAP / 2, outer.y0, x + TAP / 2, outer.y1,
                           Rect.of(x - half, inner.y0 + TAP_END, x + half, inner.y1 - TAP_END))
            top.rect("locali", x - half, middle["bottom"] - half, x + half, middle["top"] + half)

        # Input pins outside the ring
        inp_stub = top.rect("metal2", outer.x0 - SPACE["pin"], inp_via.y0, inp_via.x1 + VIA_OVER, inp_via.y1)
        inn_stub = top.rect("metal2", inn_via.x0 - VIA_OVER, inn_via.y0, outer.x1 + SPACE["pin"], inn_via.y1)
        top.pin(d("min_p").gate, "metal2", Rect.of(inp_stub.x0, inp_stub.y0, outer.x0 - 0.1, inp_stub.y1))
        top.pin(d("min_n").gate, "metal2", Rect.of(outer.x1 + 0.1, inn_stub.y0, inn_stub.x1, inn_stub.y1))
        self.ring_extent = outer.union(inp_stub).union(inn_stub)
        self.vss_rail = (outer.y0, inner.y0)

    # -----------------------------------------------------------------------
    # Tail mirror row and the long vcn diode under the ring
    # -----------------------------------------------------------------------

    def _mirror_rows(self):
        d = self.sizes.device
        top = self.top
        tail, ref = d("mtail"), d("mbias_ref")
        vcp_sink, vbp_sink, vcn_diode = d("mbias_vcp_sink"), d("mbias_vbp_sink"), d("mbias_vcn")

        # Mirror row, gates below, diffusion bottoms aligned
        rail_y0 = self.vss_rail[0]
        tallest = max(finger_width(device) for device in (tail, ref, vcp_sink, vbp_sink))
        lower = rail_y0 - SPACE["tap"] - tallest

        def row_device(device, x_left, flip):
            return transistor(device, x_left + device_width(device) / 2,
                              lower + finger_width(device) / 2, flip=flip, bottom=True)

        gap = SPACE["mirror"]
        self.mtail = row_device(tail, -device_width(tail) / 2, False)
        self.mvcp_sink = row_device(vcp_sink, self.mtail.left - gap - device_width(vcp_sink), False)
        self.mref = row_device(ref, self.mtail.right + gap, True)
        self.mvbp_sink = row_device(vbp_sink, self.mref.right + gap, True)
        row = [self.mvcp_sink, self.mtail, self.mref, self.mvbp_sink]
        self.top_devices += row

        for device in row:
            self._strips_to(device, self.vss, rail_y0 + TAP / 2)
        self.ibias_bar = self._gate_bar(row, "bottom",
                                        diodes=((self.mref, self.mref.columns_of(ref.drain)[0]),))
        top.pin(tail.gate, "metal1", Rect.of(-0.5, self.ibias_bar.y0, 0.5, self.ibias_bar.y1))

        # Tail up into the pair
        tail_bar = self._device_bars(self.mtail, tail.drain, None)[tail.drain]
        top.rect("metal2", -TAIL_HALF, tail_bar.y0, TAIL_HALF, self.pair_bars[tail.drain].y1)

        # Long diode, gate above, source up to the ground rail
        upper = self.ibias_bar.y0 - SPACE["gate_bars"] - PAD_HALF - GATE_OFFSET[vcn_diode.kind]
        self.mvcn = transistor(vcn_diode, self.mvcp_sink.left + device_width(vcn_diode) / 2,
                               upper - finger_width(vcn_diode) / 2, flip=True, top=True)
        self.top_devices.append(self.mvcn)
        x = self.mvcn.columns_of(self.vss)[0]
        rail = Rect.of(x - SPINE_HALF, self.vss_rail[0], x + SPINE_HALF, self.vss_rail[1])
        top.via(x, self.mvcn.y)
        top.via(x, rail.cy)
        top.rect("metal2", rail.x0, self.mvcn.y, rail.x1, rail.cy)

    # -----------------------------------------------------------------------
    # Cascode columns above the ring
    # -----------------------------------------------------------------------

    def _cascode_columns(self):
        d = self.sizes.device
        top = self.top
        half = max(device_width(d(name)) for name in ("mpsrc_p", "mpcas_p", "mncas_p")) / 2 \
            + SPACE["halves"] / 2

        # Rows, each cascode with its gate bar above
        ncas_lower = self.ring_outer.y1 + SPACE["tap"]
        ncas_upper = ncas_lower + finger_width(d("mncas_p"))
        pcas_lower = ncas_upper + SPACE["n_to_p"]
        pcas_pads = pcas_lower + finger_width(d("mpcas_p")) + GATE_OFFSET[PFET] + PAD_HALF
        self.psrc_lower = pcas_pads + SPACE["gate_bars"] + PAD_HALF + GATE_OFFSET[PFET]
        self.well_bottom = ncas_upper + SPACE["well"]

        self.columns = {}
        for side, sign in (("p", -1.0), ("n", 1.0)):
            psrc, pcas, ncas = d(f"mpsrc_{side}"), d(f"mpcas_{side}"), d(f"mncas_{side}")
            flip = sign > 0
            source = transistor(psrc, sign * half, self.psrc_lower + finger_width(psrc) / 2,
                                flip=flip, bottom=True)
            pcascode = transistor(pcas, sign * half, pcas_lower + finger_width(pcas) / 2, flip=flip, top=True)
            ncascode = transistor(ncas, sign * half, ncas_lower + finger_width(ncas) / 2, flip=flip, top=True)
            self.top_devices += [source, pcascode, ncascode]
            self.columns[side] = (source, pcascode, ncascode)

            # Drains down the column
            source_bars = self._device_bars(source, None, psrc.drain)
            pcas_bars = self._device_bars(pcascode, pcas.source, pcas.drain)
            ncas_bars = self._device_bars(ncascode, ncas.drain, ncas.source)
            self._join(source_bars[psrc.drain], pcas_bars[pcas.source])
            output = self._join(pcas_bars[pcas.drain], ncas_bars[ncas.drain])
            top.pin(pcas.drain, "metal2", Rect.of(output.x0, output.cy - 0.2, output.x1, output.cy + 0.2))

            # Cascode source down into the pair
            bar, pair_bar, x = ncas_bars[ncas.source], self.pair_bars[ncas.source], self.drop_x[ncas.source]
            top.rect("metal2", min(bar.x0, x - JOIN_HALF), bar.y0, max(bar.x1, x + JOIN_HALF), bar.y1)
            top.rect("metal2", x - JOIN_HALF, pair_bar.y0, x + JOIN_HALF, bar.y1)

        cmfb_bar = self._gate_bar([self.columns["p"][0], self.columns["n"][0]], "bottom")
        top.pin(d("mpsrc_p").gate, "metal1", Rect.of(-0.5, cmfb_bar.y0, 0.5, cmfb_bar.y1))

    # -----------------------------------------------------------------------
    # Bias pMOS beside the current sources
    # -----------------------------------------------------------------------

    def _supply_row(self):
        d = self.sizes.device
        p_source, n_source = self.columns["p"][0], self.columns["n"][0]
        gap = SPACE["row"]

        def row_device(device, x_left, flip):
            return transistor(device, x_left + device_width(device) / 2,
                              self.psrc_lower + finger_width(device) / 2, flip=flip, bottom=True)

        vcp_diode = d("mbias_vcp")
        self.mvcp = row_device(vcp_diode, p_source.left - gap - device_width(vcp_diode), False)
        self.mvbp = row_device(d("mbias_vbp"), n_source.right + gap, True)
        self.mvcn_source = row_device(d("mbias_vcn_source"), self.mvbp.right + gap, True)
        self.top_devices += [self.mvcp, self.mvbp, self.mvcn_source]

        # Sources up to the supply rail over an n-tap
        row = [p_source, n_source, self.mvcp, self.mvbp, self.mvcn_source]
        tap_y0 = max(device.upper for device in row) + SPACE["tap"]
        self.vdd_rail = (snap(tap_y0), snap(tap_y0 + TAP))
        for device in row:
            self._strips_to(device, self.vdd, tap_y0 + TAP / 2)

    # -----------------------------------------------------------------------
    # Bias spines at the sides
    # -----------------------------------------------------------------------

    def _bias_spines(self):
        d = self.sizes.device
        vcp, vcn, vbp = d("mpcas_p").gate, d("mncas_p").gate, d("mbias_vbp").drain
        extents = [device.extent() for device in self.top_devices] + [self.ring_extent]
        x_vcp = snap(min(rect.x0 for rect in extents) - SPACE["spine"] - SPINE_HALF)
        x_vcn = snap(max(rect.x1 for rect in extents) + SPACE["spine"] + SPINE_HALF)
        x_vbp = snap(x_vcn + 2 * SPINE_HALF + SPACE["spines"])
        self.cell_x = (snap(x_vcp - SPINE_HALF - SPACE["edge"]), snap(x_vbp + SPINE_HALF + SPACE["edge"]))
        reach = VIA / 2 + VIA_OVER

        # Gate bars and drain stubs out to the spines
        p_source, p_pcas, p_ncas = self.columns["p"]
        n_source, n_pcas, n_ncas = self.columns["n"]
        taps = {
            x_vcp: (self._gate_bar([p_pcas, n_pcas], "top", x0=x_vcp - reach),
                    self._gate_bar([self.mvcp], "bottom", x0=x_vcp - reach,
                                   diodes=((self.mvcp, self.mvcp.columns_of(vcp)[0]),)),
                    self._stub(self.mvcp_sink, vcp, x_vcp)),
            x_vcn: (self._gate_bar([p_ncas, n_ncas], "top", x1=x_vcn + reach),
                    self._gate_bar([self.mvcn], "top", x1=x_vcn + reach,
                                   diodes=((self.mvcn, self.mvcn.columns_of(vcn)[0]),)),
                    self._stub(self.mvcn_source, vcn, x_vcn)),
            x_vbp: (self._gate_bar([self.mvbp, self.mvcn_source], "bottom", x1=x_vbp + reach,
                                   diodes=((self.mvbp, self.mvbp.columns_of(vbp)[0]),)),
                    self._stub(self.mvbp_sink, vbp, x_vbp)),
        }

        # Spines
        for x, wires in taps.items():
            for wire in wires:
                self.top.via(x, wire.cy)
            y0 = min(wire.cy for wire in wires) - reach
            y1 = max(wire.cy for wire in wires) + reach
            self.top.rect("metal2", x - SPINE_HALF, y0, x + SPINE_HALF, y1)

    # -----------------------------------------------------------------------
    # Supply and ground rails
    # -----------------------------------------------------------------------

    def _rails(self):
        top = self.top
        x0, x1 = self.cell_x

        # Ground rail through the ring's lower side
        y0, y1 = self.vss_rail
        top.rect("metal1", x0, y0, x1, y1)
        top.pin(self.vss, "metal1", Rect.of(x0, y0, x0 + 1.0, y1))

        # Supply rail on an n-tap in the n-well
        y0, y1 = self.vdd_rail
        half = TAP_CONTACT / 2
        row = Rect.of(x0 + SPACE["edge"] + TAP_END, (y0 + y1) / 2 - half,
                      x1 - SPACE["edge"] - TAP_END, (y0 + y1) / 2 + half)
        top.rect("metal1", x0, y0, x1, y1)
        self._tap_line("nsd", "nsc", x0 + SPACE["edge"], y0, x1 - SPACE["edge"], y1, row)
        top.rect("locali", row.x0 - LI_PAST, row.y0, row.x1 + LI_PAST, row.y1)
        top.pin(self.vdd, "metal1", Rect.of(x0, y0, x0 + 1.0, y1))
        top.rect("nwell", x0, self.well_bottom, x1, y1 + SPACE["edge"])

    # -----------------------------------------------------------------------
    # Magic script
    # -----------------------------------------------------------------------

    def tcl(self, gds_path):
        extent = self.top.bbox()
        for device in self.top_devices:
            extent = extent.union(device.extent())
        dx, dy = -extent.x0, -extent.y0

        lines = script_head(TOP_CELL, "MOSFET") + [
            f"# {PAIR_CELL}",
            f"load {PAIR_CELL}",
        ]
        lines += [self._device_line(name, device, 0.0, 0.0) for name, device in self.pair_devices]
        lines += self.pair.tcl()
        lines += [
            "save",
            "",
            f"# {TOP_CELL}",
            f"load {TOP_CELL}",
            Rect.of(0.0, 0.0, 0.0, 0.0).tcl(dx, dy),
            f"getcell {PAIR_CELL} child 0 0",
            "identify input_pair",
        ]
        lines += [self._device_line(f"x{device.name}", device, dx, dy) for device in self.top_devices]
        lines += self.top.tcl(dx, dy)

        lines += port_lines(PORTS, self.top.pins, dx, dy)
        lines += script_tail(TOP_CELL, (PAIR_CELL, TOP_CELL), gds_path)
        return "\n".join(lines) + "\n"

    def _device_line(self, name, device, dx, dy):
        return device_line(TOP_CELL, name, device, dx, dy)


# A call of the script's device proc for one transistor
def device_line(cell, name, device, dx, dy):
    x, y = device.origin()
    orient = "h" if device.flip else "0"
    return (f"{cell}_device {name} {GENCELL[device.kind]} {number(x + dx)} {number(y + dy)} "
            f"{orient} {{{device.parameters()}}}")


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def build_layout(sizes, build_dir):
    text = Ota1Layout(sizes).tcl(f"../gds/{TOP_CELL}.gds")

    # Magic would load the cells of an earlier run instead of drawing them anew
    stale = [path.name for path in (Path(build_dir) / "layout").glob("*.mag")]
    return draw(TOP_CELL, text, build_dir, stale, [f"{TOP_CELL}.mag", f"{PAIR_CELL}.mag"])

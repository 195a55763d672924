# ---------------------------------------------------------------------------
# boot1.py  Magic layout generator of the boot1 bootstrap
# ---------------------------------------------------------------------------

from clamp_sizer.booster import CAPACITOR, PORTS
from clamp_sizer.layout import ota1
from clamp_sizer.layout.magic import draw, port_lines, script_head, script_tail
from clamp_sizer.layout.ota1 import (
    DIFF_END, GATE_OFFSET, LENGTH_GRID, LI_PAST, MIN_FINGER, MIN_LENGTH, PAD_HALF,
    PAD_INSET, PITCH_EXTRA, POLY_PAD, STRIP_HALF, TAP, TAP_CONTACT, TAP_END, LayoutError, Rect,
    Transistor, finger_width, number, snap)
from clamp_sizer.ota import NFET, PFET

TOP_CELL  = "boot1"
MIM       = "sky130_fd_pr__cap_mim_m3_1"

# ---------------------------------------------------------------------------
# Device generator geometry
# ---------------------------------------------------------------------------
#
# Read from the cells that sky130::mos_draw and sky130::cap_draw paint. The
# MiM cell is centred on its metal3, which runs MIM_SURROUND past the capm on
# three sides and MIM_CONTACT past it on the right, where a via3 column lifts
# the bottom plate to a metal4 strip.

NPC_PAST      = 0.02      # npc past the poly of a gate pad
IMPLANT_PAST  = 0.125     # implant that Magic adds around diffusion and taps
MIM_SURROUND  = 0.2
MIM_CONTACT   = 1.66
MIM_PLATE     = 0.195     # metal4 top plate inside the capm
MIM_MAX_SIDE  = 30.0      # the generator clips a longer side
MIM_GRID      = 0.01      # keeps the capm edges on the 5 nm grid

# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------

# Magic contact squares with their metal border, and the metal pad around each
VIAS = {
    "via1": (0.26, 0.32, "metal1", "metal2"),
    "via2": (0.28, 0.38, "metal2", "metal3"),
    "via3": (0.32, 0.38, "metal3", "metal4"),
}
VIA_HALF      = 0.13      # half of a via1 and of a metal2 wire through it
VIA_INSET     = 0.03      # via1 inside the end of a source or drain strip
PAD_VIA       = 0.16      # half of the metal1 pad that takes a via1
ISLAND        = 0.5       # metal3 square of the top-plate via stack, met3.6
TOP_WIRE_HALF = 0.2       # metal4 from the via stack to the top plate
STRIP_OVERLAP = 0.23      # strip extension over the generator's strip
WELL_PAST     = 0.18      # n-well past p-diffusion, n-tap and poly ends

SPACE = {
    "diff":     0.27,     # diffusion gap between devices of a row
    "tap":      0.35,     # ground tap to nMOS diffusion, poly.6 needs 0.3 to a gate
    "npc":      0.28,     # facing gate pads of the two rows, npc.2 needs 0.27
    "metal":    0.14,
    "well":     1.27,     # n-wells on top and on vdd, nwell.2a
    "n_well":   0.34,     # n-diffusion to n-well
    "mim":      0.05,     # devices, wells and taps to the capm, which may not straddle them
    "mim_via":  0.14,     # metal2 and via2 to the capm, capm.11 and capm.5
}

# Contacts go last so that they land on their own layers
PAINT_ORDER = ("nwell", "psd", "nsd", "psc", "nsc", "locali", "metal1", "metal2", "metal3", "metal4",
               "mcon", "via1", "via2", "via3")

DEVICES = ("mpre", "mpass", "mpg", "mnpg", "mtrk", "mbot", "mcas", "mdis")


def expect(condition, message):
    if not condition:
        raise LayoutError(f"boot1 layout: {message}")


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

# Contacts of three metal levels, each with its metal pads
class Canvas(ota1.Canvas):
    order = PAINT_ORDER

    def via(self, kind, cx, cy):
        size, pad, lower, upper = VIAS[kind]
        for layer in (lower, upper):
            self.rect(layer, cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)
        return self.rect(kind, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------

# Sizes with another connectivity than this floorplan's are refused

def check_topology(sizes):
    names = [device.name for device in sizes.devices]
    expect(sorted(names) == sorted(DEVICES), f"devices {sorted(names)} are not those of {sorted(DEVICES)}")
    d = {device.name: device for device in sizes.devices}
    top, bot = CAPACITOR
    clk, clkb, track, gate = d["mpg"].gate, d["mbot"].gate, d["mtrk"].source, d["mtrk"].gate
    vdd, vss, pg, mid = d["mpg"].source, d["mbot"].source, d["mpg"].drain, d["mdis"].drain

    for name in ("mpre", "mpass", "mpg"):
        expect(d[name].kind == PFET, f"{name} is not a pMOS")
    for name in ("mnpg", "mtrk", "mbot", "mcas", "mdis"):
        expect(d[name].kind == NFET, f"{name} is not an nMOS")
        expect(d[name].body == vss, f"{name} body is not {vss}")
    expect(d["mpre"].drain == d["mpass"].source == d["mpre"].body == d["mpass"].body == top,
           f"mpre drain, mpass source and their wells are not {top}")
    expect(d["mpre"].gate == d["mpass"].drain == d["mcas"].drain == gate,
           f"mpre gate, mpass drain and mcas drain are not {gate}")
    expect(d["mpre"].source == d["mpg"].body == d["mcas"].gate == vdd,
           f"mpre source, mpg well and mcas gate are not {vdd}")
    expect(d["mpass"].gate == d["mnpg"].drain == pg, "mpass gate, mpg drain and mnpg drain differ")
    expect(d["mnpg"].gate == clk, "mnpg gate is not the mpg gate")
    expect(d["mnpg"].source == d["mtrk"].drain == d["mbot"].drain == bot,
           f"mnpg source, mtrk drain and mbot drain are not {bot}")
    expect(d["mdis"].gate == clkb and d["mdis"].source == vss, f"mdis is not switched by {clkb} to {vss}")
    expect(d["mcas"].source == mid, "mcas source is not the mdis drain")
    expect({clk, clkb, track, gate, vdd, vss} == set(PORTS), f"the cell nets are not the ports {PORTS}")

    # Shared diffusion needs one width and one length on each side of it
    length = d["mpre"].l
    for device in sizes.devices:
        expect(device.nf == 1, f"{device.name} has {device.nf} fingers, the floorplan draws one")
        expect(abs(device.l - length) < 1e-9, f"{device.name} l = {device.l} um differs from {length} um")
        expect(finger_width(device) >= MIN_FINGER,
               f"{device.name} width {finger_width(device)} um is below {MIN_FINGER} um")
    expect(length >= MIN_LENGTH, f"l = {length} um is below the {MIN_LENGTH} um that the contact "
                                 "geometry here assumes")
    expect(abs(length / LENGTH_GRID - round(length / LENGTH_GRID)) < 1e-6,
           f"l = {length} um is off the {LENGTH_GRID} um grid that the generator draws")
    for a, b in (("mtrk", "mbot"), ("mdis", "mcas"), ("mpre", "mpass")):
        expect(finger_width(d[a]) == finger_width(d[b]), f"{a} and {b} share a diffusion but differ in width")

    side = sizes.cap_side
    expect(0 < side <= MIM_MAX_SIDE, f"a MiM side of {side} um is outside 0 to {MIM_MAX_SIDE} um")
    expect(abs(side / MIM_GRID - round(side / MIM_GRID)) < 1e-6, f"a MiM side of {side} um is off the "
                                                                 f"{MIM_GRID} um grid")
    return d


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
#
# Two device rows left of the MiM. The nMOS row stands on the ground tap:
# mtrk and mbot share the bot drain, mdis and mcas the mid node, and mnpg
# sits at the right under mpg. The pMOS row holds mpass and mpre, which share
# the top node, in the n-well on top, and mpg in its own n-well on vdd. Gate
# pads face each other across a channel, except that of mpass, which sits
# above its row so that pg can leave over the top of the row. Metal1 joins
# gate pads, metal2 the source and drain columns, and a via stack at the top
# column lifts the top node to a metal4 wire onto the MiM's top plate.

class Boot1Layout:
    def __init__(self, sizes):
        self.sizes = sizes
        self.d = check_topology(sizes)
        self.canvas = Canvas()
        self.devices = []

        self._place()
        self._wells()
        self._rails()
        self._nmos_wiring()
        self._channel()
        self._pmos_wiring()
        self._capacitor()
        missing = [port for port in PORTS if port not in self.canvas.pins]
        expect(not missing, f"no pin drawn for ports {missing}")

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def _device(self, name, x, y, flip, top=False, bottom=False):
        device = self.d[name]
        transistor = Transistor(device.name, device.kind, finger_width(device), device.l, 1,
                                (device.drain, device.source), snap(x), snap(y), flip, top, bottom)
        self.devices.append(transistor)
        return transistor

    def _place(self):
        d = self.d
        pitch = d["mpre"].l + PITCH_EXTRA
        step = pitch + 2 * DIFF_END + SPACE["diff"]

        # nMOS row, tops aligned so that the gate pads form one row
        nmos = ("mtrk", "mbot", "mdis", "mcas", "mnpg")
        self.n_top = TAP + SPACE["tap"] + max(finger_width(d[name]) for name in nmos)
        x = {"mtrk": 0.0}
        x["mbot"] = x["mtrk"] + pitch
        x["mdis"] = x["mbot"] + step
        x["mcas"] = x["mdis"] + pitch
        x["mnpg"] = x["mcas"] + step
        flips = {"mtrk": True, "mbot": False, "mdis": True, "mcas": True, "mnpg": False}
        self.n = {name: self._device(name, x[name], self.n_top - finger_width(d[name]) / 2,
                                     flips[name], top=True)
                  for name in nmos}
        self.n_pad = self.n_top + GATE_OFFSET[NFET]

        # pMOS row, bottoms aligned, facing gate pads clear of each other's npc
        n_npc = self.n_pad + POLY_PAD + NPC_PAST
        self.p_bottom = snap(n_npc + SPACE["npc"] + GATE_OFFSET[PFET] + POLY_PAD + NPC_PAST)
        self.p_pad = self.p_bottom - GATE_OFFSET[PFET]
        self.p = {
            "mpass": self._device("mpass", x["mtrk"], self.p_bottom + finger_width(d["mpass"]) / 2,
                                  False, top=True),
            "mpre": self._device("mpre", x["mbot"], self.p_bottom + finger_width(d["mpre"]) / 2,
                                 False, bottom=True),
            "mpg": self._device("mpg", x["mnpg"], self.p_bottom + finger_width(d["mpg"]) / 2,
                                False, bottom=True),
        }
        self.p_top = max(device.upper for device in self.p.values())
        self.mpass_pad = self.p["mpass"].upper + GATE_OFFSET[PFET]

        # Supply row above the mpass gate pad and clear of the tallest pMOS
        rail = max(self.mpass_pad + PAD_VIA + SPACE["metal"], self.p_top + SPACE["tap"])
        self.rail_y = (snap(rail), snap(rail + TAP))

    def _column(self, name, net):
        device = self.n.get(name) or self.p.get(name)
        columns = device.columns_of(net)
        expect(len(columns) == 1, f"{name} has no single {net} column")
        return columns[0]

    def _pad_half(self):
        return self.d["mpre"].l / 2 - PAD_INSET

    # -----------------------------------------------------------------------
    # Wells
    # -----------------------------------------------------------------------

    def _wells(self):
        top_well = [self.p["mpass"].extent(), self.p["mpre"].extent()]
        x0 = min(rect.x0 for rect in top_well) - WELL_PAST
        x1 = max(rect.x1 for rect in top_well) + WELL_PAST
        y0 = min(rect.y0 for rect in top_well) - WELL_PAST
        y1 = self.rail_y[1] + WELL_PAST
        self.top_well = self.canvas.rect("nwell", x0, y0, x1, y1)

        extent = self.p["mpg"].extent()
        self.vdd_well = self.canvas.rect("nwell", extent.x0 - WELL_PAST, extent.y0 - WELL_PAST,
                                         extent.x1 + WELL_PAST, y1)
        expect(self.vdd_well.x0 - self.top_well.x1 >= SPACE["well"] - 1e-9,
               "the top and vdd n-wells are closer than the well spacing")
        expect(min(self.top_well.y0, self.vdd_well.y0) - self.n_top >= SPACE["n_well"] - 1e-9,
               "an n-well comes too close to the nMOS row")

        self.x0 = min(self.top_well.x0, self.n["mtrk"].left)
        self.x1 = max(self.vdd_well.x1, self.n["mnpg"].right)

    # -----------------------------------------------------------------------
    # Taps and rails
    # -----------------------------------------------------------------------

    def _tap_line(self, diffusion, contact, x0, y0, x1, y1):
        canvas = self.canvas
        half = TAP_CONTACT / 2
        row = Rect.of(x0 + TAP_END, (y0 + y1) / 2 - half, x1 - TAP_END, (y0 + y1) / 2 + half)
        canvas.rect(diffusion, x0, y0, x1, y1)
        canvas.rect(contact, row.x0, row.y0, row.x1, row.y1)
        canvas.rect("mcon", row.x0, row.y0, row.x1, row.y1)
        canvas.rect("locali", row.x0 - LI_PAST, row.y0, row.x1 + LI_PAST, row.y1)

    def _rails(self):
        d, canvas = self.d, self.canvas
        vss, vdd = d["mbot"].source, d["mpg"].source

        # Ground rail on a p-tap under the nMOS row, its implant inside the cell edges
        canvas.rect("metal1", self.x0, 0.0, self.x1, TAP)
        self._tap_line("psd", "psc", self.x0 + IMPLANT_PAST, 0.0, self.x1 - IMPLANT_PAST, TAP)
        self.vss_tap = Rect.of(self.x0, -IMPLANT_PAST, self.x1, TAP + IMPLANT_PAST)
        canvas.pin(vss, "metal1", Rect.of(self.x0, 0.0, self.x0 + 1.0, TAP))

        # Supply rail from mpre's source rightwards, on an n-tap in the vdd well
        y0, y1 = self.rail_y
        start = self._column("mpre", vdd) - PAD_VIA
        canvas.rect("metal1", start, y0, self.x1, y1)
        self._tap_line("nsd", "nsc", self.vdd_well.x0 + WELL_PAST, y0, self.vdd_well.x1 - WELL_PAST, y1)
        x = self.n["mcas"].x
        canvas.pin(vdd, "metal1", Rect.of(x - 0.5, y0, x + 0.5, y1))

        # Well tap of the top node left of the supply rail
        tap_x1 = min(self.top_well.x1 - WELL_PAST, start - SPACE["metal"])
        self._tap_line("nsd", "nsc", self.top_well.x0 + WELL_PAST, y0, tap_x1, y1)
        canvas.rect("metal1", self.x0, y0, tap_x1, y1)

        for name in ("mbot", "mdis"):
            self._strip_to(self.n[name], self._column(name, vss), TAP / 2)
        for name in ("mpre", "mpg"):
            self._strip_to(self.p[name], self._column(name, vdd), (y0 + y1) / 2)

    def _strip_to(self, device, x, y):
        if y > device.upper:
            return self.canvas.rect("metal1", x - STRIP_HALF, device.upper - STRIP_OVERLAP, x + STRIP_HALF, y)
        return self.canvas.rect("metal1", x - STRIP_HALF, y, x + STRIP_HALF, device.lower + STRIP_OVERLAP)

    # -----------------------------------------------------------------------
    # nMOS row
    # -----------------------------------------------------------------------

    def _upper_via(self, device, x):
        return self.canvas.via("via1", x, device.upper - VIA_INSET - VIA_HALF)

    def _lower_via(self, device, x):
        return self.canvas.via("via1", x, device.lower + VIA_INSET + VIA_HALF)

    def _nmos_wiring(self):
        d, canvas = self.d, self.canvas
        bot = CAPACITOR[1]
        track = d["mtrk"].source
        expect(finger_width(d["mtrk"]) >= 2 * (VIA_INSET + 2 * VIA_HALF) + SPACE["metal"] - 1e-9,
               "mtrk is too narrow for the track and bot vias one above the other")

        # Bot along the bottom of the row, out to the MiM on the right
        shared = self.n["mtrk"]
        bot_via = self._lower_via(shared, self._column("mtrk", bot))
        self.bot_y = bot_via.cy
        x = self._column("mnpg", bot)
        self._strip_to(self.n["mnpg"], x, self.bot_y - PAD_VIA)
        canvas.via("via1", x, self.bot_y)
        self.bot_wire_x0 = bot_via.cx - VIA_HALF

        # Track pin out to the left edge
        via = self._upper_via(self.n["mtrk"], self._column("mtrk", track))
        stub = canvas.rect("metal2", self.x0, via.cy - VIA_HALF, via.x1, via.cy + VIA_HALF)
        canvas.pin(track, "metal2", Rect.of(self.x0, stub.y0, self.x0 + 0.3, stub.y1))

    # -----------------------------------------------------------------------
    # Channel between the rows
    # -----------------------------------------------------------------------

    def _channel(self):
        d, canvas = self.d, self.canvas
        half = self._pad_half()
        n_pad0, n_pad1 = self.n_pad - PAD_HALF, self.n_pad + PAD_HALF
        p_pad0, p_pad1 = self.p_pad - PAD_HALF, self.p_pad + PAD_HALF
        clk, clkb, gate, pg = d["mpg"].gate, d["mbot"].gate, d["mtrk"].gate, d["mpg"].drain

        # clkb bar along the nMOS pad row
        bar = canvas.rect("metal1", self.n["mbot"].x - half, n_pad0, self.n["mdis"].x + half, n_pad1)
        canvas.pin(clkb, "metal1", Rect.of(bar.cx - 0.3, n_pad0, bar.cx + 0.3, n_pad1))

        # clk straight up from mnpg to mpg
        x = self.n["mnpg"].x
        expect(abs(self.p["mpg"].x - x) < 1e-9, "mpg is not above mnpg")
        riser = canvas.rect("metal1", x - half, n_pad0, x + half, p_pad1)
        canvas.pin(clk, "metal1", Rect.of(riser.x0, n_pad1 + 0.1, riser.x1, p_pad0 - 0.1))

        # vdd up from the mcas gate through the gap between the wells
        x = self.n["mcas"].x
        expect(self.top_well.x1 < x - half and x + half < self.vdd_well.x0,
               "the mcas gate riser does not fall between the wells")
        canvas.rect("metal1", x - half, n_pad0, x + half, self.rail_y[1])

        # gate jog from the mtrk pad to the mpre pad
        jog0 = snap(n_pad1 + SPACE["metal"])
        jog1 = snap(jog0 + 2 * PAD_VIA)
        expect(jog1 <= p_pad1, "the gate jog runs above the pMOS gate pads")
        mtrk, mpre = self.n["mtrk"], self.p["mpre"]
        canvas.rect("metal1", mtrk.x - half, n_pad0, mtrk.x + half, jog1)
        canvas.rect("metal1", mtrk.x - half, jog0, mpre.x + half, jog1)
        canvas.rect("metal1", mpre.x - half, jog0, mpre.x + half, p_pad1)
        self.gate_y = (jog0 + jog1) / 2
        canvas.via("via1", (mtrk.x + mpre.x) / 2, self.gate_y)

        # gate metal2 from the mpass drain over to the mcas drain
        x_pass = self._column("mpass", gate)
        x_cas = self._column("mcas", gate)
        pass_via = self._lower_via(self.p["mpass"], x_pass)
        cas_via = self._upper_via(self.n["mcas"], x_cas)
        wire = canvas.rect("metal2", x_pass - VIA_HALF, self.gate_y - VIA_HALF,
                           x_cas + VIA_HALF, self.gate_y + VIA_HALF)
        canvas.rect("metal2", x_pass - VIA_HALF, self.gate_y, x_pass + VIA_HALF, pass_via.cy)
        canvas.rect("metal2", x_cas - VIA_HALF, cas_via.cy, x_cas + VIA_HALF, self.gate_y)
        middle = (mpre.x + x_cas) / 2
        canvas.pin(gate, "metal2", Rect.of(middle - 0.3, wire.y0, middle + 0.3, wire.y1))

        # pg up from the mnpg drain through the mpg drain
        x = self._column("mnpg", pg)
        expect(abs(self._column("mpg", pg) - x) < 1e-9, "the mpg and mnpg drains are not aligned")
        npg_via = self._upper_via(self.n["mnpg"], x)
        canvas.via("via1", x, self.p["mpg"].y)
        self.pg_x = x
        self.pg_riser_y0 = npg_via.cy

    # -----------------------------------------------------------------------
    # pMOS row
    # -----------------------------------------------------------------------

    def _pmos_wiring(self):
        canvas = self.canvas
        top = CAPACITOR[0]

        # pg bar from the mpass gate pad over the row to the pg riser
        mpass = self.p["mpass"]
        pad = canvas.via("via1", mpass.x, self.mpass_pad)
        canvas.rect("metal2", pad.cx - VIA_HALF, pad.cy - VIA_HALF, self.pg_x + VIA_HALF, pad.cy + VIA_HALF)
        canvas.rect("metal2", self.pg_x - VIA_HALF, self.pg_riser_y0, self.pg_x + VIA_HALF, pad.cy)

        # Via stack on the top column below the pg bar
        x = self._column("mpass", top)
        expect(abs(self._column("mpre", top) - x) < 1e-9, "mpass and mpre do not share the top column")
        pad_half = VIAS["via2"][1] / 2
        y = snap(min(mpass.upper - VIA_INSET - VIA_HALF,
                     self.mpass_pad - PAD_VIA - SPACE["metal"] - pad_half))
        expect(y - VIA_HALF >= mpass.lower + VIA_INSET, "the top via stack falls off the top column")
        canvas.via("via1", x, y)
        canvas.via("via2", x, y)
        canvas.via("via3", x, y)
        canvas.rect("metal3", x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2)
        self.top_stack = (x, y)

        # Top-node well tap joined to the stack in metal2, left of the pg pad
        tap_x = snap(self.x0 + PAD_VIA)
        expect(tap_x + PAD_VIA + SPACE["metal"] <= pad.cx - PAD_VIA, "the top tap via meets the pg pad")
        rail_y = sum(self.rail_y) / 2
        canvas.via("via1", tap_x, rail_y)
        canvas.rect("metal2", tap_x - VIA_HALF, y - VIA_HALF, tap_x + VIA_HALF, rail_y)
        canvas.rect("metal2", tap_x - VIA_HALF, y - VIA_HALF, x, y + VIA_HALF)

    # -----------------------------------------------------------------------
    # MiM capacitor
    # -----------------------------------------------------------------------

    def _capacitor(self):
        canvas = self.canvas
        side = self.sizes.cap_side
        extent = canvas.bbox()
        for device in self.devices:
            extent = extent.union(device.extent())
        self.cap_x = snap(extent.x1 + SPACE["mim"])
        self.cap_y = snap(self.vss_tap.y0 + MIM_SURROUND)
        self.cap = Rect.of(self.cap_x, self.cap_y, self.cap_x + side, self.cap_y + side)

        # bot through a via2 beside the capm into the bottom plate's metal3
        via2_x = snap(self.cap_x - SPACE["mim_via"] - VIAS["via2"][1] / 2)
        canvas.rect("metal2", self.bot_wire_x0, self.bot_y - VIA_HALF, via2_x, self.bot_y + VIA_HALF)
        via = canvas.via("via2", via2_x, self.bot_y)
        pad_half = VIAS["via2"][1] / 2
        canvas.rect("metal3", via.cx - pad_half, via.cy - pad_half, self.cap_x - MIM_SURROUND / 2,
                    via.cy + pad_half)

        # top as metal4 from the via stack onto the top plate
        x, y = self.top_stack
        canvas.rect("metal4", x - ISLAND / 2, y - TOP_WIRE_HALF, self.cap_x + MIM_PLATE + 2 * TOP_WIRE_HALF,
                    y + TOP_WIRE_HALF)
        expect(self.cap.y0 + MIM_PLATE <= y - TOP_WIRE_HALF + 1e-9
               and y + TOP_WIRE_HALF <= self.cap.y1 - MIM_PLATE + 1e-9,
               "the top wire misses the MiM's top plate")

    def mim_origin(self):
        side = self.sizes.cap_side
        return (self.cap_x - MIM_SURROUND + (side + MIM_SURROUND + MIM_CONTACT) / 2,
                self.cap_y + side / 2)

    def mim_extent(self):
        return Rect.of(self.cap_x - MIM_SURROUND, self.cap_y - MIM_SURROUND,
                       self.cap.x1 + MIM_CONTACT, self.cap.y1 + MIM_SURROUND)

    def extent(self):
        box = self.canvas.bbox().union(self.mim_extent()).union(self.vss_tap)
        for device in self.devices:
            box = box.union(device.extent().grow(IMPLANT_PAST))
        return box

    # -----------------------------------------------------------------------
    # Magic script
    # -----------------------------------------------------------------------

    def tcl(self, gds_path):
        side = number(self.sizes.cap_side)
        extent = self.extent()
        dx, dy = -extent.x0, -extent.y0
        x, y = self.mim_origin()
        lines = script_head(TOP_CELL, "device") + [
            f"load {TOP_CELL}",
        ]
        lines += [ota1.device_line(TOP_CELL, f"x{device.name}", device, dx, dy) for device in self.devices]
        lines.append(f"boot1_device xcb {MIM} {number(x + dx)} {number(y + dy)} 0 {{w {side} l {side}}}")
        lines += self.canvas.tcl(dx, dy)

        lines += port_lines(PORTS, self.canvas.pins, dx, dy)
        lines += script_tail(TOP_CELL, (TOP_CELL,), gds_path)
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

# Magic would load an earlier boot1 instead of drawing it anew. The generated
# cells are named by a hash of their parameters, so those that ota1 shares in
# this folder are rewritten with the same content.
def build_layout(sizes, build_dir):
    text = Boot1Layout(sizes).tcl(f"../gds/{TOP_CELL}.gds")
    return draw(TOP_CELL, text, build_dir, [f"{TOP_CELL}.mag"], [f"{TOP_CELL}.mag"])

import os
import sys

import pya as db

# DEVICE SIZES
# Width and length in um, fingers. These follow cells/pescal_array.spice.
SIZES = {
    "unit_p": (5.0, 0.5, 1),      # starving PMOS unit
    "unit_n": (2.0, 0.5, 1),      # starving NMOS unit
    "ring_p": (25.0, 0.5, 5),     # five ring units a side
    "ring_n": (10.0, 0.5, 5),
    "sw_p": (0.3, 0.13, 1),
    "sw_n": (0.15, 0.13, 1),
    "ring_sw_p": (3.0, 0.13, 10),
    "ring_sw_n": (1.5, 0.13, 10),
    "tap_inv": (0.15, 0.13, 1),
    "dum_pj": (22.5, 0.5, 9),
    "dum_pc": (11.25, 0.5, 9),
    "dum_ps": (2.7, 0.13, 9),
    "dum_nj": (9.0, 0.5, 9),
    "dum_nc": (4.5, 0.5, 9),
    "dum_ns": (1.35, 0.13, 9),
    "v2i": (8.0, 1.0, 4),
    "bleed": (0.15, 40.0, 1),
    "tap2_n": (0.3, 0.13, 1),
    "tap2_p": (0.45, 0.13, 1),
    "en_inv_n": (0.3, 0.13, 1),
    "en_inv_p": (0.6, 0.13, 1),
    "gate_n": (2.0, 0.13, 2),
    "gate_p": (4.0, 0.13, 2),
    "hold_n": (0.3, 0.13, 1),
    "pull_p": (0.3, 0.13, 1),
    "buf_n": (0.6, 0.13, 1),
    "buf_p": (0.9, 0.13, 1),
    "end_p": (0.3, 0.13, 1),
    "end_n": (0.15, 0.13, 1),
}
RPPD = (0.5, 96.0)                # V-to-I resistor, drawn straight

# CIRCUIT
# Device: name, kind, size, drain, gate, source, bulk. Local nets are renamed per instance.
LINE_CELL = [
    ("MPW", "p", "sw_p", "out", "in", "np", "vdd"),
    ("MNW", "n", "sw_n", "out", "in", "nn", "vss"),
    ("MPS", "p", "unit_p", "np", "vbp", "vdd", "vdd"),
    ("DPJ", "p", "dum_pj", "np", "vdd", "vdd", "vdd"),
    ("DPC", "p", "dum_pc", "np", "vbp", "np", "vdd"),
    ("DPS", "p", "dum_ps", "np", "vdd", "vdd", "vdd"),
    ("MNS", "n", "unit_n", "nn", "vbn", "vss", "vss"),
    ("DNJ", "n", "dum_nj", "nn", "vss", "vss", "vss"),
    ("DNC", "n", "dum_nc", "nn", "vbn", "nn", "vss"),
    ("DNS", "n", "dum_ns", "nn", "vss", "vss", "vss"),
    ("DPO", "p", "dum_ps", "out", "vdd", "vdd", "vdd"),
    ("DNO", "n", "dum_ns", "out", "vss", "vss", "vss"),
    ("DPG", "p", "dum_ps", "vdd", "out", "vdd", "vdd"),
    ("DNG", "n", "dum_ns", "vss", "out", "vss", "vss"),
    ("MTP", "p", "tap_inv", "tap", "out", "vdd", "vdd"),
    ("MTN", "n", "tap_inv", "tap", "out", "vss", "vss"),
]

# The switches lead and the output node's loads close the cell, so that each output
# wire runs only over those loads and into the next cell's switches.
RING_STAGE = [
    ("MPW", "p", "ring_sw_p", "out", "in", "np", "vdd"),
    ("MNW", "n", "ring_sw_n", "out", "in", "nn", "vss"),
    ("MPC", "p", "ring_p", "np", "vbpc", "vdd", "vdd"),
    ("MPF", "p", "ring_p", "np", "vbpf", "vdd", "vdd"),
    ("MNC", "n", "ring_n", "nn", "gnc", "vss", "vss"),
    ("MNF", "n", "ring_n", "nn", "gnf", "vss", "vss"),
    ("MTP", "p", "tap_inv", "tap", "out", "vdd", "vdd"),
    ("MTN", "n", "tap_inv", "tap", "out", "vss", "vss"),
]

# Replica half: the V-to-I PMOS sits in its own well on its source.
REPLICA = [
    ("MV", "p", "v2i", "bn", "vctrl", "s", "s"),
    ("MDP", "p", "unit_p", "bp", "bp", "vdd", "vdd"),
    ("MDN", "n", "unit_n", "bn", "bn", "vss", "vss"),
    ("MMN", "n", "unit_n", "bp", "bn", "vss", "vss"),
]

BLEEDER = [("MB", "p", "bleed", "bn", "vss", "vdd", "vdd")]

ENABLE = [
    ("MEIP", "p", "en_inv_p", "enb", "en", "vdd", "vdd"),
    ("MGCP", "p", "gate_p", "vbnc", "enb", "g1c", "vdd"),
    ("MGFP", "p", "gate_p", "vbnf", "enb", "g1f", "vdd"),
    ("MEU", "p", "pull_p", "r1", "en", "vdd", "vdd"),
    ("MEI", "n", "en_inv_n", "enb", "en", "vss", "vss"),
    ("MGCN", "n", "gate_n", "vbnc", "en", "g1c", "vss"),
    ("MGCD", "n", "hold_n", "g1c", "enb", "vss", "vss"),
    ("MGFN", "n", "gate_n", "vbnf", "en", "g1f", "vss"),
    ("MGFD", "n", "hold_n", "g1f", "enb", "vss", "vss"),
]

OUTPUT = [("MBP", "p", "buf_p", "ring", "q5", "vdd", "vdd")]
OUTPUT += [(f"MQ{k}P", "p", "buf_p", "vdd", f"q{k}", "vdd", "vdd") for k in range(1, 5)]
OUTPUT += [("MBN", "n", "buf_n", "ring", "q5", "vss", "vss")]
OUTPUT += [(f"MQ{k}N", "n", "buf_n", "vss", f"q{k}", "vss", "vss") for k in range(1, 5)]

END_LOAD = [
    ("MEP", "p", "end_p", "vdd", "n16", "vdd", "vdd"),
    ("MEN", "n", "end_n", "vss", "n16", "vss", "vss"),
]

DUMMY_UNITS = [
    ("DUP", "p", "unit_p", "vdd", "vdd", "vdd", "vdd"),
    ("DUN", "n", "unit_n", "vss", "vss", "vss", "vss"),
]

PORTS = (["ref"] + [f"tap{k}" for k in range(1, 17)]
         + ["vctrl", "en", "ring", "vbn", "vbp", "vbnc", "vbpc", "vbnf", "vbpf", "vdd", "vss"])

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# RULES USED BY THE WIRING (um)
STRAP = 0.26                      # Metal2 strap, narrow enough for a 0.51 um finger pitch
TRACK = 0.30                      # Metal3 track
VIA = 0.19
PAD = (0.26, 0.36)                # Metal1 and Metal2 landing of a Via1, long along the strap
TRACK_PITCH = 0.62
RAIL = 2.0                        # vdd and vss on Metal3
SLOT_GAP = 1.0
WELL_GAP = 2.0                    # around a well on another net than vdd
CHANNEL_Y = 7.0                   # first track, above the tallest device


def snap(value):
    return round(value / 0.005) * 0.005


class Array:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pescal_array")
        self.layers = {}
        self.variants = {}
        self.straps = []          # net, x and y of each Via1 landing
        self.x = 0.0
        self.last_well = None

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"array.py: PCell {name} not found; is KLAYOUT_PATH set to the kit?")
            self.variants[key] = cell
        return self.variants[key]

    def shapes(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.merged().each())),
                      key=lambda b: b.left)

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))

    # VIAS
    def via1(self, x, y):
        for spec in (METAL1, METAL2):
            self.box(spec, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
        self.square(VIA1, x, y, VIA)

    def ntap(self, x1, y1, x2, y2):
        # Drawn here and not by ntap1, whose own nBuLay leaves slivers against the
        # buried layer that the deck generates from a wide well (NBL.a).
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(METAL1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        count = max(1, int((x2 - x1 - 0.14) / 0.5))
        pitch = (x2 - x1 - 0.16) / count if count > 1 else 0
        for index in range(count):
            self.square(CONT, x1 + 0.17 + index * pitch if count > 1 else (x1 + x2) / 2, (y1 + y2) / 2, 0.16)

    def strap(self, net, x, y):
        self.via1(x, y)
        self.straps.append((net, snap(x), snap(y)))

    # DEVICES
    def start_slot(self, well):
        if self.last_well is not None and (well not in (None, "vdd") or self.last_well not in (None, "vdd")):
            self.x += WELL_GAP - SLOT_GAP
        self.x += SLOT_GAP
        self.last_well = well

    def mos(self, kind, size, drain, gate, source, bulk):
        width, length, fingers = SIZES[size]
        self.start_slot(bulk if kind == "p" else None)
        cell = self.pcell("pmos" if kind == "p" else "nmos",
                          {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})

        # gate pad to the left, device after it
        gate_x = self.x + 0.2
        x0 = gate_x + 0.55
        self.place(cell, x0, 0.0)

        # source and drain columns, alternating from the left
        metal = self.shapes(cell, METAL1)
        top = max(m.top for m in metal)
        for index, column in enumerate(metal):
            centre = x0 + column.center().x
            self.box(METAL1, centre - 0.08, column.top, centre + 0.08, top + 0.6)
            self.strap(source if index % 2 == 0 else drain, centre, top + 0.45)

        # gate fingers joined by a poly bar under the device
        poly = self.shapes(cell, GATPOLY)
        bar_top, bar_bottom = -0.32, -0.72
        for finger in poly:
            self.box(GATPOLY, x0 + finger.left, finger.bottom + 0.01, x0 + finger.right, bar_bottom)
        self.box(GATPOLY, gate_x - 0.2, bar_top, x0 + poly[-1].right, bar_bottom)
        gate_y = (bar_top + bar_bottom) / 2
        self.square(CONT, gate_x, gate_y, 0.16)
        self.strap(gate, gate_x, gate_y)

        # bulk tap on the right
        active = self.shapes(cell, ACTIV)
        right = x0 + max(a.right for a in active)
        if kind == "p":
            tap_x = right + 0.7
            self.ntap(tap_x, 0.0, tap_x + 0.5, 0.6)
            self.strap(bulk, tap_x + 0.25, 0.3)
            well_top = max(top, 1.0) + 0.31
            left = x0 + min(a.left for a in active)
            if right - left > 18.0:
                # a long device also gets a tie along its top, for the latch-up distance (LU.a)
                self.ntap(left + 1.0, top + 1.0, right - 1.0, top + 1.5)
                self.strap(bulk, (left + right) / 2, top + 1.25)
                well_top = top + 1.5 + 0.31
            self.box(NWELL, x0 - 0.31, -0.31, tap_x + 0.74, well_top)
            self.x = tap_x + 0.74
        else:
            tap = self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
            tap_x = right + 0.6
            self.place(tap, tap_x, 0.0)
            self.strap(bulk, tap_x + 0.39, 0.39)
            self.x = tap_x + 0.81

    def resistors(self, pairs):
        # Stacked and offset, so that every end has its own strap column.
        width, length = RPPD
        cell = self.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
        self.start_slot(None)
        for index, (left, right) in enumerate(pairs):
            x = self.x + 0.5 + index * 1.2
            y = 0.5 + index * 2.5
            # turned a quarter: the body runs along x from x to x + length
            self.place(cell, x + length, y, rotation=1)
            for net, end in ((right, x + length + 0.28), (left, x - 0.28)):
                self.via1(end, y + width / 2)
                self.straps.append((net, snap(end), snap(y + width / 2)))
        self.x = self.x + 0.5 + (len(pairs) - 1) * 1.2 + length + 1.0

    def block(self, devices, nets):
        for name, kind, size, drain, gate, source, bulk in devices:
            self.mos(kind, size, *(nets.get(n, n) for n in (drain, gate, source, bulk)))

    # WIRING
    def wire(self):
        spans = {}
        for net, x, _ in self.straps:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # Local nets share tracks along the row; vdd and vss get wide rails on top.
        tracks = []
        assigned = {}
        for net in sorted((n for n in spans if n not in ("vdd", "vss")), key=lambda n: spans[n]):
            low, high = spans[net]
            for index, end in enumerate(tracks):
                if end + 1.0 < low:
                    break
            else:
                index = len(tracks)
                tracks.append(None)
            tracks[index] = high
            assigned[net] = CHANNEL_Y + index * TRACK_PITCH
        rail_y = CHANNEL_Y + len(tracks) * TRACK_PITCH + 0.6 + RAIL / 2
        assigned["vss"] = rail_y
        assigned["vdd"] = rail_y + RAIL + 0.6

        row_left, row_right = -0.5, self.x + 0.5
        for net, y in assigned.items():
            low, high = spans[net]
            if net in ("vdd", "vss"):
                self.box(METAL3, row_left, y - RAIL / 2, row_right, y + RAIL / 2)
            else:
                self.box(METAL3, low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)

        for net, x, y in self.straps:
            track = assigned[net]
            self.box(METAL2, x - STRAP / 2, y, x + STRAP / 2, track + 0.15)
            self.square(VIA2, x, track, VIA)

        for port in PORTS:
            low, high = spans[port]
            y = assigned[port]
            x = (low + high) / 2 if port in ("vdd", "vss") else low
            self.box(METAL3_PIN, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.top.shapes(self.layer(METAL3_TEXT)).insert(db.DText(port, db.DTrans(snap(x), snap(y))))
        return assigned


def draw():
    array = Array()
    line_nets = lambda k: {"in": "ref" if k == 1 else f"n{k - 1}", "out": f"n{k}",
                           "tap": f"tap{k}" if k % 2 else f"t{k}", "np": f"c{k}np", "nn": f"c{k}nn",
                           "vbp": "lvbp", "vbn": "lvbn"}

    def line_cell(k):
        array.block(LINE_CELL, line_nets(k))
        if k % 2 == 0:
            array.mos("p", "tap2_p", f"tap{k}", f"t{k}", "vdd", "vdd")
            array.mos("n", "tap2_n", f"tap{k}", f"t{k}", "vss", "vss")

    # LINE, WITH BOTH REPLICAS IN ITS MIDDLE
    # The ring sits beyond the line's end: between the halves it would load n8 with
    # several hundred um of track.
    array.block(DUMMY_UNITS, {})
    for k in range(1, 9):
        line_cell(k)
    array.block(REPLICA, {"bn": "lvbn", "bp": "lvbp", "s": "sl"})
    array.block(REPLICA, {"bn": "vbn", "bp": "vbp", "s": "sr"})
    for k in range(9, 17):
        line_cell(k)
    array.block(END_LOAD, {})

    # RING
    array.block(ENABLE, {})
    for k in range(1, 6):
        array.block(RING_STAGE, {"in": f"r{(k + 3) % 5 + 1}", "out": f"r{k}", "tap": f"q{k}",
                                 "np": f"s{k}np", "nn": f"s{k}nn",
                                 "gnc": "g1c" if k == 1 else "vbnc", "gnf": "g1f" if k == 1 else "vbnf"})
    array.block(OUTPUT, {})
    array.block(DUMMY_UNITS, {})

    # BLEEDERS
    array.block(BLEEDER, {"bn": "lvbn"})
    array.block(BLEEDER, {"bn": "vbn"})

    # V-TO-I RESISTORS, side by side for matching
    array.resistors([("vdd", "sl"), ("vdd", "sr")])

    array.wire()
    return array


def save_image(array, image_path, bands=4):
    # The row is about a hundred times longer than it is tall, so the image stacks it
    # in bands, cut from a copy of the layout.
    layout = array.layout
    bbox = array.top.dbbox()
    step = bbox.width() / bands
    sheet = layout.create_cell("sheet")
    for index in range(bands):
        window = db.DBox(bbox.left + index * step, bbox.bottom, bbox.left + (index + 1) * step, bbox.top)
        band = layout.clip(array.top.cell_index(), window.to_itype(layout.dbu))
        offset = db.DTrans(-index * step, -index * (bbox.height() + 6.0))
        sheet.insert(db.DCellInstArray(band, offset))

    view = db.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = sheet
    lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(image_path, 1800, 420, oversampling=2)


def main():
    out_dir = os.environ.get("LAYOUT_DIR", "build/layout")
    os.makedirs(out_dir, exist_ok=True)
    gds = os.path.join(out_dir, "pescal_array.gds")
    drawn = draw()
    drawn.layout.write(gds)
    bbox = drawn.top.dbbox()
    print(f"pescal_array: {bbox.width():.1f} x {bbox.height():.1f} um, {len(drawn.straps)} straps")
    if os.environ.get("LAYOUT_IMAGE", "1") != "0":
        save_image(drawn, os.path.join(out_dir, "pescal_array.png"))


main()

import os
import re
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

# FLOOR PLAN
# The array is one band of four device rows. The starving units and the dummies that
# load np and nn sit in the outer rows (PL on top, NL at the bottom), next to the
# supply rails. The switches, the tap inverters and the output-node dummies sit in the
# inner rows (PS over NS), paired PMOS over NMOS, so that every switching node is a
# short track in the main channel between them. Bias lines, np and nn run in the two
# outer channels (C3 between PL and PS, C1 between NS and NL).
#
# Departures from the plan's matching order: the ring and the line do not share one
# row of units with the replica in the middle. The replica sits between the ring and
# the line, the units of both stay in the outer rows in one orientation, and the
# dummy units close both ends. The bias lines run on Metal2 in the outer channels,
# where only DC nets and np or nn are their neighbours.

# Device: name, kind, size, drain, gate, source, bulk. Local nets are renamed per instance.
LINE_LOADS_P = [
    ("MPS", "p", "unit_p", "np", "vbp", "vdd", "vdd"),
    ("DPC", "p", "dum_pc", "np", "vbp", "np", "vdd"),
    ("DPJ", "p", "dum_pj", "np", "vdd", "vdd", "vdd"),
]
LINE_LOADS_N = [
    ("MNS", "n", "unit_n", "nn", "vbn", "vss", "vss"),
    ("DNC", "n", "dum_nc", "nn", "vbn", "nn", "vss"),
    ("DNJ", "n", "dum_nj", "nn", "vss", "vss", "vss"),
]
LINE_PAIRS = [
    (("MPW", "p", "sw_p", "out", "in", "np", "vdd"), ("MNW", "n", "sw_n", "out", "in", "nn", "vss")),
    (("DPO", "p", "dum_ps", "out", "vdd", "vdd", "vdd"), ("DNO", "n", "dum_ns", "out", "vss", "vss", "vss")),
    (("DPG", "p", "dum_ps", "vdd", "out", "vdd", "vdd"), ("DNG", "n", "dum_ns", "vss", "out", "vss", "vss")),
    (("MTP", "p", "tap_inv", "tap", "out", "vdd", "vdd"), ("MTN", "n", "tap_inv", "tap", "out", "vss", "vss")),
]
LINE_TAP2 = (("MT2P", "p", "tap2_p", "tap2", "tap", "vdd", "vdd"), ("MT2N", "n", "tap2_n", "tap2", "tap", "vss", "vss"))
LINE_SOURCES = (("DPS", "p", "dum_ps", "np", "vdd", "vdd", "vdd"), ("DNS", "n", "dum_ns", "nn", "vss", "vss", "vss"))

RING_LOADS_P = [
    ("MPC", "p", "ring_p", "np", "vbpc", "vdd", "vdd"),
    ("MPF", "p", "ring_p", "np", "vbpf", "vdd", "vdd"),
]
RING_LOADS_N = [
    ("MNC", "n", "ring_n", "nn", "gnc", "vss", "vss"),
    ("MNF", "n", "ring_n", "nn", "gnf", "vss", "vss"),
]
RING_PAIRS = [
    (("MPW", "p", "ring_sw_p", "out", "in", "np", "vdd"), ("MNW", "n", "ring_sw_n", "out", "in", "nn", "vss")),
    (("MTP", "p", "tap_inv", "tap", "out", "vdd", "vdd"), ("MTN", "n", "tap_inv", "tap", "out", "vss", "vss")),
]
# The output buffer of stage five, or the same gate load on the other stages' taps.
RING_BUFFER = (("MBP", "p", "buf_p", "ring", "tap", "vdd", "vdd"), ("MBN", "n", "buf_n", "ring", "tap", "vss", "vss"))
RING_TAP_LOAD = (("MQP", "p", "buf_p", "vdd", "tap", "vdd", "vdd"), ("MQN", "n", "buf_n", "vss", "tap", "vss", "vss"))

# Devices whose gates differ get a column of their own, so that no two gate wires
# of other nets meet in the main channel.
ENABLE_PAIRS = [
    (("MEIP", "p", "en_inv_p", "enb", "en", "vdd", "vdd"), ("MEI", "n", "en_inv_n", "enb", "en", "vss", "vss")),
    (("MGCP", "p", "gate_p", "vbnc", "enb", "g1c", "vdd"), None),
    (None, ("MGCN", "n", "gate_n", "vbnc", "en", "g1c", "vss")),
    (None, ("MGCD", "n", "hold_n", "g1c", "enb", "vss", "vss")),
    (("MGFP", "p", "gate_p", "vbnf", "enb", "g1f", "vdd"), None),
    (None, ("MGFN", "n", "gate_n", "vbnf", "en", "g1f", "vss")),
    (None, ("MGFD", "n", "hold_n", "g1f", "enb", "vss", "vss")),
    (("MEU", "p", "pull_p", "r1", "en", "vdd", "vdd"), None),
]

# Replica: the V-to-I PMOS sits in a well of its own, tied to its source.
REPLICA_V2I = ("MV", "p", "v2i", "bn", "vctrl", "s", "s")
REPLICA_P = ("MDP", "p", "unit_p", "bp", "bp", "vdd", "vdd")
REPLICA_N = [
    ("MDN", "n", "unit_n", "bn", "bn", "vss", "vss"),
    ("MMN", "n", "unit_n", "bp", "bn", "vss", "vss"),
]
BLEEDER = ("MB", "p", "bleed", "bn", "vss", "vdd", "vdd")
END_LOAD = (("MEP", "p", "end_p", "vdd", "n16", "vdd", "vdd"), ("MEN", "n", "end_n", "vss", "n16", "vss", "vss"))
DUMMY_P = ("DUP", "p", "unit_p", "vdd", "vdd", "vdd", "vdd")
DUMMY_N = ("DUN", "n", "unit_n", "vss", "vss", "vss", "vss")

PORTS = (["ref"] + [f"tap{k}" for k in range(1, 17)]
         + ["vctrl", "en", "ring", "vbn", "vbp", "vbnc", "vbpc", "vbnf", "vbpf", "vdd", "vss"])

# Nets that switch run in the main channel; every other net runs in an outer one.
MAIN_NET = re.compile(r"^(ref|n\d+|r\d|q\d|t\d+|tap\d+|ring|en|enb)$")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# RULES USED BY THE WIRING (um)
VIA = 0.19
PAD = (0.26, 0.36)                # Metal1 landing of a Via1, long along the column
COLUMN = 0.16
GATE_WIRE = 0.26                  # as wide as the contact pad, so no notch
TRACK = 0.26                      # Metal2 track
PITCH = 0.56                      # Metal2 tracks
TRACK_END = 0.3                   # track beyond its last landing
TRACK_GAP = 0.6                   # between two nets on one track
RISER = 0.3                       # Metal3 riser
DEVICE_GAP = 0.3
GATE_X = 0.2                      # gate contact from the slot's left edge
DEVICE_X = 0.55                   # device from the slot's left edge
BAR = (0.18, 0.48)                # poly bar from the device's edge, against the fingers' ends
RAIL = 1.0
WELL_HOLE = 2.0                   # around a well on another net, and around the resistors


def fail(message):
    # KLayout ends with code 0 on sys.exit from a macro, so leave through os._exit.
    print(message, file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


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
        self.devices = []         # row, x, cell, nets of drain gate source, name
        self.islands = []         # device index, bulk net
        self.resistors = []       # x, y offset, left net, right net
        self.m3 = []              # boxes already on Metal3
        self.cursor = {row: 0.0 for row in ("PL", "PS", "NS", "NL")}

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
                fail(f"array.py: PCell {name} not found; is KLAYOUT_PATH set to the kit?")
            self.variants[key] = cell
        return self.variants[key]

    def shapes(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.merged().each())),
                      key=lambda b: b.left)

    def mos_cell(self, kind, size):
        width, length, fingers = SIZES[size]
        return self.pcell("pmos" if kind == "p" else "nmos",
                          {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})

    def extent(self, cell):
        active = self.shapes(cell, ACTIV)
        return max(a.right for a in active), max(a.top for a in active)

    # PLACEMENT
    def slot(self, row, x, device, nets):
        name, kind, size, drain, gate, source, bulk = device
        drain, gate, source, bulk = (nets.get(n, n) for n in (drain, gate, source, bulk))
        cell = self.mos_cell(kind, size)
        self.devices.append((row, x, cell, (drain, gate, source), name))
        right, _ = self.extent(cell)
        end = x + DEVICE_X + right
        if kind == "p" and bulk != "vdd":
            self.islands.append((len(self.devices) - 1, bulk))
            end += 1.5
        return end

    def row(self, row, devices, nets, start=None):
        x = self.cursor[row] if start is None else start
        for device in devices:
            x = self.slot(row, x, device, nets) + DEVICE_GAP
        self.cursor[row] = x

    def pairs(self, pairs, nets, start):
        x = start
        for pmos, nmos in pairs:
            end = x
            if pmos:
                end = max(end, self.slot("PS", x, pmos, nets))
            if nmos:
                end = max(end, self.slot("NS", x, nmos, nets))
            x = end + DEVICE_GAP
        self.cursor["PS"] = self.cursor["NS"] = x

    def align(self, rows=("PL", "PS", "NS", "NL")):
        x = max(self.cursor.values())
        for row in rows:
            self.cursor[row] = x
        return x


def side(row, net):
    if row == "PL":
        return "vdd_rail" if net == "vdd" else "C3"
    if row == "NL":
        return "vss_rail" if net == "vss" else "C1"
    if MAIN_NET.match(net):
        return "C2"
    return "C3" if row == "PS" else "C1"


# Channel: the row above it, the row below it.
CHANNELS = {"C1": ("NS", "NL"), "C2": ("PS", "NS"), "C3": ("PL", "PS")}
LEVELS = ["vss_rail", "C1", "C2", "C3", "vdd_rail"]


def floorplan(array):
    line_nets = lambda k: {"in": "ref" if k == 1 else f"n{k - 1}", "out": f"n{k}",
                           "tap": f"tap{k}" if k % 2 else f"t{k}", "tap2": f"tap{k}",
                           "np": f"c{k}np", "nn": f"c{k}nn", "vbp": "lvbp", "vbn": "lvbn"}

    # V-TO-I RESISTORS AND BLEEDERS
    # The resistors lie along the band in the top row, out of the well; the two
    # bleeders sit in the row below them.
    width, length = RPPD
    array.resistors = [(1.0, 0.6, "vdd", "sl"), (2.5, 2.6, "vdd", "sr")]
    array.cursor["PL"] = 2.5 + length + 1.0 + WELL_HOLE
    array.row("PS", [BLEEDER], {"bn": "lvbn"}, start=0.0)
    array.row("PS", [BLEEDER], {"bn": "vbn"})
    array.align()

    # DUMMY UNITS
    array.row("PL", [DUMMY_P], {})
    array.row("NL", [DUMMY_N], {})
    array.align()

    # RING
    # Folded order S1 S5 S2 S4 S3, so that no ring node passes more than one stage.
    array.pairs(ENABLE_PAIRS, {}, array.cursor["PS"])
    array.align()
    for k in (1, 5, 2, 4, 3):
        nets = {"in": f"r{(k + 3) % 5 + 1}", "out": f"r{k}", "tap": f"q{k}", "np": f"s{k}np", "nn": f"s{k}nn",
                "gnc": "g1c" if k == 1 else "vbnc", "gnf": "g1f" if k == 1 else "vbnf"}
        start = array.align()
        array.row("PL", RING_LOADS_P, nets, start)
        array.row("NL", RING_LOADS_N, nets, start)
        array.pairs(RING_PAIRS + [RING_BUFFER if k == 5 else RING_TAP_LOAD], nets, start)
    array.align()

    # REPLICA
    # Each V-to-I PMOS in its own well, the diodes after them, away from those wells.
    start = array.align()
    for bn, s in (("lvbn", "sl"), ("vbn", "sr")):
        array.pairs([(REPLICA_V2I, None)], {"bn": bn, "s": s}, array.cursor["PS"] + WELL_HOLE)
    array.cursor["PL"] = array.cursor["PS"] + WELL_HOLE
    for bn, bp in (("lvbn", "lvbp"), ("vbn", "vbp")):
        array.row("PL", [REPLICA_P], {"bp": bp})
        array.row("NL", REPLICA_N, {"bn": bn, "bp": bp})
    array.align()

    # LINE
    array.row("PL", [DUMMY_P], {})
    array.row("NL", [DUMMY_N], {})
    for k in range(1, 17):
        start = array.align()
        nets = line_nets(k)
        array.row("PL", LINE_LOADS_P, nets, start)
        array.row("NL", LINE_LOADS_N, nets, start)
        pairs = LINE_PAIRS + ([LINE_TAP2] if k % 2 == 0 else []) + [LINE_SOURCES]
        array.pairs(pairs, nets, start)
    array.pairs([END_LOAD], {}, array.align())
    array.row("PL", [DUMMY_P], {})
    array.row("NL", [DUMMY_N], {})
    return array.align()


# PINS
# Each device terminal becomes a pin: net, level, x, the row it comes from, and the
# edge of the device it leaves from (relative to the device's own origin).
def device_pins(array):
    pins = []
    for index, (row, x, cell, (drain, gate, source), _) in enumerate(array.devices):
        x0 = x + DEVICE_X
        for number, column in enumerate(array.shapes(cell, METAL1)):
            net = source if number % 2 == 0 else drain
            pins.append((net, side(row, net), x0 + column.center().x, row, index, "column", column))
        pins.append((gate, side(row, gate), x + GATE_X, row, index, "gate", None))
    for index, bulk in array.islands:
        row, x, cell, _, _ = array.devices[index]
        right, _ = array.extent(cell)
        pins.append((bulk, side(row, bulk), x + DEVICE_X + right + 0.95, row, index, "tap", None))
    for number, (x, _, left, right) in enumerate(array.resistors):
        length = RPPD[1]
        pins.append((left, side("PL", left), x - 0.28, "PL", number, "res_left", None))
        pins.append((right, side("PL", right), x + length + 0.28, "PL", number, "res_right", None))
    return pins


def assign_tracks(pins, risers):
    # Per channel: nets from the upper row only on top, nets from both rows in the
    # middle, nets from the lower row only at the bottom, so that a wire coming down
    # never crosses one coming up on another net.
    tracks = {}
    for channel, (upper, lower) in CHANNELS.items():
        spans, rows = {}, {}
        for net, level, x, row, *_ in pins:
            if level != channel:
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            rows.setdefault(net, set()).add(row)
        for net, x, levels in risers:
            if channel in levels:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        classes = ([], [], [])
        for net in spans:
            sides = rows.get(net, set())
            group = 0 if sides == {upper} else 2 if sides == {lower} else 1
            classes[group].append(net)
        order = []
        for group in classes:
            ends = []
            places = {}
            for net in sorted(group, key=lambda n: spans[n]):
                low, high = spans[net]
                for number, end in enumerate(ends):
                    if end + 2 * TRACK_END + TRACK_GAP < low:
                        break
                else:
                    number = len(ends)
                    ends.append(None)
                ends[number] = high
                places[net] = number
            order.append((len(ends), places))
        tracks[channel] = (order, spans)
    return tracks


def riser_plan(pins):
    levels = {}
    for net, level, x, *_ in pins:
        levels.setdefault(net, {}).setdefault(level, []).append(x)
    risers = []
    for net, by_level in sorted(levels.items()):
        if len(by_level) < 2:
            continue
        channels = [level for level in by_level if level.startswith("C")]
        if net in ("vdd", "vss"):
            # a riser every 40 um or so along each channel track of a supply
            for channel in channels:
                low, high = min(by_level[channel]), max(by_level[channel])
                count = max(1, int((high - low) / 40.0) + 1)
                for number in range(count):
                    x = low + (high - low) * (number + 0.5) / count
                    risers.append([net, x, {channel, f"{net}_rail"}])
        else:
            xs = [x for level in channels for x in by_level[level]]
            risers.append([net, sum(xs) / len(xs), set(by_level)])
    return risers


def draw():
    array = Array()
    band_right = floorplan(array)
    pins = device_pins(array)

    # RISERS AND PORT PADS
    risers = riser_plan(pins)
    # Port pads on tracks first, at the middle of each port's landings; the risers
    # keep clear of them.
    pads = {}
    riser_nets = {net for net, _, _ in risers}
    for port in PORTS:
        if port in ("vdd", "vss") or port in riser_nets:
            continue
        channel = next(c for c in ("C2", "C3", "C1") if any(p[0] == port and p[1] == c for p in pins))
        xs = [p[2] for p in pins if p[0] == port and p[1] == channel]
        pads[port] = (channel, snap((min(xs) + max(xs)) / 2))
    placed = [x for _, x in pads.values()]
    for riser in risers:
        x = riser[1]
        # off the net's own landings, so that no Via2 sits on a Via1
        taken = [pin[2] for pin in pins if pin[0] == riser[0]]
        while any(abs(x - other) < 0.55 for other in taken) or any(abs(x - other) < 1.0 for other in placed):
            x += 0.1
        if x > band_right:
            fail(f"array.py: no room for the riser of {riser[0]}")
        riser[1] = snap(x)
        placed.append(riser[1])

    tracks = assign_tracks(pins, risers)

    # HEIGHTS OF THE ROWS
    heights = {row: 0.3 for row in ("PL", "PS", "NS", "NL")}
    for row, x, cell, _, _ in array.devices:
        heights[row] = max(heights[row], array.extent(cell)[1])
    heights["PL"] = max(heights["PL"], 2.6 + RPPD[0])

    def channel_height(channel):
        order, _ = tracks[channel]
        count = sum(n for n, _ in order)
        return (max(count, 1) - 1) * PITCH

    # A landing pad may reach over a poly bar: gate contacts and the wires of other
    # nets never share an x.
    clearance = BAR[1] + 0.27
    y = {}
    y["NL_TOP"] = RAIL + 0.3 + BAR[1] + heights["NL"]
    y["C1"] = y["NL_TOP"] + clearance
    y["NS_TOP"] = y["C1"] + channel_height("C1") + clearance + heights["NS"]
    y["C2"] = y["NS_TOP"] + clearance
    y["PS_BOT"] = y["C2"] + channel_height("C2") + clearance
    y["C3"] = y["PS_BOT"] + heights["PS"] + clearance
    y["PL_BOT"] = y["C3"] + channel_height("C3") + clearance
    y["RAIL"] = y["PL_BOT"] + heights["PL"] + 1.0
    y["TOP"] = y["RAIL"] + RAIL

    track_y = {}
    for channel, (order, _) in tracks.items():
        top = y[channel] + channel_height(channel)
        offset = 0
        for count, places in order:
            for net, number in places.items():
                track_y[(channel, net)] = top - (offset + number) * PITCH
            offset += count

    left, right = -1.0, band_right + 1.0

    def level_y(level, net):
        if level == "vss_rail":
            return RAIL / 2
        if level == "vdd_rail":
            return y["RAIL"] + RAIL / 2
        return track_y[(level, net)]

    # DEVICES
    origins = []
    for row, x, cell, _, _ in array.devices:
        right_edge, top = array.extent(cell)
        if row == "PL":
            base = y["PL_BOT"]
        elif row == "PS":
            base = y["PS_BOT"]
        elif row == "NS":
            base = y["NS_TOP"] - top
        else:
            base = y["NL_TOP"] - top
        origins.append((x + DEVICE_X, base, top))
        array.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, False, snap(x + DEVICE_X), snap(base))))

    # RESISTORS
    width, length = RPPD
    resistor = array.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    for x, offset, _, _ in array.resistors:
        # turned a quarter: the body runs along x from x to x + length
        array.top.insert(db.DCellInstArray(resistor.cell_index(),
                                           db.DTrans(1, False, snap(x + length), snap(y["PL_BOT"] + offset))))

    # WIRES FROM THE PINS
    wires = []                    # net, x, y low, y high, half width: for the crossing check
    landings = {}                 # level and net: x of each wire that lands on a track
    for net, level, x, row, index, kind, column in pins:
        target = level_y(level, net)
        if kind in ("column", "gate"):
            x0, base, top = origins[index]
            going_up = target > base + top / 2
        if kind == "column":
            start = base + (column.top if going_up else column.bottom)
            half = COLUMN / 2
        elif kind == "gate":
            # gate fingers joined by a poly bar on the side the gate net leaves from
            cell = array.devices[index][2]
            poly = array.shapes(cell, GATPOLY)
            if going_up:
                bar_low, bar_high = base + top + BAR[0], base + top + BAR[1]
                for finger in poly:
                    array.box(GATPOLY, x0 + finger.left, base + finger.top - 0.01, x0 + finger.right, bar_high)
            else:
                bar_low, bar_high = base - BAR[1], base - BAR[0]
                for finger in poly:
                    array.box(GATPOLY, x0 + finger.left, base + finger.bottom + 0.01, x0 + finger.right, bar_low)
            array.box(GATPOLY, x - 0.2, bar_low, x0 + poly[-1].right, bar_high)
            start = (bar_low + bar_high) / 2
            array.square(CONT, x, start, 0.16)
            array.square(METAL1, x, start, 0.26)
            half = GATE_WIRE / 2
        elif kind == "tap":
            # the island's well tie, right of its device
            x0, base, top = origins[index]
            array.box(ACTIV, x - 0.25, base, x + 0.25, base + 0.6)
            array.box(METAL1, x - 0.2, base + 0.05, x + 0.2, base + 0.55)
            array.square(CONT, x, base + 0.3, 0.16)
            start = base + 0.55
            half = COLUMN / 2
        else:
            offset = array.resistors[index][1]
            start = y["PL_BOT"] + offset + width / 2
            array.box(METAL1, x - 0.15, start - 0.23, x + 0.15, start + 0.23)
            half = 0.15
        low, high = sorted((start, target))
        if level.endswith("rail"):
            array.box(METAL1, x - half, low, x + half, high)
        else:
            array.box(METAL1, x - half, low - (PAD[1] / 2 if target == low else 0),
                      x + half, high + (PAD[1] / 2 if target == high else 0))
            landings.setdefault((level, net), []).append(x)
        wires.append((net, x, low, high, max(half, PAD[0] / 2)))

    # Landings of one net closer than a via pitch share one pad and one via.
    for (level, net), xs in landings.items():
        target = level_y(level, net)
        xs.sort()
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < 0.5:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            array.box(METAL1, group[0] - PAD[0] / 2, target - PAD[1] / 2, group[-1] + PAD[0] / 2, target + PAD[1] / 2)
            array.square(VIA1, (group[0] + group[-1]) / 2, target, VIA)

    # TRACKS
    for channel, (order, spans) in tracks.items():
        for (level, net), ty in track_y.items():
            if level != channel:
                continue
            low, high = spans[net]
            array.box(METAL2, low - TRACK_END, ty - TRACK / 2, high + TRACK_END, ty + TRACK / 2)

    # RISERS
    for net, x, levels in risers:
        ys = [level_y(level, net) for level in levels]
        low, high = min(ys), max(ys)
        array.box(METAL3, x - RISER / 2, low - 0.2, x + RISER / 2, high + 0.2)
        array.m3.append((x - RISER / 2, low - 0.2, x + RISER / 2, high + 0.2))
        for level, ly in zip(levels, ys):
            if level.endswith("rail"):
                array.box(METAL2, x - 0.6, ly - 0.2, x + 0.15, ly + 0.2)
                array.square(VIA2, x, ly, VIA)
                array.square(VIA1, x - 0.4, ly, VIA)
            else:
                array.square(VIA2, x, ly, VIA)

    # RAILS AND TIES
    array.box(METAL1, left, 0.0, right, RAIL)
    array.box(METAL1, left, y["RAIL"], right, y["TOP"])
    array.box(ACTIV, left + 0.3, 0.25, right - 0.3, 0.75)
    array.box(PSD, left + 0.27, 0.22, right - 0.27, 0.78)
    contact_row(array, left + 0.5, right - 0.5, 0.5)

    # WELL
    # One well for the band, from the inner PMOS row to the top rail, with holes
    # around the resistors and around each V-to-I well.
    well = db.Region(db.DBox(left, y["PS_BOT"] - 0.6, right, y["TOP"] + 0.3).to_itype(array.layout.dbu))
    holes = db.Region()
    first, last = min(x for x, *_ in array.resistors), max(x for x, *_ in array.resistors) + length
    holes.insert(db.DBox(first - 0.3 - WELL_HOLE, y["PL_BOT"] - 1.0, last + 0.3 + WELL_HOLE, y["TOP"] + 1.0)
                 .to_itype(array.layout.dbu))
    islands = db.Region()
    for index, _ in array.islands:
        x0, base, top = origins[index]
        right_edge, _ = array.extent(array.devices[index][2])
        island = db.DBox(x0 - 0.31, base - 0.31, x0 + right_edge + 1.5 + 0.24, base + top + 0.31)
        islands.insert(island.to_itype(array.layout.dbu))
        holes.insert(island.enlarged(WELL_HOLE, WELL_HOLE).to_itype(array.layout.dbu))
    well = well - holes
    # The resistors leave no tie on the top rail above the bleeders, so the bleeders
    # get a tie strip of their own below them, joined to the top rail at the left edge.
    bleeders = [origins[n][0] + array.extent(d[2])[0] for n, d in enumerate(array.devices) if d[4] == "MB"]
    tie_low, tie_high = y["PS_BOT"] - 1.3, y["PS_BOT"] - 0.8
    well.insert(db.DBox(left, tie_low - 0.3, max(bleeders) + 0.5, y["PS_BOT"]).to_itype(array.layout.dbu))
    well.merge()
    array.box(ACTIV, left + 0.3, tie_low, max(bleeders), tie_high)
    array.box(METAL1, left + 0.3, tie_low + 0.05, max(bleeders), tie_high - 0.05)
    contact_row(array, left + 0.5, max(bleeders) - 0.2, (tie_low + tie_high) / 2)
    array.box(METAL1, left + 0.3, tie_low + 0.05, left + 0.7, y["RAIL"] + 0.5)
    array.top.shapes(array.layer(NWELL)).insert(well)
    array.top.shapes(array.layer(NWELL)).insert(islands)

    strip = db.Region(db.DBox(left, y["RAIL"] + 0.25, right, y["RAIL"] + 0.75).to_itype(array.layout.dbu))
    strip &= well.sized(-300)
    for piece in strip.each():
        box = piece.bbox().to_dtype(array.layout.dbu)
        if box.width() < 1.0:
            continue
        array.box(ACTIV, box.left, box.bottom, box.right, box.top)
        contact_row(array, box.left + 0.2, box.right - 0.2, y["RAIL"] + RAIL / 2)

    # PORTS
    for port in PORTS:
        if port in ("vdd", "vss"):
            ly = level_y(f"{port}_rail", port)
            x = m3_free(array, (left + right) / 2, ly, ly)
            array.box(METAL2, x - 0.4, ly - 0.2, x + 0.4, ly + 0.2)
            array.square(VIA1, x - 0.2, ly, VIA)
            array.square(VIA2, x + 0.15, ly, VIA)
            x += 0.15
        elif any(net == port for net, _, _ in risers):
            # on the net's own riser
            x, levels = next((x, levels) for net, x, levels in risers if net == port)
            ys = [level_y(level, port) for level in levels]
            ly = (min(ys) + max(ys)) / 2
        else:
            channel, x = pads[port]
            ly = track_y[(channel, port)]
            array.square(VIA2, x, ly, VIA)
        if not any(net == port for net, _, _ in risers) or port in ("vdd", "vss"):
            array.box(METAL3, x - 0.25, ly - 0.15, x + 0.25, ly + 0.15)
            array.m3.append((x - 0.25, ly - 0.15, x + 0.25, ly + 0.15))
        array.box(METAL3_PIN, x - 0.15, ly - 0.15, x + 0.15, ly + 0.15)
        array.top.shapes(array.layer(METAL3_TEXT)).insert(db.DText(port, db.DTrans(snap(x), snap(ly))))

    array.crossings = crossings(wires)
    array.track_y = track_y
    return array


def contact_row(array, x1, x2, yc):
    count = max(1, int((x2 - x1) / 0.5))
    pitch = (x2 - x1) / count
    for number in range(count + 1):
        array.square(CONT, x1 + number * pitch, yc, 0.16)


def m3_free(array, x, y1, y2, limit=None):
    def clear(cx):
        return all(cx + 0.25 + 0.3 < a or cx - 0.25 - 0.3 > c or y2 + 0.15 + 0.3 < b or y1 - 0.15 - 0.3 > d
                   for a, b, c, d in array.m3)
    for step in range(400):
        for cx in (x + step * 0.1, x - step * 0.1):
            if limit and not limit[0] <= cx <= limit[1]:
                continue
            if clear(cx):
                return snap(cx)
    fail(f"array.py: no room on Metal3 near x = {x:.2f}")


def crossings(wires):
    # Metal1 wires of different nets closer than the Metal1 space
    found = []
    ordered = sorted(wires, key=lambda w: w[1])
    for number, (net, x, low, high, half) in enumerate(ordered):
        for other, ox, olow, ohigh, ohalf in ordered[number + 1:]:
            if ox - x > 1.0:
                break
            if other != net and ox - x < half + ohalf + 0.18 and low < ohigh + 0.18 and olow < high + 0.18:
                found.append((net, other, round(x, 3), round(low, 2), round(high, 2)))
    return found


def lvs_schematic(out_dir):
    # The schematic's estimated wire loads (Cw) are ideal capacitors, which LVS
    # refuses, so LVS reads a copy without them.
    text = open("cells/pescal_array.spice").read()
    kept = [line for line in text.splitlines() if not re.match(r"^\s*Cw\b", line)]
    with open(os.path.join(out_dir, "pescal_array.spice"), "w") as handle:
        handle.write("\n".join(kept) + "\n")


def save_image(array, image_path, bands=4):
    # The band is long and low, so the image stacks it in pieces, cut from a copy.
    layout = array.layout
    bbox = array.top.dbbox()
    step = bbox.width() / bands
    sheet = layout.create_cell("sheet")
    for index in range(bands):
        window = db.DBox(bbox.left + index * step, bbox.bottom, bbox.left + (index + 1) * step, bbox.top)
        band = layout.clip(array.top.cell_index(), window.to_itype(layout.dbu))
        offset = db.DTrans(-index * step, -index * (bbox.height() + 4.0))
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
    view.save_image_with_options(image_path, 800, 770, oversampling=2)


def main():
    out_dir = os.environ.get("LAYOUT_DIR", "build/layout")
    os.makedirs(out_dir, exist_ok=True)
    drawn = draw()
    if drawn.crossings:
        for crossing in drawn.crossings[:20]:
            print("crossing:", crossing)
        fail(f"array.py: {len(drawn.crossings)} Metal1 wires of different nets meet")
    drawn.layout.write(os.path.join(out_dir, "pescal_array.gds"))
    lvs_schematic(out_dir)
    bbox = drawn.top.dbbox()
    print(f"pescal_array: {bbox.width():.1f} x {bbox.height():.1f} um, {len(drawn.devices)} transistors")
    if os.environ.get("LAYOUT_IMAGE", "1") != "0":
        save_image(drawn, os.path.join(out_dir, "pescal_array.png"))


main()

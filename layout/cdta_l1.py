import math
import os
import sys

import klayout.db as db

# devices of the cdta unit: name, type (n, p, or nl for the low-threshold nfet), w, l, fingers, drain, gate, source, body
DEVICES = [
    ("input_p_source", "p", 17, 0.5, 5, "p", "bias_p", "vdd", "vdd"),
    ("input_p_common_gate", "p", 10, 0.18, 7, "z", "drive_p", "p", "p"),
    ("input_p_sense", "p", 10, 0.18, 2, "sense_p", "level", "p", "p"),
    ("input_p_diode", "n", 1, 0.35, 1, "sense_p", "sense_p", "vss", "vss"),
    ("input_p_gain", "n", 1, 0.35, 4, "drive_p", "sense_p", "vss", "vss"),
    ("input_p_load", "p", 25, 1, 1, "drive_p", "bias_p", "vdd", "vdd"),
    ("input_n_source", "p", 17, 0.5, 5, "n", "bias_p", "vdd", "vdd"),
    ("input_n_common_gate", "p", 10, 0.18, 7, "mirror", "drive_n", "n", "n"),
    ("input_n_sense", "p", 10, 0.18, 2, "sense_n", "level", "n", "n"),
    ("input_n_diode", "n", 1, 0.35, 1, "sense_n", "sense_n", "vss", "vss"),
    ("input_n_gain", "n", 1, 0.35, 4, "drive_n", "sense_n", "vss", "vss"),
    ("input_n_load", "p", 25, 1, 1, "drive_n", "bias_p", "vdd", "vdd"),
    ("mirror_cascode_in", "n", 14, 1, 4, "mirror", "cascode_n", "mirror_source", "vss"),
    ("mirror_in", "n", 14, 1, 4, "mirror_source", "mirror", "vss", "vss"),
    ("mirror_cascode_out", "n", 14, 1, 4, "z", "cascode_n", "output_source", "vss"),
    ("mirror_out", "n", 14, 1, 4, "output_source", "mirror", "vss", "vss"),
    ("pair_z", "nl", 0.85, 0.35, 8, "xn", "z", "tail", "vss"),
    ("pair_ref", "nl", 0.85, 0.35, 8, "xp", "ref", "tail", "vss"),
    ("tail", "n", 13.6, 1, 40, "tail", "ig", "vss", "vss"),
    ("load_p", "p", 9.7, 0.5, 20, "xp", "bias_replica", "vdd", "vdd"),
    ("load_n", "p", 9.7, 0.5, 20, "xn", "bias_replica", "vdd", "vdd"),
    ("ig", "n", 13.6, 1, 4, "ig", "ig", "vss", "vss"),
    ("replica_tail", "n", 13.6, 1, 4, "replica_tail", "ig", "vss", "vss"),
    ("replica_pair_ref", "nl", 0.76, 0.35, 1, "bias_replica", "ref", "replica_tail", "vss"),
    ("replica_pair_z", "nl", 0.76, 0.35, 1, "bias_replica", "z", "replica_tail", "vss"),
    ("replica_cascode", "p", 10, 0.18, 10, "bias_replica", "level", "replica_drain", "replica_drain"),
    ("replica_load", "p", 9.7, 0.5, 4, "replica_drain", "bias_replica", "vdd", "vdd"),
    ("tail_cap", "p", 5.2, 4, 1, "vdd", "tail", "vdd", "vdd"),
    ("ii", "n", 5, 1, 1, "ii", "ii", "vss", "vss"),
    ("ii_copy", "n", 5, 1, 1, "bias_p", "ii", "vss", "vss"),
    ("bias_p", "p", 10, 0.5, 1, "bias_p", "bias_p", "vdd", "vdd"),
    ("cascode_source", "p", 4, 0.5, 1, "cascode_n", "bias_p", "vdd", "vdd"),
    ("cascode_diode", "n", 0.42, 1, 1, "cascode_n", "cascode_n", "vss", "vss"),
    ("drop_diode", "p", 0.42, 0.5, 1, "drop_gate", "drop_gate", "vdd", "vdd"),
    ("drop_sink", "n", 1, 0.35, 1, "drop_gate", "replica_gate", "vss", "vss"),
    ("drop_source", "p", 6, 0.5, 1, "top", "bias_p", "vdd", "vdd"),
    ("drop_follower", "p", 4.6, 0.5, 4, "vss", "drop_gate", "top", "top"),
    ("replica", "p", 10, 0.18, 2, "level", "level", "top", "top"),
    ("replica_sink", "n", 1, 0.35, 1, "level", "replica_gate", "vss", "vss"),
    ("replica_diode", "n", 1, 0.35, 4, "replica_gate", "replica_gate", "vss", "vss"),
    ("replica_source", "p", 25, 1, 1, "replica_gate", "bias_p", "vdd", "vdd"),
]

# mim capacitors: name, top plate, bottom plate, w, l, units
CAPACITORS = [
    ("feed", "z", "xp", 10.7, 10.7, 1),
    ("cl1", "z", "vss", 21.41, 21.41, 16),
    ("input_p_compensation", "drive_p", "lead_p", 8, 8, 1),
    ("input_n_compensation", "drive_n", "lead_n", 8, 8, 1),
    ("ref_cap", "ref", "vss", 35, 35, 1),
]

# lower left corners of the capacitors left of the rows, at the heights of their nets
BESIDE = {"feed": 0.0, "input_p_compensation": 112.0, "input_n_compensation": 124.0}

# res_high_po from the compensation capacitors' bottom plates to vss: name, net, w, l, and the lower
# edge of its ring, below the p capacitor and above the n one
LEADS = [
    ("input_p_lead", "lead_p", 0.35, 5.4, 107.4),
    ("input_n_lead", "lead_n", 0.35, 5.4, 132.6),
]

# z level divider: units of 200 um, taken from the top at ref
DIVIDER = {"units": 20, "ref_after": 6, "w": 0.35, "l": 200, "segments": 2}

# strips of shared diffusion, by rows from the bottom; a device name repeats once a finger
# and the pattern runs left to right
ROWS = [
    [("pair", ["pair_z", "pair_z", "pair_ref", "pair_ref", "pair_ref", "pair_ref", "pair_z", "pair_z"] * 2),
     ("replica_pair", ["replica_pair_z", "replica_pair_ref"]),
     ("tail", ["tail"] * 20 + ["replica_tail"] * 2 + ["ig"] * 4 + ["replica_tail"] * 2 + ["tail"] * 20)],
    [("loads", ["load_p", "load_p", "load_n", "load_n", "load_n", "load_n", "load_p", "load_p"] * 2
      + ["load_p", "load_n", "load_n", "load_p"] + ["replica_load"] * 4 + ["load_p", "load_n", "load_n", "load_p"]
      + ["load_p", "load_p", "load_n", "load_n", "load_n", "load_n", "load_p", "load_p"] * 2),
     ("replica_cascode", ["replica_cascode"] * 10),
     ("tail_cap", ["tail_cap"]),
     ("replica", ["replica"] * 2),
     ("drop_follower", ["drop_follower"] * 4)],
    [("input_mirrors", ["input_p_gain"] * 2 + ["input_p_diode"] + ["input_p_gain"] * 2
      + ["input_n_gain"] * 2 + ["input_n_diode"] + ["input_n_gain"] * 2),
     ("mirror", ["mirror_cascode_in", "mirror_in", "mirror_out", "mirror_cascode_out",
                 "mirror_cascode_out", "mirror_out", "mirror_in", "mirror_cascode_in"] * 2),
     ("replica_mirrors", ["replica_diode"] * 2 + ["drop_sink", "replica_sink"] + ["replica_diode"] * 2),
     ("bias_n", ["ii", "ii_copy"]),
     ("cascode_diode", ["cascode_diode"])],
    [("input_p", ["input_p_common_gate"] * 4 + ["input_p_sense"] * 2 + ["input_p_common_gate"] * 3),
     ("input_n", ["input_n_common_gate"] * 4 + ["input_n_sense"] * 2 + ["input_n_common_gate"] * 3),
     ("bias_p", ["bias_p"]),
     ("cascode_source", ["cascode_source"]),
     ("drop_source", ["drop_source"]),
     ("drop_diode", ["drop_diode"])],
    [("input_loads", ["input_p_load", "replica_source", "input_n_load"]),
     ("sources", ["input_p_source", "input_p_source", "input_n_source", "input_n_source"] * 2
      + ["input_p_source", "input_n_source"])],
]

# nets given the tracks next to each row and the first choice of trunk slots: the input stages'
# compensated nodes, the x outputs, z and tail
NEAREST = ["drive_p", "drive_n", "xn", "xp", "z", "tail", "p", "n", "vss", "vdd"]

PORTS = ["p", "n", "z", "xp", "xn", "ig", "ii", "vdd", "vss"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met3_label": (70, 5), "lvtn": (125, 44),
}

# wide drains reached by local interconnect alone, with met1 only at their upper ends, to keep the
# capacitance of the outputs, z and the compensated input nodes to the source stubs between them low.
# they are current outputs of at most 50 uA a finger, so the local interconnect drops under 25 mV.
LOCAL_ONLY = {"xp", "xn", "z", "drive_p", "drive_n"}

# drawing rules, in um
DIFF_CONTACT = 0.40
CONTACT = 0.17
HEAD_LOW, HEAD_HIGH = 0.65, 0.30
RING = 0.41
RING_SIDE, RING_TOP, RING_BOTTOM = 0.60, 0.55, 1.05
STUB = 0.32
TRACK, TRACK_PITCH = 0.32, 1.20
TRUNK, TRUNK_PITCH = 0.60, 2.00
STRIP_GAP = 2.0
ROW_GAP = 0.8


def grid(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.index["met3_label"]).insert(db.Text(text, grid(x), grid(y)))

    def column(self, layer, x, y1, y2, size, pitch):
        count = max(1, int((y2 - y1 - size) / pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, x, start + k * pitch, size)

    def row(self, layer, y, x1, x2, size, pitch):
        count = max(1, int((x2 - x1 - size) / pitch) + 1)
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(layer, start + k * pitch, y, size)


def fingers(pattern):
    """Diffusion nets and gate nets along a strip, with a break wherever no net is shared."""
    device = {entry[0]: entry for entry in DEVICES}
    islands, diffusion, gates = [], [], []
    for k, name in enumerate(pattern):
        _, _, _, _, _, drain, gate, source, _ = device[name]
        if diffusion and diffusion[-1] == source:
            diffusion.append(drain)
        elif diffusion and diffusion[-1] == drain:
            diffusion.append(source)
        else:
            if diffusion:
                islands.append((diffusion, gates))
            following = set(device[pattern[k + 1]][5::2][:2]) if k + 1 < len(pattern) else set()
            diffusion, gates = ([drain, source] if source in following and drain not in following else [source, drain]), []
        gates.append(gate)
    islands.append((diffusion, gates))
    return islands


class Strip:
    def __init__(self, name, pattern):
        device = {entry[0]: entry for entry in DEVICES}
        first = device[pattern[0]]
        self.name, self.kind, self.w, self.l, self.body = name, first[1], first[2], first[3], first[8]
        for member in pattern:
            assert device[member][1:4] + device[member][8:] == first[1:4] + first[8:], (name, member)
        self.islands = fingers(pattern)
        # a dummy at each end, with gate, drain and source on one net: it shares the end diffusion
        # where that is a supply or the body, and stands apart on the body otherwise
        quiet = {self.body, "vdd" if self.kind == "p" else "vss"}
        first, last = self.islands[0], self.islands[-1]
        if first[0][0] in quiet:
            first[0].insert(0, first[0][0])
            first[1].insert(0, first[0][0])
        else:
            self.islands.insert(0, ([self.body, self.body], [self.body]))
        if last[0][-1] in quiet:
            last[0].append(last[0][-1])
            last[1].append(last[0][-1])
        else:
            self.islands.append(([self.body, self.body], [self.body]))
        pitch = self.l + DIFF_CONTACT
        self.inner = sum(len(gates) * pitch + DIFF_CONTACT for _, gates in self.islands) + STRIP_GAP / 2 * (len(self.islands) - 1)
        self.width = self.inner + 2 * (RING_SIDE + RING)
        self.height = self.w + RING_TOP + RING_BOTTOM + 2 * RING

    def draw(self, drawing, x, y):
        """Draw with the ring's lower left corner at x, y. Returns the stubs up and down, and the ring's stub."""
        up, down = [], []
        x0, y0 = x + RING + RING_SIDE, y + RING + RING_BOTTOM
        w, l = self.w, self.l
        implant, other = ("psdm", "nsdm") if self.kind == "p" else ("nsdm", "psdm")
        cursor = x0
        for diffusion, gates in self.islands:
            width = len(gates) * (l + DIFF_CONTACT) + DIFF_CONTACT
            drawing.box("diff", cursor, y0, cursor + width, y0 + w)
            for k, net in enumerate(diffusion):
                center = cursor + DIFF_CONTACT / 2 + k * (l + DIFF_CONTACT)
                drawing.column("licon", center, y0 + 0.06, y0 + w - 0.06, CONTACT, 0.34)
                li_low, li_high = y0 + 0.1 - 0.085 - 0.02, y0 + w - 0.1 + 0.085 + 0.02
                if w < 0.6:
                    li_low, li_high = y0 + w / 2 - 0.17, y0 + w / 2 + 0.17
                drawing.box("li", center - 0.085, li_low, center + 0.085, li_high)
                if net in LOCAL_ONLY and w > 2:
                    li_low = li_high - 0.62
                drawing.column("mcon", center, li_low, li_high, CONTACT, 0.36)
                up.append((center, li_low - 0.03, net))
            for k, net in enumerate(gates):
                left = cursor + DIFF_CONTACT + k * (l + DIFF_CONTACT)
                center = left + l / 2
                half = max(l / 2, 0.165)
                drawing.box("poly", left, y0 - HEAD_HIGH, left + l, y0 + w + 0.13)
                drawing.box("poly", center - half, y0 - HEAD_LOW, center + half, y0 - HEAD_HIGH)
                contact = y0 - (HEAD_LOW + HEAD_HIGH) / 2
                drawing.square("licon", center, contact, CONTACT)
                drawing.box("li", center - 0.085, y0 - HEAD_LOW + 0.005, center + 0.085, y0 - HEAD_HIGH - 0.005)
                drawing.square("mcon", center, contact, CONTACT)
                down.append((center, contact + 0.145, net))
            cursor += width + STRIP_GAP / 2
        right = cursor - STRIP_GAP / 2
        drawing.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + w + 0.125)
        if self.kind == "nl":
            # low-threshold implant over the whole strip, dummies included, 0.18 um round its gates
            drawing.box("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + w + 0.18)
        drawing.box("npc", x0 + DIFF_CONTACT - 0.1 - max(0, 0.165 - l / 2), y0 - HEAD_LOW - 0.01,
                    right - DIFF_CONTACT + 0.1 + max(0, 0.165 - l / 2), y0 - HEAD_HIGH + 0.01)

        # guard ring, tied on its left side
        outer = (x, y, x + self.width, y + self.height)
        inner = (x + RING, y + RING, x + self.width - RING, y + self.height - RING)
        ring = db.Region(db.Box(*map(grid, outer))) - db.Region(db.Box(*map(grid, inner)))
        drawing.top.shapes(drawing.index["tap"]).insert(ring)
        drawing.top.shapes(drawing.index[other]).insert(ring.sized(125))
        middle = RING / 2
        drawing.box("li", x + middle - 0.145, y + middle - 0.145, x + self.width - middle + 0.145, y + middle + 0.145)
        drawing.box("li", x + middle - 0.145, y + self.height - middle - 0.145, x + self.width - middle + 0.145, y + self.height - middle + 0.145)
        drawing.box("li", x + middle - 0.145, y + middle - 0.145, x + middle + 0.145, y + self.height - middle + 0.145)
        drawing.box("li", x + self.width - middle - 0.145, y + middle - 0.145, x + self.width - middle + 0.145, y + self.height - middle + 0.145)
        drawing.row("licon", y + middle, x + 0.3, x + self.width - 0.3, CONTACT, 0.34)
        drawing.row("licon", y + self.height - middle, x + 0.3, x + self.width - 0.3, CONTACT, 0.34)
        drawing.column("licon", x + middle, y + 0.7, y + self.height - 0.7, CONTACT, 0.34)
        drawing.column("licon", x + self.width - middle, y + 0.7, y + self.height - 0.7, CONTACT, 0.34)
        drawing.column("mcon", x + middle, y + 0.3, y + self.height - 0.3, CONTACT, 0.36)
        tie = (x + middle, y + 0.2, self.body)
        if self.kind == "p":
            drawing.box("nwell", x - 0.18, y - 0.18, x + self.width + 0.18, y + self.height + 0.18)
        return up, down, tie


def poly_resistor(drawing, x0, yb, w, l):
    """One res_high_po body from x0 to x0 + l, its poly ends contacted up to met1. Returns the end centers."""
    x1 = x0 + l
    yc = yb + w / 2
    drawing.box("poly", x0 - 2.08, yb, x1 + 2.08, yb + w)
    drawing.box("polyres", x0, yb, x1, yb + w)
    drawing.box("npc", x0 - 2.175, yb - 0.095, x1 + 2.175, yb + w + 0.095)
    ends = [(x0 - 1.0, yc), (x1 + 1.0, yc)]
    for end, _ in ends:
        drawing.box("licon", end - 1.0, yc - 0.095, end + 1.0, yc + 0.095)
        drawing.box("li", end - 1.08, yb, end + 1.08, yb + w)
        drawing.row("mcon", yc, end - 1.0, end + 1.0, CONTACT, 0.36)
        drawing.box("met1", end - 1.05, yc - 0.16, end + 1.05, yc + 0.16)
    return ends


def guard_ring(drawing, x, y, width, height):
    """A p-tap ring with met1 down its left side. Returns the point where it is tied."""
    outer = (x, y, x + width, y + height)
    inner = (x + RING, y + RING, x + width - RING, y + height - RING)
    ring = db.Region(db.Box(*map(grid, outer))) - db.Region(db.Box(*map(grid, inner)))
    drawing.top.shapes(drawing.index["tap"]).insert(ring)
    middle = RING / 2
    for ax, ay, bx, by in ((x, y, x + width, y + RING), (x, y + height - RING, x + width, y + height),
                           (x, y, x + RING, y + height), (x + width - RING, y, x + width, y + height)):
        drawing.box("li", ax + 0.06, ay + 0.06, bx - 0.06, by - 0.06)
    drawing.row("licon", y + middle, x + 0.3, x + width - 0.3, CONTACT, 0.34)
    drawing.row("licon", y + height - middle, x + 0.3, x + width - 0.3, CONTACT, 0.34)
    drawing.column("licon", x + middle, y + 0.7, y + height - 0.7, CONTACT, 0.34)
    drawing.column("licon", x + width - middle, y + 0.7, y + height - 0.7, CONTACT, 0.34)
    drawing.column("mcon", x + middle, y + 0.3, y + height - 0.3, CONTACT, 0.36)
    drawing.box("met1", x + middle - STUB / 2, y + 0.2, x + middle + STUB / 2, y + height - 0.2)
    return x + middle, y + 0.6


class Divider:
    def __init__(self):
        self.count = DIVIDER["units"] * DIVIDER["segments"]
        self.length = DIVIDER["l"] / DIVIDER["segments"]
        self.pitch = 1.5
        self.width = self.length + 2 * 2.08 + 2 * (1.2 + RING)
        self.height = (self.count - 1) * self.pitch + DIVIDER["w"] + 2 * (1.4 + RING)

    def nets(self):
        """Left and right end nets of each segment, from vdd down to vss."""
        names, segments = ["vdd"], DIVIDER["segments"]
        for k in range(1, self.count):
            names.append("ref" if k == DIVIDER["ref_after"] * segments else f"d{k}")
        names.append("vss")
        ends = []
        for k in range(self.count):
            near, far = names[k], names[k + 1]
            ends.append((near, far) if k % 2 == 0 else (far, near))
        return ends

    def draw(self, drawing, x, y):
        """Segments run in x. Returns the left end points that reach trunks, and the ring's tie."""
        w = DIVIDER["w"]
        x0 = x + RING + 1.2 + 2.08
        x1 = x0 + self.length
        base = y + RING + 1.4
        taps = []
        ends = self.nets()
        for k in range(self.count):
            yb = base + k * self.pitch
            yc = yb + w / 2
            poly_resistor(drawing, x0, yb, w, self.length)
            # joints to the next segment, alternately at the right and the left
            if k + 1 < self.count:
                side = x1 + 1.0 if k % 2 == 0 else x0 - 1.0
                drawing.box("met1", side - 1.05, yc - 0.16, side + 1.05, yc + self.pitch + 0.16)
        for k, (left, _) in enumerate(ends):
            if left in ("vdd", "ref", "vss") and (k == 0 or ends[k - 1][0] != left):
                taps.append((x0 - 1.6, base + k * self.pitch + w / 2, left))
        last = base + (self.count - 1) * self.pitch
        drawing.box("rpm", x0 - 2.28, base - 0.46, x1 + 2.28, last + w + 0.46)
        drawing.box("psdm", x - 0.125, y - 0.125, x + self.width + 0.125, y + self.height + 0.125)
        taps.append((*guard_ring(drawing, x, y, self.width, self.height), "vss"))
        return taps


class Lead:
    """One res_high_po in a ring of its own, its left end tied to the ring."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.width = l + 2 * 2.08 + 2 * (1.2 + RING)
        self.height = w + 2 * (1.4 + RING)

    def draw(self, drawing, x, y):
        """Returns the right end and the ring's tie."""
        x0 = x + RING + 1.2 + 2.08
        yb = y + RING + 1.4
        (left, yc), right = poly_resistor(drawing, x0, yb, self.w, self.l)
        drawing.box("rpm", x0 - 2.28, yb - 0.46, x0 + self.l + 2.28, yb + self.w + 0.46)
        drawing.box("psdm", x - 0.125, y - 0.125, x + self.width + 0.125, y + self.height + 0.125)
        tie = guard_ring(drawing, x, y, self.width, self.height)
        drawing.box("met1", tie[0], yc - 0.16, left, yc + 0.16)
        return right, tie


def mim(drawing, x, y, w, l, columns, rows, flip=False):
    """An array of equal units on one bottom plate, with met4 lines at heights y + 0.6 (bottom plate)
    and y + 2.2 (top plate) that leave on the left, or on the right when flipped. Returns the x where
    the lines leave, and the array's size."""
    space = 1.6
    width = columns * w + (columns - 1) * space
    height = rows * l + (rows - 1) * space
    total = 3.0 + width + 0.3

    def box(layer, u1, y1, u2, y2):
        drawing.box(layer, x + total - u1 if flip else x + u1, y1, x + total - u2 if flip else x + u2, y2)

    box("met3", 0, y - 0.3, total, y + height + 0.3)

    # each unit's top plate is reached by one met4 strip, not a sheet, since the extraction counts
    # met4 over a plate as wiring capacitance to the bottom plate
    for column in range(columns):
        cx = 3.0 + column * (w + space)
        center = cx + w / 2
        box("met4", center - 0.6, y + 0.2, center + 0.6, y + height - 0.2)
        for row in range(rows):
            cy = y + row * (l + space)
            box("capm", cx, cy, cx + w, cy + l)
            for offset in (-0.2, 0.2):
                count = int((l - 0.8) / 0.8) + 1
                for k in range(count):
                    vy = cy + l / 2 + (k - (count - 1) / 2) * 0.8
                    box("via3", center + offset - 0.1, vy - 0.1, center + offset + 0.1, vy + 0.1)

    # bottom plate line, then the top plate line across all strips
    line_bottom, line_top = y + 0.6, y + 2.2
    box("met4", -0.3, line_bottom - 0.3, 1.6, line_bottom + 0.3)
    for k in range(3):
        box("via3", 0.3 + k * 0.4, line_bottom - 0.1, 0.5 + k * 0.4, line_bottom + 0.1)
    box("met4", -0.3, line_top - 0.3, 3.0 + width - w / 2 + 0.6, line_top + 0.3)
    edge = x + total + 0.3 if flip else x - 0.3
    return edge, line_bottom, line_top, total, height


def closeness(net):
    """Sort key that puts the nets of NEAREST on the tracks next to the row, so their stubs are short."""
    return (NEAREST.index(net) if net in NEAREST else len(NEAREST), net)


def build(path):
    placed_fingers = {}
    for row in ROWS:
        for _, pattern in row:
            for name in pattern:
                placed_fingers[name] = placed_fingers.get(name, 0) + 1
    for name, _, _, _, count, *_ in DEVICES:
        if placed_fingers.get(name, 0) != count:
            sys.exit(f"{name} has {count} fingers in DEVICES and {placed_fingers.get(name, 0)} in ROWS")

    drawing = Drawing("cdta_l1")
    channels = []  # (net, y, x of each via1)

    # transistor rows, each with its gate channel below and its drain and source channel above
    strips_rows = [[Strip(name, pattern) for name, pattern in row] for row in ROWS]
    y = 0.0
    x_start = 0.0
    extent = 0.0
    for strips in strips_rows:
        placed = []
        x = x_start
        height = max(strip.height for strip in strips)
        gate_nets = sorted({net for strip in strips for _, gates in strip.islands for net in gates}, key=closeness, reverse=True)
        gate_floor = y
        y_row = y + len(gate_nets) * TRACK_PITCH + ROW_GAP
        for strip in strips:
            placed.append((strip, x, strip.draw(drawing, x, y_row)))
            x += strip.width + STRIP_GAP
        extent = max(extent, x)
        up_nets = sorted({net for _, _, (up, _, tie) in placed for net in [n for _, _, n in up] + [tie[2]]}, key=closeness)
        gate_track = {net: gate_floor + TRACK / 2 + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
        up_floor = y_row + height + ROW_GAP
        up_track = {net: up_floor + TRACK / 2 + k * TRACK_PITCH for k, net in enumerate(up_nets)}
        for strip, sx, (up, down, tie) in placed:
            for cx, start, net in up:
                drawing.box("met1", cx - STUB / 2, start, cx + STUB / 2, up_track[net] + 0.2)
                drawing.square("via1", cx, up_track[net], 0.15)
                channels.append((net, up_track[net], cx))
            for cx, start, net in down:
                drawing.box("met1", cx - STUB / 2, gate_track[net] - 0.2, cx + STUB / 2, start)
                drawing.square("via1", cx, gate_track[net], 0.15)
                channels.append((net, gate_track[net], cx))
            tx, ty, net = tie
            drawing.box("met1", tx - STUB / 2, ty, tx + STUB / 2, up_track[net] + 0.2)
            drawing.square("via1", tx, up_track[net], 0.15)
            channels.append((net, up_track[net], tx))
        y = up_floor + len(up_nets) * TRACK_PITCH + ROW_GAP

    # cl1 and ref_cap in a column right of the rows, the small capacitors left of the rows beside their nets
    x_caps = extent + 4.0
    cap_lines = []  # (net, y of a met4 line, x where it leaves the capacitor or the divider)
    lead_nets = {net for _, net, *_ in LEADS}
    plates = {}  # lead net: y inside its capacitor's bottom plate
    yc = 4.0
    for name, top_net, bottom_net, w, l, units in CAPACITORS:
        columns = int(math.ceil(math.sqrt(units)))
        rows = int(math.ceil(units / columns))
        if name in BESIDE:
            width = 3.3 + columns * w + (columns - 1) * 1.6
            edge, line_bottom, line_top, _, _ = mim(drawing, x_start - 2.0 - width, BESIDE[name], w, l, columns, rows, flip=True)
        else:
            edge, line_bottom, line_top, _, height = mim(drawing, x_caps, yc + 0.5, w, l, columns, rows)
            yc += height + 0.5 + 0.3 + 2.0
        if bottom_net in lead_nets:
            plates[bottom_net] = BESIDE[name] + l / 2
        else:
            cap_lines.append((bottom_net, line_bottom, edge))
        cap_lines.append((top_net, line_top, edge))

    # lead resistors beside their capacitors
    for _, net, w, l, y_lead in LEADS:
        lead = Lead(w, l)
        (ex, ey), (tx, ty) = lead.draw(drawing, x_start - 2.0 - lead.width, y_lead)

        # right end up to the bottom plate
        drawing.square("via1", ex, ey, 0.15)
        drawing.square("met2", ex, ey, 0.5)
        drawing.square("via2", ex, ey, 0.2)
        drawing.square("met3", ex, ey, 0.6)
        drawing.box("met3", ex - 0.3, ey, ex + 0.3, plates[net])

        # ring and left end over to the vss trunk, which lies to the right
        drawing.square("via1", tx, ty, 0.15)
        drawing.square("met2", tx, ty, 0.5)
        drawing.square("via2", tx, ty, 0.2)
        drawing.square("met3", tx, ty, 0.6)
        drawing.square("via3", tx, ty, 0.2)
        cap_lines.append(("vss", ty, tx - 0.4))

    # divider above the capacitor column, its left ends stacked up to met4 and run over to the trunks
    divider = Divider()
    for px, py, net in divider.draw(drawing, x_caps, yc + 1.0):
        drawing.square("via1", px, py, 0.15)
        drawing.square("met2", px, py, 0.5)
        drawing.square("via2", px, py, 0.2)
        drawing.square("met3", px, py, 0.6)
        drawing.square("via3", px, py, 0.2)
        cap_lines.append((net, py, px + 0.4))

    # trunks on met3 over the rows, each in the free slot nearest the middle of its net's vias
    reach = {}
    for net, _, cx in channels:
        reach.setdefault(net, []).append(cx)
    nets = [net for net in NEAREST if net in reach] + sorted(set(reach) - set(NEAREST), key=lambda net: (-len(reach[net]), net))
    slots = [x_start + 1.0 + k * TRUNK_PITCH for k in range(int((extent - x_start - 2.0) / TRUNK_PITCH))]
    trunk_x = {}
    for net in nets:
        points = sorted(reach[net])
        wanted = points[len(points) // 2]
        slot = min(slots, key=lambda x: abs(x - wanted))
        slots.remove(slot)
        trunk_x[net] = slot
    spans = {net: [] for net in nets}
    for net, ty, cx in channels:
        spans[net].append(ty)
    by_track = {}
    for net, ty, cx in channels:
        by_track.setdefault((net, ty), []).append(cx)
    for (net, ty), xs in by_track.items():
        drawing.box("met2", min(xs + [trunk_x[net]]) - 0.3, ty - TRACK / 2, max(xs + [trunk_x[net]]) + 0.3, ty + TRACK / 2)
        drawing.square("via2", trunk_x[net], ty, 0.2)
    lines = [(net, ly, min(trunk_x[net] - 0.3, end), max(trunk_x[net] + 0.3, end)) for net, ly, end in cap_lines]
    for k, (net, ly, x1, x2) in enumerate(lines):
        for other, oy, o1, o2 in lines[k + 1:]:
            if net != other and abs(ly - oy) < 0.9 and x1 < o2 and o1 < x2:
                sys.exit(f"met4 lines of {net} and {other} cross near y = {ly:.1f} um: move a capacitor in BESIDE")
        spans[net].append(ly)
        drawing.box("met4", x1, ly - 0.3, x2, ly + 0.3)
        drawing.square("via3", trunk_x[net], ly, 0.2)
    for net in nets:
        low, high = min(spans[net]) - 0.4, max(spans[net]) + 0.4
        drawing.box("met3", trunk_x[net] - TRUNK / 2, low, trunk_x[net] + TRUNK / 2, high)
        if net in PORTS:
            drawing.label(net, trunk_x[net], (low + high) / 2)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f"cdta_l1: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdta_l1.gds")

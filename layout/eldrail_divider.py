import klayout.db as db

from units import LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, read_instances, snap, write_units

SCHEMATIC = "spice/eldrail_divider.spice"
UNITS = "build/gds/units"
OUT = "build/gds/eldrail_divider.gds"
TAPS = ["fb", "pg_rise", "pg_fall"]
ROW_UNITS = 22

# the top plate is fb, and magic counts its contact's met4 over the bottom plate as wiring to vout
MIM_CONTACT = 20

# drawing rules in use
PITCH = 2.2
ROW_GAP = 3.6
TRACK_PITCH = 0.8
RING_GAP = 1.5
RING_WIDTH = 0.6
CAP_GAP = 4.0
EDGE = 2.0

TAP, PSDM, RPM, NPC = (65, 20), (94, 20), (86, 20), (95, 20)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}


# units in the order the current meets them, from vss up
def string_order(devices):
    order, net = [], "vss"
    loose = {name: device for name, device in devices.items()
             if device["model"].endswith("res_high_po") and device["nets"][0] != device["nets"][1]}
    while net != "vout":
        name = next(name for name, device in loose.items() if device["nets"][0] == net)
        order.append(name)
        net = loose.pop(name)["nets"][1]
    assert not loose, loose
    return order


class Divider:
    def __init__(self, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("eldrail_divider")
        self.devices = devices
        self.order = string_order(devices)
        self.rows = [self.order[start:start + ROW_UNITS] for start in range(0, len(self.order), ROW_UNITS)]
        assert all(len(row) == ROW_UNITS for row in self.rows)
        self.cells = {}

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda shape: (shape.bottom, shape.left))

    # unit cells from magic's own generator
    def load_units(self):
        units = {}
        for name, device in self.devices.items():
            params = device["params"]
            if device["model"].endswith("res_high_po"):
                cell = f"eldrail_rhpo_w{params['w']:g}_l{params['l']:g}".replace(".", "p")
                units[cell] = ("res_high_po_1p41", {"w": params["w"], "l": params["l"], "guard": 0})
            else:
                cell = f"eldrail_mim_{params['w']:g}_c{MIM_CONTACT}".replace(".", "p")
                units[cell] = ("cap_mim_m3_1", {"w": params["w"], "l": params["l"], "ccov": MIM_CONTACT})
            self.cells[name] = cell
        write_units(units, UNITS)
        for cell in set(self.cells.values()):
            self.layout.read(f"{UNITS}/{cell}.gds")

    def place(self, name, x, y):
        cell = self.layout.cell(self.cells[name])
        body = cell.dbbox()
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - body.center().x, y - body.bottom)))
        return [pad.moved(db.DVector(x - body.center().x, y - body.bottom)) for pad in self.shapes(cell, MET1)]

    # rows run left to right and back; each unit is entered at the bottom if odd in its row, at
    # the top if even, and the string climbs to the next row over the dummies at the row's end
    def draw_string(self):
        full = self.layout.cell(self.cells[self.order[0]])
        self.height = full.dbbox().height()
        lower, upper = self.shapes(full, MET1)
        half = lower.width() / 2
        self.pad_low = (lower.bottom - full.dbbox().bottom, lower.top - full.dbbox().bottom)
        self.pad_high = (upper.bottom - full.dbbox().bottom, upper.top - full.dbbox().bottom)
        self.row_pitch = self.height + ROW_GAP
        self.width = (ROW_UNITS + 1) * PITCH
        self.junctions = {}
        dummies = sorted(device["nets"][0] for device in self.devices.values()
                         if device["nets"][0] == device["nets"][1])
        ties = []

        for index, row in enumerate(self.rows):
            y = index * self.row_pitch
            forward = index % 2 == 0
            xs = [PITCH * (position + 1 if forward else ROW_UNITS - position) for position in range(ROW_UNITS)]
            for position, name in enumerate(row):
                pad = self.place(name, xs[position], y)[1]

                # a short unit reaches the row's upper pads on met1
                if pad.top < y + self.pad_high[1]:
                    self.box(MET1, pad.left, pad.bottom, pad.right, y + self.pad_high[1])

            # joints within the row
            for position in range(ROW_UNITS - 1):
                pads = self.pad_high if position % 2 == 0 else self.pad_low
                first, second = sorted((xs[position], xs[position + 1]))
                self.box(MET1, first - half, y + pads[0], second + half, y + pads[1])
                net = self.devices[row[position]]["nets"][1]
                self.junctions[net] = (index, snap((first + second) / 2), snap(y + sum(pads) / 2),
                                       position % 2 == 0)

            # dummies at both ends, shorted over their length to the string where it enters or leaves
            ends = {0: self.devices[row[0]]["nets"][0], ROW_UNITS + 1: self.devices[row[-1]]["nets"][1]}
            for slot, net in ends.items():
                x = slot * PITCH
                end_x = xs[0] if (slot == 0) == forward else xs[-1]
                ties.append(net)
                self.place(self.dummy(net, ties), x, y)
                self.box(MET1, x - half, y + self.pad_low[0], x + half, y + self.pad_high[1])
                self.box(MET1, x - half, y + self.pad_low[0], end_x + half, y + self.pad_low[1])
                if (slot == 0) != forward and index + 1 < len(self.rows):
                    self.box(MET1, x - half, y + self.pad_high[0], x + half, y + self.row_pitch + self.pad_low[1])

            # implants over the whole row
            for layer in (RPM, PSDM, NPC):
                shape = self.shapes(full, layer)[0].moved(db.DVector(0, -full.dbbox().bottom))
                self.box(layer, shape.left, y + shape.bottom, self.width + shape.right, y + shape.top)
        self.margin = full.dbbox().right
        assert sorted(ties) == dummies, (sorted(ties), dummies)
        self.string_top = len(self.rows) * self.row_pitch - ROW_GAP

    def dummy(self, net, ties):
        used = ties.count(net)
        matches = [name for name, device in sorted(self.devices.items()) if device["nets"][:2] == [net, net]]
        return matches[used - 1]

    # p-tap ring around the string, on vss
    def draw_ring(self):
        left, bottom = -self.margin - RING_GAP - RING_WIDTH, -RING_GAP - RING_WIDTH
        right, top = self.width + self.margin + RING_GAP + RING_WIDTH, self.string_top + RING_GAP + RING_WIDTH
        self.ring = (left, bottom, right, top)
        sides = [(left, bottom, right, bottom + RING_WIDTH), (left, top - RING_WIDTH, right, top),
                 (left, bottom, left + RING_WIDTH, top), (right - RING_WIDTH, bottom, right, top)]
        for side in sides:
            self.box(TAP, *side)
            self.box(LI, *side)
            self.box(MET1, *side)
        self.box(PSDM, left - 0.13, bottom - 0.13, right + 0.13, bottom + RING_WIDTH + 0.13)
        self.box(PSDM, left - 0.13, top - RING_WIDTH - 0.13, right + 0.13, top + 0.13)
        self.box(PSDM, left - 0.13, bottom - 0.13, left + RING_WIDTH + 0.13, top + 0.13)
        self.box(PSDM, right - RING_WIDTH - 0.13, bottom - 0.13, right + 0.13, top + 0.13)
        middle = RING_WIDTH / 2
        for horizontal, fixed in ((True, bottom + middle), (True, top - middle), (False, left + middle),
                                  (False, right - middle)):
            start, end = (left, right) if horizontal else (bottom + RING_WIDTH, top - RING_WIDTH)
            steps = int((end - start - 0.6) / 0.5)
            for step in range(steps + 1):
                along = start + 0.3 + 0.5 * step + 0.085
                x, y = (along, fixed) if horizontal else (fixed, along)
                self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

        # the string's vss end
        self.box(MET1, left, self.pad_low[0], PITCH, self.pad_low[1])
        self.label(MET1, "vss", left + RING_WIDTH / 2, (bottom + top) / 2)

    # taps leave on met2 along the channel beside their joint, out to the left edge. In a channel
    # the tap nearest that edge takes the track nearest its row, and fb, which also runs on to the
    # capacitor, the one farthest from it
    def draw_taps(self):
        self.tracks = {}
        edge = self.ring[0] - EDGE
        channels = {}
        for net in TAPS:
            row, x, y, upper = self.junctions[net]
            channels.setdefault(row + 1 if upper else row, []).append((net == "fb", x, net))
        for channel, taps in channels.items():
            for order, (_, x, net) in enumerate(sorted(taps)):
                assert order == 0 or x > sorted(taps)[order - 1][1], net
                self.tap(net, channel * self.row_pitch - (order + 1) * TRACK_PITCH, edge)

    def tap(self, net, track, edge):
        _, x, y, _ = self.junctions[net]
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET2, x - 0.15, min(y - 0.16, track - 0.15), x + 0.15, max(y + 0.16, track + 0.15))
        self.box(MET2, edge, track - 0.15, x + 0.15, track + 0.15)
        self.label(MET2, net, edge + 0.15, track)
        self.tracks[net] = (x, track)

    # feedforward capacitor beside the string, its units stacked
    def draw_cff(self):
        names = [name for name, device in self.devices.items() if device["model"].endswith("mim_m3_1")]
        cell = self.layout.cell(self.cells[names[0]])
        plate = self.shapes(cell, MET3)[0]
        contact = min(self.shapes(cell, MET4), key=lambda shape: shape.left)
        count = int(self.devices[names[0]]["params"].get("m", 1))
        left = self.ring[2] + CAP_GAP
        stack = count * plate.height() + (count - 1) * 1.2
        bottom = self.string_top - stack
        for unit in range(count):
            y = bottom + unit * (plate.height() + 1.2)
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left - plate.left, y - plate.bottom)))
        self.box(MET3, left, bottom, left + plate.width(), bottom + stack)
        strap = left + contact.center().x - plate.left
        self.box(MET4, strap - contact.width() / 2, bottom + contact.bottom - plate.bottom,
                 strap + contact.width() / 2, bottom + stack - (plate.top - contact.top))

        # fb from its track up to the top plates
        x, track = self.tracks["fb"]
        via = left - 1.5
        self.box(MET2, x, track - 0.15, via + 0.3, track + 0.15)
        self.box(VIA2, via - 0.1, track - 0.1, via + 0.1, track + 0.1)
        self.box(MET3, via - 0.3, track - 0.3, via + 0.3, track + 0.3)
        self.box(VIA3, via - 0.1, track - 0.1, via + 0.1, track + 0.1)
        self.box(MET4, via - 0.3, track - 0.5, strap, track + 0.5)

        # vout from the string's last dummy into the bottom plates
        end = (ROW_UNITS + 1) * PITCH
        y = (len(self.rows) - 1) * self.row_pitch + self.pad_high[1] - 0.5
        self.box(VIA1, end - 0.075, y - 0.075, end + 0.075, y + 0.075)
        self.box(MET2, end - 0.15, y - 0.3, via + 0.3, y + 0.3)
        self.box(VIA2, via - 0.1, y - 0.1, via + 0.1, y + 0.1)
        self.box(MET3, via - 0.3, y - 0.3, left + 1.0, y + 0.3)
        self.label(MET3, "vout", left + plate.width() / 2, bottom + stack - 1.0)

    def draw(self):
        self.load_units()
        self.draw_string()
        self.draw_ring()
        self.draw_taps()
        self.draw_cff()
        self.layout.write(OUT)


if __name__ == "__main__":
    Divider(read_instances(SCHEMATIC)).draw()

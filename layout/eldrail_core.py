import math

import klayout.db as db

from units import LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, snap, write_units

# transistors: finger width, length, fingers
TRANSISTORS = {
    # amplifier bias
    "xbias_diode": (8, 4, 2),
    "xtail": (8, 4, 15),
    "xbias_fold_sink": (8, 4, 3),
    "xbias_fold_diode": (14.35, 2, 2),
    "xbias_pcascode_copy": (21, 1, 3),
    "xbias_ncascode_source": (19.15, 2, 2),
    "xbias_ncascode_diode": (8, 4, 2),
    # start-up
    "xstart_release": (8, 4, 2),
    "xstart_pull": (2, 4, 1),
    "xstart_casc": (4, 2, 1),
    "xstart_gate": (4, 2, 1),
    # shutdown
    "xoff_fold": (1, 1, 1),
    "xoff_pcascode": (1, 1, 1),
    "xoff_ncascode": (1, 1, 1),
    "xoff_start": (1, 1, 1),
    # power-down clear
    "xclear_ncascode": (1, 1, 1),
    "xclear_start": (1, 1, 1),
    # amplifier signal path
    "xinput_p": (20, 1, 20),
    "xinput_m": (20, 1, 20),
    "xfold_mirror": (22.5, 2, 12),
    "xfold_out": (22.5, 2, 12),
    "xcascode_p_mirror": (23, 1, 20),
    "xcascode_p_out": (23, 1, 20),
    "xcascode_n_mirror": (25, 1, 24),
    "xcascode_n_out": (25, 1, 24),
    "xmirror_in": (20, 3, 12),
    "xmirror_out": (20, 3, 12),
    # slew boost
    "xboost_feed": (19.15, 2, 2),
    "xboost_bias": (8, 4, 2),
    "xboost_tail": (8, 4, 2),
    "xboost_p": (20, 1, 10),
    "xboost_m": (20, 1, 10),
    "xthreshold_up": (18.2, 2, 2),
    "xthreshold_down": (18.2, 2, 2),
    "xboost_diode_up": (0.42, 2, 1),
    "xboost_diode_down": (0.42, 2, 1),
    "xsource_up": (10.75, 2, 4),
    "xsource_down": (11, 2, 1),
    "xsink_diode": (1, 4, 1),
    "xsink_out": (3.9, 4, 1),
    # gate clamp
    "xlimit_sense": (1, 0.5, 1),
    "xlimit_sink": (10, 2, 8),
    "xlimit_diode": (2, 1, 1),
    "xlimit_mirror": (4, 1, 1),
    "xlimit_pdiode": (2, 1, 1),
    "xlimit_source": (4, 1, 1),
    # fvf stage
    "xmb": (1, 4, 1),
    "xm6b": (1, 4, 1),
    "xm6": (2, 2, 1),
    **{f"xm5{unit}": (2, 2, 1) for unit in "abcdefgh"},
    **{f"xm24{unit}": (1, 4, 1) for unit in "abcdefgh"},
}

# res_high_po 0.35 um wide: unit length, units in series
RESISTORS = {
    "xrh": (26.9, 20),
    "xrdeg": (10.8, 1),
    "xrs": (24.8, 10),
    "xrz": (27.5, 36),
    "xbias_pcascode_res": (24, 2),
}

# cap_mim_m3_1 units are square, and the schematic gives their side and count (m)
CAPACITORS = ["xc1", "xcm", "xcc", "xbias_pcascode_cap", "xbias_ncascode_cap", "xstart_cap",
              "xch", "xcs"]

SCHEMATIC = ["spice/eldrail_core.spice", "spice/eldrail_ea.spice", "spice/eldrail_fvf.spice"]
UNITS = "build/gds/units"
OUT = "build/gds/eldrail_core.gds"
PORTS = ["vin", "vss", "vref", "fb", "vout", "gate", "ib_ea", "ib_fvf", "on", "off", "clear"]

# drawing rules in use
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.4
ROW_GAP = 3.0
RING_GAP = 0.3
RESISTOR_PITCH = 2.2
GROUP_GAP = 4.0
SIGNAL_RISE = 1.0
LEFT_EDGE = 3.0

# magic counts the met4 of a mim's top contact over its met3 plate as wiring (84 aF/um2), so the
# contact covers only a tenth of the plate (percent)
MIM_CONTACT = 10

TAP = (65, 44)
TAP_IMPLANT = {"nfet": (94, 20), "pfet": (93, 44)}
CAPM = (89, 44)
MET4_LABEL = (71, 5)


# schematic, flattened to the core's nets
def read_subckts():
    subckts = {}
    for path in SCHEMATIC:
        name = None
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                name, subckts[name] = words[1], {"ports": words[2:], "lines": []}
            elif words[0] == ".ends":
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, name, nets):
    devices = {}
    ports = dict(zip(subckts[name]["ports"], nets))
    for words in subckts[name]["lines"]:
        fields = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        model, terminals = fields[-1], [ports.get(net, net) for net in fields[:-1]]
        if model in subckts:
            devices.update(flatten(subckts, model, terminals))
        else:
            devices[words[0]] = {"model": model, "nets": terminals,
                                 "params": {key: float(value) for key, value in params.items()}}
    return devices


# unit cells from magic's own generators
def draw_units(devices):
    cells, units = {}, {}
    for name, (width, length, _) in TRANSISTORS.items():
        kind = devices[name]["model"].split("__")[1]
        cell = f"eldrail_{kind[:4]}_w{width:g}_l{length:g}".replace(".", "p")
        cells[name] = cell
        units[cell] = (kind, {"w": width, "l": length, "nf": 1, "guard": 1})
    for name, (length, _) in RESISTORS.items():
        cell = f"eldrail_rhpo_l{length:g}".replace(".", "p")
        cells[name] = cell
        units[cell] = ("res_high_po_0p35", {"w": 0.35, "l": length, "guard": 0})
    for name in CAPACITORS:
        side = devices[name]["params"]["w"]
        cell = f"eldrail_mim_{side:g}".replace(".", "p")
        cells[name] = cell
        units[cell] = ("cap_mim_m3_1", {"w": side, "l": side, "ccov": MIM_CONTACT})
    write_units(units, UNITS)
    return cells


def check_sizes(devices):
    for name, (width, length, fingers) in TRANSISTORS.items():
        params = devices[name]["params"]
        assert abs(width * fingers - params["w"]) < 0.01 and length == params["l"], name
    for name, (length, units) in RESISTORS.items():
        assert abs(length * units - devices[name]["params"]["l"]) < 0.01, name
    drawn = set(TRANSISTORS) | set(RESISTORS) | set(CAPACITORS)
    assert drawn == set(devices), set(devices) ^ drawn


# placement patterns
def fingers(name):
    return [name] * TRANSISTORS[name][2]


def centroid(first, second):
    pairs = [(first, second) if index % 2 == 0 else (second, first)
             for index in range(TRANSISTORS[first][2])]
    return ["dummy"] + [name for pair in pairs for name in pair] + ["dummy"]


def interleave(first, second):
    return ["dummy"] + [name for pair in zip(fingers(first), fingers(second))
                        for name in pair] + ["dummy"]


def spread(units, inserts):
    row = list(units)
    step = len(units) / (len(inserts) + 1)
    for index, name in enumerate(inserts):
        row.insert(round(step * (index + 1)) + index, name)
    return ["dummy"] + row + ["dummy"]


def plain(*names):
    return [unit for name in names for unit in fingers(name)]


def units(name):
    return [name] * (RESISTORS[name][1] if name in RESISTORS else 1)


M5 = [f"xm5{unit}" for unit in "abcdefgh"]
M24 = [f"xm24{unit}" for unit in "abcdefgh"]


# rows from the bottom up, each a list of groups placed left to right; caps take their count
# from the schematic's m
ROWS = [
    [["xch", "xcs"], units("xrh") + units("xbias_pcascode_res")],
    [plain("xbias_ncascode_diode", "xbias_diode", "xtail", "xbias_fold_sink", "xboost_bias", "xboost_tail"),
     plain("xlimit_sink", "xlimit_diode", "xlimit_mirror")],
    [centroid("xinput_p", "xinput_m")],
    [interleave("xboost_p", "xboost_m")],
    [interleave("xmirror_in", "xmirror_out"), ["xcc"]],
    [interleave("xcascode_n_mirror", "xcascode_n_out") + plain("xsink_out", "xstart_gate", "xstart_casc",
                                                          "xstart_release", "xstart_pull",
                                                          "xsink_diode", "xoff_start", "xoff_ncascode",
                                                          "xclear_ncascode", "xclear_start"),
     ["xstart_cap"],
     spread(M24, ["xmb", "xm6b"]),
     units("xrs") + units("xrz") + units("xrdeg")],
    [interleave("xcascode_p_mirror", "xcascode_p_out") + plain("xsource_up", "xlimit_source", "xlimit_sense"),
     ["xcm", "xc1"],
     spread(M5, ["xm6"])],
    [interleave("xfold_mirror", "xfold_out") + plain("xbias_fold_diode", "xbias_pcascode_copy",
                                                  "xbias_ncascode_source", "xboost_feed",
                                                  "xthreshold_up", "xthreshold_down", "xoff_fold",
                                                  "xoff_pcascode")],
    [plain("xsource_down", "xboost_diode_up", "xboost_diode_down", "xlimit_pdiode")],
    [["xbias_pcascode_cap", "xbias_ncascode_cap"]],
]

# gate, x and h have their own wires below; every other net runs on tracks and trunks
SIGNALS = {"gate", "x", "h"}
TRUNK_ORDER = ["vout", "vss", "vin"]


class Core:
    def __init__(self, devices, cells):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("eldrail_core")
        self.devices, self.cells = devices, cells
        self.loaded = {}
        self.terminals = []
        self.tracks = {}
        self.pins = {}
        self.plates = {}
        self.tops = {}
        self.reach = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(left, right), min(bottom, top),
                                              max(left, right), max(bottom, top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def cell(self, name):
        if name not in self.loaded:
            self.layout.read(f"{UNITS}/{name}.gds")
            self.loaded[name] = self.layout.cell(name)
        return self.loaded[name]

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # a terminal is a met1 point; an ordinary net's stub rises on met2 to its track above the row
    def terminal(self, net, x, y, pin=None):
        x, y = snap(x), snap(y)
        if pin:
            self.pins.setdefault(pin, []).append(db.DPoint(x, y))
        if net in SIGNALS:
            return
        self.landing(x, y)
        self.terminals.append((net, x, y - 0.16, "met2"))

    def landing(self, x, y):
        self.box(MET1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # guard rings stand RING_GAP apart, bridged with tap so that their contacts stay apart
    def transistor(self, name, cell_name, nets, x, y):
        cell = self.cell(cell_name)
        outer = self.shapes(cell, TAP)[0]
        origin_x, origin_y = x - outer.left, y - outer.bottom
        self.place(cell, origin_x, origin_y)
        metal = self.shapes(cell, MET1)
        strips = sorted((shape for shape in metal if shape.height() > shape.width()),
                        key=lambda shape: shape.left)
        gate = max(metal, key=lambda shape: shape.top)
        drain, gate_net, source, _ = nets
        for strip, net, kind in zip(strips, [source, drain], ["source", "drain"]):
            self.terminal(net, origin_x + strip.center().x,
                          origin_y + max(strip.center().y, strip.top - 0.5), name and (name, kind))
        self.terminal(gate_net, origin_x + gate.center().x, origin_y + gate.center().y)
        self.box(MCON, origin_x - 0.085, y + 0.06, origin_x + 0.085, y + 0.23)
        if name:
            lower = min(metal, key=lambda shape: shape.bottom)
            self.pins[(name, "gate")] = [db.DPoint(snap(origin_x + lower.center().x),
                                                   snap(origin_y + lower.center().y))]
            self.tops[name] = y + outer.height()
            self.reach[name] = origin_y + min(strip.top for strip in strips)

        if self.previous_top is not None:
            shared = min(self.previous_top, y + outer.height())
            implant = TAP_IMPLANT[cell_name.split("_")[1]]
            self.box(TAP, x - RING_GAP, y, x, shared)
            self.box(implant, x - RING_GAP - 0.125, y - 0.125, x + 0.125, shared + 0.125)
        self.previous_top = y + outer.height()
        return x + outer.width() + RING_GAP, y + outer.height()

    # rs is entered at its lower pad, next to the track of x, and rz at its lower pad after rs; the
    # other chains at their upper one
    def resistor(self, name, index, x, y, pitch):
        cell = self.cell(self.cells[name])
        pads = sorted(self.shapes(cell, MET1), key=lambda shape: shape.bottom)
        body = cell.dbbox()
        left, bottom = x - body.left, y - body.bottom
        self.place(cell, left, bottom)
        low, high = [db.DPoint(snap(left + pad.center().x), snap(bottom + pad.center().y))
                     for pad in pads]
        entry, far = (low, high) if name in ("xrs", "xrz") else (high, low)
        count = RESISTORS[name][1]
        plus, minus = self.devices[name]["nets"][:2]
        if index == 0:
            self.terminal(plus, entry.x, entry.y, (name, "plus"))
        exit_pad = far if index % 2 == 0 else entry
        if index == count - 1:
            self.box(MET1, exit_pad.x - 0.125, exit_pad.y - 0.15, exit_pad.x + pitch / 2, exit_pad.y + 0.15)
            self.terminal(minus, exit_pad.x + pitch / 2, exit_pad.y, (name, "minus"))
        else:
            self.box(MET1, exit_pad.x - 0.125, exit_pad.y - 0.25, exit_pad.x + pitch + 0.125,
                     exit_pad.y + 0.25)
        return x + pitch, y + body.height()

    def capacitor(self, name, x, y):
        cell = self.cell(self.cells[name])
        plate = self.shapes(cell, MET3)[0]
        top_plate = self.shapes(cell, CAPM)[0]
        upper_metal, contact = sorted(self.shapes(cell, MET4), key=lambda shape: shape.left)
        left, bottom = x - plate.left, y - plate.bottom
        self.place(cell, left, bottom)
        shift = db.DVector(left, bottom)
        self.plates.setdefault(name, []).append({
            "plate": plate.moved(shift), "top": upper_metal.moved(shift), "contact": contact.moved(shift)})
        top_net, bottom_net = self.devices[name]["nets"]
        edge = bottom + plate.top

        # bottom plate through a met3 tab, top plate through a met4 stub
        if bottom_net not in SIGNALS:
            tab = left + plate.left + 1.0
            self.box(MET3, tab - 0.4, edge - 0.2, tab + 0.4, edge + 1.0)
            self.box(VIA2, tab - 0.1, edge + 0.4, tab + 0.1, edge + 0.6)
            self.terminals.append((bottom_net, tab, edge + 0.3, "met2"))
        if top_net not in SIGNALS:
            stub = left + top_plate.center().x
            self.terminals.append((top_net, stub, bottom + top_plate.top - 0.5, "met4"))
        return x + plate.width() + 4.0, y + plate.height() + 1.0

    def group(self, names, x, y):
        self.previous_top = None
        start, top = x, y
        counts = {}
        for position, name in enumerate(names):
            if name == "dummy":
                neighbour = names[position + 1] if position == 0 else names[position - 1]
                body = self.devices[neighbour]["nets"][3]
                x, height = self.transistor(None, self.cells[neighbour], [body] * 4, x, y)
            elif name in TRANSISTORS:
                x, height = self.transistor(name, self.cells[name], self.devices[name]["nets"], x, y)
            elif name in RESISTORS:
                index = counts.get(name, 0)
                counts[name] = index + 1
                x, height = self.resistor(name, index, x, y, RESISTOR_PITCH)
            else:
                for _ in range(int(self.devices[name]["params"].get("m", 1))):
                    x, height = self.capacitor(name, x, y)
            top = max(top, height)

        # body rail on the rings' lower side
        if names[0] in TRANSISTORS or names[0] == "dummy":
            body = self.devices[next(name for name in names if name != "dummy")]["nets"][3]
            self.box(MET1, start - 1.5, y, x + 0.3, y + 0.29)
            self.terminal(body, start - 1.2, y + 0.145)
        return x, top

    def row(self, groups, y):
        self.terminals = []
        x, top = LEFT_EDGE, y
        for names in groups:
            x, height = self.group(names, x, y)
            x, top = x + GROUP_GAP, max(top, height)
        return self.channel(top + 1.5)

    # tracks on met3 above the row, one a net; a net that stays in one row keeps to its track
    def channel(self, y):
        nets = sorted({net for net, *_ in self.terminals}, key=self.track_index)
        for index, net in enumerate(nets):
            track_y = y + index * TRACK_PITCH
            ends = [x for name, x, _, _ in self.terminals if name == net]
            if net in self.local:
                self.box(MET3, min(ends) - 0.3, track_y - 0.2, max(ends) + 0.3, track_y + 0.2)
            else:
                trunk = self.trunk_x(net)
                self.box(MET3, trunk - 0.3, track_y - 0.2, max(ends) + 0.3, track_y + 0.2)
                self.box(VIA3, trunk - 0.1, track_y - 0.1, trunk + 0.1, track_y + 0.1)
                self.tracks.setdefault(net, []).append(track_y)
            for name, x, from_y, layer in self.terminals:
                if name != net:
                    continue
                if layer == "met2":
                    self.box(MET2, x - 0.15, from_y, x + 0.15, track_y + 0.2)
                    self.box(VIA2, x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
                else:
                    self.box(MET4, x - 0.3, from_y, x + 0.3, track_y + 0.2)
                    self.box(VIA3, x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
        return math.ceil((y + len(nets) * TRACK_PITCH + ROW_GAP) / 0.01) * 0.01

    def trunk_index(self, net):
        order = TRUNK_ORDER + sorted(self.nets - set(TRUNK_ORDER) - self.local)
        return order.index(net)

    def track_index(self, net):
        return (net in self.local, self.trunk_index(net) if net not in self.local else net)

    def trunk_x(self, net):
        return -1.0 - self.trunk_index(net) * TRUNK_PITCH

    def trunks(self):
        for net, ys in self.tracks.items():
            x = self.trunk_x(net)
            self.box(MET4, x - 0.25, min(ys) - 0.3, x + 0.25, max(ys) + 0.3)
            if net in PORTS:
                self.label(MET4_LABEL, net, x, min(ys))

    def drains(self, *names):
        return [point for name in names for point in self.pins[(name, "drain")]]

    # a signal track runs clear of the rings below it
    def above(self, *names):
        return snap(max(self.tops[name] for name in names) + SIGNAL_RISE)

    # met3 track over its terminals, each stub rising on met2
    def signal_track(self, points, y, reach=()):
        xs = [point.x for point in points] + list(reach)
        self.box(MET3, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
        for point in points:
            self.landing(point.x, point.y)
            self.box(MET2, point.x - 0.15, point.y - 0.16, point.x + 0.15, y + 0.2)
            self.box(VIA2, point.x - 0.1, y - 0.1, point.x + 0.1, y + 0.1)

    # met4 run straight across the drain strips, which it reaches through a via stack on each
    def strip_run(self, points, y, reach=()):
        xs = [point.x for point in points] + list(reach)
        self.box(MET4, min(xs) - 0.25, y - 0.2, max(xs) + 0.25, y + 0.2)
        for point in points:
            self.stack(point.x, y)

    def stack(self, x, y, upper=True):
        self.landing(x, y)
        self.box(MET2, x - 0.15, y - 0.225, x + 0.15, y + 0.225)
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        if upper:
            self.via3(x, y)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # height where every strip of a branch can be reached
    def across(self, *names):
        return snap(min(self.reach[name] for name in names) - 0.5)

    def wire_gate(self):
        cm, c1 = self.plates["xcm"][0], self.plates["xc1"][0]

        # pmos cascode and boost source drains, into cm's plate on met3
        upper = self.drains("xcascode_p_out", "xsource_up", "xlimit_source")
        height = self.across("xcascode_p_out", "xsource_up", "xlimit_source")
        plate = cm["plate"]
        end = snap(plate.left - 1.0)
        self.strip_run(upper, height, [end])
        self.via3(end, height)
        self.box(MET3, end - 0.2, height - 0.3, plate.left + 1.0, height + 0.3)
        self.label(MET4_LABEL, "gate", upper[0].x, height)

        # clamp sense gate, on a met4 spur down from the run
        # the lower gate contact is taken because the upper one lies between the met2 stubs
        sense = self.pins[("xlimit_sense", "gate")][0]
        self.stack(sense.x, sense.y)
        self.box(MET4, sense.x - 0.25, sense.y - 0.3, sense.x + 0.25, height + 0.2)

        # nmos cascode and sink drains, up to cm's bottom-plate contact
        lower = self.drains("xcascode_n_out", "xsink_out", "xstart_gate")
        height = self.across("xcascode_n_out", "xsink_out", "xstart_gate")
        riser = snap(cm["contact"].center().x)
        self.strip_run(lower, height, [riser])
        self.box(MET4, riser - 0.24, height - 0.2, riser + 0.24, cm["contact"].bottom + 1.0)

        # c1's plate joins cm's
        self.box(MET3, plate.right - 0.5, plate.bottom + 1.0, c1["plate"].left + 0.5, plate.bottom + 3.0)

    def wire_x(self):
        c1 = self.plates["xc1"][0]
        level = snap(c1["plate"].bottom - 1.2)

        # m24 drains and rs on a met3 track over the m24 rings, hopping up on met4
        lower = self.drains(*M24) + self.pins[("xrs", "plus")]
        height = self.above(*M24)
        riser = lower[0].x
        self.signal_track(lower, height)
        self.via3(riser, height)
        self.box(MET4, riser - 0.25, height - 0.3, riser + 0.25, level)

        # m5 drains drop under their rings to a met4 run in the gap below the row
        upper = self.drains(*M5)
        for point in upper:
            self.landing(point.x, point.y)
            self.box(MET2, point.x - 0.15, level - 0.2, point.x + 0.15, point.y + 0.16)
            self.box(VIA2, point.x - 0.1, level - 0.1, point.x + 0.1, level + 0.1)
            self.box(MET3, point.x - 0.3, level - 0.3, point.x + 0.3, level + 0.3)
            self.via3(point.x, level)

        # c1's top plate leaves through the plate's lower edge
        leg = snap(c1["top"].center().x)
        self.box(MET4, leg - 0.25, level - 0.25, leg + 0.25, c1["top"].bottom + 1.0)
        xs = [leg, riser] + [point.x for point in upper]
        self.box(MET4, min(xs) - 0.25, level - 0.25, max(xs) + 0.25, level + 0.25)

    # h sits between rs and rz, and its wiring capacitance costs light-load phase margin, so it runs
    # on met3 along the foot of the row from the lower gate contacts of m24 to the pads of rs and rz
    def wire_h(self):
        points = [self.pins[(name, "gate")][0] for name in M24]
        points += self.pins[("xrs", "minus")] + self.pins[("xrz", "plus")]
        level = points[0].y
        for point in points:
            self.stack(point.x, point.y, upper=False)
            self.box(MET3, point.x - 0.2, point.y, point.x + 0.2, level)
        xs = [point.x for point in points]
        self.box(MET3, min(xs) - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2)

    def draw(self):
        self.nets = {net for device in self.devices.values() for net in device["nets"]} - SIGNALS
        rows = {}
        for groups in ROWS:
            for net in {net for names in groups for name in names if name != "dummy"
                        for net in self.devices[name]["nets"][:2 if name in RESISTORS else None]}:
                rows[net] = rows.get(net, 0) + 1
        self.local = {net for net, count in rows.items() if count == 1} & self.nets - set(PORTS)
        y = 0.0
        for groups in ROWS:
            y = self.row(groups, y)
        self.trunks()
        self.wire_gate()
        self.wire_x()
        self.wire_h()
        self.layout.write(OUT)


def main():
    subckts = read_subckts()
    devices = flatten(subckts, "eldrail_core", subckts["eldrail_core"]["ports"])
    check_sizes(devices)
    cells = draw_units(devices)
    Core(devices, cells).draw()


if __name__ == "__main__":
    main()

import os
import re

import klayout.db as db
import numpy

from units import LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, read_instances, snap, write_units

# finger width and length, pass fingers of each unit in a row, rows
FINGER = (30, 0.5)
UNIT_FINGERS = (26, 24)
ROWS = 2

SCHEMATIC = "spice/eldrail_pass.spice"
TOP_LEVEL = "spice/eldrail.spice"
BENCH = "benches/pass_block.sp"
UNITS = "build/gds/pass_units"
OUT = "build/gds/eldrail_pass.gds"

# sheet and cut resistances at the typical corner
KIT_RESISTANCES = "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"

# average current limits at 90 C
KIT_CURRENTS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

NORMAL_CURRENT = 20e-3
SHORT_CURRENT = 60e-3

# drawing rules in use
RING_GAP = 0.3
STRIP_METAL1 = 0.29
STRIP_METAL2 = 0.4
VIA1_PITCH = 0.4
VIA2_PITCH = 0.4
VIA3_PITCH = 0.4
HALF_GAP = 0.4
RISER = 0.6
RISER_GAP = 1.0
TIE_GAP = 1.5
TIE = 0.29
STEP = 0.1

TAP, LICON, PSDM, NSDM = (65, 44), (66, 44), (94, 20), (93, 44)
LABELS = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}


def check_sizes(devices):
    width, length = FINGER
    assert set(devices) == {"xmp", "xsense"}, set(devices)
    for name, count in (("xmp", sum(UNIT_FINGERS) * ROWS), ("xsense", 1)):
        params = devices[name]["params"]
        assert params["w"] == width and params["l"] == length, name
        assert params.get("m", 1) == count and params.get("nf", 1) == 1, name


# contact and via resistances are per cut
def kit_resistances():
    text = open(os.path.expandvars(KIT_RESISTANCES)).read()
    values = {name: float(value) for name, value in re.findall(r"\+\s*(\w+)\s*=\s*([-\d.eE]+)", text)}
    return {"met1": values["rm1"], "met2": values["rm2"], "met3": values["rm3"], "met4": values["rm4"],
            "mcon": values["rcl1"], "via1": values["rcvia"], "via2": values["rcvia2"],
            "via3": values["rcvia3"]}


# metal limits per um of width and cut limits per cut, in A
def kit_currents():
    text = open(os.path.expandvars(KIT_CURRENTS)).read()
    limits = {}
    for layer, body in re.findall(r"^LAYER (\w+)$(.*?)^END \1$", text, re.S | re.M):
        found = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body)
        if found:
            limits[layer] = float(found.group(1)) * 1e-3
    return limits


# lumped straps beside the extracted block, as w and l of each res_generic_m4
def read_straps(path):
    return {name: (instance["params"]["w"], instance["params"]["l"])
            for name, instance in read_instances(path).items()
            if instance["model"] == "sky130_fd_pr__res_generic_m4"}


# nodes of a resistive line, each fed through a conductance from a plane held at 0 V and drained
# by a sink; returns the sink-weighted mean drop. The line is tridiagonal, so one sweep each way
# solves it
def line_drop(ohm_per_step, feed, sink):
    conductance = 1 / ohm_per_step
    diagonal = numpy.asarray(feed, dtype=float) + 2 * conductance
    diagonal[[0, -1]] -= conductance
    count = len(sink)
    upper, right = numpy.zeros(count), numpy.zeros(count)
    for node in range(count):
        pivot = diagonal[node] - (conductance * upper[node - 1] if node else 0)
        upper[node] = conductance / pivot
        right[node] = (sink[node] + (conductance * right[node - 1] if node else 0)) / pivot
    drop = numpy.zeros(count)
    drop[-1] = right[-1]
    for node in range(count - 2, -1, -1):
        drop[node] = right[node] + upper[node] * drop[node + 1]
    return float(drop @ sink / numpy.sum(sink))


def steps(bottom, top):
    return numpy.arange(bottom + STEP / 2, top, STEP)


def unit_geometry(cell, layout):
    def boxes(layer):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

    ring = next(db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged().each()).to_dtype(layout.dbu)
    metal = boxes(MET1)
    strips = sorted((shape for shape in metal if shape.height() > shape.width()), key=lambda shape: shape.left)
    pads = [shape for shape in metal if shape.height() < shape.width()]
    mcons = boxes(MCON)
    return {
        "outer": ring.bbox(),
        "strips": strips,
        "top": sorted((pad for pad in pads if pad.center().y > 0), key=lambda pad: pad.left),
        "bottom": sorted((pad for pad in pads if pad.center().y < 0), key=lambda pad: pad.left),
        "mcons": [sum(1 for cut in mcons if strip.contains(cut.center())) for strip in strips],
    }


class Pass:
    def __init__(self, cells):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("eldrail_pass")
        self.units = {}
        for name, cell_name in cells.items():
            self.layout.read(f"{UNITS}/{cell_name}.gds")
            cell = self.layout.cell(cell_name)
            self.units[name] = (cell, unit_geometry(cell, self.layout))
        self.sources, self.drains, self.source_cuts = [], [], []

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(min(left, right)), snap(min(bottom, top)),
                                              snap(max(left, right)), snap(max(bottom, top))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    # square cuts filling a rectangle at a pitch, centred in it; returns their centres
    def cuts(self, layer, size, pitch, left, bottom, right, top):
        columns = max(1, int((right - left - size) / pitch + 1e-6) + 1)
        rows = max(1, int((top - bottom - size) / pitch + 1e-6) + 1)
        x0 = (left + right - (columns - 1) * pitch) / 2
        y0 = (bottom + top - (rows - 1) * pitch) / 2
        centres = []
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                centres.append((x, y))
        return centres

    # a unit placed with its ring's lower left corner at x, y, with its shapes moved there
    def place(self, name, x, y):
        cell, geometry = self.units[name]
        shift = db.DVector(x - geometry["outer"].left, y - geometry["outer"].bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        placed = dict(geometry)
        placed["outer"] = geometry["outer"].moved(shift)
        for key in ("strips", "top", "bottom"):
            placed[key] = [shape.moved(shift) for shape in geometry[key]]
        return placed

    # rings stand RING_GAP apart, bridged with tap so that they form one well contact
    def bridge(self, first, second):
        if first.top < second.bottom:
            left, right = max(first.left, second.left), min(first.right, second.right)
            self.box(TAP, left, first.top - 0.1, right, second.bottom + 0.1)
            self.box(NSDM, left - 0.125, first.top - 0.1, right + 0.125, second.bottom + 0.1)
        else:
            bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
            self.box(TAP, first.right - 0.1, bottom, second.left + 0.1, top)
            self.box(NSDM, first.right - 0.1, bottom - 0.125, second.left + 0.1, top + 0.125)

    # widened met1 with a via1 column, and a met2 strip over it
    def strip(self, strip):
        x = strip.center().x
        self.box(MET1, x - STRIP_METAL1 / 2, strip.bottom, x + STRIP_METAL1 / 2, strip.top)
        self.box(MET2, x - STRIP_METAL2 / 2, strip.bottom, x + STRIP_METAL2 / 2, strip.top)
        self.cuts(VIA1, 0.15, VIA1_PITCH, x - 0.075, strip.bottom + 0.085, x + 0.075, strip.top - 0.085)

    # via2 column on a strip between two heights
    def strip_via2(self, strip, bottom, top):
        x = strip.center().x
        return self.cuts(VIA2, 0.2, VIA2_PITCH, x - 0.1, max(bottom + 0.065, strip.bottom + 0.085),
                         x + 0.1, min(top - 0.065, strip.top - 0.085))

    # a dummy's gate contacts and its outer strip join the first strip inside on met1, and the ring
    def end_plate(self, unit, side, ring=True):
        strips, outer_ring = unit["strips"], unit["outer"]
        sign = 1 if side == "left" else -1
        ring_x = outer_ring.left + 0.145 if side == "left" else outer_ring.right - 0.145
        outer, inner = (strips[0], strips[1]) if side == "left" else (strips[-1], strips[-2])
        edge = ring_x - sign * 0.115 if ring else outer.center().x - sign * STRIP_METAL1 / 2
        self.box(MET1, edge, outer.bottom, inner.center().x + sign * STRIP_METAL1 / 2, outer.top)
        end = 0 if side == "left" else -1
        top, bottom = unit["top"][end], unit["bottom"][end]
        cap_left, cap_right = (edge, top.right) if side == "left" else (top.left, edge)
        self.box(MET1, cap_left, outer.top, cap_right, top.top)
        self.box(MET1, cap_left, bottom.bottom, cap_right, outer.bottom)
        if ring:
            self.cuts(MCON, 0.17, 0.36, ring_x - 0.085, outer.bottom + 0.06, ring_x + 0.085, outer.top - 0.06)

    # a gate contact grows away from its finger far enough for a via1 onto the bar; returns the via's height
    def gate_via(self, pad, middle):
        outward = 1 if pad.center().y > middle else -1
        inner = pad.bottom if outward > 0 else pad.top
        outer = inner + outward * 0.4
        self.box(MET1, pad.left, inner, pad.right, outer)
        centre = snap((inner + outer) / 2)
        self.box(VIA1, pad.center().x - 0.075, centre - 0.075, pad.center().x + 0.075, centre + 0.075)
        return centre, outward

    def place_units(self):
        rows = []
        for index in range(ROWS):
            x, y = 0, rows[-1][0]["outer"].top + RING_GAP if rows else 0
            row = []
            for fingers in UNIT_FINGERS:
                row.append(self.place(fingers, x, y))
                x = row[-1]["outer"].right + RING_GAP
            for unit, neighbour in zip(row, row[1:]):
                self.bridge(unit["outer"], neighbour["outer"])
            rows.append(row)
        sense_width = self.units["sense"][1]["outer"].width()
        first = rows[0][0]["outer"]
        sense = self.place("sense", first.left - RING_GAP - sense_width, first.bottom)
        self.bridge(sense["outer"], first)
        outlines = [row[0]["outer"] + row[-1]["outer"] for row in rows]
        for lower, upper in zip(outlines, outlines[1:]):
            self.bridge(lower, upper)

        # strips, with the dummies, their outer strips and the rings on vin at both ends of a unit
        for unit in (unit for row in rows for unit in row):
            for strip in unit["strips"][1:-1]:
                self.strip(strip)
            self.end_plate(unit, "left")
            self.end_plate(unit, "right")

        # sense finger: source on strip 1, and the right dummy wholly on the drain, so that LVS drops it
        for strip in sense["strips"][1:]:
            self.strip(strip)
        self.end_plate(sense, "left")
        self.end_plate(sense, "right", ring=False)

        # source and drain halves: the lowest row sources in its lower half and the rows alternate,
        # so that neighbouring rows share one drain band or one source band on met3
        total = ROWS * sum(UNIT_FINGERS)
        source_bands, drain_band = [], None
        for index, (row, outline) in enumerate(zip(rows, outlines)):
            middle = outline.center().y
            lower = (row[0]["strips"][0].bottom, middle - HALF_GAP / 2)
            upper = (middle + HALF_GAP / 2, row[0]["strips"][0].top)
            source, drain = (lower, upper) if index % 2 == 0 else (upper, lower)
            for unit in row:
                strips = unit["strips"]
                for number, strip in enumerate(strips[1:-1], start=1):
                    share = (1 if number in (1, len(strips) - 2) else 2) / total
                    if number % 2 == 1:
                        self.sources.append((strip, self.strip_via2(strip, *source), share, unit["mcons"][number]))
                    else:
                        self.drains.append((strip, self.strip_via2(strip, *drain), share, unit["mcons"][number]))
            source_bands.append(source)
            drain_band = drain if drain_band is None else (min(drain_band[0], drain[0]), max(drain_band[1], drain[1]))
        self.rows, self.outlines, self.sense = rows, outlines, sense
        self.array = outlines[0] + outlines[-1]
        self.left = rows[0][0]["strips"][1].center().x - 0.6
        self.right = rows[0][-1]["strips"][-2].center().x + 0.6
        self.source_bands, self.drain_band = source_bands, drain_band

    # source bands on met3 under one met4 plane that reaches the top edge; the drain band leaves on
    # met3 at the right edge
    def straps(self, edges):
        for bottom, top in self.source_bands:
            self.box(MET3, self.left, bottom, self.right, top)
            self.source_cuts.append(self.cuts(VIA3, 0.2, VIA3_PITCH, self.left + 0.065, bottom + 0.065,
                                              self.right - 0.065, top - 0.065))
        plane = db.DBox(self.sense["outer"].left, self.array.bottom, self.array.right, edges.top)
        self.box(MET4, plane.left, plane.bottom, plane.right, plane.top)
        self.plane = plane
        bottom, top = self.drain_band
        self.box(MET3, self.left, bottom, edges.right, top)
        self.label(MET4, "vin", plane.center().x, edges.top - 0.5)
        self.label(MET3, "vout", edges.right - 0.5, (bottom + top) / 2)

        # sense source up to the plane, sense drain down to the bottom edge
        strips = self.sense["strips"]
        middle = self.sense["outer"].center().y
        x = strips[1].center().x
        self.box(MET3, x - 0.2, strips[1].bottom, x + 0.2, middle - HALF_GAP / 2)
        self.strip_via2(strips[1], strips[1].bottom, middle - HALF_GAP / 2)
        self.cuts(VIA3, 0.2, VIA2_PITCH, x - 0.1, strips[1].bottom + 0.06, x + 0.1, middle - HALF_GAP / 2 - 0.06)
        for strip in strips[2:]:
            self.strip_via2(strip, strip.bottom, middle - HALF_GAP / 2)
        left, right = strips[2].center().x - 0.2, strips[3].center().x + 0.2
        self.box(MET3, left, edges.bottom, right, middle - HALF_GAP / 2)
        self.label(MET3, "sense", (left + right) / 2, edges.bottom + 0.5)

    # gate bars along both ends of every row's fingers, joined at both ends of the rows by risers
    def gate(self):
        left = self.sense["outer"].left - RISER_GAP - RISER
        right = self.array.right + RISER_GAP + RISER
        heights = []
        units = [unit for row in self.rows for unit in row]
        for unit, pads in [(unit, unit["top"][1:-1] + unit["bottom"][1:-1]) for unit in units] + \
                [(self.sense, [self.sense["top"][1], self.sense["bottom"][1]])]:
            middle = unit["outer"].center().y
            for pad in pads:
                heights.append(self.gate_via(pad, middle))
        bars = {(centre - outward * 0.16, centre + outward * 0.36) for centre, outward in heights}
        for inner, outer in bars:
            self.box(MET2, left, inner, right, outer)
        low = min(min(bar) for bar in bars)
        high = max(max(bar) for bar in bars)
        for x in (left, right - RISER):
            self.box(MET2, x, low, x + RISER, high)

        return db.DBox(left, low, right, high)

    # gate port strap at the left edge, between the rows
    def gate_port(self, gate, edges):
        middle = (self.outlines[0].top + self.outlines[1].bottom) / 2
        self.box(MET3, edges.left, middle - 0.5, gate.left + RISER, middle + 0.5)
        self.cuts(VIA2, 0.2, VIA2_PITCH, gate.left + 0.1, middle - 0.4, gate.left + RISER - 0.1, middle + 0.4)
        self.label(MET3, "gate", edges.left + 0.5, middle)

    # p tap ring on vss around the well, clear of the gate risers
    def substrate(self, gate):
        well = db.DBox()
        for row in self.outlines + [self.sense["outer"]]:
            well += row.enlarged(0.33, 0.33)
        inner = well.enlarged(TIE_GAP, TIE_GAP) + gate.enlarged(0.5, 0.5)
        outer = inner.enlarged(TIE, TIE)
        for layer, margin in ((TAP, 0), (PSDM, -0.125), (LI, 0.06), (MET1, 0)):
            ring = db.Region(outer.enlarged(-margin, -margin).to_itype(self.layout.dbu))
            ring -= db.Region(inner.enlarged(margin, margin).to_itype(self.layout.dbu))
            self.top.shapes(self.layout.layer(*layer)).insert(ring)
        for left, bottom, right, top in [
                (outer.left + 0.3, outer.bottom, outer.right - 0.3, inner.bottom),
                (outer.left + 0.3, inner.top, outer.right - 0.3, outer.top),
                (outer.left, inner.bottom + 0.3, inner.left, inner.top - 0.3),
                (inner.right, inner.bottom + 0.3, outer.right, inner.top - 0.3)]:
            self.cuts(LICON, 0.17, 0.34, left + 0.06, bottom + 0.06, right - 0.06, top - 0.06)
            self.cuts(MCON, 0.17, 0.36, left + 0.06, bottom + 0.06, right - 0.06, top - 0.06)
        self.label(MET1, "vss", outer.center().x, outer.bottom + TIE / 2)
        return outer

    def draw(self):
        self.place_units()
        gate = self.gate()
        edges = self.substrate(gate)
        self.gate_port(gate, edges)
        self.straps(edges)
        self.layout.write(OUT)
        return edges

    # strips of met1 and met2 tied by via1, fed by their via2 column, each finger drawing evenly
    def strip_drops(self, strips, ohm):
        ohm_per_step = STEP / (STRIP_METAL1 / ohm["met1"] + STRIP_METAL2 / ohm["met2"])
        resistance = 0
        for strip, cuts, share, mcons in strips:
            heights = steps(strip.bottom, strip.top)
            feed = numpy.zeros(len(heights))
            for _, y in cuts:
                feed[numpy.argmin(abs(heights - y))] += 1 / ohm["via2"]
            drop = line_drop(ohm_per_step, feed, numpy.full(len(heights), 1 / len(heights)))
            resistance += share ** 2 * (drop + ohm["mcon"] / mcons)
        return resistance

    # source: the met4 plane from its top edge down to the source bands, via3 into the bands,
    # then the strips; the via3 arrays cover the bands, so the bands carry no current sideways
    def source_resistance(self, ohm):
        plane = self.plane
        heights = steps(plane.bottom, plane.top)
        feed = numpy.zeros(len(heights))
        feed[-1] = 1e9
        sink = numpy.zeros(len(heights))
        share = 1 / len(self.source_bands)
        for bottom, top in self.source_bands:
            inside = (heights > bottom) & (heights < top)
            sink[inside] += share / inside.sum()
        resistance = line_drop(ohm["met4"] * STEP / plane.width(), feed, sink)
        resistance += sum(share ** 2 * ohm["via3"] / len(cuts) for cuts in self.source_cuts)
        return resistance + self.strip_drops(self.sources, ohm)

    # drain: the strips, then the met3 band sideways to its right edge
    def drain_resistance(self, ohm, edges):
        bottom, top = self.drain_band
        places = steps(self.left, edges.right)
        feed = numpy.zeros(len(places))
        feed[-1] = 1e9
        sink = numpy.zeros(len(places))
        for strip, _, share, _ in self.drains:
            sink[numpy.argmin(abs(places - strip.center().x))] += share
        resistance = line_drop(ohm["met3"] * STEP / (top - bottom), feed, sink)
        return resistance + self.strip_drops(self.drains, ohm)

    # largest share of the kit's average current limits that a current through the straps takes
    def current_loads(self, current, limits):
        loads = {}
        for name, strips in (("source", self.sources), ("drain", self.drains)):
            for strip, cuts, share, mcons in strips:
                share *= current
                loads[f"{name} strip"] = max(loads.get(f"{name} strip", 0), share / (
                    STRIP_METAL1 * limits["met1"] + STRIP_METAL2 * limits["met2"]))
                loads["via2"] = max(loads.get("via2", 0), share / len(cuts) / limits["via2"])
                loads["via1"] = max(loads.get("via1", 0), share / int(strip.height() / VIA1_PITCH) / limits["via"])
                loads["mcon"] = max(loads.get("mcon", 0), share / mcons / limits["mcon"])
        loads["via3"] = max(current / len(self.source_cuts) / len(cuts) / limits["via3"] for cuts in self.source_cuts)
        loads["met4 plane"] = current / self.plane.width() / limits["met4"]
        loads["met3 drain band"] = current / (self.drain_band[1] - self.drain_band[0]) / limits["met3"]
        return loads


def main():
    check_sizes(read_instances(SCHEMATIC))
    width, length = FINGER
    fingers = {count: count + 2 for count in UNIT_FINGERS}
    fingers["sense"] = 3
    cells = {name: f"eldrail_pfet_w{width:g}_l{length:g}_nf{count}".replace(".", "p") for name, count in fingers.items()}
    write_units({cells[name]: ("pfet_g5v0d10v5", {"w": width, "l": length, "nf": count, "guard": 1})
                 for name, count in fingers.items()}, UNITS)
    block = Pass(cells)
    edges = block.draw()
    ohm = kit_resistances()
    computed = {"rstrap_source": block.source_resistance(ohm), "rstrap_drain": block.drain_resistance(ohm, edges)}
    for name, resistance in computed.items():
        print(f"{name} = {resistance * 1e3:.1f} mohm, {resistance * NORMAL_CURRENT * 1e3:.2f} mV at "
              f"{NORMAL_CURRENT * 1e3:g} mA")
    limits = kit_currents()
    for current in (NORMAL_CURRENT, SHORT_CURRENT):
        loads = block.current_loads(current, limits)
        worst = max(loads, key=loads.get)
        print(f"at {current * 1e3:g} mA the straps take at most {loads[worst]:.0%} of the average current limit ({worst})")
    assert max(block.current_loads(NORMAL_CURRENT, limits).values()) < 1

    # the top level's lumped straps at res_generic_m4's typical sheet resistance, and the bench's copies
    straps = read_straps(TOP_LEVEL)
    for name, resistance in computed.items():
        strap_width, strap_length = straps[name]
        drawn = ohm["met4"] * strap_length / strap_width
        assert abs(drawn - resistance) < 0.01 * resistance, (
            f"{name}: {drawn * 1e3:.1f} mohm in {TOP_LEVEL}, {resistance * 1e3:.1f} mohm drawn; "
            f"l = {resistance * strap_width / ohm['met4']:.2f} for w = {strap_width:g}")
    for name, size in read_straps(BENCH).items():
        side = "rstrap_source" if "source" in name else "rstrap_drain"
        assert size == straps[side], f"{name} in {BENCH} differs from {side} in {TOP_LEVEL}"
    print(f"block {edges.width():.2f} x {edges.height():.2f} um")


if __name__ == "__main__":
    main()

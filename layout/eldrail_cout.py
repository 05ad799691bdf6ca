import klayout.db as db

from units import read_instances, write_units

SCHEMATIC = "spice/eldrail_cout.spice"
UNITS = "build/gds/units"
OUT = "build/gds/eldrail_cout.gds"
COLUMNS = 8

# magic counts the top contacts' met4 over the bottom plate as wiring to vss, 1.1 pF with the
# contacts on a fifth of each plate and 1.5 pF on 30%, and the high cap corner leaves the array
# under 2.5 pF for wiring, so the contacts stay narrow (percent)
CONTACT = 20

# drawing rules in use
GAP = 1.2
BUS = 16.0
BUS_GAP = 2.0
SKIRT = 16.0

# typical sheet and via resistances of the kit's rescap parameters (rm3, rm4 in ohm a square,
# rcvia3 in ohm a via)
RM3 = 0.047
RM4 = 0.047
RCVIA3 = 3.41

MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
MET3_LABEL, MET4_LABEL = (70, 5), (71, 5)


def read_units():
    for instance in read_instances(SCHEMATIC).values():
        if instance["model"] == "sky130_fd_pr__cap_mim_m3_1":
            return instance["params"]["w"], int(instance["params"]["m"])


class Array:
    def __init__(self, side, count):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("eldrail_cout")
        self.rows = count // COLUMNS
        assert self.rows * COLUMNS == count
        self.unit = self.load(side)

    def load(self, side):
        name = f"eldrail_mim_{side:g}_c{CONTACT}".replace(".", "p")
        write_units({name: ("cap_mim_m3_1", {"w": side, "l": side, "ccov": CONTACT})}, UNITS)
        self.layout.read(f"{UNITS}/{name}.gds")
        return self.layout.cell(name)

    def shapes(self, layer):
        region = db.Region(self.unit.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def draw(self):
        plate = self.shapes(MET3)[0]
        contact = min(self.shapes(MET4), key=lambda shape: shape.left)
        self.vias = sum(1 for via in self.shapes(VIA3) if contact.contains(via.center()))
        self.pitch = db.DVector(plate.width() + GAP, plate.height() + GAP)
        self.size = (COLUMNS * self.pitch.x - GAP, self.rows * self.pitch.y - GAP)
        width, height = self.size

        # units, with the bottom plates joined into one met3 sheet that leaves at the upper edge
        for column in range(COLUMNS):
            for row in range(self.rows):
                x, y = column * self.pitch.x - plate.left, row * self.pitch.y - plate.bottom
                self.top.insert(db.DCellInstArray(self.unit.cell_index(), db.DTrans(x, y)))
        self.box(MET3, 0, 0, width, height + SKIRT)

        # top plates strapped column by column down to a met4 bus along the lower edge, which has
        # no met3 under it
        self.strap = contact.width()
        self.columns = [column * self.pitch.x + contact.center().x - plate.left for column in range(COLUMNS)]
        self.contact_y = contact.center().y - plate.bottom
        bus_top = -BUS_GAP
        for x in self.columns:
            self.box(MET4, x - self.strap / 2, bus_top - BUS, x + self.strap / 2,
                     (self.rows - 1) * self.pitch.y + contact.top - plate.bottom)
        self.box(MET4, 0, bus_top - BUS, width, bus_top)

        # pins halfway along their edges
        self.label(MET4_LABEL, "vout", width / 2, bus_top - BUS / 2)
        self.label(MET3_LABEL, "vss", width / 2, height + SKIRT / 2)
        self.layout.write(OUT)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    # series resistance at low frequency: every unit draws 1/n of the current, so each wire of a tree
    # that feeds k units adds its resistance times (k/n)^2. Each edge is (node, node nearer the pin)
    def tree(self, edges):
        parent = {node: (upper, ohms) for node, upper, ohms in edges}
        carried = dict.fromkeys(parent, 0.0)
        units = [node for node in parent if isinstance(node[0], int)]
        for unit in units:
            node = unit
            while node in parent:
                carried[node] += 1 / len(units)
                node = parent[node][0]
        return sum(ohms * carried[node] ** 2 for node, (_, ohms) in parent.items())

    def bus(self, name, ohms):
        middle = COLUMNS // 2
        edges = []
        for column in range(COLUMNS):
            toward = column + 1 if column < middle - 1 else column - 1 if column > middle else None
            edges.append(((name, column), (name, toward) if toward is not None else "pin",
                          ohms if toward is not None else ohms / 2))
        return edges

    def resistance(self):
        # vout: each column strap down to the bus, the bus to the pin halfway along it
        edges = self.bus("bus", RM4 * self.pitch.x / BUS)
        for column in range(COLUMNS):
            for row in range(1, self.rows):
                edges.append(((column, row), (column, row - 1), RM4 * self.pitch.y / self.strap))
            run = self.contact_y + BUS_GAP + BUS / 2
            edges.append(((column, 0), ("bus", column), RM4 * run / self.strap))
        strap = self.tree(edges)
        via = RCVIA3 / self.vias / (COLUMNS * self.rows)

        # vss: the met3 sheet as one strip a column up to the skirt, which drops the sideways paths
        # and so reads high
        edges = self.bus("skirt", RM3 * self.pitch.x / SKIRT)
        for column in range(COLUMNS):
            for row in range(self.rows - 1):
                edges.append(((column, row), (column, row + 1), RM3 * self.pitch.y / self.pitch.x))
            run = (self.pitch.y + SKIRT) / 2
            edges.append(((column, self.rows - 1), ("skirt", column), RM3 * run / self.pitch.x))
        sheet = self.tree(edges)
        return strap, via, sheet


def main():
    side, count = read_units()
    array = Array(side, count)
    array.draw()
    strap, via, sheet = array.resistance()
    width, height = array.size
    print(f"eldrail_cout: {count} units of {side:g} um, {width:.1f} x {height:.1f} um of plates")
    print(f"series resistance {1000 * (strap + via + sheet):.1f} mohm: vout straps {1000 * strap:.1f}, "
          f"top contacts {1000 * via:.2f} ({array.vias} vias a unit), vss sheet {1000 * sheet:.1f}")
    print(f"rm4 {RM4}, rm3 {RM3} ohm/sq, rcvia3 {RCVIA3} ohm, typical, from the kit's rescap parameters")


if __name__ == "__main__":
    main()

import pathlib
import sys

import klayout.db as db

TAP = (65, 44)
POLY = (66, 20)
DIFF = (65, 20)
LICON = (66, 44)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET3_LABEL = (70, 5)
VIA2 = (69, 44)
VIA3 = (70, 44)
MET4 = (71, 20)

SIDES = ("bottom", "right", "top", "left")


class Cell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        if self.cell is None:
            sys.exit(f"cell_faults: no cell {name} in {path}")
        self.cell.flatten(True)
        self.um = 1 / self.layout.dbu

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def delete_inside(self, layer, area):
        doomed = [shape for shape in self.shapes(layer).each()
                  if not shape.is_text() and (db.Region(shape.polygon) - area).is_empty()]
        for shape in doomed:
            self.shapes(layer).erase(shape)
        return len(doomed)

    def box(self, layer, x0, y0, x1, y1):
        self.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def labels(self):
        found = {}
        for shape in self.shapes(MET3_LABEL).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_pos
        return found

    def write(self, path):
        self.layout.write(str(path))


# RINGS AND STRIP

def rings(cell):
    """Tap rings as (hull box, hole box), innermost first."""
    found = []
    for polygon in cell.region(TAP).each():
        if polygon.holes():
            hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            found.append((polygon.bbox(), hole))
    return sorted(found, key=lambda ring: ring[0].area())


def side_box(ring, side):
    hull, hole = ring
    return {
        "bottom": db.Box(hull.left, hull.bottom, hull.right, hole.bottom),
        "top": db.Box(hull.left, hole.top, hull.right, hull.top),
        "left": db.Box(hull.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, hull.right, hole.top),
    }[side]


def remove_strip(cell):
    # The strip's tap and licon go, its li1, mcon and met1 stay.
    _, hole = rings(cell)[0]
    strip = cell.region(TAP).inside(db.Region(hole))
    if strip.is_empty():
        sys.exit("cell_faults: no tap strip inside the inner ring")
    cell.delete_inside(LICON, strip)
    cell.delete_inside(TAP, strip)


def remove_side_mcon(cell, index, side):
    if not cell.delete_inside(MCON, db.Region(side_box(rings(cell)[index], side))):
        sys.exit(f"cell_faults: no mcon on the {side} side of ring {index}")


# NETS

def bus_levels(cell, net):
    """y of each metal2 bus of a net, from the via2 cuts on its metal3 spine."""
    x = cell.labels()[net].x
    return sorted({cut.bbox().center().y for cut in cell.region(VIA2).each()
                   if cut.bbox().left <= x <= cut.bbox().right})


def short(cell, first, second):
    # via3 on both spines and a metal4 strap between them
    labels = cell.labels()
    a, b = labels[first], labels[second]
    half = round(0.1 * cell.um)
    width = round(0.3 * cell.um)
    for point in (a, b):
        cell.square(VIA3, point.x, point.y, half)
        cell.square(MET4, point.x, point.y, width)
    cell.box(MET4, a.x, a.y - width, b.x, a.y + width)
    cell.box(MET4, b.x - width, a.y, b.x + width, b.y)


def move_gates(cell, net, target):
    """Puts the two middle gates of the net in each row on the target's bus instead.

    The gates of a net lie mirrored about the middle of each row, so the two middle ones
    leave the centroid where it was, and the row ends keep their gates for the dummy check.
    Each gate loses the via1 from its metal1 stub to its gate bus and gets a metal1 line
    along the gate to a via1 on the target bus."""
    gate_x = {gate.bbox().center().x for gate in (cell.region(POLY) & cell.region(DIFF)).each()}
    levels = bus_levels(cell, net)
    targets = bus_levels(cell, target)
    if len(levels) != 2 or len(targets) != 2:
        sys.exit(f"cell_faults: {net} and {target} need one bus in each of the two rows")

    # both lists run from the lower row up
    half = round(0.13 * cell.um)
    for row, (level, target_y) in enumerate(zip(levels, targets)):
        vias = sorted((cut for cut in cell.region(VIA1).each()
                       if cut.bbox().center().y == level and cut.bbox().center().x in gate_x),
                      key=lambda cut: cut.bbox().center().x)
        if len(vias) < 2:
            sys.exit(f"cell_faults: row {row + 1} has {len(vias)} gates on {net}")
        middle = len(vias) // 2
        for via in vias[middle - 1:middle + 1]:
            centre = via.bbox().center()
            cell.delete_inside(VIA1, db.Region(via))
            cell.box(MET1, centre.x - half, target_y - half, centre.x + half, centre.y)
            cell.square(VIA1, centre.x, target_y, round(0.075 * cell.um))


# FAULTS

def write_faults(gds, name, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def fault(label, change):
        cell = Cell(gds, name)
        change(cell)
        cell.write(folder / f"{label}.gds")

    fault("no_strip", remove_strip)
    for index in range(len(rings(Cell(gds, name)))):
        for side in SIDES:
            fault(f"ring{index}_{side}_no_mcon", lambda cell: remove_side_mcon(cell, index, side))
    fault("inp_dinn_short", lambda cell: short(cell, "inp", "dinn"))
    fault("inp_gates_on_dinn", lambda cell: move_gates(cell, "inp", "dinn"))
    fault("inn_gates_on_dinp", lambda cell: move_gates(cell, "inn", "dinp"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: cell_faults.py GDS CELL FOLDER")
    write_faults(*sys.argv[1:])

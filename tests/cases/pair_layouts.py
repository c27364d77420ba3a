import pathlib
import random
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)

PITCH_X = 4.0
PITCH_Y = 8.0
DIFF_W = 3.0
DIFF_H = 2.0
GATE_X = 1.25  # poly left edge inside the unit
GATE_L = 0.5
CONTACT = 0.17
RING_W = 0.6
RING_SPACE = 1.5

# Row 0 pads sit below the array and row 1 pads above it, so every pad row gets its own bus.
PAD_Y = {(0, "A"): -1.5, (0, "B"): -3.0, (1, "A"): 11.5, (1, "B"): 13.0}


class Writer:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def contact_stack(self, x, y, to_met1):
        self.square(LICON, x, y, CONTACT)
        self.square(LI, x, y, 0.5)
        if to_met1:
            self.square(MCON, x, y, CONTACT)

    def write(self, path):
        self.layout.write(str(path))


# UNITS AND DUMMIES

def draw_unit(writer, kind, row, slot, shift):
    x0 = slot * PITCH_X + shift[0]
    y0 = row * PITCH_Y + shift[1]
    writer.box(DIFF, x0, y0, x0 + DIFF_W, y0 + DIFF_H)
    gate_left = x0 + GATE_X
    gate_right = gate_left + GATE_L
    centre = (gate_left + gate_right) / 2

    if kind == "D":
        writer.box(POLY, gate_left, y0 - 0.5, gate_right, y0 + DIFF_H + 0.9)
        return

    pad_y = PAD_Y[(row, kind)] + shift[1]
    if row == 0:
        writer.box(POLY, gate_left, pad_y - 0.25, gate_right, y0 + DIFF_H + 0.5)
    else:
        writer.box(POLY, gate_left, y0 - 0.5, gate_right, pad_y + 0.25)
    writer.box(POLY, centre - 0.4, pad_y - 0.25, centre + 0.4, pad_y + 0.25)
    writer.contact_stack(centre, pad_y, to_met1=True)


def draw_dummy_tie(writer, row, slot, left, ring_edge):
    # Dummy poly leaves the unit through an arm above its diff and is tied to the inner ring on li1.
    x0 = slot * PITCH_X
    arm_y = row * PITCH_Y + DIFF_H + 0.7
    gate_left = x0 + GATE_X
    end = ring_edge + 0.5 if left else ring_edge - 0.5
    writer.box(POLY, gate_left if left else gate_left + GATE_L, arm_y - 0.2, end, arm_y + 0.2)
    writer.square(LICON, end, arm_y, CONTACT)
    writer.box(LI, end, arm_y - 0.25, ring_edge, arm_y + 0.25)


# TAP RINGS

def frame(x1, y1, x2, y2, width):
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def draw_ring(writer, ring, inner):
    x1, y1, x2, y2 = inner
    sides = frame(x1, y1, x2, y2, RING_W)

    if ring.get("tap", True):
        implant = PSDM if ring["type"] == "p" else NSDM
        for side in frame(x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125, RING_W + 0.25):
            writer.box(implant, *side)
        gap = ring.get("gap", 0.0)
        for index, side in enumerate(sides):
            if index == 1 and gap > 0:
                cut = round((x1 + x2) / 2 + 0.7, 3)
                writer.box(TAP, side[0], side[1], cut, side[3])
                writer.box(TAP, cut + gap, side[1], side[2], side[3])
            else:
                writer.box(TAP, *side)

    for side in sides:
        writer.box(LI, *side)
        writer.box(MET1, *side)

    middle = RING_W / 2
    for x in frange(x1, x2, 2.0):
        for y in (y1 - middle, y2 + middle):
            if ring.get("tap", True):
                writer.square(LICON, x, y, CONTACT)
            writer.square(MCON, x, y, CONTACT)
    for y in frange(y1, y2, 2.0):
        for x in (x1 - middle, x2 + middle):
            if ring.get("tap", True):
                writer.square(LICON, x, y, CONTACT)
            writer.square(MCON, x, y, CONTACT)

    label_layer = ring.get("label_layer", MET1_LABEL)
    if label_layer == MET1_PIN:
        writer.box(MET1_PIN, x1 - RING_W, y1 + 1.0, x1, y1 + 1.6)
    writer.text(label_layer, ring["net"], x1 - middle, y1 + 1.3)


def frange(start, stop, step):
    count = int((stop - start) // step)
    spare = (stop - start) - count * step
    return [round(start + spare / 2 + step * index, 3) for index in range(count + 1)]


# PAIR CELL

def pair_cell(path, rows, device="n", rings=(("p", "vss"),), shift=None, labels=("inp", "inn"),
              extra_label=None):
    shift = shift or {}
    rings = [ring if isinstance(ring, dict) else {"type": ring[0], "net": ring[1]} for ring in rings]
    writer = Writer("pair")
    slots = len(rows[0])
    right = slots * PITCH_X - (PITCH_X - DIFF_W)

    for row, pattern in enumerate(rows):
        for slot, kind in enumerate(pattern):
            if kind != ".":
                draw_unit(writer, kind, row, slot, shift.get((row, slot), (0.0, 0.0)))

    # buses and straps
    strap_a = -2.0
    strap_b = right + 1.0
    for row in (0, 1):
        writer.box(MET1, strap_a - 0.25, PAD_Y[(row, "A")] - 0.25, right + 0.25, PAD_Y[(row, "A")] + 0.25)
        writer.box(MET1, strap_a + 0.75, PAD_Y[(row, "B")] - 0.25, strap_b + 0.25, PAD_Y[(row, "B")] + 0.25)
    writer.box(MET1, strap_a - 0.25, PAD_Y[(0, "A")] - 0.25, strap_a + 0.25, PAD_Y[(1, "A")] + 0.25)
    writer.box(MET1, strap_b - 0.25, PAD_Y[(0, "B")] - 0.25, strap_b + 0.25, PAD_Y[(1, "B")] + 0.25)
    if "inp" in labels:
        writer.text(MET1_LABEL, "inp", strap_a, 5.0)
    if "inn" in labels:
        writer.box(MET1_PIN, strap_b - 0.25, 4.75, strap_b + 0.25, 5.25)
        writer.text(MET1_PIN, "inn", strap_b, 5.0)

    # rings, innermost first
    inner = (-4.0, -4.5, right + 3.0, 14.5)
    first_inner = inner
    for ring in rings:
        draw_ring(writer, ring, inner)
        grow = RING_W + RING_SPACE
        inner = (inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)

    for row, pattern in enumerate(rows):
        if pattern[0] == "D":
            draw_dummy_tie(writer, row, 0, True, first_inner[0])
        if pattern[-1] == "D":
            draw_dummy_tie(writer, row, slots - 1, False, first_inner[2])

    implant = NSDM if device == "n" else PSDM
    writer.box(implant, -0.5, -0.5, right + 0.5, PITCH_Y + DIFF_H + 0.5)
    if device == "p":
        margin = RING_W + 0.5
        writer.box(NWELL, first_inner[0] - margin, first_inner[1] - margin,
                   first_inner[2] + margin, first_inner[3] + margin)

    if extra_label:
        x, y = inner[0] - 3.0, inner[1]
        writer.box(MET1, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        writer.text(MET1_LABEL, extra_label, x, y)

    writer.write(path)


# CASES

CLEAN = ["DABBA.D", "DBAAB.D"]
PMOS_RINGS = [{"type": "n", "net": "well", "label_layer": LI_LABEL},
              {"type": "p", "net": "vss", "label_layer": MET1_PIN}]


def write_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    pair_cell(folder / "nmos_clean.gds", CLEAN)
    pair_cell(folder / "pmos_clean.gds", CLEAN, device="p", rings=PMOS_RINGS)
    pmos_no_inner = [dict(PMOS_RINGS[0], tap=False), PMOS_RINGS[1]]
    pair_cell(folder / "pmos_no_inner.gds", CLEAN, device="p", rings=pmos_no_inner)

    pair_cell(folder / "ring_gap.gds", CLEAN, rings=[{"type": "p", "net": "vss", "gap": 0.005}])
    pair_cell(folder / "ring_wrong_type.gds", CLEAN, rings=[("n", "vss")])
    pair_cell(folder / "ring_wrong_net.gds", CLEAN, rings=[("p", "tail")], extra_label="vss")

    pair_cell(folder / "b_moved.gds", ["DABBA.D", "DBAA.BD"])
    pair_cell(folder / "a_moved.gds", ["DABB.AD", "DBAAB.D"])
    pair_cell(folder / "shift_one_step.gds", CLEAN, shift={(0, 1): (0.020, 0.0)})
    pair_cell(folder / "shift_two_steps.gds", CLEAN, shift={(0, 1): (0.040, 0.0)})
    pair_cell(folder / "shift_two_steps_y.gds", CLEAN, shift={(1, 1): (0.0, 0.040)})

    pair_cell(folder / "label_missing.gds", CLEAN, labels=("inp",))

    clean = (folder / "nmos_clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(clean[: len(clean) // 2])
    noise = random.Random(1)
    (folder / "noise.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    (folder / "empty.gds").write_bytes(b"")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pair_layouts.py FOLDER")
    write_cases(sys.argv[1])

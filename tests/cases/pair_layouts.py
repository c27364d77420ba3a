import math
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
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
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
RING_PITCH = 0.34  # licon and mcon pitch along the ring, as the kit's ring generator draws it
CUT = 0.2  # li1 or met1 cut across a ring side

# Row 0 pads sit below the array and row 1 pads above it, so every pad row gets its own bus.
# Lower-case units are A or B devices whose gates were moved onto a third bus, next to the array.
PAD_Y = {(0, "A"): -1.5, (0, "B"): -3.0, (1, "A"): 11.5, (1, "B"): 13.0}
MOVED_Y = {0: -0.75, 1: PITCH_Y + DIFF_H + 0.75}

# Sides of the ring centre line in path order, counterclockwise from the lower left
PATH_SIDES = ("bottom", "right", "top", "left")

# A cut beside each row opens both loops that the ring and the tap strip form.
ROW_MIDDLES = (DIFF_H / 2, PITCH_Y + DIFF_H / 2)


def snap(value):
    return round(value / 0.005) * 0.005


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

    pad_y = (MOVED_Y[row] if kind in "ab" else PAD_Y[(row, kind)]) + shift[1]
    if row == 0:
        writer.box(POLY, gate_left, pad_y - 0.25, gate_right, y0 + DIFF_H + 0.5)
    else:
        writer.box(POLY, gate_left, y0 - 0.5, gate_right, pad_y + 0.25)
    writer.box(POLY, centre - 0.4, pad_y - 0.25, centre + 0.4, pad_y + 0.25)
    writer.contact_stack(centre, pad_y, to_met1=True)


def draw_dummy_tie(writer, row, slot, left, ring_edge, shift):
    # Dummy poly leaves the unit through an arm above its diff and is tied to the inner ring on li1.
    x0 = slot * PITCH_X + shift[0]
    arm_y = row * PITCH_Y + shift[1] + DIFF_H + 0.7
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


def cut_side(side, index, heights):
    """The right side of a frame split at each of the given heights, other sides unchanged."""
    if index != 3:
        return [side]
    pieces = []
    bottom = side[1]
    for height in sorted(heights):
        pieces.append((side[0], bottom, side[2], height - CUT / 2))
        bottom = height + CUT / 2
    return pieces + [(side[0], bottom, side[2], side[3])]


def ring_path(x1, y1, x2, y2):
    """Corners of the ring centre line, counterclockwise from the lower left."""
    half = RING_W / 2
    return [(x1 - half, y1 - half), (x2 + half, y1 - half), (x2 + half, y2 + half), (x1 - half, y2 + half)]


def contact_positions(corners, gaps, bare):
    """Positions of the ring contacts along the centre line, from its start, none on the bare sides."""
    lengths = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(corners, corners[1:] + corners[:1])]
    perimeter = sum(lengths)
    positions = []
    start = 0.0
    for side, length in zip(PATH_SIDES, lengths):
        count = math.ceil(length / RING_PITCH)
        if side not in bare:
            positions += [start + length * step / count for step in range(count)]
        start += length

    # Each gap is a licon-free stretch with a contact edge exactly at both of its ends.
    half = CONTACT / 2
    for gap_start, gap_length in gaps:
        offsets = [(position, (position - gap_start) % perimeter) for position in positions]
        positions = [position for position, offset in offsets if gap_length + half <= offset <= perimeter - half]
        positions += [(gap_start - half) % perimeter, (gap_start + gap_length + half) % perimeter]
    return positions


def point_on(corners, position):
    for first, second in zip(corners, corners[1:] + corners[:1]):
        length = abs(second[0] - first[0]) + abs(second[1] - first[1])
        if position <= length:
            fraction = position / length
            return first[0] + (second[0] - first[0]) * fraction, first[1] + (second[1] - first[1]) * fraction
        position -= length
    return corners[0]


def draw_ring(writer, ring, inner):
    x1, y1, x2, y2 = inner
    sides = frame(x1, y1, x2, y2, RING_W)
    has_tap = ring.get("tap", True)

    if has_tap:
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
        if "dent" in ring:
            right, bottom, top = ring["dent"]
            for wall in ((x1, bottom - RING_W, right + RING_W, bottom), (right, bottom - RING_W, right + RING_W, top),
                         (x1, top, right + RING_W, top + RING_W)):
                writer.box(TAP, *wall)
                writer.box(implant, *wall)

    cuts = ring.get("cut", ())
    heights = ring.get("cut_at", ROW_MIDDLES)
    for index, side in enumerate(sides):
        for layer, name in ((LI, "li1"), (MET1, "met1")):
            for piece in cut_side(side, index, heights) if name in cuts else [side]:
                writer.box(layer, *piece)

    corners = ring_path(*inner)
    bare = ring.get("bare", ())
    if has_tap:
        for position in contact_positions(corners, ring.get("licon_gaps", ()), bare):
            x, y = point_on(corners, position)
            writer.square(LICON, snap(x), snap(y), CONTACT)
    mcon_bare = tuple(bare) + tuple(ring.get("mcon_bare", ()))
    for position in contact_positions(corners, ring.get("mcon_gaps", ()), mcon_bare):
        x, y = point_on(corners, position)
        writer.square(MCON, snap(x), snap(y), CONTACT)

    middle = RING_W / 2
    label_layer = ring.get("label_layer", MET1_LABEL)
    if label_layer == MET1_PIN:
        writer.box(MET1_PIN, x1 - RING_W, y1 + 1.0, x1, y1 + 1.6)
    writer.text(label_layer, ring["net"], x1 - middle, y1 + 1.3)


def draw_strip(writer, kind, inner, slots, options):
    """Tap strip between the rows, clear of the ring tap and joined to the ring on li1 and met1.

    Its contacts keep off the gate columns, where a strip moved onto a row would meet poly."""
    x1, _, x2, _ = inner
    bottom = options.get("bottom", (PITCH_Y + DIFF_H) / 2 - RING_W / 2)
    top = bottom + RING_W
    left = options.get("left", x1 + 0.5)
    right = options.get("right", x2 - 0.5)
    split = options.get("split", 0.0)
    if split:
        cut = (left + right) / 2
        writer.box(TAP, left, bottom, cut - split / 2, top)
        writer.box(TAP, cut + split / 2, bottom, right, top)
    else:
        writer.box(TAP, left, bottom, right, top)
    writer.box(PSDM if kind == "p" else NSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    middle = (bottom + top) / 2
    for layer in (LI, MET1):
        writer.box(layer, x1 - RING_W, middle - 0.15, x2 + RING_W, middle + 0.15)

    half = CONTACT / 2
    columns = [(slot * PITCH_X + GATE_X - 0.2 - half, slot * PITCH_X + GATE_X + GATE_L + 0.2 + half)
               for slot in range(slots)]
    positions = [x for x in frange(left + 0.3, right - 0.3, RING_PITCH)
                 if not any(low < x < high for low, high in columns)]
    # Each gap is a licon-free stretch with a contact edge exactly at both of its ends.
    for start, length in options.get("licon_gaps", ()):
        positions = [x for x in positions if x + half <= start or x - half >= start + length]
        positions += [start - half, start + length + half]
    for x in positions:
        writer.square(LICON, x, middle, CONTACT)
        writer.square(MCON, x, middle, CONTACT)


def frange(start, stop, step):
    count = int((stop - start) // step)
    spare = (stop - start) - count * step
    return [round(start + spare / 2 + step * index, 3) for index in range(count + 1)]


# PAIR CELL

def pair_cell(path, rows, device="n", rings=(("p", "vss"),), shift=None, labels=("inp", "inn"),
              extra_label=None, bridge=False, strip=True, moved_net="dinn", ports=(), joined=()):
    """A pair cell. strip is True, False or a dict of draw_strip options; ports are extra
    labelled pads outside the rings, and joined names pairs of nets wired together."""
    shift = shift or {}
    rings = [ring if isinstance(ring, dict) else {"type": ring[0], "net": ring[1]} for ring in rings]
    writer = Writer("pair")
    slots = max(len(pattern) for pattern in rows)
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

    # The straps go up to met2 when a tap strip crosses the array on met1.
    strap_layer, label_layer, pin_layer = (MET2, MET2_LABEL, MET2_PIN) if strip else (MET1, MET1_LABEL, MET1_PIN)
    writer.box(strap_layer, strap_a - 0.25, PAD_Y[(0, "A")] - 0.25, strap_a + 0.25, PAD_Y[(1, "A")] + 0.25)
    writer.box(strap_layer, strap_b - 0.25, PAD_Y[(0, "B")] - 0.25, strap_b + 0.25, PAD_Y[(1, "B")] + 0.25)
    if strip:
        for x, kind in ((strap_a, "A"), (strap_b, "B")):
            for row in (0, 1):
                writer.square(VIA1, x, PAD_Y[(row, kind)], CONTACT)
    if "inp" in labels:
        writer.text(label_layer, "inp", strap_a, 5.0)
    if "inn" in labels:
        writer.box(pin_layer, strap_b - 0.25, 4.75, strap_b + 0.25, 5.25)
        writer.text(pin_layer, "inn", strap_b, 5.0)
    if bridge:
        writer.box(strap_layer, strap_a, 4.85, strap_b, 5.15)

    # bus of the moved gates
    for row, pattern in enumerate(rows):
        if any(kind in "ab" for kind in pattern):
            writer.box(MET1, 0.0, MOVED_Y[row] - 0.25, right, MOVED_Y[row] + 0.25)
            writer.text(MET1_LABEL, moved_net, right - 0.5, MOVED_Y[row])

    # rings, innermost first
    inner = (-4.0, -4.5, right + 3.0, 14.5)
    first_inner = inner
    for ring in rings:
        draw_ring(writer, ring, inner)
        grow = RING_W + RING_SPACE
        inner = (inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)

    if strip:
        draw_strip(writer, rings[0]["type"], first_inner, slots, strip if isinstance(strip, dict) else {})

    # Ports on the strap layer left of the rings, at the height of the strap labels
    pads = {"inp": (strap_a, 5.0), "inn": (strap_b, 5.0)}
    for index, name in enumerate(ports):
        x = inner[0] - 3.0 - 2.0 * index
        writer.box(strap_layer, x - 0.5, 4.5, x + 0.5, 5.5)
        writer.text(label_layer, name, x, 5.0)
        pads[name] = (x, 5.0)
    for first, second in joined:
        (xa, y), (xb, _) = pads[first], pads[second]
        writer.box(strap_layer, xa, y - 0.15, xb, y + 0.15)

    # Dummies before the first active unit of a row tie to the left ring side, the others to the right one.
    for row, pattern in enumerate(rows):
        active = [slot for slot, kind in enumerate(pattern) if kind in "ABab"]
        for slot, kind in enumerate(pattern):
            if kind == "D":
                left = slot < active[0]
                edge = first_inner[0] if left else first_inner[2]
                draw_dummy_tie(writer, row, slot, left, edge, shift.get((row, slot), (0.0, 0.0)))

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

CLEAN = ["DABBAD", "DBAABD"]
CLEAN_8 = ["DABBAABBAD", "DBAABBAABD"]
RIGHT = len(CLEAN[0]) * PITCH_X - (PITCH_X - DIFF_W)  # right edge of the last diffusion of CLEAN
PMOS_RINGS = [{"type": "n", "net": "well", "label_layer": LI_LABEL},
              {"type": "p", "net": "vss", "label_layer": MET1_PIN}]

# The ring centre line starts at its lower left corner and runs counterclockwise: the
# bottom side is 0 to 30.6 um, the right side 30.6 to 50.2 um and the top side 50.2 to 80.8 um.
LICON_LIMIT = 2.0  # LICON_GAP_UM and MCON_GAP_UM of the check
BOTTOM = 10.0
TOP = 60.0
CORNER = 30.6

# Licon gaps on the tap strip left and right of the array, clear of the gate columns
STRIP_LEFT = -2.8
STRIP_RIGHT = 22.4


def vss_ring(**options):
    return [dict({"type": "p", "net": "vss"}, **options)]


def write_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clean cells and ring faults
    pair_cell(folder / "nmos_clean.gds", CLEAN)
    pair_cell(folder / "pmos_clean.gds", CLEAN, device="p", rings=PMOS_RINGS)
    pmos_no_inner = [dict(PMOS_RINGS[0], tap=False), PMOS_RINGS[1]]
    pair_cell(folder / "pmos_no_inner.gds", CLEAN, device="p", rings=pmos_no_inner, strip=False)
    pair_cell(folder / "ring_gap.gds", CLEAN, rings=vss_ring(gap=0.005))
    pair_cell(folder / "ring_wrong_type.gds", CLEAN, rings=[("n", "vss")])
    pair_cell(folder / "ring_wrong_net.gds", CLEAN, rings=[("p", "tail")], extra_label="vss")

    # Tap walls around the left dummy and the first A unit of row 1 leave that gate outside the closed ring.
    pair_cell(folder / "ring_misses_gate.gds", CLEAN, rings=vss_ring(dent=(7.2, -0.8, 3.2)))

    # ring contacts and conductors
    pair_cell(folder / "side_bare.gds", CLEAN, rings=vss_ring(bare=("right",), cut=("li1", "met1")))
    pair_cell(folder / "li_cut.gds", CLEAN, rings=vss_ring(cut=("li1",)))
    pair_cell(folder / "strip_li_cut.gds", CLEAN, rings=vss_ring(cut=("li1",), cut_at=(PITCH_Y + 2.0,)))
    pair_cell(folder / "met1_cut.gds", CLEAN, rings=vss_ring(cut=("met1",)))
    pmos_inner_cut = [dict(PMOS_RINGS[0], cut=("li1", "met1")), PMOS_RINGS[1]]
    pair_cell(folder / "pmos_inner_cut.gds", CLEAN, device="p", rings=pmos_inner_cut)
    pair_cell(folder / "licon_gap_under.gds", CLEAN, rings=vss_ring(licon_gaps=[(BOTTOM, LICON_LIMIT - 0.005)]))
    pair_cell(folder / "licon_gap_limit.gds", CLEAN, rings=vss_ring(licon_gaps=[(BOTTOM, LICON_LIMIT)]))
    pair_cell(folder / "licon_gap_over.gds", CLEAN, rings=vss_ring(licon_gaps=[(BOTTOM, LICON_LIMIT + 0.005)]))
    pair_cell(folder / "licon_gaps_bottom_wider.gds", CLEAN, rings=vss_ring(licon_gaps=[(BOTTOM, 1.9), (TOP, 1.5)]))
    pair_cell(folder / "licon_gaps_top_wider.gds", CLEAN, rings=vss_ring(licon_gaps=[(BOTTOM, 1.5), (TOP, 1.9)]))
    pair_cell(folder / "licon_gap_corner.gds", CLEAN, rings=vss_ring(licon_gaps=[(-1.5, 3.0)]))
    inner_wider = vss_ring(licon_gaps=[(BOTTOM, 1.9)]) + vss_ring(licon_gaps=[(BOTTOM, 1.5)])
    pair_cell(folder / "double_ring_inner_wider.gds", CLEAN, rings=inner_wider)
    pair_cell(folder / "double_ring_outer_wider.gds", CLEAN, rings=inner_wider[::-1])

    # mcon from the ring's li1 to its met1
    for side in PATH_SIDES:
        pair_cell(folder / f"mcon_bare_{side}.gds", CLEAN, rings=vss_ring(mcon_bare=(side,)))
    pair_cell(folder / "pmos_inner_mcon_bare.gds", CLEAN, device="p",
              rings=[dict(PMOS_RINGS[0], mcon_bare=("left",)), PMOS_RINGS[1]])
    pair_cell(folder / "pmos_outer_mcon_bare.gds", CLEAN, device="p",
              rings=[PMOS_RINGS[0], dict(PMOS_RINGS[1], mcon_bare=("top",))])
    for suffix, length in (("under", LICON_LIMIT - 0.005), ("limit", LICON_LIMIT), ("over", LICON_LIMIT + 0.005)):
        pair_cell(folder / f"mcon_gap_{suffix}.gds", CLEAN, rings=vss_ring(mcon_gaps=[(BOTTOM, length)]))
    pair_cell(folder / "mcon_gaps_bottom_wider.gds", CLEAN, rings=vss_ring(mcon_gaps=[(BOTTOM, 1.9), (TOP, 1.5)]))
    pair_cell(folder / "mcon_gaps_top_wider.gds", CLEAN, rings=vss_ring(mcon_gaps=[(BOTTOM, 1.5), (TOP, 1.9)]))
    # 2.5 um around the lower right corner, more of it on the bottom side or on the right one
    pair_cell(folder / "mcon_corner_bottom.gds", CLEAN, rings=vss_ring(mcon_gaps=[(CORNER - 1.6, 2.5)]))
    pair_cell(folder / "mcon_corner_right.gds", CLEAN, rings=vss_ring(mcon_gaps=[(CORNER - 0.7, 2.5)]))
    inner_wider = vss_ring(mcon_gaps=[(BOTTOM, 1.9)]) + vss_ring(mcon_gaps=[(BOTTOM, 1.5)])
    pair_cell(folder / "double_ring_mcon_inner_wider.gds", CLEAN, rings=inner_wider)
    pair_cell(folder / "double_ring_mcon_outer_wider.gds", CLEAN, rings=inner_wider[::-1])

    # tap strip between the rows
    pair_cell(folder / "nmos_no_strip.gds", CLEAN, strip=False)
    pair_cell(folder / "pmos_no_strip.gds", CLEAN, device="p", rings=PMOS_RINGS, strip=False)
    pair_cell(folder / "one_row.gds", CLEAN[:1])
    pair_cell(folder / "strip_left_limit.gds", CLEAN, strip={"left": 0.0})
    pair_cell(folder / "strip_left_over.gds", CLEAN, strip={"left": 0.005})
    pair_cell(folder / "strip_right_limit.gds", CLEAN, strip={"right": RIGHT})
    pair_cell(folder / "strip_right_over.gds", CLEAN, strip={"right": RIGHT - 0.005})
    pair_cell(folder / "strip_split.gds", CLEAN, strip={"split": 0.5})
    pair_cell(folder / "strip_low_limit.gds", CLEAN, strip={"bottom": DIFF_H})
    pair_cell(folder / "strip_low_over.gds", CLEAN, strip={"bottom": DIFF_H - 0.005})
    pair_cell(folder / "strip_high_limit.gds", CLEAN, strip={"bottom": PITCH_Y - RING_W})
    pair_cell(folder / "strip_high_over.gds", CLEAN, strip={"bottom": PITCH_Y - RING_W + 0.005})
    for suffix, length in (("under", LICON_LIMIT - 0.005), ("limit", LICON_LIMIT), ("over", LICON_LIMIT + 0.005)):
        pair_cell(folder / f"strip_licon_gap_{suffix}.gds", CLEAN, strip={"licon_gaps": [(STRIP_LEFT, length)]})
    pair_cell(folder / "strip_licon_gaps_left_wider.gds", CLEAN,
              strip={"licon_gaps": [(STRIP_LEFT, 1.9), (STRIP_RIGHT, 1.5)]})
    pair_cell(folder / "strip_licon_gaps_right_wider.gds", CLEAN,
              strip={"licon_gaps": [(STRIP_LEFT, 1.5), (STRIP_RIGHT, 1.9)]})

    # dummies
    pair_cell(folder / "no_dummies.gds", [".ABBA.", ".BAAB."])
    pair_cell(folder / "one_dummy.gds", ["DABBA.", ".BAAB."])
    pair_cell(folder / "dummy_missing.gds", ["DABBA.", "DBAABD"])
    pair_cell(folder / "dummy_out_under.gds", CLEAN, shift={(0, 5): (GATE_L - 0.005, 0.0)})
    pair_cell(folder / "dummy_out_over.gds", CLEAN, shift={(0, 5): (GATE_L, 0.0)})
    pair_cell(folder / "single_gate_rows.gds", ["DAD", "DBD"])

    # gate centroids
    pair_cell(folder / "b_moved.gds", ["DABBAD.", "DBAA.BD"])
    pair_cell(folder / "a_moved.gds", ["DABB.AD", "DBAABD."])
    pair_cell(folder / "shift_one_step.gds", CLEAN, shift={(0, 1): (0.020, 0.0)})
    pair_cell(folder / "shift_two_steps.gds", CLEAN, shift={(0, 1): (0.040, 0.0)})
    pair_cell(folder / "shift_two_steps_y.gds", CLEAN, shift={(1, 1): (0.0, 0.040)})
    for name, unit, axis in (("b_shift_x", (0, 2), 0), ("b_shift_y", (0, 3), 1), ("a_shift_y", (1, 3), 1)):
        for suffix, size in (("under", 0.020), ("over", 0.024)):
            offset = (size, 0.0) if axis == 0 else (0.0, size)
            pair_cell(folder / f"{name}_{suffix}.gds", CLEAN, shift={unit: offset})

    # gate counts, with the two middle A or B gates of each row moved so that the centroids stay
    pair_cell(folder / "clean_8.gds", CLEAN_8)
    pair_cell(folder / "a_gates_on_dinn.gds", ["DABBaaBBAD", "DBAaBBaABD"], moved_net="dinn")
    pair_cell(folder / "b_gates_on_dinp.gds", ["DABbAAbBAD", "DBAAbbAABD"], moved_net="dinp")

    # labels and shorts
    pair_cell(folder / "label_missing.gds", CLEAN, labels=("inp",))
    pair_cell(folder / "bridge.gds", CLEAN, bridge=True)
    pair_cell(folder / "dinn_apart.gds", CLEAN, ports=("dinn",))
    pair_cell(folder / "inp_dinn_short.gds", CLEAN, ports=("dinn",), joined=[("dinn", "inp")])
    pair_cell(folder / "dinp_dinn_short.gds", CLEAN, ports=("dinp", "dinn"), joined=[("dinp", "dinn")])

    # unreadable files
    clean = (folder / "nmos_clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(clean[: len(clean) // 2])
    noise = random.Random(1)
    (folder / "noise.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    (folder / "empty.gds").write_bytes(b"")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pair_layouts.py FOLDER")
    write_cases(sys.argv[1])

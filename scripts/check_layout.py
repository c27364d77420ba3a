import argparse
import os
import statistics
import sys

import klayout.db as db

from verdict import Unreadable, finish

GRID_UM = 0.005

# Longest stretch of ring tap, along its centre line, that may go without licon.
# The kit's ring generator sets licons at 0.34 um pitch along each side and leaves
# about 1 um open around each corner (0.84 to 1.10 um in the built cells), so 2 um
# passes the corners and fails six or more missing licons in a row.
LICON_GAP_UM = 2.0

# The same for mcon from the ring's li1 to its met1. The kit's generator sets mcon
# along every side as well, and the built cells leave 0.87 to 1.07 um open around the
# corners, so the licon limit serves here too.
MCON_GAP_UM = 2.0

# sky130 GDS layers (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# conductor, its label texts, the cut above it
METALS = [
    ("li1", (67, 20), [(67, 5), (67, 16)], (67, 44)),
    ("met1", (68, 20), [(68, 5), (68, 16)], (68, 44)),
    ("met2", (69, 20), [(69, 5), (69, 16)], (69, 44)),
    ("met3", (70, 20), [(70, 5), (70, 16)], (70, 44)),
    ("met4", (71, 20), [(71, 5), (71, 16)], None),
]

# ring conductors that must close around the gates
RING_METALS = ("li1", "met1")


def ring_spec(text):
    kind, _, net = text.partition(":")
    if kind not in ("p", "n") or not net:
        raise argparse.ArgumentTypeError(f"ring must be p:NET or n:NET, got {text!r}")
    return kind, net


def units_count(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"units must be a whole number of 1 or more, got {text!r}")
    return value


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Tap ring, tap strip, dummy and gate centroid check of an input-pair cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=2, required=True, metavar=("NETA", "NETB"))
    parser.add_argument("--units", type=units_count, required=True,
                        help="units a side in the sizing, each drawn as one gate")
    parser.add_argument("--ring", type=ring_spec, action="append", required=True, metavar="TYPE:NET",
                        help="tap ring, innermost first, whose type and net the tap strip between the rows shares")
    parser.add_argument("--rail", metavar="NET", help="net of the dummy gates, by default the first ring's net")
    args = parser.parse_args(argv)
    if args.pair[0] == args.pair[1]:
        parser.error("the two pair nets must differ")
    if args.rail is None:
        args.rail = args.ring[0][1]
    if args.rail in args.pair:
        parser.error("the rail net must differ from the pair nets")
    return args


# LAYOUT AND NETS

def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise Unreadable(f"no cell {cell_name} in {path}")

    # Flatten so every net and label lands in one circuit, because Magic puts devices and labels in different cells.
    cell.flatten(True)
    return layout, cell


class Extraction:
    def __init__(self, layout, cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n

        def polygons(spec, name):
            return l2n.make_polygon_layer(layout.layer(*spec), name)

        self.diff = polygons(DIFF, "diff")
        self.poly = polygons(POLY, "poly")
        tap = polygons(TAP, "tap")
        nwell = polygons(NWELL, "nwell")
        self.licon = polygons(LICON, "licon")
        psdm = polygons(PSDM, "psdm")
        nsdm = polygons(NSDM, "nsdm")
        licon = self.licon

        source_drain = self.diff - self.poly
        self.taps = {"p": tap & psdm, "n": tap & nsdm}
        l2n.register(source_drain, "source_drain")
        l2n.register(self.taps["p"], "ptap")
        l2n.register(self.taps["n"], "ntap")

        # front end
        for layer in (self.poly, source_drain, self.taps["p"], self.taps["n"], nwell, licon):
            l2n.connect(layer)
        for layer in (self.poly, source_drain, self.taps["p"], self.taps["n"]):
            l2n.connect(licon, layer)
        l2n.connect(self.taps["n"], nwell)

        # metal stack
        self.metals = {}
        self.cuts = {}
        below = licon
        for name, spec, label_specs, cut_spec in METALS:
            metal = polygons(spec, name)
            self.metals[name] = metal
            l2n.connect(metal)
            l2n.connect(below, metal)
            for label_spec in label_specs:
                label = l2n.make_text_layer(layout.layer(*label_spec), f"{name}_{label_spec[1]}")
                l2n.connect(metal, label)
            if cut_spec is not None:
                below = polygons(cut_spec, f"{name}_cut")
                self.cuts[name] = below
                l2n.connect(below)
                l2n.connect(metal, below)

        l2n.extract_netlist()
        circuit = next(l2n.netlist().each_circuit_top_down())
        self.nets = list(circuit.each_net())

    def nets_named(self, name):
        # A net carrying several different labels is named "a,b" by KLayout.
        found = [net for net in self.nets if name in labels_of(net)]
        if not found:
            raise Unreadable(f"no label for net {name}")
        return found

    def region_of(self, name, layer):
        region = db.Region()
        for net in self.nets_named(name):
            region += self.l2n.shapes_of_net(net, layer, True)
        return region.merged()

    def gates_on(self, name):
        return (self.region_of(name, self.poly) & self.diff).merged()

    def gates(self, name):
        gates = self.gates_on(name)
        if gates.is_empty():
            raise Unreadable(f"no gates on net {name}")
        return gates

    def ring(self, kind, name):
        return self.region_of(name, self.taps[kind])


def labels_of(net):
    return (net.name or "").split(",")


def shorts(extraction, first):
    """Nets that carry more than one port label, the named nets first in each message."""
    names = {name for net in extraction.nets for name in labels_of(net) if name}
    order = list(dict.fromkeys(first)) + sorted(names - set(first))
    found = []
    for net in extraction.nets:
        joined = [name for name in order if name in labels_of(net)]
        if len(joined) > 1:
            found.append(" and ".join(joined) + " are one net")
    return found


# GEOMETRY

def centroid(region):
    area = 0
    moment_x = 0
    moment_y = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross
                moment_x += (first.x + second.x) * cross
                moment_y += (first.y + second.y) * cross
    # Hull and holes come back with opposite orientation, so the plain sums already subtract the holes.
    return moment_x / (3 * area), moment_y / (3 * area)


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosures(ring, target):
    """(outer hull, hole) pairs of ring polygons whose hole contains the target box."""
    found = []
    for polygon in ring.each():
        hull = db.Polygon(list(polygon.each_point_hull()))
        for hole in holes_of(polygon):
            if (db.Region(target) - db.Region(hole)).is_empty():
                found.append((hull, hole))
    return found


def nested(inner, outer):
    for hull, _ in inner:
        for _, hole in outer:
            if (db.Region(hull) - db.Region(hole)).is_empty():
                return True
    return False


def gates_outside_loops(conductor, anchor, gates):
    """Number of gates that lie in no hole of the conductor polygons over the anchor."""
    holes = db.Region()
    for polygon in conductor.interacting(anchor).each():
        for hole in holes_of(polygon):
            holes.insert(hole)
    return gates.not_inside(holes).count()


def centre_line(hull, hole):
    # Exact for a frame of constant width, and close enough for a ring with jogs.
    width = 2 * (hull.area() - hole.area()) / (hull.perimeter() + hole.perimeter())
    return hole.sized(round(width / 2))


def segments_of(path):
    """(first, second, offset, length) of each edge of the closed path, and its perimeter."""
    points = list(path.each_point_hull())
    segments = []
    perimeter = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        length = first.distance(second)
        segments.append((first, second, perimeter, length))
        perimeter += length
    return segments, perimeter


def longest_gap(path, contacts):
    """Longest stretch along the closed path that no contact spans, as (length, start) in database units."""
    segments, perimeter = segments_of(path)
    if contacts.is_empty():
        return perimeter, 0.0

    spans = []
    for box in (polygon.bbox() for polygon in contacts.each()):
        # Box.center() rounds to the database unit, so take the centre as floats.
        centre_x = (box.left + box.right) / 2
        centre_y = (box.bottom + box.top) / 2
        best = None
        for first, second, offset, length in segments:
            along = ((centre_x - first.x) * (second.x - first.x) + (centre_y - first.y) * (second.y - first.y)) / length
            along = min(max(along, 0.0), length)
            x = first.x + (second.x - first.x) * along / length
            y = first.y + (second.y - first.y) * along / length
            distance = (centre_x - x) ** 2 + (centre_y - y) ** 2
            if best is None or distance < best[0]:
                if first.y == second.y:
                    half = box.width() / 2
                elif first.x == second.x:
                    half = box.height() / 2
                else:
                    half = max(box.width(), box.height()) / 2
                best = (distance, offset + along, half)
        _, position, half = best
        spans.append((position - half, position + half))

    spans.sort()
    gaps = []
    reach = spans[0][1]
    for start, end in spans[1:]:
        gaps.append((start - reach, reach))
        reach = max(reach, end)
    gaps.append((spans[0][0] + perimeter - reach, reach))
    return max(gaps)


def side_of(path, start, length):
    """The ring side (bottom, right, top or left) that holds most of the stretch of the closed path from start."""
    segments, perimeter = segments_of(path)
    centre = path.bbox().center()
    shares = {}
    for first, second, offset, size in segments:
        # The stretch may run on past the path's start point.
        covered = sum(max(0.0, min(start + length - shift, offset + size) - max(start - shift, offset))
                      for shift in (0.0, perimeter))
        if first.y == second.y:
            name = "bottom" if first.y < centre.y else "top"
        else:
            name = "left" if first.x < centre.x else "right"
        shares[name] = shares.get(name, 0.0) + covered
    return max(shares, key=shares.get)


def uncovered(low, high, intervals):
    """Length of low to high that none of the (start, end) intervals covers."""
    length = 0.0
    reach = low
    for start, end in sorted(intervals):
        if start > reach:
            length += min(start, high) - reach
        reach = max(reach, end)
        if reach >= high:
            return length
    return length + high - reach


def strip_licon_gap(strip, licon):
    """Longest stretch along each strip piece, end to end in x, that no licon spans."""
    longest = 0.0
    for polygon in strip.each():
        box = polygon.bbox()
        spans = [(cut.bbox().left, cut.bbox().right) for cut in (licon & db.Region(polygon)).each()]
        reach = box.left
        for start, end in sorted(spans):
            longest = max(longest, start - reach)
            reach = max(reach, end)
        longest = max(longest, box.right - reach)
    return longest


def rows_of(gates):
    """Gate boxes grouped into rows of overlapping y range, bottom row first."""
    rows = []
    top = None
    for box in sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.bottom):
        if rows and box.bottom < top:
            rows[-1].append(box)
            top = max(top, box.top)
        else:
            rows.append([box])
            top = box.top
    return [sorted(row, key=lambda box: box.center().x) for row in rows]


# CHECK

def check(args):
    layout, cell = load_cell(args.gds, args.cell)
    extraction = Extraction(layout, cell)
    dbu = layout.dbu
    net_a, net_b = args.pair

    gates_a = extraction.gates(net_a)
    gates_b = extraction.gates(net_b)
    gates = (gates_a + gates_b).merged()
    rings = [(kind, net, extraction.ring(kind, net)) for kind, net in args.ring]
    rail_gates = extraction.gates_on(args.rail)

    results = []
    failures = shorts(extraction, [net_a, net_b, args.rail] + [net for _, net in args.ring])

    # GATE COUNTS
    for label, net, region in (("gates_a", net_a, gates_a), ("gates_b", net_b, gates_b)):
        results.append((label, str(region.count())))
        if region.count() != args.units:
            failures.append(f"{net} has {region.count()} gates, where the sizing has {args.units} a side")

    # CENTROIDS
    xa, ya = centroid(gates_a)
    xb, yb = centroid(gates_b)
    for label, value in (("centroid_a_x_um", xa), ("centroid_a_y_um", ya),
                         ("centroid_b_x_um", xb), ("centroid_b_y_um", yb),
                         ("centroid_dx_um", xb - xa), ("centroid_dy_um", yb - ya)):
        results.append((label, f"{round(value * dbu, 4) + 0.0:.4f}"))

    # Compare in database units with a small slack for the float division.
    limit = GRID_UM / dbu + 1e-6
    for axis, delta in (("x", xb - xa), ("y", yb - ya)):
        if abs(delta) > limit:
            failures.append(f"gate centroids of {net_a} and {net_b} differ by {abs(delta) * dbu:.4f} um in {axis}")

    # DUMMIES
    rows = rows_of(gates)
    found = 0
    for number, row in enumerate(rows, 1):
        if len(row) < 2:
            failures.append(f"row {number} has a single gate of {net_a} and {net_b}, so it has no pitch")
            continue
        pitch = round(statistics.median(right.center().x - left.center().x for left, right in zip(row, row[1:])))
        for side, spot in (("left", row[0].moved(-pitch, 0)), ("right", row[-1].moved(pitch, 0))):
            if rail_gates.overlapping(db.Region(spot)).is_empty():
                failures.append(f"no dummy gate on {args.rail} one pitch {side} of row {number}")
            else:
                found += 1
    results.append(("rows", str(len(rows))))
    results.append(("dummies", str(found)))

    # TAP STRIP
    # A strip of the inner ring's tap runs between every two rows, across all of their
    # diffusion, dummies included.
    strip_kind, strip_net, strip_taps = rings[0]
    if len(rows) < 2:
        failures.append(f"the gates of {net_a} and {net_b} lie in one row, so no tap strip runs between rows")
    edge = cell.bbox()
    for number, (lower, upper) in enumerate(zip(rows, rows[1:]), 1):
        name = f"strip_{number}_{number + 1}"
        where = f"rows {number} and {number + 1}"
        diffusion = db.Region()
        for row in (lower, upper):
            band = db.Box(edge.left, min(box.bottom for box in row), edge.right, max(box.top for box in row))
            diffusion += extraction.diff.interacting(db.Region(band))
        span = diffusion.bbox()
        between = db.Box(edge.left, max(box.top for box in lower), edge.right, min(box.bottom for box in upper))
        strip = strip_taps.inside(db.Region(between)) if between.height() > 0 else db.Region()
        missing = uncovered(span.left, span.right, [(piece.bbox().left, piece.bbox().right) for piece in strip.each()])
        results.append((f"{name}_uncovered_um", f"{missing * dbu:.3f}"))
        if strip.is_empty():
            failures.append(f"no {strip_kind}+ tap strip on {strip_net} between {where}")
            continue
        if missing > 0:
            failures.append(f"the tap strip between {where} leaves {missing * dbu:.3f} um of the rows'"
                            f" {span.width() * dbu:.3f} um uncovered")
        gap = strip_licon_gap(strip, extraction.licon)
        results.append((f"{name}_licon_gap_um", f"{gap * dbu:.3f}"))
        if gap > LICON_GAP_UM / dbu + 1e-6:
            failures.append(f"the tap strip between {where} has {gap * dbu:.3f} um of tap without licon,"
                            f" over the limit of {LICON_GAP_UM} um")

    # RINGS
    target = gates.bbox()
    around = []
    for kind, net, region in rings:
        name = f"ring_{kind}_{net}"
        enclosing = enclosures(region, target)
        around.append(enclosing)
        results.append((f"{name}_closed", "1" if enclosing else "0"))
        if region.is_empty():
            failures.append(f"ring {kind}:{net} has no {kind}+ tap on net {net}")
            continue
        if not enclosing:
            failures.append(f"ring {kind}:{net} is not closed around the gates of {net_a} and {net_b}")

        for metal in RING_METALS:
            outside = gates_outside_loops(extraction.region_of(net, extraction.metals[metal]), region, gates)
            results.append((f"{name}_{metal}_closed", "0" if outside else "1"))
            if outside:
                failures.append(f"{metal} of ring {kind}:{net} does not close around"
                                f" {outside} of {gates.count()} gates")

        # Contacts are only measured on a tap ring that closes around the gates.
        if not enclosing:
            continue
        for contact, under, cuts, limit in (("licon", "tap", extraction.licon, LICON_GAP_UM),
                                            ("mcon", "li1", extraction.cuts["li1"], MCON_GAP_UM)):
            gap, side = 0.0, None
            for hull, hole in enclosing:
                path = centre_line(hull, hole)
                length, start = longest_gap(path, cuts & (db.Region(hull) - db.Region(hole)))
                if length > gap:
                    gap, side = length, side_of(path, start, length)
            results.append((f"{name}_{contact}_gap_um", f"{gap * dbu:.3f}"))
            if gap > limit / dbu + 1e-6:
                failures.append(f"ring {kind}:{net} has {gap * dbu:.3f} um of {under} without {contact},"
                                f" most of it on its {side} side, over the limit of {limit} um")

    for index in range(len(rings) - 1):
        inner_kind, inner_net, _ = rings[index]
        outer_kind, outer_net, _ = rings[index + 1]
        inside = nested(around[index], around[index + 1])
        results.append((f"ring_{inner_kind}_{inner_net}_inside_{outer_kind}_{outer_net}", "1" if inside else "0"))
        if not inside:
            failures.append(f"ring {inner_kind}:{inner_net} does not lie inside ring {outer_kind}:{outer_net}")

    return results, failures


def main(argv=None):
    return finish("check_layout", check, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

# Rule check of the project's own

import os
import sys

import klayout.db as db
import numpy as np

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Farthest reach of N+ from a substrate tie, and the step of the points measured over each N+ area, in um
LU_REACH = 20.0
LU_STEP = 0.02

# Wide-metal rules: name, layer, space, width above which a line is wide, parallel run above which the space holds
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise CheckError(f"{path} cannot be read as GDS: {str(problem).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, name):
    """Flat region of a layer, empty where the GDS does not hold the layer"""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_array(edges, dbu):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges.each()], dtype=float) * dbu


def nearest(points, segments):
    """Distance from each point to the nearest segment"""
    best = np.full(len(points), np.inf)
    start = segments[:, 0:2]
    direction = segments[:, 2:4] - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        along = np.clip(((chunk - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + along[:, :, None] * direction
        distance = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
        best[first:first + len(distance)] = distance
    return best


def cross(first, second):
    """z of the cross product of 2-D vectors, either of them an array of vectors"""
    return first[..., 0] * second[..., 1] - first[..., 1] * second[..., 0]


def area_points(polygon, dbu):
    """Points over a polygon: its vertices, its edges and a grid inside it, LU_STEP apart"""
    points = []
    for piece in polygon.decompose_convex():
        corners = np.array([[point.x, point.y] for point in piece.each_point()], dtype=float) * dbu
        points.append(corners)
        for start, end in zip(corners, np.roll(corners, -1, axis=0)):
            count = max(2, int(np.ceil(np.hypot(*(end - start)) / LU_STEP)) + 1)
            points.append(start + np.linspace(0.0, 1.0, count)[:, None] * (end - start))
        low = corners.min(axis=0)
        high = corners.max(axis=0)
        grid_x, grid_y = np.meshgrid(np.arange(low[0], high[0], LU_STEP), np.arange(low[1], high[1], LU_STEP))
        grid = np.column_stack([grid_x.ravel(), grid_y.ravel()])

        # Keep the grid points on the inner side of every edge of the convex piece
        inside = np.ones(len(grid), dtype=bool)
        orientation = np.sign(cross(corners[1] - corners[0], corners[2] - corners[1]))
        for start, end in zip(corners, np.roll(corners, -1, axis=0)):
            inside &= orientation * cross(end - start, grid - start) >= 0.0
        points.append(grid[inside])
    return np.concatenate(points)


def check_latchup(layout, cell):
    """LU.b: every point of an N+ area outside an n-well lies within LU_REACH of a substrate tie"""
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    tie_edges = edge_array(ties.edges(), dbu)
    violations = []
    reaches = []
    for polygon in nplus.each():
        points = area_points(polygon, dbu)
        if len(tie_edges):
            distance = nearest(points, tie_edges)
            farthest = int(np.argmax(distance))
            reach = distance[farthest]
        else:
            farthest = 0
            reach = np.inf
        reaches.append(reach)
        if reach > LU_REACH:
            x, y = points[farthest]
            measured = "no substrate tie in the cell" if np.isinf(reach) else f"{reach:.3f} um from the nearest substrate tie"
            violations.append(("LU.b", x, y, f"{measured}, over {LU_REACH:g} um"))
    summary = f"{len(reaches)} N+ areas"
    if reaches and np.isinf(max(reaches)):
        summary += ", with no substrate tie in the cell"
    elif reaches:
        summary += f", the farthest point {max(reaches):.3f} um from a tie"
    return violations, summary


def projected_run(first, second):
    """Length over which two edges face each other, along the first"""
    length = first.length()
    along_x = first.dx() / length
    along_y = first.dy() / length
    ends = sorted((point.x - first.p1.x) * along_x + (point.y - first.p1.y) * along_y
                  for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def on_edges(edge, edges):
    """Whether part of an edge runs along one of the edges"""
    return not (db.Edges([edge]) & edges).is_empty()


def check_wide(layout, cell, rule):
    """Every space of the metal over a run longer than the rule's, where either side is an edge of a part
    wider than the rule's width; two wide lines are measured like a wide and a narrow one"""
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = int(round(width / 2.0 / dbu))
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                              int(round(run / dbu)) + 1, None)
    violations = []
    for pair in pairs.each():
        if not (on_edges(pair.first, wide_edges) or on_edges(pair.second, wide_edges)):
            continue
        box = pair.bbox()
        length = projected_run(pair.first, pair.second) * dbu
        violations.append((name, box.center().x * dbu, box.center().y * dbu,
                           f"space {pair.distance() * dbu:.3f} um beside a line over {width:g} um wide, "
                           f"over a run of {length:.3f} um, under {space:g} um"))
    return violations


def best_ring(rings, gates):
    """Of the closed rings, the one that holds the most gates in its holes, as the gates that it holds,
    or None where no ring is closed"""
    best = (0, None)
    for ring in rings.each():
        if ring.holes() == 0:
            continue
        inside = db.Region()
        for hole in range(ring.holes()):
            inside.insert(db.Polygon(list(ring.each_point_hole(hole))))
        enclosed = [gate for gate in gates if (db.Region(gate) - inside).is_empty()]
        if best[1] is None or len(enclosed) > best[0]:
            best = (len(enclosed), enclosed)
    return best[1]


def ring_violations(rule, dbu, rings, gates, outside_words, missing_words):
    """Violations of the gates that the ring enclosing the most of them leaves out, and the count it holds"""
    enclosed = best_ring(rings, gates)
    violations = []
    for gate in gates:
        if enclosed is None or gate not in enclosed:
            center = gate.bbox().center()
            words = missing_words if enclosed is None else outside_words
            violations.append((rule, center.x * dbu, center.y * dbu, words))
    return violations, len(enclosed or [])


def check_guard_ring(layout, cell):
    """Guard ring: one closed ring of substrate tie, p+ Activ with contacts and Metal1 outside every n-well,
    holds every transistor gate of the cell in its holes"""
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    ties = ((activ & psd) - region(layout, cell, "NWell")) & region(layout, cell, "Metal1")
    rings = ties.interacting(region(layout, cell, "Cont"))
    gates = list((region(layout, cell, "GatPoly") & activ).each())
    violations, count = ring_violations("guard_ring", dbu, rings, gates,
                                        "gate outside the closed ring of substrate tie that encloses the most gates",
                                        "gate with no closed ring of substrate tie in the cell")
    return violations, f"{count} of {len(gates)} gates inside one closed ring of substrate tie"


def check_well_rings(layout, cell):
    """Well rings: every n-well that holds a transistor gate holds one closed ring of n+ tap, Activ without
    pSD with contacts and Metal1, with every gate of the well in its holes"""
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    nwell = region(layout, cell, "NWell")
    taps = ((activ & nwell) - region(layout, cell, "pSD")) & region(layout, cell, "Metal1")
    rings = taps.interacting(region(layout, cell, "Cont"))
    gates = (region(layout, cell, "GatPoly") & activ) & nwell
    violations = []
    wells = 0
    held = 0
    total = 0
    for well in nwell.each():
        inside_well = db.Region(well)
        well_gates = list(gates.inside(inside_well).each())
        if not well_gates:
            continue
        wells += 1
        total += len(well_gates)
        found, count = ring_violations("well_ring", dbu, rings.inside(inside_well), well_gates,
                                       "gate outside the closed ring of n+ tap of its n-well that encloses the most gates",
                                       "gate in an n-well with no closed ring of n+ tap")
        violations += found
        held += count
    return violations, f"{held} of {total} gates in {wells} n-wells inside the closed ring of n+ tap of their well"


def main(arguments):
    # A guarded cell's rings are judged together: its substrate guard ring and the tap ring of every n-well
    guarded = "--guard-ring" in arguments
    arguments = [word for word in arguments if word != "--guard-ring"]
    if len(arguments) != 2:
        raise CheckError("usage: check.py FILE.gds CELL [--guard-ring]")
    path, cell_name = arguments
    layout, cell = load(path, cell_name)
    counts = {"LU.b": 0}
    violations, summary = check_latchup(layout, cell)
    for rule in WIDE_RULES:
        counts[rule[0]] = 0
        violations += check_wide(layout, cell, rule)
    if guarded:
        counts["guard_ring"] = 0
        found, ring_summary = check_guard_ring(layout, cell)
        violations += found
        counts["well_ring"] = 0
        found, well_summary = check_well_rings(layout, cell)
        violations += found
    for name, x, y, measured in violations:
        counts[name] += 1
        print(f"{name} {cell_name} at ({x:.3f}, {y:.3f}) um: {measured}")
    print(f"LU.b {cell_name}: {summary}")
    if guarded:
        print(f"guard_ring {cell_name}: {ring_summary}")
        print(f"well_ring {cell_name}: {well_summary}")
    print(f"rules {cell_name}: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as problem:
        print(f"check.py: {problem}", file=sys.stderr)
        sys.exit(2)

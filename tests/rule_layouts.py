# Small layouts for the rule check tests

import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "GatPoly": (5, 0),
          "Cont": (6, 0)}


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0, y0, x1, y1)]


def nplus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def pair(layer, width, run, space, other=0.2):
    """A line of the given width and a narrower one beside it, over a common run"""
    return [(layer, 0.0, 0.0, width, run), (layer, width + space, 0.0, width + space + other, run)]


def ring(x0, y0, x1, y1, gap=None, implant=True, top=True):
    """A ring of tie 0.5 um wide with contacts, p+ unless implant is false, with a gap in its top side where
    given, or without its top side where top is false"""
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    if gap is not None:
        sides += [(x0, y1 - 0.5, gap, y1), (gap + 0.5, y1 - 0.5, x1, y1)]
    elif top:
        sides.append((x0, y1 - 0.5, x1, y1))
    boxes = []
    for side in sides:
        boxes += [("Activ",) + side, ("Metal1",) + side]
        if implant:
            boxes.append(("pSD",) + side)
        boxes.append(("Cont", side[0] + 0.1, side[1] + 0.1, side[0] + 0.26, side[1] + 0.26))
    return boxes


def gate(x, y):
    return [("Activ", x - 1.0, y - 0.5, x + 1.0, y + 0.5), ("GatPoly", x - 0.2, y - 1.0, x + 0.2, y + 1.0)]


def well(x0, y0, x1, y1, gates, **ring_options):
    """An n-well with a ring of n+ tap 1 um inside its edge, and p+ transistors at the given points"""
    boxes = [("NWell", x0, y0, x1, y1)] + ring(x0 + 1, y0 + 1, x1 - 1, y1 - 1, implant=False, **ring_options)
    for x, y in gates:
        boxes += gate(x, y) + [("pSD", x - 1.0, y - 0.5, x + 1.0, y + 0.5)]
    return boxes


def guarded(*wells):
    """A closed substrate ring around n-wells that lie between x = 0 and 30 um and y = 0 and 14 um"""
    boxes = ring(-3, -3, 33, 17)
    for boxes_of_well in wells:
        boxes += boxes_of_well
    return boxes


# Each case is a list of boxes in um; the ties and areas of two_ties_* come in opposite orders
CASES = {
    "lu_inside": tie(0, 0, 1, 1) + nplus(19.9, 0, 20.9, 1),
    "lu_outside": tie(0, 0, 1, 1) + nplus(20.1, 0, 21.1, 1),
    "lu_beyond": tie(0, 0, 1, 1) + nplus(21.5, 0, 22.5, 1),
    "lu_no_tie": nplus(0, 0, 1, 1),
    "two_ties_near_first": tie(-20.5, 0, -19.5, 1) + tie(31, 0, 32, 1) + nplus(0, 0, 1, 1),
    "two_ties_far_first": tie(31, 0, 32, 1) + tie(-20.5, 0, -19.5, 1) + nplus(0, 0, 1, 1),
    "two_areas_near_first": tie(0, 0, 1, 1) + nplus(21.5, 0, 22.5, 1) + nplus(-23, 0, -22, 1),
    "two_areas_far_first": tie(0, 0, 1, 1) + nplus(-23, 0, -22, 1) + nplus(21.5, 0, 22.5, 1),
    "m1_inside": pair("Metal1", 0.31, 1.1, 0.23),
    "m1_outside": pair("Metal1", 0.31, 1.1, 0.21),
    "m1_short_run": pair("Metal1", 0.31, 0.9, 0.21),
    "m1_long_neighbour": [("Metal1", 0, 0, 0.31, 1.1), ("Metal1", 0.52, -1.0, 0.72, 2.0)],
    "m1_long_line": [("Metal1", 0, -1.0, 0.31, 2.0), ("Metal1", 0.52, 0, 0.72, 1.1)],
    "m1_narrow": pair("Metal1", 0.29, 1.1, 0.21),
    "m2_narrow": pair("Metal2", 0.39, 1.1, 0.23),
    "m2_wide": pair("Metal2", 0.40, 1.1, 0.23),
    "m1_f_narrow": pair("Metal1", 9.9, 10.1, 0.5, 0.5),
    "m1_f_short_run": pair("Metal1", 10.1, 9.9, 0.5, 0.5),
    "m1_f_outside": pair("Metal1", 10.1, 10.1, 0.5, 0.5),
    "tm2_short_run": pair("TopMetal2", 5.1, 49.0, 4.0, 2.0),
    "tm2_outside": pair("TopMetal2", 5.1, 51.0, 4.0, 2.0),
    "guard_closed": ring(0, 0, 12, 12) + gate(6, 6),
    "guard_gap": ring(0, 0, 12, 12, gap=6.0) + gate(6, 6),
    "guard_outside": ring(0, 0, 12, 12) + gate(6, 6) + gate(16, 6),
    "guard_nplus": ring(0, 0, 12, 12, implant=False) + [("NWell", -1, -1, 13, 13)] + gate(6, 6),
    "guard_two_rings_big_first": ring(0, 0, 12, 12) + ring(14, 0, 20, 12) + gate(4, 6) + gate(8, 6) + gate(17, 6),
    "guard_two_rings_small_first": ring(14, 0, 20, 12) + ring(0, 0, 12, 12) + gate(17, 6) + gate(4, 6) + gate(8, 6),
    "well_closed": guarded(well(0, 0, 14, 14, [(7, 7)])),
    "well_no_top": guarded(well(0, 0, 14, 14, [(7, 7)], top=False)),
    "well_gap": guarded(well(0, 0, 14, 14, [(7, 7)], gap=7.0)),
    "well_outside": guarded(well(0, 0, 14, 14, [(7, 7)]) + [("NWell", 14, 0, 20, 14)] + gate(17, 7)),
    "well_p_ring": guarded([("NWell", 0, 0, 14, 14)] + ring(1, 1, 13, 13) + gate(7, 7)),
    "well_two_closed_first": guarded(well(0, 0, 14, 14, [(5, 7), (9, 7)]), well(16, 0, 30, 14, [(23, 7)], top=False)),
    "well_two_open_first": guarded(well(16, 0, 30, 14, [(23, 7)], top=False), well(0, 0, 14, 14, [(5, 7), (9, 7)])),
    "well_empty": guarded(well(0, 0, 14, 14, [(7, 7)]), [("NWell", 16, 0, 30, 14)]),
}

# Two wide lines 0.5 um wide, 0.21 um apart, on every metal: over a 2 um run, over exactly 1.0 um, and on
# Metal1 over 1.01 um and beside a 0.2 um line
for number in range(1, 6):
    CASES[f"wide_pair_m{number}"] = pair(f"Metal{number}", 0.5, 2.0, 0.21, 0.5)
    CASES[f"wide_pair_run_1_m{number}"] = pair(f"Metal{number}", 0.5, 1.0, 0.21, 0.5)
CASES["wide_pair_run_1_01_m1"] = pair("Metal1", 0.5, 1.01, 0.21, 0.5)
CASES["wide_narrow_m1"] = pair("Metal1", 0.5, 2.0, 0.21, 0.2)
CASES["wide_narrow_m5"] = pair("Metal5", 0.5, 2.0, 0.21, 0.2)


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in CASES[name]:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(path)
    print(f"rule_layouts: wrote {name} to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        raise SystemExit("usage: rule_layouts.py CASE FILE.gds, with CASE one of " + ", ".join(CASES))
    main(*sys.argv[1:])

"""Wide-metal spacing: the space beside a wide line, measured over the run along it.

Each rule names its layer, the width that makes a line wide, the run above which it
applies, and the space needed. Prints the number of violations and exits 1 when there
is any."""
import sys

import klayout.db as db

from rule_check import read_top, run

# layer, name, wider than (um), run above (um), space (um)
RULES = [
    ((8, 0), "M1.e", 0.3, 1.0, 0.22),
    ((8, 0), "M1.f", 10.0, 10.0, 0.6),
]
for number, layer in enumerate([(10, 0), (30, 0), (50, 0), (67, 0)], start=2):
    RULES += [(layer, f"M{number}.e", 0.39, 1.0, 0.24), (layer, f"M{number}.f", 10.0, 10.0, 0.6)]
RULES.append(((134, 0), "TM2.c", 5.0, 50.0, 5.0))


def violations(path):
    layout, top = read_top(path)
    dbu = layout.dbu
    found = []
    for layer, name, width, run, space in RULES:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                  round(run / dbu) + 1, None)
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if not sides.interacting(wide).is_empty():
                found.append((name, pair))
    return found


def main(argv):
    def describe(item):
        name, pair = item
        box = pair.bbox()
        return f"{name} at ({box.left * 0.001:.2f}, {box.bottom * 0.001:.2f}), {pair.distance() * 0.001:.3f} um"
    return run(argv, "wide-metal spacing", violations, describe)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

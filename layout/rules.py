import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0  # LU.b

# SPACE BESIDE A WIDE LINE
# (layer, GDS number, width above which a line is wide, least space, parallel run above which it applies)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
WIDE = [("Metal1", METALS["Metal1"], 0.3, 0.22, 1.0)]
WIDE += [(name, number, 0.39, 0.24, 1.0) for name, number in METALS.items() if name != "Metal1"]
WIDE += [(name, number, 10.0, 0.6, 10.0) for name, number in METALS.items()]
WIDE += [("TopMetal2", (134, 0), 5.0, 5.0, 50.0)]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def latch_up(layout, cell):
    """Pieces of N+ active outside the n-well that lie farther than 20 um from every substrate tie."""
    active = region(layout, cell, ACTIV) - region(layout, cell, NWELL)
    p_plus = region(layout, cell, PSD)
    ties = active & p_plus
    far = (active - p_plus) - ties.sized(int(TIE_REACH / layout.dbu))
    return list(far.merged().each())


def wide_spacing(layout, cell, number, width, space, run):
    """Edge pairs closer than space where one side is a line wider than width, over a run above run."""
    metal = region(layout, cell, number).merged()
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    edges = metal.edges() & wide.edges()
    pairs = edges.separation_check(metal.edges(), int(round(space / layout.dbu)), False, db.Metrics.Projection,
                                   None, int(round(run / layout.dbu)) + 1, None)
    return list({tuple(sorted((str(pair.first), str(pair.second)))): pair for pair in pairs.each()}.values())


def main(path):
    if not Path(path).is_file():
        print(f"error: no GDS at {path}")
        return 2
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        print(f"error: {path} cannot be read: {problem}")
        return 2
    if not layout.top_cells():
        print(f"error: {path} holds no cell")
        return 2

    total = 0
    for cell in layout.top_cells():
        found = [("LU.b", f"N+ active over {TIE_REACH:g} um from a substrate tie", latch_up(layout, cell))]
        for name, number, width, space, run in WIDE:
            found.append((f"{name} wide", f"under {space:g} um beside a line over {width:g} um wide, run over {run:g} um",
                          wide_spacing(layout, cell, number, width, space, run)))
        for rule, text, places in found:
            total += len(places)
            where = ", ".join(f"({shape.bbox().center().x * layout.dbu:.3f}, {shape.bbox().center().y * layout.dbu:.3f})"
                              for shape in places[:3])
            print(f"{cell.name} {rule}: {len(places)} {text}" + (f" at {where}" if places else ""))
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules.py GDS")
    sys.exit(main(sys.argv[1]))

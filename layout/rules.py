#!/usr/bin/env python3
###############################################################################
# rules.py  latch-up tie distance and wide-metal spacing on a GDS
###############################################################################
# Usage: python3 layout/rules.py LAYOUT.gds [TOPCELL]
# Prints one line a rule and its violation count, then "rules: N violations"; exits 1 on any
# violation and 2 when the file can't be read or holds no top cell.

import sys

import klayout.db as db

#==== layers (GDS number, datatype) ============================================
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL     = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
             "Metal5": (67, 0), "TopMetal2": (134, 0)}

#==== rules (um) ===============================================================
LU_B_DISTANCE = 20.0
# layer, width above which a line is wide, parallel run above which the space applies, space
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30, 1.0,  0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39, 1.0,  0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39, 1.0,  0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39, 1.0,  0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39, 1.0,  0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latch_up(layout, cell):
    """N+ Activ outside NWell farther than LU_B_DISTANCE from every pSD substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # an octagon of radius d lies inside the circle of radius d, so the check errs on the safe side
    reach = ties.sized(int(round(LU_B_DISTANCE / dbu)), int(round(LU_B_DISTANCE / dbu)), 2)
    return n_plus - reach


def wide_spacing(layout, cell, layer, wide, run, space):
    """Space under `space` beside a part of a line wider than `wide`, over a run above `run`."""
    dbu = layout.dbu
    metal = region(layout, cell, METAL[layer])
    half = int(round(wide / dbu / 2)) + 1
    wide_part = metal.sized(-half).sized(half) & metal
    if wide_part.is_empty():
        return db.Region()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    marks = pairs.polygons(1)
    return marks.interacting(wide_part)


def check(path, top_name=None):
    layout = db.Layout()
    layout.read(path)
    if top_name:
        cell = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        cell = tops[0] if len(tops) == 1 else None
    if cell is None:
        raise ValueError(f"{path}: no single top cell")
    results = [("LU.b", latch_up(layout, cell))]
    for name, layer, wide, run, space in WIDE_RULES:
        results.append((name, wide_spacing(layout, cell, layer, wide, run, space)))
    return [(name, found.count(), found) for name, found in results]


def main(argv):
    if len(argv) < 2:
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        results = check(argv[1], argv[2] if len(argv) > 2 else None)
    except Exception as error:       # a file that can't be read is a failure, never a pass
        print(f"rules: can't check {argv[1]}: {error}", file=sys.stderr)
        return 2
    total = 0
    for name, count, found in results:
        where = ""
        if count:
            box = found.bbox()
            where = f"  first near ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um"
        print(f"{name:7s} {count:4d}{where}")
        total += count
    print(f"rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

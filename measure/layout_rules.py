# Latch-up and wide-metal spacing on a GDS

import math
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
CONT = (6, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

LU_B_UM = 20.0

# Wide-metal rules: layers, width above, run above, least space (um)
SPACING_RULES = [
    ("m1_wide", ["metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("m1to5_very_wide", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["topmetal2"], 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            fail(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


# Decimals that show one database step
def grid_digits(layout):
    return max(0, math.ceil(-math.log10(layout.dbu) - 1e-9))


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# Farthest N+ outside a well from a substrate tie, in database units
# The search and the judgement stay on the layout's grid. A bisection in um
# ends a rounding step off the grid (20.000000000000004 for an area exactly
# 20 um away), which failed a layout that meets the rule.
def lu_b(layout, top, limit):
    wells = region(layout, top, NWELL) + region(layout, top, NBULAY)
    wells.merge()
    active = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = (active - psd) - wells
    ties = ((active & psd) - wells).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0, 0
    if ties.is_empty():
        return None, nplus.count()

    def uncovered(distance):
        return nplus - ties.sized(distance)

    # Bracket the distance, then close in on the least covering size
    low, high = 0, 64
    while not uncovered(high).is_empty():
        low, high = high, high * 2
        if high * layout.dbu > 1e4:
            fail("N+ area more than 10 mm from every tie")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(limit).count()


# Spaces beside wide lines that break a rule
def wide_spacing(layout, top, layers, width, run, space):
    um = 1.0 / layout.dbu
    violations = 0
    worst = math.inf
    for name in layers:
        metal = region(layout, top, METALS[name])
        half = int(round(width * um / 2.0))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space * um)), False, db.Metrics.Euclidian, None,
                                  int(round(run * um)) + 1, None)
        for pair in pairs.each():
            if db.Edges([pair.first, pair.second]).interacting(wide).is_empty():
                continue
            violations += 1
            worst = min(worst, pair.distance() * layout.dbu)
    return violations, worst


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: layout_rules.py GDS [CELL]")
    path = arguments[0]
    layout, top = load(path, arguments[1] if len(arguments) == 2 else None)
    print(f"layout_rules: {path}, cell {top.name}")

    # Measure LU.b
    limit = int(round(LU_B_UM / layout.dbu))
    distance, count = lu_b(layout, top, limit)
    failed = False
    if distance is None:
        print(f"layout_rules: {count} N+ areas and no substrate tie")
        print(f"lu_b_violations = {count}")
        failed = True
    else:
        print(f"lu_b_max_distance_um = {distance * layout.dbu:.{grid_digits(layout)}f}")
        print(f"lu_b_violations = {count}")
        failed = failed or distance > limit

    # Measure the wide-metal spaces
    for name, layers, width, run, space in SPACING_RULES:
        violations, worst = wide_spacing(layout, top, layers, width, run, space)
        print(f"{name}_violations = {violations}")
        if violations:
            print(f"{name}_worst_space_um = {worst:.{grid_digits(layout)}f}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Latch-up and wide-line spacing check"""

import argparse
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# GDS numbers of the kit's layer table (layer, datatype)
LAYERS = {
    "Activ.drawing": (1, 0),
    "pSD.drawing": (14, 0),
    "nSD.block": (7, 21),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "IND.drawing": (27, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

LATCHUP_RULE = "LU.b"
LATCHUP_LIMIT = 20.0

# Wide-line spacing: rule, metal, width above, run above, least space (um)
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Search ten times the limit for the least space beside a wide line
SEARCH_FACTOR = 10.0

# Refine the latch-up distance to 1 nm, and to 1 pm near the limit, in a bounded number of cells
DISTANCE_TOLERANCE = 0.001
FINE_TOLERANCE = 1e-6
CELL_BUDGET = 4_000_000
ROUND_LIMIT = 64
PAIR_BLOCK = 400_000

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# Layout loading

def load_top(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{path} has several top cells ({names}), so name one with --cell")
        top = tops[0]

    top.flatten(-1, True)
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    shapes = db.Region() if index is None else db.Region(top.shapes(index))
    shapes.merge()
    return shapes


# Trapezoid geometry for the latch-up distance

def trapezoids(shapes):
    rows = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def segment_distance(px, py, ax, ay, bx, by):
    dx = bx - ax
    dy = by - ay
    length = dx * dx + dy * dy
    safe = np.where(length > 0.0, length, 1.0)
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / safe, 0.0, 1.0)
    t = np.where(length > 0.0, t, 0.0)
    return np.hypot(px - ax - t * dx, py - ay - t * dy)


def trapezoid_distance(px, py, pieces):
    # Distance from each point (rows) to each trapezoid (columns), zero inside
    px = px[:, None]
    py = py[:, None]
    low, high, bottom_left, bottom_right, top_left, top_right = (pieces[:, i][None, :] for i in range(6))
    share = np.clip((py - low) / (high - low), 0.0, 1.0)
    inside = ((py >= low) & (py <= high)
              & (px >= bottom_left + share * (top_left - bottom_left))
              & (px <= bottom_right + share * (top_right - bottom_right)))
    edges = np.minimum.reduce([
        segment_distance(px, py, bottom_left, low, bottom_right, low),
        segment_distance(px, py, top_left, high, top_right, high),
        segment_distance(px, py, bottom_left, low, top_left, high),
        segment_distance(px, py, bottom_right, low, top_right, high),
    ])
    return np.where(inside, 0.0, edges)


def cell_points(trapezoid, u, v):
    low, high, bottom_left, bottom_right, top_left, top_right = trapezoid
    left = bottom_left + v * (top_left - bottom_left)
    right = bottom_right + v * (top_right - bottom_right)
    return left + u * (right - left), low + v * (high - low)


def cell_bounds(trapezoid, cells, pieces):
    # Upper bound from the convex distance to one tie, lower bound from sampled points
    u0, u1, v0, v1 = cells.T
    corner_u = np.stack([u0, u1, u1, u0], axis=1)
    corner_v = np.stack([v0, v0, v1, v1], axis=1)
    center_u = 0.5 * (u0 + u1)
    center_v = 0.5 * (v0 + v1)
    count = len(cells)
    upper = np.empty(count)
    lower = np.empty(count)
    where = np.empty((count, 2))
    block = max(1, PAIR_BLOCK // (5 * len(pieces)))
    for start in range(0, count, block):
        stop = min(count, start + block)
        us = np.concatenate([corner_u[start:stop], center_u[start:stop, None]], axis=1).ravel()
        vs = np.concatenate([corner_v[start:stop], center_v[start:stop, None]], axis=1).ravel()
        xs, ys = cell_points(trapezoid, us, vs)
        distance = trapezoid_distance(xs, ys, pieces).reshape(stop - start, 5, len(pieces))
        upper[start:stop] = distance[:, :4, :].max(axis=1).min(axis=1)
        nearest = distance.min(axis=2)
        best = nearest.argmax(axis=1)
        lower[start:stop] = nearest[np.arange(stop - start), best]
        points = np.stack([xs, ys], axis=1).reshape(stop - start, 5, 2)
        where[start:stop] = points[np.arange(stop - start), best]
    return upper, lower, where


def split(cells):
    u0, u1, v0, v1 = cells.T
    um = 0.5 * (u0 + u1)
    vm = 0.5 * (v0 + v1)
    return np.concatenate([
        np.stack([u0, um, v0, vm], axis=1),
        np.stack([um, u1, v0, vm], axis=1),
        np.stack([u0, um, vm, v1], axis=1),
        np.stack([um, u1, vm, v1], axis=1),
    ])


def farthest_distance(areas, ties, tolerance):
    # Branch and bound over cells of each area trapezoid. The distance to one
    # convex tie is convex, so its largest value on a cell sits at a corner.
    whole = np.array([[0.0, 1.0, 0.0, 1.0]])
    starts = []
    for trapezoid in areas:
        upper, lower, where = cell_bounds(trapezoid, whole, ties)
        starts.append((upper[0], lower[0], where[0]))
    order = sorted(range(len(areas)), key=lambda i: -starts[i][0])
    best = max(start[1] for start in starts)
    best_point = max(starts, key=lambda start: start[1])[2]
    evaluated = len(areas)

    for index in order:
        trapezoid = areas[index]
        bound = starts[index][0]
        if bound <= best + tolerance:
            continue

        # Keep the ties that can be nearest to some point of this trapezoid
        low, high = trapezoid[0], trapezoid[1]
        left = min(trapezoid[2], trapezoid[4])
        right = max(trapezoid[3], trapezoid[5])
        gap_x = np.maximum(0.0, np.maximum(np.minimum(ties[:, 2], ties[:, 4]) - right,
                                           left - np.maximum(ties[:, 3], ties[:, 5])))
        gap_y = np.maximum(0.0, np.maximum(ties[:, 0] - high, low - ties[:, 1]))
        nearby = ties[np.hypot(gap_x, gap_y) <= bound + tolerance]

        cells = whole
        for _ in range(ROUND_LIMIT):
            upper, lower, where = cell_bounds(trapezoid, cells, nearby)
            evaluated += len(cells)
            if evaluated > CELL_BUDGET:
                raise CheckError(f"latch-up distance undecided after {evaluated} cells")
            top = int(np.argmax(lower))
            if lower[top] > best:
                best = lower[top]
                best_point = where[top]
            cells = cells[upper > best + tolerance]
            if len(cells) == 0:
                break
            cells = split(cells)
        else:
            raise CheckError(f"latch-up distance undecided after {ROUND_LIMIT} rounds")

    return best, best_point, evaluated


# Latch-up rule

def measure_latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ.drawing")
    psd = region(layout, top, "pSD.drawing")
    nsd_block = region(layout, top, "nSD.block")
    nwell = region(layout, top, "NWell.drawing")
    pwell_block = region(layout, top, "PWell.block")
    digisub = region(layout, top, "DigiSub.drawing")

    # Derive the substrate, N+ active and substrate ties as the kit deck does
    digisub_rim = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    substrate = db.Region(top.bbox()) - pwell_block - nwell - digisub_rim
    n_active = (activ - (psd + nsd_block)) & substrate
    ties = (activ & psd) & substrate
    print(f"{LATCHUP_RULE}: {n_active.count()} N+ active areas and {ties.count()} substrate ties outside NWell")

    if n_active.is_empty():
        print(f"{LATCHUP_RULE}: no N+ active outside NWell")
        return "none", True
    if ties.is_empty():
        print(f"{LATCHUP_RULE}: N+ active outside NWell, but no substrate tie")
        return "unbounded", False

    areas = trapezoids(n_active)
    pieces = trapezoids(ties)
    distance, point, evaluated = farthest_distance(areas, pieces, DISTANCE_TOLERANCE / dbu)
    farthest = distance * dbu

    # Refine when the limit falls inside the tolerance. What is left is below
    # 1 pm, far under the database grid, and counts as on the limit.
    if farthest <= LATCHUP_LIMIT < farthest + DISTANCE_TOLERANCE:
        print(f"{LATCHUP_RULE}: {farthest:.4f} um is within {DISTANCE_TOLERANCE:g} um of the limit, refining")
        distance, point, more = farthest_distance(areas, pieces, FINE_TOLERANCE / dbu)
        farthest = distance * dbu
        evaluated += more
    print(f"{LATCHUP_RULE}: {len(areas)} N+ trapezoids against {len(pieces)} tie trapezoids, "
          f"{evaluated} cells, farthest N+ point at ({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um")
    passed = farthest <= LATCHUP_LIMIT
    digits = 3 if passed or round(farthest, 3) > LATCHUP_LIMIT else 6
    return f"{farthest:.{digits}f} um", passed


# Wide-line spacing rules

def measure_spacing(layout, top, rule, metal, width, run, space):
    dbu = layout.dbu
    lines = region(layout, top, f"{metal}.drawing")
    core = lines
    if metal == "TopMetal2":
        core = lines - region(layout, top, "IND.drawing")

    # Keep the parts of each line wider than the width by opening with a square
    half = round(width / 2.0 / dbu)
    wide = core.sized(-half).sized(half) & core
    if wide.is_empty():
        print(f"{rule}: no {metal} line wider than {width:g} um")
        return "none", True

    # Compare outline edges, because KLayout's region check lets the wide part's
    # own outline shield every neighbour. Cut edges inside the metal are left out.
    wide_edges = wide.edges() & lines.edges()
    search = SEARCH_FACTOR * space
    pairs = lines.edges().separation_check(wide_edges, round(search / dbu), False, db.Metrics.Projection,
                                           None, round(run / dbu) + 1, None)
    least = None
    for pair in pairs.each():
        distance = pair.distance() * dbu
        if least is None or distance < least[0]:
            least = (distance, pair)
    print(f"{rule}: {wide.count()} {metal} parts wider than {width:g} um, "
          f"{pairs.count()} facing runs above {run:g} um within {search:g} um")
    if least is None:
        return f"above {search:g} um", True

    distance, pair = least
    center = pair.bbox().center()
    print(f"{rule}: least space at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")
    return f"{distance:.3f} um", pair.distance() >= round(space / dbu)


# Command line

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = load_top(arguments.gds, arguments.cell)
        print(f"checking cell {top.name} of {arguments.gds} (flattened, dbu {layout.dbu:g} um)")

        results = [(LATCHUP_RULE, *measure_latchup(layout, top), f"{LATCHUP_LIMIT:g} um or less")]
        for rule, metal, width, run, space in SPACING_RULES:
            value, passed = measure_spacing(layout, top, rule, metal, width, run, space)
            results.append((rule, value, passed, f"{space:g} um or more"))
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for rule, value, passed, limit in results:
        print(f"{rule} = {value} ({limit}) {'pass' if passed else 'fail'}")
    failed = [rule for rule, _, passed, _ in results if not passed]
    print(f"kit rules: {len(results) - len(failed)} pass, {len(failed)} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

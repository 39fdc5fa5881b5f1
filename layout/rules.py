"""Kit layout rules measured on a drawn GDS: latch-up LU.b, the wide-metal spacings, and each via
wholly inside the metals below and above it.

usage: rules.py FILE.gds[:TOPCELL] ...   (the top cell defaults to the file's stem)

Prints a line per rule and per cell with the count of violations and the worst place, and exits
non-zero on any violation, on a missing or unreadable file, or on a file without its top cell.
"""
import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

# kit layers (IHP SG13G2 KLayout deck, rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Latch-up LU.b, as the kit's deck derives it (ihp-sg13g2.drc and feol/7_2_latchup.drc):
# N+ active is Activ not under pSD or nSD:block (nSD itself plays no part); outside a well means
# in the p substrate, i.e. outside NWell and outside PWell:block; a substrate tie is Activ under
# pSD in that same substrate, which includes the pSD/Activ ring that the kit's npn13G2 cell
# draws round its device. The deck flags an N+ shape that no 20 um grown tie touches; this
# script flags every part of N+ farther than 20 um (Euclidean) from a tie, as the rule is worded.
LU_B_REACH = 20.0

# Wide-metal spacing (Mx.e, Mx.f, TM2.bR): a line wider than `width`, found as the kit's deck does
# by shrinking and regrowing by width/2, keeps at least `space` to any metal on its layer along
# a parallel run longer than `run`. TopMetal2 leaves out the inductor (IND), as the deck does.
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", (layer, 0), 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", (layer, 0), 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))

# Via cover: every via of the BEOL stack lies wholly inside both metals it joins. The kit's
# enclosure rules (V1.c to TV2.d) measure the enclosure where a via meets its metal; a via drawn
# partly or wholly beside a metal is read here: the part of each via outside either metal.
VIA_COVER = [
    ("Via1.cover", "Via1", (19, 0), ("Metal1", (8, 0)), ("Metal2", (10, 0))),
    ("Via2.cover", "Via2", (29, 0), ("Metal2", (10, 0)), ("Metal3", (30, 0))),
    ("Via3.cover", "Via3", (49, 0), ("Metal3", (30, 0)), ("Metal4", (50, 0))),
    ("Via4.cover", "Via4", (66, 0), ("Metal4", (50, 0)), ("Metal5", (67, 0))),
    ("TopVia1.cover", "TopVia1", (125, 0), ("Metal5", (67, 0)), ("TopMetal1", (126, 0))),
    ("TopVia2.cover", "TopVia2", (133, 0), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))),
]

GRID = 1e-3          # um, the GDS database grid
PARALLEL = 1e-6      # tolerance on anti-parallel edge normals


class RuleInputError(Exception):
    pass


def load(path, top=None):
    """Flattened polygons of the top cell, by (layer, datatype), in um."""
    path = Path(path)
    top = top or path.stem
    if not path.is_file():
        raise RuleInputError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise RuleInputError(f"{path}: unreadable GDS ({error})") from error
    cells = {cell.name: cell for cell in library.top_level()}
    if top not in cells:
        raise RuleInputError(f"{path}: no top cell {top} (top cells: {sorted(cells) or 'none'})")
    layers = {}
    for polygon in cells[top].get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top, layers


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def subtract(a, b):
    if not a or not b:
        return list(a)
    return gdstk.boolean(a, b, "not", precision=GRID)


def intersect(a, b):
    if not a or not b:
        return []
    return gdstk.boolean(a, b, "and", precision=GRID)


def edges(polygons):
    """Edges (start, end) with outward unit normals, every polygon turned counter-clockwise."""
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        x, y = points[:, 0], points[:, 1]
        if np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y) < 0:
            points = points[::-1]
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        empty = np.zeros((0, 2))
        return empty, empty, empty
    start, end = np.concatenate(starts), np.concatenate(ends)
    length = np.hypot(*(end - start).T)
    keep = length > GRID / 2
    start, end, length = start[keep], end[keep], length[keep]
    tangent = (end - start) / length[:, None]
    normal = np.column_stack([tangent[:, 1], -tangent[:, 0]])
    return start, end, normal


def wide_space(metal, width, run, space):
    """Gaps narrower than `space` beside a line wider than `width` over a run longer than `run`.

    Returns a list of (space, run, x, y), one a gap, tightest first."""
    wide = gdstk.offset(metal, -width / 2, join="miter", precision=GRID)
    wide = intersect(gdstk.offset(wide, width / 2, join="miter", precision=GRID), metal)
    if not wide:
        return []
    wide_start, wide_end, wide_normal = edges(wide)
    start, end, normal = edges(metal)
    found = {}
    for p0, p1, n in zip(wide_start, wide_end, wide_normal):
        length = np.hypot(*(p1 - p0))
        t = (p1 - p0) / length
        facing = normal @ n < -1 + PARALLEL
        gap = (start - p0) @ n
        near = facing & (gap > GRID / 2) & (gap < space - GRID / 2)
        if not near.any():
            continue
        a, b = (start[near] - p0) @ t, (end[near] - p0) @ t
        low = np.maximum(np.minimum(a, b), 0.0)
        high = np.minimum(np.maximum(a, b), length)
        overlap = high - low
        for g, lo, hi, o in zip(gap[near], low, high, overlap):
            if o <= run + GRID / 2:
                continue
            middle = p0 + t * (lo + hi) / 2 + n * g / 2
            # a gap that is metal is no space (keyhole cuts, a line's own inner edges)
            if gdstk.inside([tuple(middle)], metal)[0]:
                continue
            ends = tuple(np.round(np.concatenate([p0 + t * lo, p0 + t * hi + n * g]), 3))
            ends = tuple(sorted([ends[:2], ends[2:]]))
            found[ends] = (float(g), float(o), float(middle[0]), float(middle[1]))
    return sorted(found.values(), key=lambda v: (v[0], -v[1]))


def distance_to(points, polygons):
    """Euclidean distance from each point to the nearest edge of the polygons."""
    start, end, _ = edges(polygons)
    if len(start) == 0:
        return np.full(len(points), np.inf)
    best = np.full(len(points), np.inf)
    d = end - start
    dd = np.maximum((d * d).sum(axis=1), 1e-18)
    for i, point in enumerate(points):
        s = np.clip(((point - start) * d).sum(axis=1) / dd, 0.0, 1.0)
        best[i] = np.hypot(*(start + s[:, None] * d - point).T).min()
    return best


def samples(polygons, step=0.25):
    """Vertices of the polygons and a grid of points inside them."""
    points = [polygon.points for polygon in polygons]
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        grid_step = max(step, (x1 - x0) / 100, (y1 - y0) / 100)
        xs = np.arange(x0, x1 + grid_step / 2, grid_step)
        ys = np.arange(y0, y1 + grid_step / 2, grid_step)
        grid = np.array([(x, y) for x in xs for y in ys])
        points.append(grid[np.array(gdstk.inside([tuple(g) for g in grid], [polygon]))])
    return np.concatenate(points) if points else np.zeros((0, 2))


def latchup(layers):
    """LU.b: N+ outside any well farther than 20 um from a substrate tie.

    Returns (pieces too far, farthest distance, its x, y); distance None where there is no N+."""
    get = lambda key: merge(layers.get(key, []))
    activ = get(ACTIV)
    well = merge(get(NWELL) + get(PWELL_BLOCK))
    n_plus = subtract(subtract(activ, merge(get(PSD) + get(NSD_BLOCK))), well)
    ties = subtract(intersect(activ, get(PSD)), well)
    if not n_plus:
        return [], None, None, None
    reach = gdstk.offset(ties, LU_B_REACH, join="round", tolerance=GRID, precision=GRID) if ties else []
    far = subtract(n_plus, reach)
    points = samples(far or n_plus)
    distance = distance_to(points, ties)
    worst = int(np.argmax(distance))
    return far, float(distance[worst]), float(points[worst][0]), float(points[worst][1])


def via_cover(vias, metals):
    """Vias not wholly inside each of `metals` (name, merged polygons).

    Returns a list of (area outside, via area, metal name, x, y), one a via and the metal it
    leaves most, largest area outside first."""
    found = []
    boxes = [via.bounding_box() for via in vias]
    for name, metal in metals:
        outside = subtract(vias, metal)
        area = {}
        for piece in outside:
            cx, cy = piece.points.mean(axis=0)
            for k, ((x0, y0), (x1, y1)) in enumerate(boxes):
                if x0 - GRID <= cx <= x1 + GRID and y0 - GRID <= cy <= y1 + GRID:
                    area[k] = area.get(k, 0.0) + piece.area()
                    break
            else:
                raise RuleInputError(f"a piece outside {name} at ({cx:.3f}, {cy:.3f}) lies in no via")
        for k, a in area.items():
            if a > GRID * GRID:
                (x0, y0), (x1, y1) = boxes[k]
                found.append((a, vias[k].area(), name, (x0 + x1) / 2, (y0 + y1) / 2, k))
    worst = {}
    for item in sorted(found, key=lambda v: -v[0]):
        worst.setdefault(item[5], item[:5])
    return sorted(worst.values(), key=lambda v: (-v[0], v[3], v[4]))


def check(path, top=None, out=sys.stdout):
    """Measures every rule on one file's top cell; returns the number of violations."""
    cell, layers = load(path, top)
    total = 0

    far, distance, x, y = latchup(layers)
    total += len(far)
    if distance is None:
        where = "no N+ active outside a well"
    elif np.isinf(distance):
        where = f"no substrate tie in the cell; N+ at ({x:.3f}, {y:.3f})"
    else:
        where = f"farthest N+ {distance:.3f} um from a substrate tie, at ({x:.3f}, {y:.3f})"
    print(f"{cell} LU.b: {len(far)} violations; {where} (limit {LU_B_REACH:g} um)", file=out)

    for rule, name, key, width, run, space in WIDE_RULES:
        metal = merge(layers.get(key, []))
        if key == (134, 0):
            metal = subtract(metal, merge(layers.get(IND, [])))
        gaps = wide_space(metal, width, run, space) if metal else []
        total += len(gaps)
        limit = f"limit {space:g} um beside {name} wider than {width:g} um over a run above {run:g} um"
        if gaps:
            g, o, gx, gy = gaps[0]
            where = f"worst {g:.3f} um over a {o:.3f} um run at ({gx:.3f}, {gy:.3f})"
        else:
            where = "none"
        print(f"{cell} {rule}: {len(gaps)} violations; {where} ({limit})", file=out)

    for rule, name, key, (below, below_key), (above, above_key) in VIA_COVER:
        vias = layers.get(key, [])
        metals = [(below, merge(layers.get(below_key, []))), (above, merge(layers.get(above_key, [])))]
        bad = via_cover(vias, metals) if vias else []
        total += len(bad)
        limit = f"each of {len(vias)} {name} wholly inside {below} and {above}"
        if bad:
            a, whole, metal, vx, vy = bad[0]
            where = f"worst {a:.4f} of {whole:.4f} um2 outside {metal}, via at ({vx:.3f}, {vy:.3f})"
        else:
            where = "none"
        print(f"{cell} {rule}: {len(bad)} violations; {where} ({limit})", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="FILE.gds or FILE.gds:TOPCELL")
    args = parser.parse_args(argv)
    total, broken = 0, 0
    for item in args.files:
        path, _, top = item.partition(":") if item.count(":") == 1 else (item, "", "")
        try:
            total += check(path, top or None)
        except RuleInputError as error:
            print(f"error: {error}")
            broken += 1
    verdict = "FAIL" if total or broken else "PASS"
    print(f"rules: {verdict} ({total} violations, {broken} files not read)")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())

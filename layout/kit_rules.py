#!/usr/bin/env python3
"""Kit rule measurements"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("kit_rules: KLayout's Python module (klayout.db) is missing from this interpreter")

# Layers (GDS layer, datatype) of the drawing purposes in the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# Every point of an N+ area is covered by samples (lattice nodes inside it,
# points along its edges, its vertices), each point within COVER pitches of
# one. A coarse pass finds every place that can hold the worst point, and a
# fine pass there gives a figure at most 0.013 um below the exact one.
COARSE_PITCH = 0.2
FINE_PITCH = 0.01
COVER = math.sqrt(0.5) + 0.5
CHUNK = 200_000


@dataclass(frozen=True)
class SpacingRule:
    """Space beside a line at least `width` wide over a parallel run above `run` (um)."""
    name: str
    layer: str
    width: float
    run: float
    limit: float
    search: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22, 1.0),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6, 2.0),
    *(rule for level in range(2, 6) for rule in (
        SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24, 1.0),
        SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6, 2.0))),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 20.0),
]


class LayoutError(Exception):
    """A layout that cannot be measured."""


# Reading

def load(path, cell_name=None):
    """Layout and the cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if all(cell.bbox_per_layer(index).empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    """Flattened, merged shapes of one layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# LU.b

def substrate_regions(layout, cell):
    """N+ active and substrate ties, both outside NWell."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    outside = activ - nwell
    return outside - psd, outside & psd


def polygon_loops(polygon, dbu):
    """Hull and holes of a polygon as arrays of vertices in um."""
    loops = [np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float) * dbu]
    for hole in range(polygon.holes()):
        loops.append(np.array([(point.x, point.y) for point in polygon.each_point_hole(hole)], dtype=float) * dbu)
    return loops


def loop_segments(loops):
    """Start and end points of every edge of closed loops."""
    starts = np.concatenate(loops)
    ends = np.concatenate([np.roll(loop, -1, axis=0) for loop in loops])
    return starts, ends


def inside(points, starts, ends):
    """Even-odd test of points against the edges of a polygon."""
    x, y = points[:, 0:1], points[:, 1:2]
    x0, y0, x1, y1 = starts[:, 0], starts[:, 1], ends[:, 0], ends[:, 1]
    straddle = (y0 <= y) != (y1 <= y)
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = x0 + (y - y0) * (x1 - x0) / (y1 - y0)
    return np.count_nonzero(straddle & (x < crossing), axis=1) % 2 == 1


def boundary(starts, ends, pitch):
    """Vertices and points at most one pitch apart along every edge."""
    points = []
    for start, end in zip(starts, ends):
        count = max(1, int(math.ceil(np.hypot(*(end - start)) / pitch)))
        points.append(start + np.arange(count + 1)[:, None] / count * (end - start))
    return np.concatenate(points)


def nodes_inside(indices, origin, pitch, starts, ends):
    """Lattice nodes with these integer indices that lie inside a polygon."""
    points = origin + indices * pitch
    return np.concatenate([points[begin:begin + CHUNK][inside(points[begin:begin + CHUNK], starts, ends)]
                           for begin in range(0, len(points), CHUNK)] + [np.empty((0, 2))])


def coarse_samples(starts, ends, origin):
    """Samples of a whole polygon at the coarse pitch."""
    counts = np.floor((ends.max(axis=0) - origin) / COARSE_PITCH).astype(int) + 1
    indices = np.stack(np.meshgrid(np.arange(counts[0]), np.arange(counts[1])), axis=-1).reshape(-1, 2)
    return np.concatenate([nodes_inside(indices, origin, COARSE_PITCH, starts, ends),
                           boundary(starts, ends, COARSE_PITCH)])


def fine_samples(starts, ends, origin, centres, reach):
    """Samples at the fine pitch within `reach` of the given points, and the whole boundary."""
    span = int(math.ceil(reach / FINE_PITCH)) + 1
    steps = np.arange(-span, span + 1)
    offsets = np.stack(np.meshgrid(steps, steps), axis=-1).reshape(-1, 2)
    bases = np.floor((centres - origin) / FINE_PITCH).astype(np.int64)
    per_chunk = max(1, CHUNK // len(offsets))
    keys = []
    for begin in range(0, len(bases), per_chunk):
        indices = (bases[begin:begin + per_chunk, None, :] + offsets[None, :, :]).reshape(-1, 2)
        indices = indices[(indices >= 0).all(axis=1)]
        keys.append(np.unique(indices[:, 0] * (1 << 32) + indices[:, 1]))
    keys = np.unique(np.concatenate(keys))
    indices = np.stack([keys >> 32, keys - ((keys >> 32) << 32)], axis=-1)
    return np.concatenate([nodes_inside(indices, origin, FINE_PITCH, starts, ends),
                           boundary(starts, ends, FINE_PITCH)])


def segment_distances(points, starts, ends):
    """Distance from each point (rows) to each segment (columns)."""
    direction = ends - starts
    length2 = np.maximum(np.einsum("ij,ij->i", direction, direction), 1e-30)
    offset = points[:, None, :] - starts[None, :, :]
    along = np.clip(np.einsum("pij,ij->pi", offset, direction) / length2, 0.0, 1.0)
    gap = offset - along[:, :, None] * direction[None, :, :]
    return np.sqrt(np.einsum("pij,pij->pi", gap, gap))


def nearest_distance(points, starts, ends):
    """Distance from each point to the nearest of a set of segments."""
    step = max(1, CHUNK // len(starts))
    return np.concatenate([segment_distances(points[begin:begin + step], starts, ends).min(axis=1)
                           for begin in range(0, len(points), step)])


def tie_distance(nplus, ties, dbu):
    """Largest distance from any point of the N+ areas to the nearest tie, with its point.

    N+ and ties never overlap (one lies outside pSD, the other inside), so the
    distance to a tie is the distance to its edges.
    """
    tie_starts, tie_ends = loop_segments([loop for polygon in ties.each() for loop in polygon_loops(polygon, dbu)])
    worst, where, count = -1.0, None, 0
    for polygon in nplus.each():
        starts, ends = loop_segments(polygon_loops(polygon, dbu))
        origin = starts.min(axis=0)

        # Keep only the tie edges that can be nearest to some point of this area
        box = polygon.bbox()
        centre = np.array([[box.center().x, box.center().y]], dtype=float) * dbu
        from_centre = segment_distances(centre, tie_starts, tie_ends)[0]
        near = from_centre <= from_centre.min() + (box.width() + box.height()) * dbu
        near_starts, near_ends = tie_starts[near], tie_ends[near]

        # Find the places that can hold the worst point, then sample them finely
        coarse = coarse_samples(starts, ends, origin)
        distance = nearest_distance(coarse, near_starts, near_ends)
        reach = COVER * COARSE_PITCH
        count += len(coarse)
        if distance.max() + reach < worst:
            continue
        candidates = coarse[distance >= distance.max() - reach]
        fine = np.concatenate([fine_samples(starts, ends, origin, candidates, reach), candidates])
        distance = nearest_distance(fine, near_starts, near_ends)
        count += len(fine)

        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, where = float(distance[index]), tuple(fine[index])
    return worst, where, count


def check_latchup(layout, cell):
    """LU.b line and whether it is violated."""
    nplus, ties = substrate_regions(layout, cell)
    if nplus.is_empty():
        return "LU.b no N+ active outside NWell, nothing to measure", False
    dbu = layout.dbu
    if ties.is_empty():
        box = nplus.bbox()
        return (f"LU.b N+ active outside NWell at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um "
                f"and no substrate tie in the cell (limit {LU_B_LIMIT:g}), violated"), True
    print(f"kit_rules: {cell.name} LU.b, {nplus.count()} N+ areas and {ties.count()} ties, "
          f"sampled at {COARSE_PITCH:g} um, then {FINE_PITCH:g} um near the worst", flush=True)
    worst, where, count = tie_distance(nplus, ties, dbu)
    violated = worst > LU_B_LIMIT
    return (f"LU.b worst distance {worst:.3f} um at ({where[0]:.3f}, {where[1]:.3f}) um over {count} samples "
            f"(limit {LU_B_LIMIT:g}), {'violated' if violated else 'met'}"), violated


# Wide-line spacing

def smallest_space(metal, rule, dbu):
    """Smallest space beside a wide line over a long run, its location, and whether a wide line exists."""
    half = int(round(rule.width / 2 / dbu))
    # An opening at half the width keeps every part at least that wide, so a line
    # of exactly the rule's width counts as wide, as in the kit's own deck.
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, None, False
    pairs = metal.separation_check(wide, int(round(rule.search / dbu)), False, kdb.Region.Euclidian, None,
                                   int(round(rule.run / dbu)) + 1, None)
    best, where = None, None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if best is None or space < best:
            centre = pair.bbox().center()
            best, where = space, (centre.x * dbu, centre.y * dbu)
    return best, where, True


def check_spacing(layout, cell, rule):
    """Spacing line of one rule and whether it is violated."""
    metal = region(layout, cell, METALS[rule.layer])
    space, where, has_wide = smallest_space(metal, rule, layout.dbu)
    if not has_wide:
        return f"{rule.name} no {rule.layer} line {rule.width:g} um wide or more, nothing to measure", False
    if space is None:
        return (f"{rule.name} no space under {rule.search:g} um beside a {rule.layer} line at least {rule.width:g} um "
                f"wide over a run above {rule.run:g} um (limit {rule.limit:g}), met"), False
    violated = space < rule.limit - 1e-9
    return (f"{rule.name} smallest space {space:.3f} um at ({where[0]:.3f}, {where[1]:.3f}) um beside a "
            f"{rule.layer} line at least {rule.width:g} um wide over a run above {rule.run:g} um (limit {rule.limit:g}), "
            f"{'violated' if violated else 'met'}"), violated


# Command line

def check_file(path, cell_name=None):
    """Every rule on one layout, printed, and the number of violations."""
    print(f"kit_rules: reading {path}", flush=True)
    layout, cell = load(path, cell_name)
    lines = [check_latchup(layout, cell)]
    lines += [check_spacing(layout, cell, rule) for rule in SPACING_RULES]
    for text, _ in lines:
        print(f"{cell.name} {text}", flush=True)
    return sum(violated for _, violated in lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of drawn cells")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to measure in place of the only top cell")
    options = parser.parse_args(arguments)

    violations, errors = 0, 0
    for path in options.layouts:
        try:
            violations += check_file(path, options.cell)
        except LayoutError as error:
            print(f"kit_rules: error: {error}", flush=True)
            errors += 1

    print(f"kit_rules: {violations} violations and {errors} unreadable layouts among {len(options.layouts)}",
          flush=True)
    return 1 if violations or errors else 0


if __name__ == "__main__":
    sys.exit(main())

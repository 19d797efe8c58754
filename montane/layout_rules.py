# ============================================================================
# layout_rules.py   latch-up tie distance and wide-metal spacing on a GDS
# ============================================================================
"""Usage: python3 -m montane.layout_rules GDS [CELL]; exits 1 on a violation, 2 on a GDS that can't be measured."""

import math
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
NBULAY = (32, 0)

LU_B_UM  = 20.0
PIECE_UM = 1.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float     # a line wider than this is wide
    run: float       # over a parallel run longer than this
    space: float     # the space must be at least this


WIDE_RULES = [
    WideRule("M1.e",   (8, 0),   0.30, 1.0,  0.22),
    WideRule("M1.f",   (8, 0),   10.0, 10.0, 0.60),
    *[WideRule(f"M{n}.e", layer, 0.39, 1.0, 0.24)
      for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[WideRule(f"M{n}.f", layer, 10.0, 10.0, 0.60)
      for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("TM2.bR", (134, 0), 5.0,  50.0, 5.0),
]

PRECISION = 1e-3    # um, for boolean operations
STRICT    = 5e-4    # um, keeps "wider than" and "longer than" strict


class LayoutError(Exception):
    """A GDS that cannot be measured."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_layout(path, cell_name=None):
    """{(layer, datatype): [polygons]} of the flattened cell, in um."""
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: cannot read GDS ({error})") from None
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = ", ".join(cell.name for cell in cells) or "none"
            raise LayoutError(f"{path}: {len(cells)} top cells ({names}); name one")
    shapes = {}
    for polygon in cells[0].get_polygons(apply_repetitions=True, include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path}: cell {cells[0].name} has no shapes")
    return shapes


def _merged(shapes, layer):
    return gdstk.boolean(shapes.get(layer, []), [], "or", precision=PRECISION)


def _boolean(first, second, operation):
    if not first:
        return []
    return gdstk.boolean(first, second, operation, precision=PRECISION)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def _segments(polygons):
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2))
    return np.concatenate(starts), np.concatenate(ends)


def distance_to(points, polygons, chunk=512):
    """Distance of each point to the nearest polygon, 0 inside one."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    if not polygons:
        return np.full(len(points), math.inf)
    starts, ends = _segments(polygons)
    along = ends - starts
    length2 = np.maximum(np.sum(along * along, axis=1), 1e-18)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - starts[None, :, :]
        t = np.clip(np.sum(offset * along[None, :, :], axis=2) / length2[None, :], 0.0, 1.0)
        nearest = starts[None, :, :] + t[:, :, None] * along[None, :, :]
        result[first:first + chunk] = np.sqrt(np.min(np.sum((block[:, None, :] - nearest) ** 2, axis=2), axis=1))
    inside = np.array(gdstk.inside(points, polygons), dtype=bool)
    result[inside] = 0.0
    return result


def _pieces(polygons, size):
    """The polygons cut on a grid of the given pitch."""
    if not polygons:
        return []
    box = np.array([polygon.bounding_box() for polygon in polygons])
    xs = np.arange(math.floor(box[:, 0, 0].min() / size) + 1, math.ceil(box[:, 1, 0].max() / size)) * size
    ys = np.arange(math.floor(box[:, 0, 1].min() / size) + 1, math.ceil(box[:, 1, 1].max() / size)) * size
    columns = gdstk.slice(polygons, list(xs), "x", precision=PRECISION) if len(xs) else [polygons]
    pieces = []
    for column in columns:
        rows = gdstk.slice(column, list(ys), "y", precision=PRECISION) if len(ys) else [column]
        for row in rows:
            pieces.extend(row)
    return pieces


@dataclass
class TieDistance:
    worst: float
    x: float
    y: float
    pieces: int
    over: int        # pieces with a corner beyond LU_B_UM


def latchup(shapes, size=PIECE_UM):
    """LU.b measured piece by piece.

    N+ is Activ outside pSD and NWell, a tie P+ Activ in pSD outside NWell
    with a contact. The N+ area is cut into pieces of at most size, and each
    corner of each piece is measured to the nearest tie. N+ over an nBuLay
    lies in an isolated p-well and counts only the ties over the same nBuLay.
    """
    activ = _merged(shapes, ACTIV)
    psd = _merged(shapes, PSD)
    nwell = _merged(shapes, NWELL)
    cont = _merged(shapes, CONT)

    n_plus = _boolean(_boolean(activ, psd, "not"), nwell, "not")
    if not n_plus:
        raise LayoutError("no N+ Activ outside NWell: nothing to measure for LU.b")
    p_plus = _boolean(_boolean(activ, psd, "and"), nwell, "not")
    centres = np.array([polygon.points.mean(axis=0) for polygon in cont]).reshape(-1, 2)
    ties = [tie for tie in p_plus if len(centres) and np.any(gdstk.inside(centres, [tie]))]

    # Each nBuLay is an isolated p-well with ties of its own
    nbulay = _merged(shapes, NBULAY)
    wells = [(_boolean(n_plus, [polygon], "and"), _boolean(ties, [polygon], "and")) for polygon in nbulay]
    wells.append((_boolean(n_plus, nbulay, "not"), _boolean(ties, nbulay, "not")))

    worst, place, count, over = -1.0, (math.nan, math.nan), 0, 0
    for area, well_ties in wells:
        pieces = _pieces(area, size)
        if not pieces:
            continue
        corners = np.concatenate([piece.points for piece in pieces])
        owner = np.repeat(np.arange(len(pieces)), [len(piece.points) for piece in pieces])
        distances = distance_to(corners, well_ties)
        farthest = np.full(len(pieces), -1.0)
        np.maximum.at(farthest, owner, distances)
        count += len(pieces)
        over += int(np.sum(farthest > LU_B_UM))
        far = int(np.argmax(distances))
        if distances[far] > worst:
            worst, place = float(distances[far]), tuple(corners[far])
    return TieDistance(worst, place[0], place[1], count, over)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def _edges(polygons):
    """Axis-parallel edges as (axis, position, low, high, normal), keyhole cuts removed.

    axis 0 is a vertical edge at x = position spanning y low..high; normal is
    +1 or -1 along x. axis 1 is a horizontal one.
    """
    found = []
    for polygon in polygons:
        points = polygon.points
        if polygon.area() <= 0:
            continue
        x, y = points[:, 0], points[:, 1]
        if 0.5 * np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) < 0:
            points = points[::-1]
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) < 1e-9 and abs(dy) < 1e-9:
                continue
            if abs(dx) < 1e-9:
                # Counter-clockwise, so the outside is on the right
                found.append((0, start[0], min(start[1], end[1]), max(start[1], end[1]), 1 if dy > 0 else -1))
            elif abs(dy) < 1e-9:
                found.append((1, start[1], min(start[0], end[0]), max(start[0], end[0]), 1 if dx < 0 else -1))
            else:
                raise LayoutError(f"edge from ({start[0]:g}, {start[1]:g}) to ({end[0]:g}, {end[1]:g}) "
                                  "is not axis-parallel; wide-metal spacing is not measured there")
    rounded = [(axis, round(pos, 4), round(low, 4), round(high, 4), normal) for axis, pos, low, high, normal in found]
    keys = set(rounded)
    return np.array([edge for edge in rounded if (edge[0], edge[1], edge[2], edge[3], -edge[4]) not in keys],
                    dtype=float).reshape(-1, 5)


@dataclass
class Violation:
    rule: str
    space: float
    run: float
    x: float
    y: float


def wide_spacing(shapes, rule):
    """Places where a line wider than rule.width has metal nearer than rule.space over a run above rule.run."""
    metal = _merged(shapes, rule.layer)
    if not metal:
        return []
    half = rule.width / 2 + STRICT
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter", precision=PRECISION),
                        half, join="miter", precision=PRECISION)
    if not wide:
        return []
    wide_edges = _edges(wide)
    metal_edges = _edges(metal)
    violations = []
    for axis, position, low, high, normal in wide_edges:
        facing = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == -normal)]
        gap = (facing[:, 1] - position) * normal
        run = np.minimum(facing[:, 3], high) - np.maximum(facing[:, 2], low)
        hits = facing[(gap > 1e-6) & (gap < rule.space - STRICT) & (run > rule.run + STRICT)]
        for _, other, other_low, other_high, _ in hits:
            middle_run = (max(low, other_low) + min(high, other_high)) / 2
            middle_gap = (position + other) / 2
            point = (middle_gap, middle_run) if axis == 0 else (middle_run, middle_gap)
            if gdstk.inside([point], metal)[0]:
                continue
            violations.append(Violation(rule.name, abs(other - position),
                                        min(high, other_high) - max(low, other_low), *point))
    return violations


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def _format(value):
    return f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        shapes = read_layout(argv[0], argv[1] if len(argv) > 1 else None)
        if not any(rule.layer in shapes for rule in WIDE_RULES):
            raise LayoutError(f"{argv[0]}: no metal to measure")
        ties = latchup(shapes)
        violations = [found for rule in WIDE_RULES for found in wide_spacing(shapes, rule)]
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    figures = [("lub_worst_um",          ties.worst),
               ("lub_worst_x_um",        ties.x),
               ("lub_worst_y_um",        ties.y),
               ("lub_pieces",            ties.pieces),
               ("lub_pieces_over_20_um", ties.over),
               ("wide_metal_violations", len(violations))]
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    for found in violations:
        print(f"layout_rules: {found.rule}: space {found.space:.3f} um over {found.run:.2f} um "
              f"at ({found.x:.2f}, {found.y:.2f})", file=sys.stderr)
    if ties.over:
        print(f"layout_rules: LU.b: N+ {ties.worst:.2f} um from a substrate tie at ({ties.x:.2f}, {ties.y:.2f})",
              file=sys.stderr)
    return 1 if ties.over or violations else 0


if __name__ == "__main__":
    sys.exit(main())

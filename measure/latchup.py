# Distance from every part of an N+ area outside a well to the nearest substrate tie (LU.b)
#
# The kit's rule LU.b asks that every part of N+ Activ in PWell lie within 20 um of a pSD PWell
# tie. The layers are the kit's: Activ 1/0, pSD 14/0, nSD block 7/21, NWell 31/0 and PWell block
# 46/21; PWell is the cell's extent outside NWell and the PWell block. An N+ area is Activ
# outside pSD and the nSD block, in PWell; a tie is Activ inside pSD, in PWell. DigiSub is not
# read (neither drawn cell uses it).
#
# Each N+ area is sampled on a grid of STEP_UM, along its edges and at its corners, and each
# sample's Euclidean distance to the nearest tie is taken; the largest is the figure. A point
# between samples lies within STEP_UM of one, so the rule is met only if figure + STEP_UM is
# within the limit.
#
# python3 -m measure.latchup GDS:CELL [GDS:CELL ...]

import math
import os
import sys

from measure.waveform import MeasureError

LIMIT_UM = 20.0
STEP_UM = 0.1

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def _db():
    try:
        import klayout.db as db
    except ImportError:
        raise MeasureError("the klayout Python module is not installed") from None
    return db


def areas_and_ties(path, cell_name):
    """N+ areas and substrate ties of one cell, as lists of polygons in um."""
    db = _db()
    if not os.path.isfile(path):
        raise MeasureError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise MeasureError(f"{path} holds no cell {cell_name}")
    cell = layout.cell(cell_name)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = region(ACTIV)
    if activ.is_empty():
        raise MeasureError(f"{cell_name} in {path} has no Activ")
    pwell = db.Region(cell.bbox()) - region(NWELL) - region(PWELL_BLOCK)
    n_plus = ((activ - region(PSD) - region(NSD_BLOCK)) & pwell).merged()
    ties = ((activ & region(PSD)) & pwell).merged()
    scale = layout.dbu
    return ([polygon.to_dtype(scale) for polygon in n_plus.each()],
            [polygon.to_dtype(scale) for polygon in ties.each()])


def _edges(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    return list(zip(points, points[1:] + points[:1]))


def _segment_distance(x, y, edge):
    (x1, y1), (x2, y2) = edge
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    share = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    return math.hypot(x - x1 - share * dx, y - y1 - share * dy)


def _box_gap(a, b):
    """Least distance between two boxes (0 where they touch or overlap)."""
    gap_x = max(0.0, a.left - b.right, b.left - a.right)
    gap_y = max(0.0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(gap_x, gap_y)


def _samples(polygon, step):
    box = polygon.bbox()
    columns = max(1, math.ceil(box.width() / step))
    rows = max(1, math.ceil(box.height() / step))
    db = _db()
    for column in range(columns + 1):
        for row in range(rows + 1):
            x = box.left + box.width() * column / columns
            y = box.bottom + box.height() * row / rows
            if polygon.inside(db.DPoint(x, y)):
                yield x, y
    for (x1, y1), (x2, y2) in _edges(polygon):
        parts = max(1, math.ceil(math.hypot(x2 - x1, y2 - y1) / step))
        for part in range(parts + 1):
            yield x1 + (x2 - x1) * part / parts, y1 + (y2 - y1) * part / parts


def farthest(n_plus, ties, step=STEP_UM):
    """Largest sampled distance from an N+ area to its nearest tie, and where it lies.

    Returns (distance in um, (x, y)); the distance is math.inf where there is no tie at all.
    """
    if not n_plus:
        raise MeasureError("no N+ area outside a well: nothing to measure")
    if not ties:
        box = n_plus[0].bbox()
        return math.inf, (box.left, box.bottom)
    tie_parts = [(tie, tie.bbox(), _edges(tie)) for tie in ties]
    worst, where = -1.0, None
    for area in n_plus:
        area_box = area.bbox()
        near = sorted(tie_parts, key=lambda part: _box_gap(area_box, part[1]))
        gaps = [_box_gap(area_box, part[1]) for part in near]
        for x, y in _samples(area, step):
            best = math.inf
            for gap, (tie, _, edges) in zip(gaps, near):
                if gap >= best:
                    break
                for edge in edges:
                    best = min(best, _segment_distance(x, y, edge))
            if best > worst:
                worst, where = best, (x, y)
    return worst, where


def check(path, cell_name, limit=LIMIT_UM, step=STEP_UM):
    """One line of report and whether the cell meets LU.b."""
    n_plus, ties = areas_and_ties(path, cell_name)
    distance, (x, y) = farthest(n_plus, ties, step)
    met = distance + step <= limit
    line = (f"{cell_name}: LU.b largest distance from an N+ area to a substrate tie {distance:.2f} um "
            f"at ({x:.2f}, {y:.2f}), sampled every {step} um, over {len(n_plus)} N+ areas and "
            f"{len(ties)} ties; limit {limit} um: {'met' if met else 'NOT MET'}")
    return line, met


def main(arguments):
    if not arguments:
        print("usage: python3 -m measure.latchup GDS:CELL [GDS:CELL ...]", file=sys.stderr)
        return 2
    failed = False
    for argument in arguments:
        path, _, cell_name = argument.rpartition(":")
        try:
            if not path or not cell_name:
                raise MeasureError(f"{argument!r} is not GDS:CELL")
            line, met = check(path, cell_name)
        except MeasureError as error:
            print(f"{argument}: LU.b not measured: {error}")
            failed = True
            continue
        print(line)
        failed = failed or not met
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import statistics
import sys

import klayout.db as kdb

from layout_nets import Unusable, extract, net_names, read_labels, read_layout

GRID = 0.005
SLACK = 1e-6  # float rounding, um

CAPM = (89, 44)
LABELS = {"met2": [(69, 20), (69, 5)], "met3": [(70, 20), (70, 5)], "met4": [(71, 20), (71, 5)]}


class Unit:
    def __init__(self, box):
        self.box = box
        self.x = box.center().x
        self.y = box.center().y
        self.top = self.bottom = self.side = None
        self.column = self.row = None

    def where(self):
        return f"column {self.column} row {self.row} ({self.x:.3f}, {self.y:.3f})"


def name_of(net, names):
    if net is None:
        return "no net"
    found = names.get(net.cluster_id)
    return ",".join(sorted(found)) if found else "an unlabelled net"


def find_units(layout, cell, l2n, layers, names):
    capm = kdb.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).merged()
    units = []
    for polygon in capm.each():
        unit = Unit(polygon.bbox().to_dtype(layout.dbu))
        centre = unit.box.center()
        unit.top = name_of(l2n.probe_net(layers["capm"], centre), names)
        unit.bottom = name_of(l2n.probe_net(layers["met3"], centre), names)
        units.append(unit)
    return units


# strips are dummies narrower than the active units in one axis only, and
# hold no site. the unit size is the active units' median, so one unit of a
# wrong size does not move it
def split_strips(units, sides, dummy):
    active = [unit for unit in units if (unit.top, unit.bottom) in sides.values()]
    if not active:
        return units, []
    width = statistics.median(unit.box.width() for unit in active)
    height = statistics.median(unit.box.height() for unit in active)

    kept = []
    strips = []
    for unit in units:
        narrow_x = width - unit.box.width() > GRID + SLACK
        narrow_y = height - unit.box.height() > GRID + SLACK
        if (unit.top, unit.bottom) == (dummy, dummy) and narrow_x != narrow_y:
            strips.append(unit.box)
        else:
            kept.append(unit)
    return kept, strips


# sites along one axis: centres closer than join belong to one column (or
# row). the pitch is the median spacing of neighbouring columns and the origin
# the median offset of all units, so the grid is the one most units agree on
# and a stray unit does not drag it along. a missing column leaves a gap of
# two pitches and keeps its index.
def fit_axis(values, join):
    ordered = sorted(values)
    lines = [[ordered[0]]]
    for value in ordered[1:]:
        if value - lines[-1][-1] > join:
            lines.append([])
        lines[-1].append(value)

    centres = [statistics.median(line) for line in lines]
    gaps = [after - before for before, after in zip(centres, centres[1:])]
    step = statistics.median(gaps) if gaps else 1.0
    places = [round((centre - centres[0]) / step) for centre in centres]
    spans = [(b - a) / (j - i) for a, b, i, j in zip(centres, centres[1:], places, places[1:]) if j > i]
    pitch = statistics.median(spans) if spans else 0.0
    place = {value: places[k] for k, line in enumerate(lines) for value in line}
    origin = statistics.median(value - pitch * place[value] for value in values)
    return place, origin, pitch


def check_size(units):
    findings = []
    for dimension, size in (("widths", lambda unit: unit.box.width()),
                            ("heights", lambda unit: unit.box.height())):
        least = min(units, key=size)
        most = max(units, key=size)
        if size(most) - size(least) > GRID + SLACK:
            findings.append(f"size: unit {dimension} range from {size(least):.3f} um at {least.where()}"
                            f" to {size(most):.3f} um at {most.where()}")
    return findings


def check_grid(units):
    findings = []
    join_x = min(unit.box.width() for unit in units) / 2
    join_y = min(unit.box.height() for unit in units) / 2
    place_x, origin_x, pitch_x = fit_axis([unit.x for unit in units], join_x)
    place_y, origin_y, pitch_y = fit_axis([unit.y for unit in units], join_y)
    for unit in units:
        unit.column = place_x[unit.x] + 1
        unit.row = place_y[unit.y] + 1

    for unit in units:
        for axis, value, site in (("x", unit.x, origin_x + pitch_x * (unit.column - 1)),
                                  ("y", unit.y, origin_y + pitch_y * (unit.row - 1))):
            if abs(value - site) > GRID + SLACK:
                findings.append(f"grid: unit at {unit.where()} is {value - site:+.4f} um off its site in {axis}")
    return findings, (pitch_x, pitch_y)


def check_plates(units, sides, dummy):
    findings = []
    for unit in units:
        if unit.top == dummy and unit.bottom == dummy:
            unit.side = "dummy"
        for side, (island, plate) in sides.items():
            if (unit.top, unit.bottom) == (island, plate):
                unit.side = side
        if unit.side is None:
            findings.append(f"plates: unit at {unit.where()} has its capm on {unit.top}"
                            f" and its met3 on {unit.bottom}")
    return findings


def check_counts(units, sides):
    findings = []
    counts = {side: sum(unit.side == side for unit in units) for side in sides}
    for side, count in counts.items():
        if count == 0:
            findings.append(f"count: side {side} has no units")
    (first, first_count), (second, second_count) = counts.items()
    if first_count != second_count:
        findings.append(f"count: side {first} has {first_count} units, side {second} {second_count}")
    return findings


def centroid(units, side):
    members = [unit for unit in units if unit.side == side]
    if not members:
        return None
    return (statistics.fmean(unit.x for unit in members), statistics.fmean(unit.y for unit in members))


def check_centroids(units, sides):
    first, second = (centroid(units, side) for side in sides)
    if first is None or second is None:
        return []
    findings = []
    for axis, a, b in zip("xy", first, second):
        if abs(a - b) > GRID + SLACK:
            findings.append(f"offset: the centroids of the two sides are {abs(a - b):.4f} um apart in {axis}")
    return findings


# one axis of the gap between a unit's capm and the neighbouring site's
# centre, or the capm itself for a step of 0. an unmeasured pitch gives none
def window(low, high, centre, pitch, step):
    if step == 0:
        return low, high
    if pitch == 0:
        return None
    return (high, centre + pitch) if step > 0 else (centre - pitch, low)


def overlap(first, second):
    return min(first[1], second[1]) - max(first[0], second[0])


def contains(outer, inner):
    return outer[0] - inner[0] <= GRID + SLACK and inner[1] - outer[1] <= GRID + SLACK


# a strip beside an edge must run the whole edge of the capm, one in a corner
# need only reach into it
def covered(unit, step_x, step_y, strips, pitches):
    window_x = window(unit.box.left, unit.box.right, unit.x, pitches[0], step_x)
    window_y = window(unit.box.bottom, unit.box.top, unit.y, pitches[1], step_y)
    if window_x is None or window_y is None:
        return False

    for strip in strips:
        range_x = (strip.left, strip.right)
        range_y = (strip.bottom, strip.top)
        if overlap(range_x, window_x) <= GRID + SLACK or overlap(range_y, window_y) <= GRID + SLACK:
            continue
        if step_x == 0 and not contains(range_x, window_x):
            continue
        if step_y == 0 and not contains(range_y, window_y):
            continue
        return True
    return False


def check_neighbours(units, strips, pitches):
    findings = []
    taken = {(unit.column, unit.row) for unit in units}
    for unit in units:
        if unit.side in (None, "dummy"):
            continue
        missing = [f"column {unit.column + step_x} row {unit.row + step_y}"
                   for step_y in (1, 0, -1)
                   for step_x in (-1, 0, 1)
                   if (unit.column + step_x, unit.row + step_y) not in taken
                   and not covered(unit, step_x, step_y, strips, pitches)]
        if missing:
            findings.append(f"neighbours: unit at {unit.where()} has no unit at {', '.join(missing)}")
    return findings


def report(units, strips, sides, pitches):
    print(f"units: {len(units)}, of which {sum(unit.side == 'dummy' for unit in units)} dummy")
    print(f"strips: {len(strips)}")
    print(f"pitch: {pitches[0]:.4f} um in x, {pitches[1]:.4f} um in y")
    for side in sides:
        count = sum(unit.side == side for unit in units)
        middle = centroid(units, side)
        place = f"({middle[0]:.4f}, {middle[1]:.4f}) um" if middle else "none"
        print(f"side {side}: {count} units, centroid {place}")


def main():
    parser = argparse.ArgumentParser(description="common-centroid check of a MIM capacitor array")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--p-side", default="islandp,platep", help="capm net and met3 net of side p")
    parser.add_argument("--n-side", default="islandn,platen", help="capm net and met3 net of side n")
    parser.add_argument("--dummy", default="vss", help="net of both plates of a dummy")
    options = parser.parse_args()
    sides = {}
    for option in (options.p_side, options.n_side):
        nets = option.split(",")
        if len(nets) != 2 or "" in nets:
            parser.error(f"a side is two nets, capm and met3, not '{option}'")
        sides["/".join(nets)] = tuple(nets)
    if len(sides) != 2:
        parser.error("the two sides must have different nets")

    try:
        layout, cell = read_layout(options.gds, options.cell)
        labels = read_labels(layout, cell, LABELS)
        l2n, layers = extract(layout, cell)
        names = net_names(l2n, layers, labels)
        units = find_units(layout, cell, l2n, layers, names)
        if not units:
            raise Unusable(f"no capm units in {options.cell}")
        if not labels:
            raise Unusable(f"no net labels on met2, met3 or met4 in {options.cell}")
    except Unusable as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2

    units, strips = split_strips(units, sides, options.dummy)
    findings, pitches = check_grid(units)
    findings += check_size(units)
    findings += check_plates(units, sides, options.dummy)
    findings += check_counts(units, sides)
    findings += check_centroids(units, sides)
    findings += check_neighbours(units, strips, pitches)

    report(units, strips, sides, pitches)
    for finding in findings:
        print(finding)
    print("centroid: FAIL" if findings else "centroid: pass")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

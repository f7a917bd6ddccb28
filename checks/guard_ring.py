import argparse
import sys

import klayout.db as kdb

from layout_nets import Unusable, extract, net_names, read_labels, read_layout

GEOMETRY = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
            "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "capm": (89, 44), "nsdm": (93, 44),
            "psdm": (94, 20)}
# magic writes port names on the label purpose (5) of each metal
LABELS = {metal: [(number, 20), (number, 5)]
          for metal, number in (("li", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71))}


def shapes(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


# every tap not wholly inside an n-well is a substrate tap, whatever its
# implant, so a ring drawn as n+ is still found and reported
def find_ring(taps, nwell, name):
    substrate = [polygon for polygon in taps.each() if not (kdb.Region(polygon) - nwell).is_empty()]
    if not substrate:
        raise Unusable(f"no tap outside the n-wells of {name}, so no guard ring")
    substrate.sort(key=lambda polygon: polygon.bbox().area())
    return substrate[-1], substrate[:-1]


# the interior is the largest piece of the ring's box not covered by its tap.
# in a closed ring it is a hole, and in an open one it reaches the box outline.
def find_interior(ring):
    space = kdb.Region(ring.bbox()) - kdb.Region(ring)
    pieces = list(space.each())
    return max(pieces, key=lambda piece: piece.area()) if pieces else None


def least_width(ring):
    box = ring.bbox()
    limit = min(box.width(), box.height())
    pairs = kdb.Region(ring).width_check(limit)
    return min((pair.distance() for pair in pairs.each()), default=limit)


def check_outermost(ring, others, dbu):
    findings = []
    for polygon in others:
        if not polygon.bbox().inside(ring.bbox()):
            findings.append(f"outermost: a tap at {where(polygon.bbox(), dbu)} lies outside the ring")
    return findings


def check_layers(ring, regions, dbu):
    findings = []
    tap = kdb.Region(ring)
    for problem, region in (("is not under psdm", tap - regions["psdm"]),
                            ("is under nsdm", tap & regions["nsdm"]),
                            ("lies in n-well", tap & regions["nwell"])):
        if not region.is_empty():
            findings.append(f"layers: the ring's tap {problem} at {where(region.bbox(), dbu)}")

    cuts = regions["licon"].inside(tap).inside(regions["li"])
    if cuts.is_empty():
        findings.append("layers: no licon joins the ring's tap to li")
        return findings
    strap = regions["li"].interacting(cuts)
    if regions["mcon"].inside(strap).inside(regions["met1"]).is_empty():
        findings.append("layers: no mcon joins the ring's li to met1")
    return findings


def check_closed(ring, interior, dbu):
    if interior is None:
        return ["closed: the ring's tap is solid, with no interior"]
    box = ring.bbox()
    hole = interior.bbox()
    if hole.left > box.left and hole.bottom > box.bottom and hole.right < box.right and hole.top < box.top:
        return []
    mouth = kdb.Region(interior).edges() & kdb.Region(box).edges()
    return [f"closed: the ring is open at {where(mouth.bbox(), dbu)}"]


# the ring's net is probed at the mean of one trapezoid's corners, a point
# that lies inside the tap whatever the ring's shape
def check_tie(l2n, layers, names, ring, net):
    piece = ring.decompose_trapezoids(kdb.Polygon.TD_simple)[0]
    points = list(piece.each_point())
    probe = kdb.Point(sum(point.x for point in points) // len(points),
                      sum(point.y for point in points) // len(points))
    found = names.get(l2n.probe_net(layers["tap"], probe).cluster_id, set())
    if net in found:
        return []
    if not found:
        return [f"tie: the ring is on an unlabelled net, not {net}"]
    return [f"tie: the ring is on {','.join(sorted(found))}, not {net}"]


def find_devices(regions):
    return {"gate": regions["poly"] & regions["diff"], "capm": regions["capm"], "n-well": regions["nwell"]}


def is_inside(polygon, enclosed):
    return (kdb.Region(polygon) - enclosed).is_empty()


def check_devices(devices, enclosed, dbu):
    findings = []
    for kind, region in devices.items():
        for polygon in region.each():
            if not is_inside(polygon, enclosed):
                findings.append(f"inside: {kind} at {where(polygon.bbox(), dbu)} is not inside the ring")
    return findings


def report(ring, devices, enclosed, dbu):
    counts = {kind: sum(is_inside(polygon, enclosed) for polygon in region.each())
              for kind, region in devices.items()}
    total = sum(region.count() for region in devices.values())
    print(f"ring: {where(ring.bbox(), dbu)} um, width {least_width(ring) * dbu:.3f} um")
    print(f"devices inside: {sum(counts.values())} of {total}"
          f" (gate {counts['gate']}, capm {counts['capm']}, n-well {counts['n-well']})")


def main():
    parser = argparse.ArgumentParser(description="guard ring check of a cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--net", default="vss", help="net the ring must be tied to")
    options = parser.parse_args()

    try:
        layout, cell = read_layout(options.gds, options.cell)
        labels = read_labels(layout, cell, LABELS)
        if not any(text == options.net for metal, text, point in labels):
            raise Unusable(f"no label {options.net} in {options.cell}")
        l2n, layers = extract(layout, cell)
        regions = {name: shapes(layout, cell, layer) for name, layer in GEOMETRY.items()}
        ring, others = find_ring(regions["tap"], regions["nwell"], options.cell)
    except Unusable as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2

    # the open interior of a ring with a gap counts as enclosed, so that the
    # gap is reported once and not again for every device behind it
    dbu = layout.dbu
    interior = find_interior(ring)
    enclosed = kdb.Region(ring).holes()
    if interior is not None:
        enclosed += kdb.Region(interior)
    devices = find_devices(regions)
    names = net_names(l2n, layers, labels)

    # rules
    findings = check_outermost(ring, others, dbu)
    findings += check_layers(ring, regions, dbu)
    findings += check_closed(ring, interior, dbu)
    findings += check_tie(l2n, layers, names, ring, options.net)
    findings += check_devices(devices, enclosed, dbu)

    report(ring, devices, enclosed, dbu)
    for finding in findings:
        print(finding)
    print("guard_ring: FAIL" if findings else "guard_ring: pass")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

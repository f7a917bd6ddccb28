import sys

import klayout.db as kdb

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "nsdm": (93, 44), "psdm": (94, 20)}
for metal, number in (("li", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71)):
    LAYERS[f"{metal}.label"] = (number, 5)

IMPLANT = {"p": "psdm", "n": "nsdm", "none": None}
STACK = [("via", 0.15), ("met2", 0.4), ("via2", 0.2), ("met3", 0.6), ("via3", 0.2), ("met4", 0.8)]


# a case holds one keyword and its values a line, and # starts a comment.
# lengths are in um, and the top cell is named sampler.
#
#   ring X1 Y1 X2 Y2 W       p+ tap ring of width W with its psdm, licon, li,
#                            mcon and met1, the tap drawn as four abutting bars
#   implant n|none           the last ring under nsdm, or under no implant
#   without LAYER            the last ring drawn without licon, li, mcon or met1
#   clear X1 Y1 X2 Y2        the last ring's tap cut away over this box
#   nfet X Y                 a 0.15 x 0.42 gate centred at X Y, in a cell of its own
#   pfet X Y                 the same in an n-well with an n-tap
#   capm X1 Y1 X2 Y2         a capm on a met3 plate, in a cell of its own
#   stack X Y [without L]    via, met2, via2, met3, via3 and met4 centred at X Y
#   box LAYER X1 Y1 X2 Y2    one shape in the top cell
#   label LAYER NAME X Y     a text in the top cell, LAYER as met1 or met1.label
#   sublabel LAYER NAME X Y  the same text inside a cell of its own
def read_case(path):
    items = []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            key, values = words[0], words[1:]
            if key == "ring":
                items.append({"key": key, "box": [float(value) for value in values[:4]],
                              "width": float(values[4]), "implant": "p", "without": set(), "clear": []})
            elif key in ("implant", "without", "clear"):
                rings = [item for item in items if item["key"] == "ring"]
                if not rings:
                    sys.exit(f"{path}:{number}: {key} before any ring")
                if key == "implant":
                    rings[-1]["implant"] = values[0]
                elif key == "without":
                    rings[-1]["without"].add(values[0])
                else:
                    rings[-1]["clear"].append(kdb.DBox(*(float(value) for value in values)))
            elif key in ("nfet", "pfet"):
                items.append({"key": key, "at": (float(values[0]), float(values[1]))})
            elif key == "capm":
                items.append({"key": key, "box": [float(value) for value in values]})
            elif key == "stack":
                items.append({"key": key, "at": (float(values[0]), float(values[1])), "without": set(values[3:])})
            elif key == "box":
                items.append({"key": key, "layer": values[0], "box": [float(value) for value in values[1:]]})
            elif key in ("label", "sublabel"):
                items.append({"key": key, "layer": values[0], "name": values[1],
                              "at": (float(values[2]), float(values[3]))})
            else:
                sys.exit(f"{path}:{number}: unknown keyword {key}")
    return items


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(kdb.DBox(x1, y1, x2, y2))


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))


def bars(x1, y1, x2, y2, width):
    return [kdb.DBox(x1, y1, x1 + width, y2), kdb.DBox(x2 - width, y1, x2, y2),
            kdb.DBox(x1 + width, y1, x2 - width, y1 + width), kdb.DBox(x1 + width, y2 - width, x2 - width, y2)]


# 0.17 um cuts down the middle of each bar, 1 um apart
def cuts(cell, layer, x1, y1, x2, y2, width):
    half = width / 2
    x = x1 + width + 0.2
    while x + 0.17 <= x2 - width - 0.2:
        for y in (y1 + half, y2 - half):
            box(cell, layer, x, y - 0.085, x + 0.17, y + 0.085)
        x += 1.0
    y = y1 + width + 0.2
    while y + 0.17 <= y2 - width - 0.2:
        for x in (x1 + half, x2 - half):
            box(cell, layer, x - 0.085, y, x + 0.085, y + 0.17)
        y += 1.0


def draw_ring(cell, item):
    x1, y1, x2, y2 = item["box"]
    width = item["width"]
    dbu = cell.layout().dbu
    for bar in bars(x1, y1, x2, y2, width):
        piece = kdb.Region(bar.to_itype(dbu))
        for cleared in item["clear"]:
            piece -= kdb.Region(cleared.to_itype(dbu))
        cell.shapes(cell.layout().layer(*LAYERS["tap"])).insert(piece)

    implant = IMPLANT[item["implant"]]
    if implant:
        for bar in bars(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, width + 0.25):
            box(cell, implant, bar.left, bar.bottom, bar.right, bar.top)
    for layer in ("li", "met1"):
        if layer not in item["without"]:
            for bar in bars(x1, y1, x2, y2, width):
                box(cell, layer, bar.left, bar.bottom, bar.right, bar.top)
    for layer in ("licon", "mcon"):
        if layer not in item["without"]:
            cuts(cell, layer, x1, y1, x2, y2, width)


def draw_mos(cell, well):
    box(cell, "diff", -0.5, -0.21, 0.5, 0.21)
    box(cell, "poly", -0.075, -0.34, 0.075, 0.34)
    box(cell, "psdm" if well else "nsdm", -0.625, -0.335, 0.625, 0.335)
    if well:
        box(cell, "nwell", -1.5, -1.0, 1.5, 1.0)
        box(cell, "tap", 0.8, -0.2, 1.1, 0.2)
        box(cell, "nsdm", 0.675, -0.325, 1.225, 0.325)


def draw(items, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sampler")

    for count, item in enumerate(items, 1):
        key = item["key"]
        if key == "ring":
            draw_ring(top, item)
        elif key == "sublabel":
            part = layout.create_cell(f"label_{count}")
            label(part, item["layer"], item["name"], *item["at"])
            top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans()))
        elif key in ("nfet", "pfet"):
            part = layout.create_cell(f"{key}_{count}")
            draw_mos(part, key == "pfet")
            top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans(kdb.DVector(*item["at"]))))
        elif key == "capm":
            part = layout.create_cell(f"capm_{count}")
            x1, y1, x2, y2 = item["box"]
            box(part, "met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
            box(part, "capm", x1, y1, x2, y2)
            top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans()))
        elif key == "stack":
            x, y = item["at"]
            for layer, side in STACK:
                if layer not in item["without"]:
                    box(top, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        elif key == "box":
            box(top, item["layer"], *item["box"])
        elif key == "label":
            label(top, item["layer"], item["name"], *item["at"])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ring_case.py CASE OUT.gds")
    draw(read_case(sys.argv[1]), sys.argv[2])

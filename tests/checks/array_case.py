import sys

import klayout.db as kdb

CAPM = (89, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# the top plate is labelled on met4's label purpose. bottom plates are
# labelled by letter on met2, met4 and met3, so both purposes and every metal
# that carries a net name are drawn
TOP_LABEL = (71, 5)
BOTTOM_LABEL = {"P": ("met2", (69, 5)), "N": ("met4", (71, 20)), "D": ("met3", (70, 5))}

NETS = {"P": ("islandp", "platep"), "N": ("islandn", "platen"), "D": ("vss", "vss")}


# a case holds one keyword and its values a line, and # starts a comment.
# columns and rows count from 1 at the lower left, lengths are in um.
#
#   side W H              capm of every unit
#   pitch X Y             site spacing
#   row D P N D           one row of sites, top row first: P and N are the
#                         two sides, D a dummy, . an empty site
#   move C R DX DY        shift one unit off its site
#   grow C R DW DH        widen one unit's capm to the right and up
#   nets C R TOP BOTTOM   nets of one unit's capm and met3 (- for no label)
#   stray C R NAME        label inside the unit's own cell, on its top plate
#   names L TOP BOTTOM    nets of the units of letter L
#   labels none           no labels in the top cell
#   strip X1 Y1 X2 Y2 [TOP BOTTOM]
#                         capm of a strip dummy, lower left and upper right
#                         corners from the sites' origin (site C R is centred
#                         at C X, R Y for pitch X Y); nets vss vss unless given
def read_case(path):
    case = {"side": (10.0, 10.0), "pitch": (13.0, 13.0), "rows": [], "move": {},
            "grow": {}, "nets": {}, "stray": {}, "names": dict(NETS), "labels": True, "strips": []}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            key, values = words[0], words[1:]
            if key == "row":
                case["rows"].append(values)
            elif key in ("side", "pitch"):
                case[key] = (float(values[0]), float(values[1]))
            elif key in ("move", "grow"):
                case[key][(int(values[0]), int(values[1]))] = (float(values[2]), float(values[3]))
            elif key == "nets":
                case["nets"][(int(values[0]), int(values[1]))] = (values[2], values[3])
            elif key == "stray":
                case["stray"][(int(values[0]), int(values[1]))] = values[2]
            elif key == "names":
                case["names"][values[0]] = (values[1], values[2])
            elif key == "labels":
                case["labels"] = values[0] != "none"
            elif key == "strip":
                if len(values) not in (4, 6):
                    sys.exit(f"{path}:{number}: strip takes X1 Y1 X2 Y2 and optionally TOP BOTTOM")
                corners = tuple(float(value) for value in values[:4])
                if corners[0] >= corners[2] or corners[1] >= corners[3]:
                    sys.exit(f"{path}:{number}: strip corners are lower left, then upper right")
                case["strips"].append((corners, tuple(values[4:]) or NETS["D"]))
            else:
                sys.exit(f"{path}:{number}: unknown keyword {key}")
    case["rows"].reverse()
    return case


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))


def cuts(cell, layer, x1, y1, x2, y2):
    # 0.2 um cuts on a 0.4 um pitch, kept 0.1 um inside the given box
    x = x1 + 0.1
    while x + 0.3 <= x2 + 1e-9:
        y = y1 + 0.1
        while y + 0.3 <= y2 + 1e-9:
            box(cell, layer, x, y, x + 0.2, y + 0.2)
            y += 0.4
        x += 0.4


# the kit's cap_mim_m3_1 in small, drawn from the lower left corner of its
# capm: met3 plate, capm, met4 over the capm joined by via3, and a met3 tab on
# the right that takes the bottom plate up to a met4 strip through via3 and
# down to a met2 pad through via2. a strip dummy has no tab. returns a label
# point on each metal
def draw_unit(cell, width, height, tab=True):
    middle_x, middle_y = width / 2, height / 2
    box(cell, CAPM, 0, 0, width, height)
    box(cell, MET3, -0.2, -0.2, width + (1.6 if tab else 0.2), height + 0.2)

    # top plate
    box(cell, MET4, 0.2, 0.2, width - 0.2, height - 0.2)
    cuts(cell, VIA3, middle_x - 0.6, middle_y - 0.6, middle_x + 0.6, middle_y + 0.6)
    if not tab:
        return {"top": (middle_x, middle_y), "met3": (-0.1, middle_y)}

    # bottom plate tab
    box(cell, MET4, width + 0.9, 0, width + 1.4, height)
    cuts(cell, VIA3, width + 0.9, middle_y + 0.2, width + 1.4, height - 0.2)
    box(cell, MET2, width + 0.9, 0, width + 1.4, middle_y - 0.2)
    cuts(cell, VIA2, width + 0.9, 0.2, width + 1.4, middle_y - 0.2)

    return {"top": (middle_x, middle_y), "met4": (width + 1.15, height * 0.75),
            "met2": (width + 1.15, height * 0.25), "met3": (width + 0.45, middle_y)}


def draw(case, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    array = layout.create_cell("caparray")
    width, height = case["side"]
    pitch_x, pitch_y = case["pitch"]

    for row, letters in enumerate(case["rows"], 1):
        for column, letter in enumerate(letters, 1):
            if letter == ".":
                continue
            site = (column, row)
            grow_x, grow_y = case["grow"].get(site, (0.0, 0.0))
            move_x, move_y = case["move"].get(site, (0.0, 0.0))
            x = column * pitch_x + move_x - width / 2
            y = row * pitch_y + move_y - height / 2
            unit = layout.create_cell(f"unit_{column}_{row}")
            points = draw_unit(unit, width + grow_x, height + grow_y)
            array.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(x, y))))

            top_net, bottom_net = case["nets"].get(site, case["names"][letter])
            if site in case["stray"]:
                label(unit, TOP_LABEL, case["stray"][site], *points["top"])
            if not case["labels"]:
                continue
            if top_net != "-":
                label(array, TOP_LABEL, top_net, x + points["top"][0], y + points["top"][1])
            if bottom_net != "-":
                metal, layer = BOTTOM_LABEL[letter]
                label(array, layer, bottom_net, x + points[metal][0], y + points[metal][1])

    for number, ((x1, y1, x2, y2), (top_net, bottom_net)) in enumerate(case["strips"], 1):
        strip = layout.create_cell(f"strip_{number}")
        points = draw_unit(strip, x2 - x1, y2 - y1, tab=False)
        array.insert(kdb.DCellInstArray(strip.cell_index(), kdb.DTrans(kdb.DVector(x1, y1))))
        if not case["labels"]:
            continue
        if top_net != "-":
            label(array, TOP_LABEL, top_net, x1 + points["top"][0], y1 + points["top"][1])
        if bottom_net != "-":
            label(array, BOTTOM_LABEL["D"][1], bottom_net, x1 + points["met3"][0], y1 + points["met3"][1])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: array_case.py CASE OUT.gds")
    draw(read_case(sys.argv[1]), sys.argv[2])

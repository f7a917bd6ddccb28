import os

import klayout.db as kdb

CONDUCTORS = {"tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
              "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
              "met4": (71, 20), "capm": (89, 44)}
STACK = ["tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"]


class Unusable(Exception):
    pass


def read_layout(path, name):
    if not os.path.isfile(path):
        raise Unusable(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unusable(f"no cell {name} in {path}")
    return layout, cell


# labels are taken before flattening, so names inside sub-cells are not
# mistaken for the cell's own ports. layers maps a metal to its drawing and
# label layers.
def read_labels(layout, cell, layers):
    labels = []
    for metal, numbers in layers.items():
        for number in numbers:
            index = layout.find_layer(*number)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                labels.append((metal, text.string, kdb.Point(text.x, text.y)))
    return labels


# via3 over capm joins the top plate to met4, and via3 beside it joins met3 to
# met4. capm and met3 are never joined directly.
def extract(layout, cell):
    cell.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in CONDUCTORS.items()}
    over = layers["via3"].inside(layers["capm"])
    beside = layers["via3"].not_inside(layers["capm"])
    l2n.register(over, "via3_top")
    l2n.register(beside, "via3_bottom")

    for name in STACK + ["met4", "capm"]:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["capm"], over)
    l2n.connect(over, layers["met4"])
    l2n.connect(layers["met3"], beside)
    l2n.connect(beside, layers["met4"])
    l2n.extract_netlist()
    return l2n, layers


# label names of each net, by cluster
def net_names(l2n, layers, labels):
    names = {}
    for metal, text, point in labels:
        net = l2n.probe_net(layers[metal], point)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)
    return names

# ==============================================================================
# rings.py    Guard ring continuity and end dummies
# ==============================================================================

from pathlib import Path

import klayout.db as db

from lustrum import tech

RING_LAYERS = ("tap", "li", "met1")
CONNECTED = ("sd", "poly", "licon", "li", "mcon", "met1", "via", "met2")


class CheckError(RuntimeError):
    """The input cannot be judged."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def flat(layout, top, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def where(box):
    centre = box.center()
    return f"({centre.x * 0.001:.3f}, {centre.y * 0.001:.3f})"


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def enclosed_area(region, anchor=None):
    """Inside of every polygon with a hole, optionally only those touching `anchor`."""
    inside = db.Region()
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        if anchor is not None and db.Region(polygon).interacting(anchor).is_empty():
            continue
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon([point for point in polygon.each_point_hole(hole)]))
    return inside


def ring_problems(layers, gates):
    problems = []
    for name in RING_LAYERS:
        # interconnect rings count only where they lie on tap
        anchor = None if name == "tap" else layers["tap"]
        inside = enclosed_area(layers[name], anchor)
        outside = gates.not_inside(inside) if not inside.is_empty() else gates
        for gate in outside.each():
            problems.append(f"gate at {where(gate.bbox())} is not inside a closed {name} ring")
    return problems


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def netlist_of(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2"):
        number, datatype = tech.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        regions[name] = extractor.make_polygon_layer(index, name)
    regions["sd"] = regions["diff"] - regions["poly"]
    extractor.register(regions["sd"], "sd")
    for name in CONNECTED:
        extractor.connect(regions[name])
    for lower, upper in (("sd", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    return extractor, regions


def net_at(extractor, region, x, y):
    net = extractor.probe_net(region, db.Point(x, y))
    return None if net is None else net.cluster_id


def dummy_problems(layout, top, layers):
    problems = []
    extractor, regions = netlist_of(layout, top)
    gates = layers["poly"] & layers["diff"]
    for row in layers["diff"].each():
        row_gates = sorted((gate.bbox() for gate in gates.interacting(db.Region(row)).each()),
                           key=lambda box: box.center().x)
        if not row_gates:
            continue
        label = where(row.bbox())
        for end, gate in (("left", row_gates[0]), ("right", row_gates[-1])):
            middle = gate.center().y
            gate_net = net_at(extractor, regions["poly"], gate.center().x, middle)
            left_net = net_at(extractor, regions["sd"], gate.left - 10, middle)
            right_net = net_at(extractor, regions["sd"], gate.right + 10, middle)
            if gate_net is None or not (gate_net == left_net == right_net):
                problems.append(f"row at {label} has no dummy at its {end} end")
    return problems


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def check(path):
    """Problems found in one GDS file; raises CheckError when it cannot judge."""
    layout, top = load(path)
    layers = {name: flat(layout, top, name) for name in ("tap", "li", "met1", "poly", "diff")}
    if layers["tap"].is_empty():
        raise CheckError(f"{path}: no tap layer {tech.LAYERS['tap'][0]}/{tech.LAYERS['tap'][1]}, so no guard ring")
    gates = layers["poly"] & layers["diff"]
    if gates.is_empty():
        raise CheckError(f"{path}: no gate, so nothing to guard")
    return ring_problems(layers, gates) + dummy_problems(layout, top, layers)


def main(paths):
    if not paths:
        print("check: no GDS file given")
        return 2
    status = 0
    for path in paths:
        try:
            problems = check(path)
        except CheckError as error:
            print(f"ERROR {error}")
            status = max(status, 2)
            continue
        if problems:
            status = max(status, 1)
            for problem in problems:
                print(f"FAIL  {path}: {problem}")
        else:
            print(f"PASS  {path}")
    return status

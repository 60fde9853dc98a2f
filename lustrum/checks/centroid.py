# ==============================================================================
# centroid.py    Gate-area centroids of matched device groups
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from lustrum import catalog, tech
from lustrum.checks.rings import CheckError, flat, load, net_at, netlist_of, where
from lustrum.primitives import diffpair, latchpair, mirror

TOLERANCE_NM = 5.0
SOURCE = "S"
LABEL_LAYERS = ("met2_label", "met2_pin")

# matched groups of the generators that claim matching, by drain net
GROUPS = {
    diffpair: ("DA", "DB"),
    latchpair: ("DA", "DB"),
    mirror: ("DIN", "DOUT"),
}


@dataclass(frozen=True)
class Result:
    path: str
    cell: str
    generator: str = ""
    groups: tuple = ()
    distance: float = None

    @property
    def checked(self):
        return self.distance is not None


# ------------------------------------------------------------------------------
# Port nets
# ------------------------------------------------------------------------------

def label_nets(layout, top, extractor, met2):
    """Net of every port label on the met2 label and pin layers."""
    indices = [layout.find_layer(*tech.LAYERS[name]) for name in LABEL_LAYERS]
    indices = [index for index in indices if index is not None]
    found = {}
    if not indices:
        return found
    texts = db.RecursiveShapeIterator(layout, top, indices)
    texts.shape_flags = db.Shapes.STexts
    while not texts.at_end():
        shape = texts.shape()
        net = extractor.probe_net(met2, texts.trans() * shape.text_pos)
        if net is not None:
            found.setdefault(shape.text_string, set()).add(net.cluster_id)
        texts.next()
    return found


def port_nets(path, layout, top, extractor, met2, names):
    found = label_nets(layout, top, extractor, met2)
    nets = {}
    for name in names:
        if name not in found:
            raise CheckError(f"{path}: no port label {name} on met2, so its net cannot be named")
        if len(found[name]) > 1:
            raise CheckError(f"{path}: port label {name} sits on {len(found[name])} separate nets")
        nets[name] = next(iter(found[name]))
    shared = [name for name in names if list(nets.values()).count(nets[name]) > 1]
    if shared:
        raise CheckError(f"{path}: ports {' and '.join(shared)} are one net")
    return nets


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def area_and_centre(polygon):
    """Area and centroid of a polygon in database units, holes included."""
    twice_area = moment_x = moment_y = 0
    for edge in polygon.each_edge():
        cross = edge.p1.x * edge.p2.y - edge.p2.x * edge.p1.y
        twice_area += cross
        moment_x += (edge.p1.x + edge.p2.x) * cross
        moment_y += (edge.p1.y + edge.p2.y) * cross
    return abs(twice_area) / 2, moment_x / (3 * twice_area), moment_y / (3 * twice_area)


def grouped_gates(path, layout, top, groups):
    """Area and centre of every gate of each matched group, end dummies left out."""
    extractor, regions = netlist_of(layout, top)
    nets = port_nets(path, layout, top, extractor, regions["met2"], (SOURCE,) + groups)
    group_of = {nets[name]: name for name in groups}
    found = {name: [] for name in groups}
    gates = flat(layout, top, "poly") & flat(layout, top, "diff")
    for gate in gates.each():
        box = gate.bbox()
        middle = box.center().y
        gate_net = net_at(extractor, regions["poly"], box.center().x, middle)
        strips = (net_at(extractor, regions["sd"], box.left - 10, middle),
                  net_at(extractor, regions["sd"], box.right + 10, middle))
        if gate_net is not None and gate_net == strips[0] == strips[1]:
            continue
        drains = [net for net in strips if net != nets[SOURCE]]
        if len(drains) != 1 or drains[0] not in group_of:
            raise CheckError(f"{path}: gate at {where(box)} is not between a strip on {SOURCE} "
                             f"and one on {' or '.join(groups)}, so it is in no group")
        found[group_of[drains[0]]].append(area_and_centre(gate))
    for name in groups:
        if not found[name]:
            raise CheckError(f"{path}: no device in group {name}")
    return found


def centroid(members):
    total = sum(area for area, _, _ in members)
    return (sum(area * x for area, x, _ in members) / total,
            sum(area * y for area, _, y in members) / total)


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def check(path):
    """Centroid distance of one GDS file's matched groups; raises CheckError when it cannot judge."""
    layout, top = load(path)
    point = catalog.CATALOG.get(top.name)
    if point is None:
        return Result(str(path), top.name)
    generator = point.generator.__name__.rsplit(".", 1)[-1]
    if point.generator not in GROUPS:
        return Result(str(path), top.name, generator)
    groups = GROUPS[point.generator]
    found = grouped_gates(path, layout, top, groups)
    (x_a, y_a), (x_b, y_b) = (centroid(found[name]) for name in groups)
    distance = math.hypot(x_a - x_b, y_a - y_b) * layout.dbu * 1000
    return Result(str(path), top.name, generator, groups, distance)


def main(paths):
    if not paths:
        print("check: no GDS file given")
        return 2
    status = 0
    worst = None
    for path in paths:
        try:
            result = check(path)
        except CheckError as error:
            print(f"ERROR {error}")
            status = max(status, 2)
            continue
        if not result.generator:
            print(f"      {path}: cell {result.cell} is not in the catalog, centroids not checked")
            continue
        if not result.checked:
            print(f"      {path}: {result.generator} cell {result.cell} claims no matching, "
                  "centroids not checked")
            continue
        first, second = result.groups
        figure = f"centroids of {first} and {second} {result.distance:.1f} nm apart"
        if result.distance > TOLERANCE_NM:
            print(f"FAIL  {path}: {figure}, over {TOLERANCE_NM:g} nm")
            status = max(status, 1)
        else:
            print(f"PASS  {path}: {figure}")
        if worst is None or result.distance > worst.distance:
            worst = result
    if worst is not None and len(paths) > 1:
        print(f"worst centroid distance {worst.distance:.1f} nm, cell {worst.cell} in {worst.path}")
    return status

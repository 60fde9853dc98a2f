# ==============================================================================
# area.py    Drawn-area estimate of the comparator
# ==============================================================================

from collections import Counter
from dataclasses import dataclass

import hdl21 as h

from lustrum import catalog, draw
from lustrum.comparator import schematic
from lustrum.primitives import diffpair, latchpair, mos, rows, switcharray

WIRING = 0.30

# instances drawn by a primitive generator of their own
PRIMITIVES = ("pair", "nlatch", "platch", "arraya", "arrayb")

MODELS = {mos.device(kind).name: kind for kind in mos.KINDS}


class AreaError(ValueError):
    pass


# ==============================================================================
# Rows of plain devices
# ==============================================================================

@dataclass(frozen=True)
class Row:
    kind: str
    w: float
    l: float
    fingers: int

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, self.fingers)


class RowGenerator:
    """One row of fingers on shared diffusion, with source, drain and gate buses."""

    @staticmethod
    def layout(params, layout_db=None, name="row"):
        strips = [("S", "D")[index % 2] for index in range(params.fingers + 1)]
        gates = ["G"] * params.fingers
        return rows.row_cell(name, layout_db, params, [(strips, gates)], ("S", "D", "G"))


def transistors(instance):
    """(kind, w, l) of every transistor of an instance, through its hierarchy."""
    target = instance.of
    if isinstance(target, h.Module):
        return [found for inner in target.instances.values() for found in transistors(inner)]
    model = getattr(getattr(target, "module", None), "name", None)
    if model not in MODELS:
        raise AreaError(f"instance {instance.name} is neither a module nor an lvt device")
    return [(MODELS[model], float(target.params.w), float(target.params.l))]


def row_groups(sizes):
    """Fingers of every device outside the primitives, by kind and finger size."""
    top = schematic.module(sizes)
    drawn = [name for name in PRIMITIVES
             if not (schematic.untrimmed(sizes) and name in ("arraya", "arrayb"))]
    missing = [name for name in drawn if name not in top.instances]
    if missing:
        raise AreaError(f"the comparator has no instance {', '.join(missing)}")
    fingers = Counter()
    for name, instance in top.instances.items():
        if name not in PRIMITIVES:
            fingers.update(transistors(instance))
    return [Row(kind, w, l, count) for (kind, w, l), count in sorted(fingers.items())]


# ==============================================================================
# Estimate
# ==============================================================================

def ringed_area(name, generator, params):
    """Bounding-box area of a cell inside its ring, as the catalog draws it."""
    ring = "ptap" if params.kind == "nfet" else "ntap"
    cell = catalog.layout(catalog.Point(name, generator, params, ring))
    x0, y0, x1, y1 = draw.bbox(cell)
    return (x1 - x0) * (y1 - y0)


def drawn_latch(kind, w, l, units):
    """The latch pair as its generator can draw it.

    The common-centroid quad needs an even number of units a side, so an odd
    count is drawn as twice the units at half the width, which keeps the gate
    area. Where half the width is below the kit's minimum, twice the units
    are drawn at the full width, which overstates the area.
    """
    if units % 2 == 0:
        return latchpair.Params(kind, w=w, l=l, units=units)
    try:
        return latchpair.Params(kind, w=w / 2, l=l, units=2 * units)
    except mos.ParameterError:
        return latchpair.Params(kind, w=w, l=l, units=2 * units)


def primitive_parts(sizes):
    l = sizes["l"]
    parts = {
        "input pair":   (diffpair, diffpair.Params("nfet", w=sizes["pair_w"], l=sizes["pair_l"],
                                                   units=sizes["pair_units"])),
        "n latch":      (latchpair, drawn_latch("nfet", sizes["latch_n_w"], l,
                                            sizes["latch_units"])),
        "p latch":      (latchpair, drawn_latch("pfet", sizes["latch_p_w"],
                                            sizes.get("latch_p_l", l), sizes["latch_units"])),
    }
    if schematic.untrimmed(sizes):
        return parts
    array = switcharray.Params("pfet", w=sizes["array_w"], l=sizes["array_l"],
                               bits=schematic.TRIM_BITS, base_units=sizes["array_base"])
    parts["trim array a"] = (switcharray, array)
    parts["trim array b"] = (switcharray, array)
    return parts


def estimate_um2(sizes):
    """Total area in um2 with the wiring share, and each part's drawn area before it.

    The input pair, both latch pairs and both trim arrays are drawn by their
    generators. Every other device (tail, precharge switches, clock, side and
    trim inverters, bit drivers, LOW holder, latch tail, reset devices and
    buffers) is drawn as one row of fingers a kind and finger size, sharing
    diffusion, with three buses. These rows are an estimate until the
    comparator layout exists. Each part sits in its own ring.
    """
    parts = {}
    for name, (generator, params) in primitive_parts(sizes).items():
        parts[name] = ringed_area(name.replace(" ", "_"), generator, params)
    for row in row_groups(sizes):
        name = f"{row.kind} row {row.w:g} by {row.l:g}"
        parts[name] = ringed_area(name.replace(" ", "_"), RowGenerator, row)
    return sum(parts.values()) * (1 + WIRING), parts

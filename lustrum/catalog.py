# ==============================================================================
# catalog.py    Shipped parameter points, by cell name
# ==============================================================================

from dataclasses import dataclass

import hdl21 as h

from lustrum import draw, tech
from lustrum.primitives import diffpair, guardring, latchpair, mirror, switcharray, tub

# clear space between a device's outermost shape and its ring
CLEARANCE = 0.4


@dataclass(frozen=True)
class Point:
    name: str
    generator: object
    params: object
    ring: str
    body: str = "B"


POINTS = [
    Point("diffpair_nmos_small", diffpair, diffpair.Params("nfet", w=0.42, l=0.35, units=2), "ptap"),
    Point("diffpair_pmos_small", diffpair, diffpair.Params("pfet", w=0.42, l=0.35, units=2), "ntap"),
    Point("diffpair_nmos_input", diffpair, diffpair.Params("nfet", w=1.0, l=0.5, units=2), "ptap"),
    Point("diffpair_nmos_wide", diffpair, diffpair.Params("nfet", w=1.0, l=0.5, units=4), "ptap"),
    Point("latchpair_nmos", latchpair, latchpair.Params("nfet", w=0.5, l=0.35, units=2), "ptap"),
    Point("latchpair_pmos", latchpair, latchpair.Params("pfet", w=0.5, l=0.35, units=2), "ntap"),
    Point("mirror_nmos_1to1", mirror, mirror.Params("nfet", w=1.0, l=1.0, reference_units=2,
                                                    ratio=1, current_ua=20.0), "ptap"),
    Point("mirror_nmos_1to4", mirror, mirror.Params("nfet", w=1.0, l=1.0, reference_units=1,
                                                    ratio=4, current_ua=10.0), "ptap"),
    Point("mirror_pmos_1to1", mirror, mirror.Params("pfet", w=1.0, l=1.0, reference_units=2,
                                                    ratio=1, current_ua=10.0), "ntap"),
    Point("switcharray_pmos_6bit", switcharray, switcharray.Params("pfet", w=0.42, l=0.35, bits=6,
                                                                   base_units=8), "ntap"),
    Point("switcharray_nmos_3bit", switcharray, switcharray.Params("nfet", w=0.42, l=0.35, bits=3,
                                                                   base_units=2), "ptap"),
    Point("tub_latchpair_nmos", latchpair, latchpair.Params("nfet", w=0.5, l=0.35, units=2), "tub",
          body="PW"),
]

CATALOG = {point.name: point for point in POINTS}


def module(point):
    cell = point.generator.module(point.params, name=point.name, body=point.body)
    if point.ring == "tub":
        cell.TUB = h.Inout()
    return cell


def layout(point, layout_db=None):
    """The generator's cell inside its guard ring, the ring on the body port."""
    cell = point.generator.layout(point.params, layout_db, name=point.name)
    x0, y0, x1, y1 = draw.bbox(cell)
    inner = tuple(tech.snap(value) for value in
                  (x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE))
    if point.ring == "tub":
        tub.draw_tub(cell, inner, well_net=point.body)
    else:
        guardring.draw_ring(cell, point.ring, inner, net=point.body)
    return cell

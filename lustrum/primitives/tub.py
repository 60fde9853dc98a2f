# ==============================================================================
# tub.py    Deep n-well tub with an isolated, tapped p-well
# ==============================================================================

from dataclasses import dataclass

import hdl21 as h

from lustrum import draw, tech
from lustrum.primitives import guardring
from lustrum.primitives.mos import ParameterError

PORTS = ("TUB", "PW")

# p-tap ring to the inside edge of the n-well ring
WELL_CLEARANCE = 0.3


@dataclass(frozen=True)
class Params:
    width: float = 4.0
    height: float = 4.0

    def __post_init__(self):
        for name in ("width", "height"):
            value = getattr(self, name)
            if not value > 0:
                raise ParameterError(f"{name} = {value} um must be above 0")


def module(params, name="tub"):
    tub = h.Module(name=name)
    for port in PORTS:
        setattr(tub, port, h.Inout())
    return tub


def draw_tub(cell, inner, tub_net="TUB", well_net="PW"):
    """P-tap ring on `inner`, then the n-well ring and deep n-well around it."""
    rules = tech.rules()
    ring = guardring.draw_ring(cell, "ptap", inner, net=well_net)

    # the n-well ring overlaps the deep n-well edge on both sides
    hole = tuple(tech.snap(value) for value in (
        ring[0] - WELL_CLEARANCE, ring[1] - WELL_CLEARANCE,
        ring[2] + WELL_CLEARANCE, ring[3] + WELL_CLEARANCE))
    inside = rules.dnwell_nwell_hole
    outside = rules.nwell_dnwell_overhang
    deep = (hole[0] - inside, hole[1] - inside, hole[2] + inside, hole[3] + inside)
    outer = (deep[0] - outside, deep[1] - outside, deep[2] + outside, deep[3] + outside)
    draw.box(cell, "dnwell", *deep)
    for side in ((outer[0], hole[3], outer[2], outer[3]), (outer[0], outer[1], outer[2], hole[1]),
                 (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        draw.box(cell, "nwell", *side)

    # n-tap ring along the middle of the n-well ring
    width = guardring.ring_width()
    offset = (inside + outside - width) / 2
    tap_inner = tuple(tech.snap(value) for value in (
        hole[0] - offset, hole[1] - offset, hole[2] + offset, hole[3] + offset))
    guardring.draw_ring(cell, "ntap", tap_inner, net=tub_net, well=False)
    return outer


def layout(params, layout_db=None, name="tub"):
    cell = draw.new_cell(name, layout_db)
    draw_tub(cell, (0, 0, params.width, params.height))
    return cell

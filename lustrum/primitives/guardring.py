# ==============================================================================
# guardring.py    Closed tap ring around a keep-in box
# ==============================================================================

from dataclasses import dataclass

import hdl21 as h

from lustrum import draw, tech
from lustrum.primitives.mos import ParameterError

KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class Params:
    kind: str = "ptap"
    width: float = 4.0
    height: float = 4.0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ParameterError(f"kind must be one of {', '.join(KINDS)}, not {self.kind!r}")
        for name in ("width", "height"):
            value = getattr(self, name)
            if not value > 0:
                raise ParameterError(f"{name} = {value} um must be above 0")


def ring_width():
    rules = tech.rules()
    return tech.snap_up(rules.licon_size + 2 * rules.tap_licon_end)


def module(params, name="guardring"):
    ring = h.Module(name=name)
    ring.RING = h.Inout()
    return ring


def draw_ring(cell, kind, inner, net="RING", well=True):
    """Ring whose inside edge is the keep-in box `inner`; returns its outer box.

    An n-tap ring draws its own n-well over everything inside unless `well`
    is false, as in a tub, whose n-well is a ring of its own.
    """
    rules = tech.rules()
    x0, y0, x1, y1 = inner
    width = ring_width()
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = rules.implant_enclosure
    for side in sides:
        draw.box(cell, "tap", *side)
        draw.box(cell, "li", *side)
        draw.box(cell, "met1", *side)
        draw.box(cell, implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    # contacts along each side, clear of the corners
    for index, side in enumerate(sides):
        left, bottom, right, top = side
        along_x = index < 2
        if along_x:
            start, stop, centre = left + width, right - width, (bottom + top) / 2
        else:
            start, stop, centre = bottom, top, (left + right) / 2
        for cut, size, space in (("licon", rules.licon_size, rules.licon_space),
                                 ("mcon", rules.mcon_size, rules.mcon_space)):
            margin = max(rules.tap_licon_end, rules.met1_mcon_end)
            positions = draw.cut_positions(start, stop, size, space, margin)
            if along_x:
                draw.cut_row(cell, cut, size, positions, [tech.snap(centre)])
            else:
                draw.cut_row(cell, cut, size, [tech.snap(centre)], positions)
        if index < 2:
            # the corner squares of the top and bottom sides carry contacts too
            for corner_x in (left + width / 2, right - width / 2):
                draw.cut_row(cell, "licon", rules.licon_size, [tech.snap(corner_x)], [tech.snap(centre)])
                draw.cut_row(cell, "mcon", rules.mcon_size, [tech.snap(corner_x)], [tech.snap(centre)])

    if kind == "ntap" and well:
        grow = rules.nwell_ntap_enclosure
        draw.box(cell, "nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    top_side = sides[0]
    middle = ((top_side[0] + top_side[2]) / 2, (top_side[1] + top_side[3]) / 2)
    draw.label(cell, "met1", net, *middle, pin_box=top_side)
    return outer


def layout(params, layout_db=None, name="guardring"):
    cell = draw.new_cell(name, layout_db)
    draw_ring(cell, params.kind, (0, 0, params.width, params.height))
    return cell

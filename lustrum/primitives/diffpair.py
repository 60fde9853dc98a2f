# ==============================================================================
# diffpair.py    Common-centroid differential pair with end dummies
# ==============================================================================

from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21 as sky

from lustrum import draw, tech
from lustrum.primitives import mos
from lustrum.primitives.mos import ParameterError

PORTS = ("DA", "DB", "GA", "GB", "S", "B")


@dataclass(frozen=True)
class Params:
    kind: str = "nfet"
    w: float = 1.0
    l: float = 0.35
    units: int = 2

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, 2 * self.units)
        if self.units < 2 or self.units % 2:
            raise ParameterError(
                f"units = {self.units} must be even and at least 2, so that the "
                "ABBA and BAAB rows hold the same count of each side")

    @property
    def fingers(self):
        """Fingers of each side."""
        return 2 * self.units


def patterns(units):
    """Unit order of the two rows, the second the complement of the first."""
    first = ["A" if index % 4 in (0, 3) else "B" for index in range(units)]
    second = ["B" if side == "A" else "A" for side in first]
    return first, second


def row_nets(pattern):
    """Strip and gate nets of a row of two-finger units sharing their drain."""
    strips, gates = ["S"], []
    for side in pattern:
        strips += [f"D{side}", "S"]
        gates += [f"G{side}", f"G{side}"]
    return strips, gates


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def device(kind):
    return sky.primitives.NMOS_1p8V_LOW if kind == "nfet" else sky.primitives.PMOS_1p8V_LOW


def module(params, name="diffpair"):
    pair = h.Module(name=name)
    for port in PORTS:
        setattr(pair, port, h.Inout())
    size = sky.Sky130MosParams(w=params.w, l=params.l, nf=1, mult=1)
    primitive = device(params.kind)
    for side in "AB":
        for finger in range(params.fingers):
            instance = primitive(size)(
                d=getattr(pair, f"D{side}"), g=getattr(pair, f"G{side}"),
                s=pair.S, b=pair.B)
            setattr(pair, f"m{side.lower()}{finger}", instance)
    return pair


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

GAP = 0.3


def draw_pair(cell, params):
    """Both rows with their buses and side links; returns the label spots."""
    rules = tech.rules()
    first, second = patterns(params.units)
    w, l = params.w, params.l
    pad_reach = tech.snap_up(w + max(rules.pc_diff_space, rules.li_space + rules.li_licon_end)
                             + rules.licon_size + rules.met1_mcon_end) - w
    height = draw.bus_height()
    pitch = height + draw.BUS_GAP
    length = mos.row_length(l, 2 * params.units + 2)
    half = draw.metal1_half()
    link_pitch = 2 * half + draw.BUS_GAP
    left_links = {"GA": -GAP - half - 2 * link_pitch, "S": -GAP - half - link_pitch, "DA": -GAP - half}
    right_links = {"DB": length + GAP + half, "GB": length + GAP + half + link_pitch}
    bus_x0 = min(left_links.values()) - half - 0.1
    bus_x1 = max(right_links.values()) + half + 0.1

    # bottom gate buses, second row, source and drain buses, first row, top gate buses
    y = 0.0
    low_gates = draw.bus_stack(cell, ["GA", "GB"], bus_x0, bus_x1, y, 1)
    y += 2 * pitch - draw.BUS_GAP + GAP + pad_reach
    row_two = mos.draw_row(cell, params.kind, w, l, *row_nets(second), 0.0, y, side=-1)
    y += w + GAP
    nets = ["S", "DA", "DB"]
    middle_two = draw.bus_stack(cell, nets, bus_x0, bus_x1, y, 1)
    y += 3 * pitch + draw.BUS_GAP
    middle_one = draw.bus_stack(cell, list(reversed(nets)), bus_x0, bus_x1, y, 1)
    y += 3 * pitch - draw.BUS_GAP + GAP
    row_one = mos.draw_row(cell, params.kind, w, l, *row_nets(first), 0.0, y, side=1)
    y += w + pad_reach + GAP
    high_gates = draw.bus_stack(cell, ["GB", "GA"], bus_x0, bus_x1, y, 1)

    # drops from strips and gate pads
    for row, strip_buses, gate_buses in ((row_one, middle_one, high_gates),
                                         (row_two, middle_two, low_gates)):
        for (net, x), metal in zip(row.strips, row.strip_metal):
            draw.drop(cell, x, metal, strip_buses[net])
        for index, metal in row.gate_metal.items():
            net, x, _ = row.gates[index]
            draw.drop(cell, x, metal, gate_buses[net])

    # side links between the bus sets
    for links in (left_links, right_links):
        for net, x in links.items():
            if net in ("GA", "GB"):
                draw.link(cell, x, [low_gates[net], high_gates[net]])
            else:
                draw.link(cell, x, [middle_one[net], middle_two[net]])

    spots = {net: high_gates[net] for net in ("GA", "GB")}
    spots.update({net: middle_one[net] for net in nets})
    return spots


def label_buses(cell, spots):
    for net, bus in spots.items():
        x0, y0, x1, y1 = bus
        pin = (x0, y0, x0 + 0.5, y1)
        draw.label(cell, "met2", net, tech.snap(x0 + 0.25), tech.snap((y0 + y1) / 2), pin_box=pin)


def layout(params, layout_db=None, name="diffpair"):
    cell = draw.new_cell(name, layout_db)
    label_buses(cell, draw_pair(cell, params))
    return cell

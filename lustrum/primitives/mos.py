# ==============================================================================
# mos.py    MOS finger row on shared diffusion
# ==============================================================================

from dataclasses import dataclass, field

import hdl21 as h
import sky130_hdl21 as sky

from lustrum import draw, tech

KINDS = ("nfet", "pfet")


class ParameterError(ValueError):
    pass


def check_device(kind, w, l, fingers):
    """Raise before anything is drawn when a size is outside the legal range."""
    if kind not in KINDS:
        raise ParameterError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if not l >= tech.MIN_L - 1e-9:
        raise ParameterError(f"l = {l} um is below the minimum of {tech.MIN_L} um")
    if not w >= tech.MIN_W - 1e-9:
        raise ParameterError(f"w = {w} um per finger is below the minimum of {tech.MIN_W} um")
    if int(fingers) != fingers or fingers < 1:
        raise ParameterError(f"fingers = {fingers} must be a whole number of at least 1")
    for name, value in (("w", w), ("l", l)):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ParameterError(f"{name} = {value} um is off the {tech.GRID} um grid")


def device(kind):
    return sky.primitives.NMOS_1p8V_LOW if kind == "nfet" else sky.primitives.PMOS_1p8V_LOW


def unit(kind, w, l):
    """One finger of the kit's lvt device, to be instanced once a finger."""
    return device(kind)(sky.Sky130MosParams(w=w, l=l, nf=1, mult=1))


def new_module(name, ports, body="B"):
    """Hdl21 module with inout ports, the body port named `body`."""
    cell = h.Module(name=name)
    for port in ports:
        setattr(cell, body if port == "B" else port, h.Inout())
    return cell


@dataclass
class Row:
    kind: str
    w: float
    l: float
    diff: tuple
    side: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    strip_metal: list = field(default_factory=list)
    gate_metal: dict = field(default_factory=dict)

    @property
    def dummies(self):
        return [gate for gate in self.gates if gate[2]]


def geometry(l):
    """Pitch and strip widths of a row, from the kit's rules."""
    rules = tech.rules()
    inner = 2 * rules.licon_gate_space + rules.licon_size
    end = rules.licon_gate_space + rules.licon_size + rules.diff_licon_end
    return {"inner": tech.snap_up(inner), "end": tech.snap_up(end), "pitch": tech.snap_up(l + inner)}


def row_length(l, gate_count):
    shape = geometry(l)
    return 2 * shape["end"] + gate_count * l + (gate_count - 1) * shape["inner"]


def draw_row(cell, kind, w, l, strips, gates, x0, y0, side=1, dummies=True):
    """Fingers on one diffusion with gate contacts on `side` (+1 above, -1 below).

    `strips` holds the net of every source or drain strip, one more than
    `gates`. End dummies add a gate and an outer strip at each end, tied to
    the net of the strip they stand beside.
    """
    check_device(kind, w, l, len(gates))
    if len(strips) != len(gates) + 1:
        raise ParameterError("a row needs exactly one more strip than gates")
    rules = tech.rules()
    shape = geometry(l)

    # gate list with dummies
    strip_nets = list(strips)
    gate_list = [(net, False) for net in gates]
    if dummies:
        strip_nets = [strips[0]] + strip_nets + [strips[-1]]
        gate_list = [(strips[0], True)] + gate_list + [(strips[-1], True)]

    def to_y(local):
        return y0 + local if side > 0 else y0 + w - local

    length = row_length(l, len(gate_list))
    row = Row(kind, w, l, (x0, y0, x0 + length, y0 + w), side)

    # diffusion, implant and threshold layers
    draw.box(cell, "diff", x0, y0, x0 + length, y0 + w)
    implant = "nsdm" if kind == "nfet" else "psdm"
    grow = rules.implant_enclosure
    draw.box(cell, implant, x0 - grow, y0 - grow, x0 + length + grow, y0 + w + grow)
    grow = rules.lvtn_gate_enclosure
    draw.box(cell, "lvtn", x0 - grow, y0 - grow, x0 + length + grow, y0 + w + grow)

    # strip and gate centres
    strip_x = []
    for index in range(len(gate_list) + 1):
        if index == 0:
            strip_x.append(x0 + shape["end"] - rules.licon_gate_space - rules.licon_size / 2)
        else:
            gate_right = x0 + shape["end"] + index * l + (index - 1) * shape["inner"]
            strip_x.append(gate_right + rules.licon_gate_space + rules.licon_size / 2)
    strip_x = [tech.snap(value) for value in strip_x]
    gate_x = [tech.snap(x0 + shape["end"] + index * (l + shape["inner"]) + l / 2)
              for index in range(len(gate_list))]

    # strip contacts
    # local interconnect spans the diffusion, so cuts keep its end margin too
    margin = max(rules.diff_licon_end, rules.li_licon_end)
    cut_y = draw.cut_positions(0, w, rules.licon_size, rules.licon_space, margin)
    mcon_y = draw.cut_positions(0, w, rules.mcon_size, rules.mcon_space, margin)
    half = rules.licon_size / 2
    metal_half = tech.snap_up(rules.via_size / 2 + rules.met1_via_enclosure)
    metal_low = min(mcon_y) - rules.mcon_size / 2 - rules.met1_mcon_end
    metal_high = max(mcon_y) + rules.mcon_size / 2 + rules.met1_mcon_end
    for net, x in zip(strip_nets, strip_x):
        draw.cut_row(cell, "licon", rules.licon_size, [x], [to_y(y) for y in cut_y])
        draw.box(cell, "li", x - half, to_y(0), x + half, to_y(w))
        draw.cut_row(cell, "mcon", rules.mcon_size, [x], [to_y(y) for y in mcon_y])
        metal = draw.box(cell, "met1", x - metal_half, to_y(metal_low), x + metal_half, to_y(metal_high))
        row.strips.append((net, x))
        row.strip_metal.append(metal)

    # gate fingers and their contacts
    pad_low = w + max(rules.pc_diff_space, rules.li_space + rules.li_licon_end)
    pad_low = tech.snap_up(pad_low)
    pad_high = pad_low + rules.licon_size
    poly_end = pad_high + rules.poly_licon_enclosure
    draw.box(cell, "npc", x0, to_y(pad_low - rules.npc_licon_enclosure),
             x0 + length, to_y(pad_high + rules.npc_licon_enclosure))
    for index, ((net, dummy), x) in enumerate(zip(gate_list, gate_x)):
        draw.box(cell, "poly", x - l / 2, to_y(-rules.poly_endcap), x + l / 2, to_y(poly_end))
        draw.box(cell, "licon", x - half, to_y(pad_low), x + half, to_y(pad_high))
        li_low = pad_low - rules.li_licon_end
        li_high = pad_high + rules.li_licon_end
        if dummy:
            # tie the dummy gate to its outer strip in local interconnect
            outer = strip_x[0] if index == 0 else strip_x[-1]
            draw.box(cell, "li", min(x, outer) - half, to_y(li_low), max(x, outer) + half, to_y(li_high))
            draw.box(cell, "li", outer - half, to_y(w / 2), outer + half, to_y(li_high))
            row.gates.append((net, x, True))
            continue
        draw.box(cell, "li", x - half, to_y(li_low), x + half, to_y(li_high))
        draw.box(cell, "mcon", x - half, to_y(pad_low), x + half, to_y(pad_high))
        metal = draw.box(cell, "met1", x - metal_half, to_y(pad_low - rules.met1_mcon_end),
                         x + metal_half, to_y(pad_high + rules.met1_mcon_end))
        row.gates.append((net, x, False))
        row.gate_metal[index] = metal
    return row

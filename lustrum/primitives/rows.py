# ==============================================================================
# rows.py    One or two finger rows with buses and links
# ==============================================================================

from lustrum import draw, tech
from lustrum.primitives import mos

GAP = 0.3


def unique(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def mirrored(nets, partner):
    return [partner.get(net, net) for net in nets]


def link_slots(linked, partner):
    """Side links by step, each a (left, right) pair of nets.

    A net that is its own partner gets a link on both sides. Of a matched
    pair, the first found goes left and its partner right at the same step.
    """
    slots = []
    for net in linked:
        other = partner.get(net, net)
        if any(net in slot for slot in slots):
            continue
        if other not in linked:
            raise mos.ParameterError(f"net {net} is linked but its partner {other} is not")
        slots.append((net, other))
    return slots


def draw_rows(cell, kind, w, l, rows, partner=None):
    """Rows of fingers, met2 buses for every net and met1 links at the sides.

    `rows` holds one or two (strips, gates) pairs. One row has its gate buses
    above and its strip buses below. Two rows face each other across their
    strip buses, with the gate buses outside. A net found in more than one
    set of buses is joined by a link, which also ties a gate net to a strip
    net of the same name. Returns the topmost bus of each net for labels.

    Given a `partner` map, two rows are drawn as mirror images about the
    line between them, each net of the lower half the partner of the net at
    the same place in the upper half, so that the nets of a matched pair see
    the same wiring. The second row must then be the first with every net
    swapped for its partner. Without the map, two rows are stacked in the
    order their nets are first found, with no mirror.
    """
    if len(rows) not in (1, 2):
        raise mos.ParameterError("a block holds one or two rows")
    mirror = len(rows) == 2 and partner is not None
    partner = dict(partner or {})
    for net, other in partner.items():
        if partner.get(other, other) != net:
            raise mos.ParameterError(f"partner of {net} is {other}, whose partner is not {net}")
    rules = tech.rules()
    pad_reach = tech.snap_up(max(rules.pc_diff_space, rules.li_space + rules.li_licon_end)
                             + rules.licon_size + rules.met1_mcon_end)
    pitch = draw.bus_height() + draw.BUS_GAP
    gate_counts = {len(gates) for _, gates in rows}
    length = mos.row_length(l, max(gate_counts) + 2)
    if len(gate_counts) != 1:
        raise mos.ParameterError("both rows must hold the same number of fingers")
    if mirror and [mirrored(nets, partner) for nets in rows[0]] != [list(nets) for nets in rows[1]]:
        raise mos.ParameterError("the second row must be the first with each net swapped for its partner")

    gate_nets = unique(net for _, gates in rows for net in gates)
    strip_nets = unique(net for strips, _ in rows for net in strips)

    def stack_height(nets):
        return len(nets) * pitch - draw.BUS_GAP

    # bus order, bottom up; mirrored rows reflect each other about the middle
    if mirror:
        upper_gate_order = unique(rows[0][1])
        upper_strip_order = list(reversed(unique(rows[0][0])))
        lower_gate_order = list(reversed(mirrored(upper_gate_order, partner)))
        lower_strip_order = list(reversed(mirrored(upper_strip_order, partner)))
    else:
        upper_gate_order = gate_nets
        upper_strip_order = list(reversed(strip_nets))
        lower_gate_order = list(reversed(gate_nets))
        lower_strip_order = strip_nets
    sets = [upper_strip_order, upper_gate_order]
    if len(rows) == 2:
        sets += [lower_gate_order, lower_strip_order]

    # links and bus ends
    linked = [net for net in unique(gate_nets + strip_nets)
              if sum(net in nets for nets in sets) > 1]
    half = draw.metal1_half()
    link_pitch = 2 * half + draw.BUS_GAP
    links = []
    if mirror:
        for step, (left, right) in enumerate(link_slots(linked, partner)):
            links.append((left, tech.snap(-GAP - half - step * link_pitch)))
            links.append((right, tech.snap(length + GAP + half + step * link_pitch)))
    else:
        for index, net in enumerate(linked):
            step = index // 2
            if index % 2 == 0:
                links.append((net, tech.snap(-GAP - half - step * link_pitch)))
            else:
                links.append((net, tech.snap(length + GAP + half + step * link_pitch)))
    bus_x0 = min([0.0] + [x for _, x in links]) - half - 0.1
    bus_x1 = max([length] + [x for _, x in links]) + half + 0.1

    # stack from the bottom up
    y = 0.0
    bus_sets = []
    placed = []
    if len(rows) == 2:
        low_gates = draw.bus_stack(cell, lower_gate_order, bus_x0, bus_x1, y, 1)
        y += stack_height(lower_gate_order) + GAP + pad_reach
        lower = mos.draw_row(cell, kind, w, l, *rows[1], 0.0, y, side=-1)
        y += w + GAP
        lower_strips = draw.bus_stack(cell, lower_strip_order, bus_x0, bus_x1, y, 1)
        y += stack_height(lower_strip_order) + 2 * draw.BUS_GAP
        bus_sets += [low_gates, lower_strips]
        placed.append((lower, lower_strips, low_gates))
    upper_strips = draw.bus_stack(cell, upper_strip_order, bus_x0, bus_x1, y, 1)
    y += stack_height(upper_strip_order) + GAP
    upper = mos.draw_row(cell, kind, w, l, *rows[0], 0.0, y, side=1)
    y += w + pad_reach + GAP
    high_gates = draw.bus_stack(cell, upper_gate_order, bus_x0, bus_x1, y, 1)
    bus_sets += [upper_strips, high_gates]
    placed.append((upper, upper_strips, high_gates))

    # drops from strips and gate pads
    for row, strip_buses, gate_buses in placed:
        for (net, x), metal in zip(row.strips, row.strip_metal):
            draw.drop(cell, x, metal, strip_buses[net])
        for index, metal in row.gate_metal.items():
            net, x, _ = row.gates[index]
            draw.drop(cell, x, metal, gate_buses[net])

    # side links
    for net, x in links:
        draw.link(cell, x, [buses[net] for buses in bus_sets if net in buses])

    topmost = {}
    for buses in bus_sets:
        topmost.update(buses)
    return topmost


def label_buses(cell, buses, ports):
    """Port label and pin shape at the left end of each port's bus."""
    for net in ports:
        if net not in buses:
            continue
        x0, y0, x1, y1 = buses[net]
        pin = (x0, y0, x0 + 0.5, y1)
        draw.label(cell, "met2", net, tech.snap(x0 + 0.25), tech.snap((y0 + y1) / 2), pin_box=pin)


def row_cell(name, layout_db, params, row_list, ports, partner=None):
    """A generator's cell: its rows, buses and port labels."""
    cell = draw.new_cell(name, layout_db)
    buses = draw_rows(cell, params.kind, params.w, params.l, row_list, partner)
    label_buses(cell, buses, ports)
    return cell

# ==============================================================================
# draw.py    Boxes, contact arrays, labels and pins
# ==============================================================================

import klayout.db as db

from lustrum import tech

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def new_cell(name, layout=None):
    """A top cell; a fresh layout is made when none is given."""
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    # a cell does not hold its layout alive on its own
    cell.owner = layout
    return cell


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def to_dbu(value):
    return int(round(value / DBU))


def box(cell, name, x1, y1, x2, y2):
    """Rectangle in um; corners may come in any order."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    shape = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return (left, bottom, right, top)


def cut_positions(start, stop, size, space, margin):
    """Centres of as many cuts as fit in [start, stop], each margin clear."""
    span = stop - start - 2 * margin
    count = max(1, int((span - size) / (size + space) + 1e-9) + 1)
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [tech.snap(first + index * (size + space)) for index in range(count)]


def cut_row(cell, name, size, centres_x, centres_y):
    half = size / 2
    for x in centres_x:
        for y in centres_y:
            box(cell, name, x - half, y - half, x + half, y + half)


def label(cell, metal, text, x, y, pin_box=None):
    """Text on the metal's label layer; a pin shape when a box is given."""
    layout = cell.layout()
    position = db.Trans(to_dbu(x), to_dbu(y))
    cell.shapes(layer(layout, f"{metal}_label")).insert(db.Text(text, position))
    if pin_box is not None:
        box(cell, f"{metal}_pin", *pin_box)
        cell.shapes(layer(layout, f"{metal}_pin")).insert(db.Text(text, position))


def bbox(cell):
    found = cell.bbox()
    return (found.left * DBU, found.bottom * DBU, found.right * DBU, found.top * DBU)


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)


# ------------------------------------------------------------------------------
# Met2 buses and met1 drops
# ------------------------------------------------------------------------------

BUS_GAP = 0.2


def metal1_half():
    rules = tech.rules()
    return tech.snap_up(rules.via_size / 2 + rules.met1_via_enclosure)


def bus_height():
    rules = tech.rules()
    return tech.snap_up(rules.via_size + 2 * rules.met2_via_enclosure)


def via1(cell, x, y):
    half = tech.rules().via_size / 2
    box(cell, "via", x - half, y - half, x + half, y + half)


def bus_stack(cell, nets, x0, x1, start, direction):
    """Met2 buses, one a net, stacked away from `start` in `direction`."""
    buses = {}
    y = start
    for net in nets:
        far = y + direction * bus_height()
        buses[net] = box(cell, "met2", x0, y, x1, far)
        y = far + direction * BUS_GAP
    return buses


def bus_centre(bus):
    return tech.snap((bus[1] + bus[3]) / 2)


def drop(cell, x, metal, bus):
    """Met1 from a strip or pad to a bus, with its via."""
    rules = tech.rules()
    centre = bus_centre(bus)
    reach = rules.via_size / 2 + rules.met1_via_end
    low = min(metal[1], centre - reach)
    high = max(metal[3], centre + reach)
    half = metal1_half()
    box(cell, "met1", x - half, low, x + half, high)
    via1(cell, x, centre)


def link(cell, x, buses):
    """Vertical met1 joining buses of one net."""
    rules = tech.rules()
    centres = [bus_centre(bus) for bus in buses]
    reach = rules.via_size / 2 + rules.met1_via_end
    half = metal1_half()
    box(cell, "met1", x - half, min(centres) - reach, x + half, max(centres) + reach)
    for centre in centres:
        via1(cell, x, centre)

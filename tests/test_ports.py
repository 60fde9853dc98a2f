# ==============================================================================
# test_ports.py    Schematic ports against labelled layout ports
# ==============================================================================

import klayout.db as db
import pytest

from lustrum import catalog, draw, tech

METALS = ("li", "met1", "met2")


def labelled_ports(cell):
    """Names labelled on metal in the top cell, each with its pin shape."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        drawn = db.Region(cell.shapes(draw.layer(layout, metal)))
        pins = db.Region(cell.shapes(draw.layer(layout, f"{metal}_pin")))
        for shape in cell.shapes(draw.layer(layout, f"{metal}_label")).each():
            if not shape.is_text():
                continue
            point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1)
            on_metal = not (drawn & db.Region(point)).is_empty()
            on_pin = not (pins & db.Region(point)).is_empty()
            found[shape.text.string] = (metal, on_metal, on_pin)
    return found


def module_ports(module):
    """Port names as the netlister writes them, buses bit by bit."""
    names = set()
    for name, port in module.ports.items():
        if port.width == 1:
            names.add(name)
        else:
            names.update(f"{name}_{bit}" for bit in range(port.width))
    return names


@pytest.mark.parametrize("name", list(catalog.CATALOG))
def test_module_ports_equal_layout_labels(name):
    point = catalog.CATALOG[name]
    cell = catalog.layout(point)
    labels = labelled_ports(cell)
    assert set(labels) == module_ports(catalog.module(point))
    for port, (metal, on_metal, on_pin) in labels.items():
        assert on_metal, f"{name}: label {port} is not on {metal}"
        assert on_pin, f"{name}: label {port} has no pin shape"


def test_a_missing_label_is_seen():
    point = catalog.CATALOG["diffpair_nmos_small"]
    cell = catalog.layout(point)
    layout = cell.layout()
    texts = cell.shapes(draw.layer(layout, "met2_label"))
    for shape in list(texts.each()):
        if shape.text.string == "GA":
            texts.erase(shape)
    assert set(labelled_ports(cell)) != module_ports(catalog.module(point))


def test_ring_module_and_layout_share_the_port():
    from lustrum.primitives import guardring
    params = guardring.Params("ntap", 3.0, 2.0)
    cell = guardring.layout(params)
    assert set(labelled_ports(cell)) == module_ports(guardring.module(params)) == {"RING"}


def test_every_shape_is_on_grid():
    grid = int(round(tech.GRID / draw.DBU))
    for point in catalog.POINTS:
        cell = catalog.layout(point)
        for layer_index in cell.layout().layer_indexes():
            for shape in cell.shapes(layer_index).each():
                bounds = shape.bbox()
                for value in (bounds.left, bounds.right, bounds.bottom, bounds.top):
                    assert value % grid == 0, f"{point.name}: {bounds} off grid"

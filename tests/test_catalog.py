# ==============================================================================
# test_catalog.py    Catalog against the sign-off configuration
# ==============================================================================

import tomllib
from pathlib import Path

from lustrum import catalog

ROOT = Path(__file__).resolve().parents[1]


def configured_cells():
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        config = tomllib.load(handle)
    cells = list(config["library"]["cells"])
    cells += [cell["name"] for cell in config.get("cell", [])]
    return cells


def test_catalog_and_signoff_list_the_same_cells():
    cells = configured_cells()
    assert len(cells) == len(set(cells))
    assert set(cells) == set(catalog.CATALOG)


def test_names_are_unique():
    assert len(catalog.POINTS) == len(catalog.CATALOG)


def test_every_point_carries_a_ring():
    for point in catalog.POINTS:
        assert point.ring in ("ptap", "ntap", "tub")
        if point.ring != "tub":
            expected = "ptap" if point.params.kind == "nfet" else "ntap"
            assert point.ring == expected, point.name
        else:
            assert point.params.kind == "nfet" and point.body == "PW"


def test_tub_isolates_every_gate():
    import klayout.db as db

    from lustrum import draw

    for point in catalog.POINTS:
        if point.ring != "tub":
            continue
        cell = catalog.layout(point)
        layout = cell.layout()

        def region(name):
            return db.Region(cell.shapes(draw.layer(layout, name))).merged()

        gates = region("poly") & region("diff")
        deep = region("dnwell")
        wells = [polygon for polygon in region("nwell").each() if polygon.holes() == 1]
        assert len(wells) == 1, point.name
        hole = db.Region(db.Polygon(list(wells[0].each_point_hole(0))))
        assert not gates.is_empty()
        assert gates.not_inside(deep).is_empty(), point.name
        assert gates.not_inside(hole).is_empty(), point.name
        # the p-well taps sit inside the hole, the tub taps on the n-well ring
        taps = region("tap")
        assert not (taps & hole).is_empty() and not (taps - hole).is_empty()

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
        assert point.ring in ("ptap", "ntap")
        expected = "ptap" if point.params.kind == "nfet" else "ntap"
        assert point.ring == expected, point.name

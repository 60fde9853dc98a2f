# ==============================================================================
# test_area.py    Area estimate against the catalog's drawn cells
# ==============================================================================

import tomllib

import pytest

from lustrum import catalog, draw
from lustrum.comparator import area, schematic
from lustrum.comparator.attempts import FIRST_SIZING
from lustrum.comparator.sizing import SIZES
from spice import ROOT

CASE = ROOT / "tests" / "cases" / "budget_more_fingers.toml"
MORE_FINGERS = dict(FIRST_SIZING, **tomllib.loads(CASE.read_text()))


def test_array_part_is_the_catalog_array():
    point = catalog.CATALOG["switcharray_pmos_6bit"]
    assert point.params.bits == schematic.TRIM_BITS and point.params.kind == "pfet"
    sizes = dict(SIZES, array_w=point.params.w, array_l=point.params.l,
                 array_base=point.params.base_units)
    x0, y0, x1, y1 = draw.bbox(catalog.layout(point))

    _, parts = area.estimate_um2(sizes)
    assert parts["trim array a"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-9)
    assert parts["trim array b"] == parts["trim array a"]


@pytest.mark.parametrize("sizes", [SIZES, MORE_FINGERS], ids=["sizes", "more_fingers"])
def test_total_carries_the_wiring_share(sizes):
    total, parts = area.estimate_um2(sizes)
    assert total == pytest.approx(sum(parts.values()) * 1.3, rel=1e-12)
    assert all(value > 0 for value in parts.values())


def test_rows_group_by_kind_and_finger_size():
    # first sizing: nfet 0.42 holds 12 bit drivers, 6 trim inverters, 2 side
    # inverters, the LOW holder, 2 reset devices and 2 + 2 x 2 buffer fingers;
    # pfet 2.0 holds 10 precharge fingers and the clock inverter
    fingers = {(row.kind, row.w, row.l): row.fingers for row in area.row_groups(FIRST_SIZING)}
    assert fingers == {
        ("nfet", 0.42, 0.35): 29,
        ("nfet", 1.0,  0.35): 3,
        ("pfet", 0.42, 0.35): 18,
        ("pfet", 0.84, 0.35): 6,
        ("pfet", 1.0,  0.35): 4,
        ("pfet", 2.0,  0.35): 11,
    }
    _, parts = area.estimate_um2(FIRST_SIZING)
    assert set(parts) == {"input pair", "n latch", "p latch", "trim array a", "trim array b",
                          "nfet row 0.42 by 0.35", "nfet row 1 by 0.35", "pfet row 0.42 by 0.35",
                          "pfet row 0.84 by 0.35", "pfet row 1 by 0.35", "pfet row 2 by 0.35"}


@pytest.mark.parametrize("key", ["l", "pair_w", "latch_p_w", "array_base", "buffer_fingers"])
def test_missing_size_raises(key):
    sizes = dict(SIZES)
    del sizes[key]
    with pytest.raises(KeyError, match=key):
        area.estimate_um2(sizes)


@pytest.mark.parametrize("key, value", [("pair_w", 0.1), ("latch_units", 0), ("array_l", "long")])
def test_garbled_size_raises(key, value):
    with pytest.raises((ValueError, TypeError)):
        area.estimate_um2(dict(SIZES, **{key: value}))


# each value is above the first sizing's, and the reset devices share its
# 0.42 um nfet row
@pytest.mark.parametrize("key, value, part", [
    ("pair_units",        4,   "input pair"),
    ("latch_n_w",         2.0, "n latch"),
    ("array_base",        8,   "trim array a"),
    ("precharge_fingers", 8,   "pfet row 2 by 0.35"),
    ("reset_fingers",     3,   "nfet row 0.42 by 0.35"),
])
def test_larger_size_gives_larger_area(key, value, part):
    assert value > FIRST_SIZING[key]
    total, parts = area.estimate_um2(FIRST_SIZING)
    larger_total, larger_parts = area.estimate_um2(dict(FIRST_SIZING, **{key: value}))
    assert larger_parts[part] > parts[part]
    assert larger_total > total


def test_a_latch_too_narrow_to_halve_is_drawn_at_full_width():
    assert area.drawn_latch("nfet", 0.84, 0.35, 1) == area.latchpair.Params("nfet", w=0.42,
                                                                             l=0.35, units=2)
    assert area.drawn_latch("nfet", 0.42, 0.35, 1) == area.latchpair.Params("nfet", w=0.42,
                                                                             l=0.35, units=2)
    assert area.drawn_latch("nfet", 0.42, 0.35, 2).units == 2

# ==============================================================================
# test_latchpair.py    Latch pair: drawable units, two-row order, schematic
# ==============================================================================

import pytest

from lustrum import draw
from lustrum.primitives import latchpair
from lustrum.primitives.mos import ParameterError


@pytest.mark.parametrize("units", [1, 3])
def test_odd_units_are_not_drawn(units):
    params = latchpair.Params("nfet", w=0.5, l=0.35, units=units)
    layout_db = draw.new_layout()
    with pytest.raises(ParameterError, match=rf"units = {units} must be even"):
        latchpair.layout(params, layout_db)
    assert layout_db.cells() == 0


@pytest.mark.parametrize("units", [2, 4, 6])
def test_rows_are_complements_between_source_strips(units):
    first, second = latchpair.patterns(units)
    assert len(first) == len(second) == units
    assert all({a, b} == {"A", "B"} for a, b in zip(first, second))
    for order in (first, second):
        strips, gates = latchpair.row_nets(order)
        assert strips[0] == strips[-1] == "S"
        assert strips[::2] == ["S"] * (units + 1)
        # each side's gate sits on the other side's drain
        for index, side in enumerate(order):
            assert strips[2 * index + 1] == f"D{side}"
            assert gates[2 * index] == gates[2 * index + 1] != f"D{side}"


def test_one_unit_is_still_a_schematic():
    params = latchpair.Params("nfet", w=1.0, l=0.35, units=1)
    assert params.fingers == 2
    module = latchpair.module(params, name="latch")
    drains = [instance.conns["d"].name for instance in module.instances.values()]
    assert sorted(drains) == ["DA", "DA", "DB", "DB"]

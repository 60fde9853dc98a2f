# ==============================================================================
# test_params.py    Legal range of generator parameters
# ==============================================================================

import pytest

from lustrum import draw, tech
from lustrum.cli import main
from lustrum.primitives import diffpair, guardring, mos
from lustrum.primitives.mos import ParameterError


# bounds, just past and just inside

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_just_below_bound_fails(kind):
    with pytest.raises(ParameterError, match=r"w = 0\.41 um .* minimum of 0\.42 um"):
        diffpair.Params(kind, w=0.41, l=0.35, units=2)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_length_just_below_bound_fails(kind):
    with pytest.raises(ParameterError, match=r"l = 0\.34 um .* minimum of 0\.35 um"):
        diffpair.Params(kind, w=0.42, l=0.34, units=2)


def test_zero_fingers_fails():
    cell = draw.new_cell("empty")
    with pytest.raises(ParameterError, match=r"fingers = 0 .* at least 1"):
        mos.draw_row(cell, "nfet", 0.42, 0.35, ["S"], [], 0, 0)
    assert cell.bbox().empty()


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_centroid_units_fail(units):
    with pytest.raises(ParameterError, match=rf"units = {units} must be even"):
        diffpair.Params("nfet", w=0.42, l=0.35, units=units)


def test_unknown_kind_fails():
    with pytest.raises(ParameterError, match="kind must be one of"):
        diffpair.Params("nokind", w=0.42, l=0.35, units=2)


def test_off_grid_width_fails():
    with pytest.raises(ParameterError, match="off the 0.005 um grid"):
        diffpair.Params("nfet", w=0.4225, l=0.35, units=2)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_values_at_the_bounds_build(kind):
    params = diffpair.Params(kind, w=0.42, l=0.35, units=2)
    cell = diffpair.layout(params)
    assert not cell.bbox().empty()
    single = draw.new_cell("single")
    row = mos.draw_row(single, kind, 0.42, 0.35, ["S", "D"], ["G"], 0, 0)
    assert len(row.gates) == 3 and len(row.dummies) == 2


def test_illegal_row_draws_nothing():
    cell = draw.new_cell("row")
    with pytest.raises(ParameterError, match="w = 0.41"):
        mos.draw_row(cell, "nfet", 0.41, 0.35, ["S", "D", "S"], ["G", "G"], 0, 0)
    assert cell.bbox().empty()


def test_ring_needs_a_keep_in_box():
    with pytest.raises(ParameterError, match="width = 0"):
        guardring.Params("ptap", 0, 2.0)
    with pytest.raises(ParameterError, match="kind must be one of"):
        guardring.Params("nokind", 2.0, 2.0)


def test_unknown_cell_writes_nothing(tmp_path):
    assert main(["build", "--out", str(tmp_path), "no_such_cell"]) == 2
    assert not list((tmp_path / "gds").iterdir())


# schematic sizes

def test_schematic_has_one_device_per_finger():
    params = diffpair.Params("nfet", w=1.0, l=0.5, units=2)
    module = diffpair.module(params, name="pair")
    assert len(module.instances) == 2 * params.fingers


def test_centroid_rows_balance():
    for units in (2, 4, 6, 8):
        first, second = diffpair.patterns(units)
        a_positions = [i for i, side in enumerate(first) if side == "A"]
        a_positions += [i for i, side in enumerate(second) if side == "A"]
        b_positions = [i for i, side in enumerate(first) if side == "B"]
        b_positions += [i for i, side in enumerate(second) if side == "B"]
        assert len(a_positions) == len(b_positions) == units
        assert sum(a_positions) == sum(b_positions)

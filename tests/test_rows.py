# ==============================================================================
# test_rows.py    Two-row mirror and side links of the pair cells
# ==============================================================================

import pytest

from lustrum import draw
from lustrum.primitives import diffpair, latchpair, rows
from lustrum.primitives.mos import ParameterError


def draw_pair(row_list, partner):
    cell = draw.new_cell("pair")
    return rows.draw_rows(cell, "nfet", 0.5, 0.35, row_list, partner)


def test_second_row_must_be_the_mirror_of_the_first():
    first, _ = latchpair.patterns(2)
    with pytest.raises(ParameterError, match="swapped for its partner"):
        draw_pair([latchpair.row_nets(first), latchpair.row_nets(first)], latchpair.PARTNER)


def test_partner_must_map_back():
    first, second = diffpair.patterns(2)
    with pytest.raises(ParameterError, match="whose partner is not"):
        draw_pair([diffpair.row_nets(first), diffpair.row_nets(second)], {"DA": "DB", "DB": "GA"})


def test_mirrored_rows_are_drawn():
    first, second = diffpair.patterns(4)
    buses = draw_pair([diffpair.row_nets(first), diffpair.row_nets(second)], diffpair.PARTNER)
    assert set(buses) == {"DA", "DB", "GA", "GB", "S"}


def test_pairs_share_a_step_on_opposite_sides():
    slots = rows.link_slots(["GA", "GB", "S", "DA", "DB"], diffpair.PARTNER)
    assert slots == [("GA", "GB"), ("S", "S"), ("DA", "DB")]


def test_linked_net_without_its_partner_fails():
    with pytest.raises(ParameterError, match="partner DB is not"):
        rows.link_slots(["DA", "S"], latchpair.PARTNER)

# ==============================================================================
# test_trim_bench.py    Trim deck on a comparator with a known trip point
# ==============================================================================

import pytest

from lustrum.comparator import spice
from spice import DESIGN, ROOT, STAND_IN, fake

DECK = ROOT / "benches" / "trim.sp"
FIGURES = ("reach_mv", "reach_high_mv", "reach_low_mv", "msb_step_mv", "trip_31_mv", "trip_32_mv")
STEP_MV = 1000 * 0.4001 / 2**13

# library=None runs the kit's own models, as signoff runs the deck
KIT = None


def run(folder, library=STAND_IN, **params):
    return spice.run(DECK, folder, cells=[fake(**params)], library=library)


def printed(found):
    return [name for name, _ in found if name in FIGURES]


def log(folder):
    return (folder / "run.out").read_text()


@pytest.mark.parametrize("early, late, reach, library", [
    # late side short: trip(0) = 32 * 0.5 = 16 mV, trip(63) = -31 * 0.2 = -6.2 mV
    pytest.param(0.5, 0.2, 6.2, KIT, id="late-kit"),
    # early side short: trip(0) = 32 * 0.2 = 6.4 mV, trip(63) = -31 * 0.5 = -15.5 mV
    pytest.param(0.2, 0.5, 6.4, STAND_IN, id="early-stand_in"),
])
def test_reach_is_the_shorter_side_in_either_order(tmp_path, early, late, reach, library):
    found = run(tmp_path, library=library, early=early, late=late)
    assert spice.figure(found, "reach_mv") == pytest.approx(reach, abs=0.06)
    assert spice.figure(found, "msb_step_mv") == pytest.approx(early, abs=0.06)


@pytest.mark.parametrize("offset", [3.0, -4.0])
def test_trip_points_either_side_of_zero_skew(tmp_path, offset):
    # trip(31) = early + offset, trip(32) = offset
    found = run(tmp_path, offset=offset)
    assert spice.figure(found, "trip_31_mv") == pytest.approx(0.5 + offset, abs=STEP_MV)
    assert spice.figure(found, "trip_32_mv") == pytest.approx(offset, abs=STEP_MV)
    assert spice.figure(found, "msb_step_mv") == pytest.approx(
        spice.figure(found, "trip_31_mv") - spice.figure(found, "trip_32_mv"), abs=1e-6)


def test_step_just_past_the_bound_reads_past_it(tmp_path):
    found = run(tmp_path, early=1.4, late=1.0)
    assert spice.figure(found, "msb_step_mv") > 1.33


def test_stuck_comparator_prints_no_figure(tmp_path):
    found = run(tmp_path, stuck=1)
    assert printed(found) == []


def test_trip_beyond_the_window_prints_no_figure(tmp_path):
    # trip(0) = 32 * 7 = 224 mV lies outside the 200 mV window
    found = run(tmp_path, early=7.0, late=0.2)
    assert printed(found) == []


def test_reversed_sense_prints_no_figure(tmp_path):
    # the trip point rises with the code: trip(0) = -6.4 mV, trip(63) = +15.5 mV
    found = run(tmp_path, early=-0.2, late=-0.5)
    assert printed(found) == []


# ------------------------------------------------------------------------------
# Reach on each side of zero input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, offset, high, low", [
    # trip(0) = 32 * 0.5 = 16 mV, trip(63) = -31 * 0.2 = -6.2 mV
    (0.5, 0.2, 0, 16.0, 6.2),
    # trip(0) = 32 * 0.2 = 6.4 mV, trip(63) = -31 * 0.5 = -15.5 mV
    (0.2, 0.5, 0, 6.4, 15.5),
    # trip(0) = 16 + 3 = 19 mV, trip(63) = -15.5 + 3 = -12.5 mV
    (0.5, 0.5, 3, 19.0, 12.5),
    # trip(0) = 16 - 3 = 13 mV, trip(63) = -15.5 - 3 = -18.5 mV
    (0.5, 0.5, -3, 13.0, 18.5),
])
def test_reach_sides_are_taken_from_zero_input(tmp_path, early, late, offset, high, low):
    found = run(tmp_path, early=early, late=late, offset=offset)
    assert spice.figure(found, "reach_high_mv") == pytest.approx(high, abs=0.03)
    assert spice.figure(found, "reach_low_mv") == pytest.approx(low, abs=0.03)
    assert spice.figure(found, "reach_mv") == pytest.approx(min(high, low), abs=0.03)


# ------------------------------------------------------------------------------
# MSB carry
# ------------------------------------------------------------------------------
# trip(31) = early and trip(32) = carry. The bisection reads a trip point as
# the middle of its cell, and cell edges lie at -200 + k * 0.04884 mV, of
# which 0.24536, 0.29420, 0.34304 and 0.39188 mV (k = 4100 to 4103) are used
# below.

@pytest.mark.parametrize("early, carry, step", [
    # 0.20 and 0.23 mV share the cell from 0.19652 to 0.24536 mV
    (0.2, 0.23, 0.0),
    # 0.284 and 0.304 mV lie either side of 0.29420 mV, so they read exactly one step apart
    (0.284, 0.304, STEP_MV),
])
def test_carry_within_one_step_prints_the_figures(tmp_path, early, carry, step):
    found = run(tmp_path, early=early, carry=carry)
    assert printed(found) == list(FIGURES)
    assert spice.figure(found, "msb_step_mv") == pytest.approx(step, abs=0.002)


@pytest.mark.parametrize("early, carry", [
    # 5 mV above code 31
    (0.5, 5.5),
    # 0.15 mV above, three steps
    (0.2, 0.35),
    # 0.059 mV above, 0.289 in the cell below 0.29420 and 0.348 in the one
    # above 0.34304, so the readings are two steps apart
    (0.289, 0.348),
])
def test_carry_past_one_step_prints_no_figure(tmp_path, early, carry):
    found = run(tmp_path, early=early, carry=carry)
    assert printed(found) == []
    assert "trim: code 32 trips more than one step above code 31" in log(tmp_path)


def test_flat_lower_half_prints_no_figure(tmp_path):
    # every code below 32 trips at 0 mV
    found = run(tmp_path, early=0)
    assert printed(found) == []
    assert "trim: the trip point does not fall from code 0 to code 31" in log(tmp_path)


def test_flat_upper_half_prints_no_figure(tmp_path):
    # every code from 32 up trips at 0 mV
    found = run(tmp_path, late=0)
    assert printed(found) == []
    assert "trim: the trip point does not fall from code 32 to code 63" in log(tmp_path)


def test_missing_comparator_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(DECK, tmp_path, cells=["* no comparator", DESIGN], library=STAND_IN)

# ==============================================================================
# test_trim_bench.py    Trim deck on a comparator with a known trip point
# ==============================================================================

import pytest

from lustrum.comparator import spice
from spice import ROOT

DECK = ROOT / "benches" / "trim.sp"
FAKE = (ROOT / "tests" / "cases" / "fake_comparator.spice").read_text()


def run(folder, **params):
    cells = FAKE
    for name, value in params.items():
        cells = cells.replace(f".param {name} = ", f".param {name} = {value} $ was ")
    return spice.run(DECK, folder, cells=[cells])


@pytest.mark.parametrize("early, late, reach", [
    # late side short: trip(0) = 32 * 0.5 = 16 mV, trip(63) = -31 * 0.2 = -6.2 mV
    (0.5, 0.2, 6.2),
    # early side short: trip(0) = 32 * 0.2 = 6.4 mV, trip(63) = -31 * 0.5 = -15.5 mV
    (0.2, 0.5, 6.4),
])
def test_reach_is_the_shorter_side_in_either_order(tmp_path, early, late, reach):
    found = run(tmp_path, early=early, late=late)
    assert spice.figure(found, "reach_mv") == pytest.approx(reach, abs=0.06)
    assert spice.figure(found, "msb_step_mv") == pytest.approx(early, abs=0.06)


def test_step_just_past_the_bound_reads_past_it(tmp_path):
    found = run(tmp_path, early=1.4, late=1.0)
    assert spice.figure(found, "msb_step_mv") > 1.33


def test_stuck_comparator_prints_no_figure(tmp_path):
    found = run(tmp_path, stuck=1)
    assert [name for name, _ in found if name in ("reach_mv", "msb_step_mv")] == []


def test_trip_beyond_the_window_prints_no_figure(tmp_path):
    # trip(0) = 32 * 7 = 224 mV lies outside the 200 mV window
    found = run(tmp_path, early=7.0, late=0.2)
    assert [name for name, _ in found if name in ("reach_mv", "msb_step_mv")] == []


def test_reversed_sense_prints_no_figure(tmp_path):
    # the trip point rises with the code: trip(0) = -6.4 mV, trip(63) = +15.5 mV
    found = run(tmp_path, early=-0.2, late=-0.5)
    assert [name for name, _ in found if name in ("reach_mv", "msb_step_mv")] == []

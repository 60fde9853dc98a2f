# ==============================================================================
# test_discharge_deck.py    Discharge deck against RC hand figures
# ==============================================================================

import math

import pytest

from lustrum.comparator import runs, spice
from spice import DESIGN, ROOT, STAND_IN, fake

DECKS = ROOT / "lustrum" / "comparator" / "decks"
CASES = ROOT / "tests" / "cases"
DISCHARGE_FAKE = CASES / "discharge_rc_comparator.spice"

# library=None runs the kit's own models, as signoff runs the decks
KIT = None


def discharge(folder, library=STAND_IN, **values):
    cells = fake(DISCHARGE_FAKE, **values)
    return spice.run(DECKS / "discharge.sp", folder, cells=[cells], vdd=runs.LOW_SUPPLY_V,
                     library=library, params={"code": 63})


def rc_ns(resistance, capacitance):
    return 1e9 * resistance * capacitance * math.log(2)


# ==============================================================================
# Discharge
# ==============================================================================

@pytest.mark.parametrize("ra, rb, library", [
    # slower node on da, 20 kOhm * 20 fF = 400 ps, so 277.26 ps
    pytest.param(20e3, 10e3, KIT, id="da-kit"),
    # slower node on db
    pytest.param(10e3, 20e3, STAND_IN, id="db-stand_in"),
])
def test_discharge_is_the_slower_node(tmp_path, ra, rb, library):
    found = discharge(tmp_path, ra=ra, rb=rb, library=library)
    expected = rc_ns(max(ra, rb), 20e-15)
    assert spice.figure(found, "discharge_ns") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("node, missing", [("stuck_a", "fall_a"), ("stuck_b", "fall_b")])
def test_node_that_never_falls_fails_the_run(tmp_path, node, missing):
    with pytest.raises(spice.SimulationError, match=missing):
        discharge(tmp_path, **{node: 1})


# ------------------------------------------------------------------------------
# Length of the evaluate phase
# ------------------------------------------------------------------------------
# The simulation stops 10 ns after the clock input starts to fall, about
# 9.96 ns after the clock crossing (9.959 ns on the kit's models at 0.9 V,
# 9.954 ns on the stand-in).

def test_discharge_just_inside_the_phase_reads(tmp_path):
    rb = 9.5e-9 / math.log(2) / 20e-15
    found = discharge(tmp_path, rb=rb)
    assert spice.figure(found, "discharge_ns") == pytest.approx(9.5, rel=0.05)


def test_discharge_past_the_phase_fails_the_run(tmp_path):
    rb = 10.5e-9 / math.log(2) / 20e-15
    with pytest.raises(spice.SimulationError, match="fall_b"):
        discharge(tmp_path, rb=rb)


def test_missing_comparator_fails_the_discharge_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(DECKS / "discharge.sp", tmp_path, cells=["* no comparator", DESIGN],
                  library=STAND_IN)

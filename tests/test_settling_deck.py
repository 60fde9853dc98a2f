# ==============================================================================
# test_settling_deck.py    Settling deck against a code read through an RC
# ==============================================================================
# The behavioural comparator reads its code through an RC of time constant
# tcode, and its trip point is early * (32 - code) mV below code 31.5 and
# late * (32 - code) mV above. The code steps at 6.21 ns (the midpoint of
# the bits' 20 ps edge) and the decision is made as the clock rises through
# half the supply behind its driver, so the code is about 2.05 ns into its
# settling (0.127 mV read where 2.05 ns gives 0.129 mV).
# From 31 to 32 the code is then 32 - x with x = exp(-2.05 ns / tcode), which
# trips at late * x mV against 0 mV settled, and from 32 to 31 it is 31 + x,
# which trips at early * (1 - x) mV against early mV settled.

import math

import pytest

from lustrum.comparator import runs, spice
from spice import STAND_IN, fake

# library=None runs the kit's own models, as signoff runs the decks
KIT = None
SETTLE_NS = 2.05


def settle(folder, first, final, library=STAND_IN, **values):
    return spice.run(runs.SETTLING_DECK, folder, cells=[fake(**values)], library=library,
                     params={"code_from": first, "code_to": final})


@pytest.mark.parametrize("first, final, settled, library", [
    pytest.param(31, 32, 0.0, STAND_IN, id="31-to-32-stand_in"),
    pytest.param(32, 31, 0.5, KIT, id="32-to-31-kit"),
])
def test_a_comparator_without_memory_settles_at_once(tmp_path, first, final, settled, library):
    found = settle(tmp_path, first, final, library=library)
    assert spice.figure(found, "settled_mv") == pytest.approx(settled, abs=0.01)
    assert spice.figure(found, "step_error_mv") == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, final, error", [
    # late 1: 1 * exp(-2.05) = 0.129 mV above the settled 0 mV
    (31, 32, 1.0 * math.exp(-SETTLE_NS)),
    # early 0.5: 0.5 * (1 - exp(-2.05)) against 0.5 mV, so 0.064 mV below it
    (32, 31, -0.5 * math.exp(-SETTLE_NS)),
])
def test_a_slow_code_gives_the_hand_error(tmp_path, first, final, error):
    found = settle(tmp_path, first, final, late=1.0, tcode="1n")
    assert spice.figure(found, "step_error_mv") == pytest.approx(error, rel=0.05)


def test_a_stuck_comparator_prints_no_figure(tmp_path):
    found = settle(tmp_path, 31, 32, stuck=1)
    assert [name for name, _ in found if name.endswith("_mv")] == []
    assert "stepped search does not decide" in (tmp_path / "run.out").read_text()

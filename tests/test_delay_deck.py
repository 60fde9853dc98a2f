# ==============================================================================
# test_delay_deck.py    Delay and discharge decks against RC hand figures
# ==============================================================================

import math

import pytest

from lustrum.comparator import runs, spice
from spice import ROOT, STAND_IN, fake

DECKS = ROOT / "lustrum" / "comparator" / "decks"
CASES = ROOT / "tests" / "cases"
DELAY_FAKE = CASES / "delay_rc_comparator.spice"
DISCHARGE_FAKE = CASES / "discharge_rc_comparator.spice"
BENCH_LOAD = 10e-15
OVERDRIVE = 0.005

# library=None runs the kit's own models, as signoff runs the decks
KIT = None


def delay(folder, vtrip=0.02, code=32, library=STAND_IN, **values):
    cells = fake(DELAY_FAKE, **values)
    return spice.run(DECKS / "delay.sp", folder, cells=[cells], library=library,
                     params={"code": code, "vtrip": vtrip, "overdrive": OVERDRIVE})


def discharge(folder, library=STAND_IN, **values):
    cells = fake(DISCHARGE_FAKE, **values)
    return spice.run(DECKS / "discharge.sp", folder, cells=[cells], vdd=runs.LOW_SUPPLY_V,
                     library=library, params={"code": 63})


def rc_ns(resistance, capacitance):
    return 1e9 * resistance * capacitance * math.log(2)


def printed(found):
    return {name for name, _ in found}


def assert_undecided(found, side):
    assert spice.figure(found, f"decided_{side}") == 0
    assert f"delay_{side}_ns" not in printed(found)


# ==============================================================================
# Delay
# ==============================================================================

@pytest.mark.parametrize("rout, cint, library", [
    # 20 kOhm * (10 + 10) fF = 400 ps, so 277.26 ps
    pytest.param(20e3, 10e-15, KIT, id="20k-10f-kit"),
    # only the testbench load, 50 kOhm * 10 fF = 500 ps, so 346.57 ps
    pytest.param(50e3, 0.0, STAND_IN, id="50k-0f-stand_in"),
])
def test_delay_is_rc_ln2_on_both_sides(tmp_path, rout, cint, library):
    found = delay(tmp_path, trip=0.02, rout=rout, cint=cint, library=library)
    expected = rc_ns(rout, cint + BENCH_LOAD)
    assert spice.figure(found, "decided_high") == 1
    assert spice.figure(found, "decided_low") == 1
    assert spice.figure(found, "delay_high_ns") == pytest.approx(expected, rel=0.05)
    assert spice.figure(found, "delay_low_ns") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("vtrip", [-0.03, 0.0, 0.03])
def test_delay_follows_the_trip_point(tmp_path, vtrip):
    found = delay(tmp_path, vtrip=vtrip, trip=vtrip)
    expected = rc_ns(20e3, 20e-15)
    assert spice.figure(found, "delay_high_ns") == pytest.approx(expected, rel=0.05)
    assert spice.figure(found, "delay_low_ns") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("offset_mv", [4, -4])
def test_trip_within_the_overdrive_reads(tmp_path, offset_mv):
    found = delay(tmp_path, trip=0.02 + 1e-3 * offset_mv)
    expected = rc_ns(20e3, 20e-15)
    assert spice.figure(found, "delay_high_ns") == pytest.approx(expected, rel=0.05)
    assert spice.figure(found, "delay_low_ns") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("offset_mv, undecided, decided", [
    # OUTN rises in both phases, so OUTP has no edge in the first
    (6, "high", "low"),
    # OUTP rises in both phases, so OUTN has no edge in the second
    (-6, "low", "high"),
])
def test_trip_past_the_overdrive_leaves_one_phase_undecided(tmp_path, offset_mv, undecided,
                                                             decided):
    found = delay(tmp_path, trip=0.02 + 1e-3 * offset_mv)
    assert_undecided(found, undecided)
    assert spice.figure(found, f"decided_{decided}") == 1
    assert spice.figure(found, f"delay_{decided}_ns") == pytest.approx(rc_ns(20e3, 20e-15),
                                                                       rel=0.05)


def test_deck_at_zero_trip_leaves_a_shifted_comparator_undecided(tmp_path):
    found = delay(tmp_path, vtrip=0.0, trip=0.02)
    assert_undecided(found, "high")
    assert spice.figure(found, "decided_low") == 1


def test_swapped_sense_decides_neither_phase(tmp_path):
    found = delay(tmp_path, trip=0.02, sense=-1)
    assert_undecided(found, "high")
    assert_undecided(found, "low")


def test_stuck_outputs_decide_neither_phase(tmp_path):
    found = delay(tmp_path, trip=0.02, stuck=1)
    assert_undecided(found, "high")
    assert_undecided(found, "low")


# ------------------------------------------------------------------------------
# Length of the evaluate phase
# ------------------------------------------------------------------------------
# The clock crosses half the supply about 30 ps after the clock input starts
# to fall (30.0 ps on the kit's models, 31.9 ps on the stand-in), and the
# outputs are read 1.99 ns after that, so about 1.96 ns is left.

def test_delay_just_inside_the_phase_reads(tmp_path):
    # 1.9 ns / ln 2 = 2.741 ns over 20 fF
    rout = 1.9e-9 / math.log(2) / 20e-15
    found = delay(tmp_path, trip=0.02, rout=rout)
    assert spice.figure(found, "decided_high") == 1
    assert spice.figure(found, "decided_low") == 1
    assert spice.figure(found, "delay_high_ns") == pytest.approx(1.9, rel=0.05)
    assert spice.figure(found, "delay_low_ns") == pytest.approx(1.9, rel=0.05)


def test_delay_past_the_phase_is_undecided(tmp_path):
    rout = 2.0e-9 / math.log(2) / 20e-15
    found = delay(tmp_path, trip=0.02, rout=rout)
    assert_undecided(found, "high")
    assert_undecided(found, "low")


def test_missing_comparator_fails_the_delay_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(DECKS / "delay.sp", tmp_path, cells=["* no comparator"], library=STAND_IN)


def test_broken_comparator_fails_the_delay_run(tmp_path):
    line = "RP drivep OUTP {rout}"
    text = DELAY_FAKE.read_text()
    assert line in text
    cells = text.replace(line, "RP drivep OUTP {nowhere}")
    with pytest.raises(spice.SimulationError, match="fatal error"):
        spice.run(DECKS / "delay.sp", tmp_path, cells=[cells], params={"vtrip": 0.02},
                  library=STAND_IN)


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
        spice.run(DECKS / "discharge.sp", tmp_path, cells=["* no comparator"],
                  library=STAND_IN)

# ==============================================================================
# test_calibrate.py    Calibration counter and the calibrate bench
# ==============================================================================
# The counter is the updown6 subcircuit of benches/counter.sp, driven with
# the decision sequences of tests/cases/counter_walks.toml. The bench runs on
# the behavioural comparator of tests/cases/fake_comparator.spice, whose trip
# point at every code is worked out by hand. Both run on the level-1 stand-in
# for the kit's devices, except the hand-worked residual, which runs on the
# kit's own models.

import re
import tomllib

import pytest

from lustrum import cli
from lustrum.comparator import spice
from spice import DESIGN, ROOT, STAND_IN, fake

BENCH = ROOT / "benches" / "calibrate.sp"
WINDOW = ROOT / "benches" / "calibrate_window.sp"
CASES = ROOT / "tests" / "cases"
WALKS = tomllib.loads((CASES / "counter_walks.toml").read_text())["walk"]
VDD = 1.2
PERIOD_NS = 4.0
FIGURES = ("residual_mv", "code", "untrimmed_mv", "decisions", "undecided", "transient_ns")
WINDOW_FIGURES = FIGURES + ("trip_cm_low_mv", "trip_cm_high_mv")


# ==============================================================================
# Counter
# ==============================================================================

def counter():
    return ".include $ROOT/benches/counter.sp"


def waveform(decisions, letters):
    """PWL of one output: high from 0.5 ns into each evaluate phase to 0.1 ns past it."""
    points = ["0 0"]
    for index, letter in enumerate(decisions):
        if letter not in "PNUB":
            raise ValueError(f"decision {index + 1} is {letter!r}, not one of P, N, U or B")
        rise = 0.2 + PERIOD_NS * index
        level = VDD if letter in letters else 0
        points += [f"{rise + 0.5:.3f}n 0", f"{rise + 0.52:.3f}n {level}",
                   f"{rise + 2.1:.3f}n {level}", f"{rise + 2.12:.3f}n 0"]
    return " ".join(points)


def walk(decisions, folder, enable_at=1):
    """(codes, frozen, error) after each decision, each a list."""
    count = len(decisions)
    enable = 0.2 + PERIOD_NS * (enable_at - 1) - 0.1
    reads = "\n".join(
        f"meas tran {name}{index} find v({node}) at={0.2 + PERIOD_NS * index + 2.6:.3f}n"
        for index in range(count)
        for name, node in (("a", "q0"), ("b", "q1"), ("c", "q2"), ("d", "q3"), ("e", "q4"),
                           ("f", "q5"), ("z", "frozen"), ("x", "error")))
    deck = f"""counter under a decision sequence
{counter()}
VCK clk 0 pulse(0 {VDD} 0.2n 20p 20p 1.98n {PERIOD_NS}n)
VEN en 0 pwl(0 0 {max(enable, 0.01):.3f}n 0 {max(enable, 0.01) + 0.02:.3f}n {VDD})
VP outp 0 pwl({waveform(decisions, "PB")})
VN outn 0 pwl({waveform(decisions, "NB")})
XCOUNT clk en outp outn q5 q4 q3 q2 q1 q0 frozen error sampledp sampledn updown6
.control
set num_threads=1
tran 20p {PERIOD_NS * count + 1}n
{reads}
.endc
.end
"""
    found = dict(spice.run(deck, folder, library=STAND_IN))
    bits = lambda name, index: found[f"{name}{index}"] > VDD / 2
    codes = [sum(bits(name, index) << bit for bit, name in enumerate("abcdef"))
             for index in range(count)]
    frozen = [bits("z", index) for index in range(count)]
    error = [bits("x", index) for index in range(count)]
    return codes, frozen, error


@pytest.mark.parametrize("case", WALKS, ids=[case["name"] for case in WALKS])
def test_counter_walks_as_written(tmp_path, case):
    codes, frozen, error = walk(case["decisions"], tmp_path, case.get("enable_at", 1))
    assert codes == [int(code) for code in case["codes"].split()]
    assert frozen == [index + 1 >= case["frozen"] for index in range(len(codes))]
    flagged = case.get("error")
    assert error == [flagged is not None and index + 1 >= flagged for index in range(len(codes))]


def test_a_garbled_decision_is_refused(tmp_path):
    with pytest.raises(ValueError):
        walk("PPXP", tmp_path)


def test_the_walk_cases_are_complete():
    for case in WALKS:
        assert len(case["codes"].split()) == len(case["decisions"]), case["name"]


# ==============================================================================
# Bench
# ==============================================================================

def run(folder, deck=BENCH, kit=False, **values):
    return spice.run(deck, folder, cells=[fake(**values)], library=None if kit else STAND_IN)


def printed(found, names=FIGURES):
    return [name for name, _ in found if name in names]


def test_residual_worked_out_by_hand(tmp_path):
    # trip(c) = 0.2 (32 - c) + 3.3 mV from code 32 up, so 48 trips at +0.1 and
    # 49 at -0.1: the walk goes up 17 codes, turns at 49, turns back at 48 and
    # freezes at 49 on its 19th decision. The fake has no common-mode term.
    found = run(tmp_path, offset=3.3, kit=True)
    assert spice.figure(found, "code") == 49
    assert spice.figure(found, "decisions") == 19
    assert spice.figure(found, "undecided") == 0
    assert spice.figure(found, "residual_mv") == pytest.approx(0.1, abs=0.04)
    assert spice.figure(found, "untrimmed_mv") == pytest.approx(3.3, abs=0.04)
    assert printed(found, WINDOW_FIGURES) == list(FIGURES)


def test_window_ends_worked_out_by_hand(tmp_path):
    # the same walk, then the fake, which has no common-mode term, trips at
    # -0.1 mV at both ends of the window as well
    short = dict(run(tmp_path / "short", offset=3.3))
    found = run(tmp_path / "window", deck=WINDOW, offset=3.3)
    for name in ("code", "decisions", "undecided", "residual_mv", "untrimmed_mv"):
        assert spice.figure(found, name) == short[name], name
    for name in ("trip_cm_low_mv", "trip_cm_high_mv"):
        assert spice.figure(found, name) == pytest.approx(-0.1, abs=0.04)
    # two more searches of about ten 5 ns steps each
    assert spice.figure(found, "transient_ns") > short["transient_ns"] + 50


def test_window_bench_of_a_stuck_comparator_prints_nothing(tmp_path):
    found = run(tmp_path, deck=WINDOW, stuck=1)
    assert printed(found, WINDOW_FIGURES) == []


def test_window_bench_without_a_comparator_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(WINDOW, tmp_path, cells=["* no comparator", DESIGN], library=STAND_IN)


@pytest.mark.parametrize("offset", [-2.7, 2.9])
def test_freezes_next_to_zero_as_the_trim_and_offset_benches_place_it(tmp_path, offset):
    # the trim bench gives the trip points at codes 0, 31 and 63, the offset
    # bench at 32, and each half of the fake's curve is a straight line
    trim = dict(run(tmp_path / "trim", deck=ROOT / "benches" / "trim.sp", offset=offset))
    ends = dict(run(tmp_path / "offset", deck=ROOT / "benches" / "offset.sp", offset=offset))
    trip = {0: trim["reach_high_mv"], 31: trim["trip_31_mv"], 32: ends["offset_mv"],
            63: -trim["reach_low_mv"]}

    def at(code):
        low, high = (0, 31) if code <= 31 else (32, 63)
        return trip[low] + (trip[high] - trip[low]) * (code - low) / (high - low)

    crossing = next(code for code in range(63) if at(code) * at(code + 1) < 0)
    found = run(tmp_path / "calibrate", offset=offset)
    code = int(spice.figure(found, "code"))
    assert code in (crossing, crossing + 1)
    assert spice.figure(found, "residual_mv") == pytest.approx(abs(at(code)), abs=0.05)
    assert spice.figure(found, "untrimmed_mv") == pytest.approx(trip[32], abs=0.05)


def test_late_decisions_count_up_and_are_counted(tmp_path):
    # 20 kOhm * 11 fF * ln 2 = 152 ps, times 1 + 1.5 mV / distance, which is
    # 2.44 ns within 0.1 mV of the trip point: past the 2 ns phase of
    # 250 MHz, within the search clock's 3 ns. Codes 48 and 49 are 0.1 mV
    # away and read undecided, so the walk goes 48, 49, 50, turns at 50
    # (-0.3 mV, 0.9 ns), comes back to 49 and freezes at 50.
    found = run(tmp_path, offset=3.3, routp=20e3, routn=20e3, slow=1.5)
    assert spice.figure(found, "undecided") == 3
    assert spice.figure(found, "decisions") == 20
    assert spice.figure(found, "code") == 50
    assert spice.figure(found, "residual_mv") == pytest.approx(0.3, abs=0.04)


def test_a_walk_to_the_rail_still_finds_its_trip_point(tmp_path):
    # trip(63) = -6.2 + 40 = 33.8 mV: the walk ends at the rail after 32
    # decisions, and the search bracket widens from 2 to 32 to 128 mV
    found = run(tmp_path, offset=40)
    assert spice.figure(found, "code") == 63
    assert spice.figure(found, "decisions") == 32
    assert spice.figure(found, "residual_mv") == pytest.approx(33.8, abs=0.05)


def test_a_trip_point_past_the_search_window_prints_nothing(tmp_path):
    found = run(tmp_path, offset=250)
    assert printed(found) == []
    assert "finds no trip point" in (tmp_path / "run.out").read_text()


def test_a_stuck_comparator_prints_nothing(tmp_path):
    found = run(tmp_path, stuck=1)
    assert printed(found) == []


def test_a_walk_with_no_resolved_decision_prints_nothing(tmp_path):
    # 300 kOhm * 11 fF * ln 2 = 2.29 ns: every calibration decision is late,
    # while the search decides within its 3 ns
    found = run(tmp_path, offset=3.3, routp=300e3, routn=300e3)
    assert printed(found) == []
    assert "no decision resolved" in (tmp_path / "run.out").read_text()


def test_both_outputs_high_prints_nothing(tmp_path):
    # the search at code 32 meets it first; the counter's own flag is tested
    # with the walks above
    found = run(tmp_path, both=1)
    assert printed(found) == []
    assert "search 0 undecided" in (tmp_path / "run.out").read_text()


def test_a_missing_comparator_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH, tmp_path, cells=["* no comparator", DESIGN], library=STAND_IN)


# ==============================================================================
# Schematic samples against the offset bench
# ==============================================================================
# The offset bench's bisection, run at two other codes, gives a sample's trip
# points from fresh transients, and each case below asks that the walk freeze
# at one of the two codes around the sample's zero crossing. Samples 6 and 8
# walk away from code 32 without an MSB carry. Sample 13 walks down from code
# 32 across the carry to 31, where all six bits change, and on to its crossing
# between codes 28 and 29, so it fails if the walk overshoots after a carry.
# It does not stand in for the sizing's settling check: in a scratch clone
# with 1 um bit drivers and trim inverters and a 0.42 um LOW holder on the
# chosen sizes, samples 8 and 13 still froze next to zero.

SCHEMATIC = ROOT / "build" / "spice" / "comparator.spice"
DESIGN_PARAMETERS = ROOT / "build" / "spice" / cli.DESIGN_PARAMETERS


def built():
    return [SCHEMATIC.read_text(), DESIGN_PARAMETERS.read_text()]


def bisection(folder, seed, codes):
    deck = (ROOT / "benches" / "offset.sp").read_text()
    assert deck.count("foreach code 32\n") == 1
    deck = deck.replace("foreach code 32\n", "foreach code {}\n".format(" ".join(map(str, codes))))
    deck = deck[:deck.index("* ramp at code 32")] + ".endc\n.end\n"
    spice.run(deck, folder, cells=built(), seed=seed)
    trips = re.findall(r"^offset: code (\d+) trip (\S+) mV$", (folder / "run.out").read_text(),
                       flags=re.M)
    return {int(code): float(trip) for code, trip in trips}


def sample(folder, seed, codes):
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(2) as pool:
        calibrated = pool.submit(spice.run, BENCH, folder / "calibrate",
                                 cells=built(), seed=seed)
        trips = pool.submit(bisection, folder / "offset", seed, codes)
        return dict(calibrated.result()), trips.result()


@pytest.fixture(scope="module")
def sample_6(tmp_path_factory):
    return sample(tmp_path_factory.mktemp("sample_6"), 6, (23, 24, 32))


def test_schematic_sample_6_freezes_next_to_zero_with_its_bisected_residual(sample_6):
    found, trips = sample_6
    assert trips[23] > 0 > trips[24]
    assert found["code"] in (23, 24)
    assert found["residual_mv"] == pytest.approx(abs(trips[int(found["code"])]), abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the bench's untrimmed figure -2.547 mV lies "
                   "0.065 mV from the bisection's -2.612 mV at code 32")
def test_schematic_sample_6_untrimmed_figure_is_the_bisected_trip_point(sample_6):
    found, trips = sample_6
    assert found["untrimmed_mv"] == pytest.approx(trips[32], abs=0.05)


def test_schematic_sample_8_freezes_next_to_zero(tmp_path):
    found, trips = sample(tmp_path, 8, (35, 36))
    assert trips[35] > 0 > trips[36]
    assert found["code"] in (35, 36)


def test_schematic_sample_13_walks_across_the_msb_carry_and_freezes_next_to_zero(tmp_path):
    found, trips = sample(tmp_path, 13, (28, 29))
    assert trips[28] > 0 > trips[29]
    assert found["untrimmed_mv"] < 0
    assert found["code"] in (28, 29)

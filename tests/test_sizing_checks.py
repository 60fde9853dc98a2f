# ==============================================================================
# test_sizing_checks.py    Checks and figures from made-up run outcomes
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

import lustrum.comparator
import sizing_runs
from lustrum.comparator import runs, sizing
from lustrum.comparator.runs import Outcome
from sizing_runs import (curve_from, delay, energy, energy_split, results, settling,
                         sweep_lines, trim)

SIGMA = math.sqrt(30 / 29)

# both ends of the common-mode window of the chosen sizes at 0.9 V
LOW, HIGH = runs.window(sizing.SIZES)


@pytest.fixture
def budget(monkeypatch):
    module = sizing_runs.budget_module()
    monkeypatch.setitem(sys.modules, "lustrum.comparator.budget", module)
    monkeypatch.setattr(lustrum.comparator, "budget", module, raising=False)
    return module


def checked(found, sizes=sizing.SIZES):
    checks, figures, skipped = sizing.checks_from(found, sizes)
    assert skipped == {}
    return {check.name: check for check in checks}, figures


def with_curve(curve, **options):
    return results(curve=curve, **options)


def test_made_up_runs_meet_every_check():
    checks, figures = checked(results(sizing.SIZES))
    assert [name for name, check in checks.items() if not check.met] == []
    assert len(checks) == 16


# ==============================================================================
# Trim reach
# ==============================================================================

@pytest.mark.parametrize("least_at", [runs.TRIM_POINTS[0], runs.TRIM_POINTS[-1]])
def test_least_reach_wherever_it_lies(least_at):
    found = results()
    found[("trim",) + least_at] = trim(reach=20.0)
    found[("trim", "ss", 27)] = trim(reach=25.0)
    checks, figures = checked(found)
    assert checks["least reach"].value == 20.0
    assert checks["least reach"].note == f"least at {least_at[0]}, {least_at[1]} C"
    assert figures["reach at tt over least reach"] == pytest.approx(130.0 / 20.0)


@pytest.mark.parametrize("reach, met", [(17.99, False), (18.0, True)])
def test_least_reach_just_past_its_bound(reach, met):
    found = results()
    found[("trim", "fs", -40)] = trim(reach=reach)
    assert checked(found)[0]["least reach"].met is met


def test_a_point_without_reach_is_unmet_not_skipped():
    found = results()
    found[("trim", "sf", 125)] = Outcome(figures=(("msb_step_mv", 0.5),),
                                         lines=trim().lines)
    found[("trim", "ff", -40)] = Outcome(error="run.sp: Error: singular matrix", raised=True)
    checks, figures = checked(found)
    assert math.isnan(checks["least reach"].value) and not checks["least reach"].met
    assert "sf, 125 C" in checks["least reach"].note and "ff, -40 C" in checks["least reach"].note
    assert math.isnan(figures["reach at tt over least reach"])
    assert math.isnan(figures["trim ff -40 code 0 trip mV"])


def test_side_reaches_are_figures_when_printed():
    found = results()
    found[("trim", "tt", 27)] = trim(reach_low_mv=130.0, reach_high_mv=135.0)
    figures = checked(found)[1]
    assert figures["trim tt 27 reach_low_mv"] == 130.0
    assert figures["trim tt 27 reach_high_mv"] == 135.0
    assert "trim ss 27 reach_low_mv" not in figures
    assert figures["trim tt 27 code 63 trip mV"] == -130.0


# ------------------------------------------------------------------------------
# Trim log in a run folder
# ------------------------------------------------------------------------------
# The report has no trim sensitivity, because no run measures the release
# skew to divide by. A trim log gives the trip points, the reach and the
# systematic offset, and the trip points place the stage-two runs.

TRIM_LOG = """
Circuit: comparator trip point at the trim codes 0, 31, 32 and 63

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim: code 0 trip 152.5 mV
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim: code 31 trip 1.75 mV
trim: code 32 trip 1.25 mV
trim: code 63 trip -145.25 mV
reach_mv = 1.452500e+02
reach_high_mv = 1.525000e+02
reach_low_mv = 1.452500e+02
msb_step_mv = 5.000000e-01
Note: Simulation executed from .control section
"""


def from_trim_log(monkeypatch, tmp_path, log):
    """Checks, figures and stage-two jobs with tt, 27 C read from a trim log.

    ngspice is not run. The log is written into the run's folder, and
    spice.run only reads the figures back from it. Every other trim point
    reaches 130 mV except ss, -40 C at 116.2 mV.
    """
    folder = tmp_path / "trim_tt_27"
    folder.mkdir()
    (folder / "run.out").write_text(log)
    monkeypatch.setattr(runs.spice, "run", lambda deck, where, **options:
                        runs.spice.figures((Path(where) / "run.out").read_text()))
    monkeypatch.setattr(runs, "netlist", lambda sizes, split=False: "* comparator\n")

    found = results()
    found[("trim", "tt", 27)] = runs.simulate(runs.Job(runs.TRIM_DECK, folder, (), "tt", 27))
    found[("trim", "ss", -40)] = trim(reach=116.2)
    jobs = runs.stage_two(sizing.SIZES, tmp_path / "stage_two", found)
    found.update({key: job for key, job in jobs.items() if not isinstance(job, runs.Job)})
    return checked(found) + (jobs,)


def test_trim_figures_from_a_log_in_its_folder(monkeypatch, tmp_path):
    checks, figures, jobs = from_trim_log(monkeypatch, tmp_path, TRIM_LOG)
    assert [figures[f"trim tt 27 code {code} trip mV"] for code in runs.TRIM_CODES] == \
        [152.5, 1.75, 1.25, -145.25]
    assert figures["trim tt 27 reach_mv"] == 145.25 and figures["trim tt 27 msb_step_mv"] == 0.5
    assert figures["trim tt 27 reach_high_mv"] == 152.5

    # 145.25 / 116.2 = 1.25 by hand
    assert checks["least reach"].value == 116.2 and checks["least reach"].met
    assert checks["least reach"].note == "least at ss, -40 C"
    assert figures["reach at tt over least reach"] == pytest.approx(1.25)

    # systematic offset is the tt, 27 C trip point at code 32
    assert figures["systematic offset"] == 1.25
    assert figures["3.5 sigma plus systematic offset"] == pytest.approx(3.5 * SIGMA + 1.25)
    assert [name for name, check in checks.items() if not check.met] == []


@pytest.mark.parametrize("old, new, code", [
    ("trim: code 32 trip 1.25 mV", "trim: code 32 trip 1.2.5 mV", 32),
    ("trim: code 32 trip 1.25 mV", "trim: code 32 trip 1.25 V", 32),
    ("trim: code 63 trip -145.25 mV\n", "", 63),
    ("trim: code 0 trip", "trim: code 0 undecided at 0.0125 V\ntrim: code 0 trip", 0),
])
def test_a_garbled_or_missing_trip_line_fails(monkeypatch, tmp_path, old, new, code):
    checks, figures, jobs = from_trim_log(monkeypatch, tmp_path, TRIM_LOG.replace(old, new, 1))
    assert math.isnan(figures[f"trim tt 27 code {code} trip mV"])
    assert math.isnan(figures["systematic offset"]) is (code == 32)


@pytest.mark.parametrize("old, new", [
    ("reach_mv = 1.452500e+02\n", ""),
    ("reach_mv = 1.452500e+02", "reach_mv = 1.452500e+02 mV"),
])
def test_a_garbled_or_missing_reach_line_fails(monkeypatch, tmp_path, old, new):
    checks, figures, _ = from_trim_log(monkeypatch, tmp_path, TRIM_LOG.replace(old, new, 1))
    assert math.isnan(checks["least reach"].value) and not checks["least reach"].met
    assert checks["least reach"].note == "no reach printed at tt, 27 C"
    assert math.isnan(figures["reach at tt over least reach"])


# ==============================================================================
# Sweep curve and offset range
# ==============================================================================

def planted(big_at=25, other_at=40, big=2.0, other=1.5):
    steps = [1.0] * 63
    steps[big_at], steps[other_at] = big, other
    return curve_from(steps)


def test_usable_span_by_hand():
    # Code 31 trips at +0.5 mV, code 32 at -0.5 mV, and every step is 1 mV
    # except 2 mV from code 25 to 26 and 1.5 mV from code 40 to 41. The span
    # about the crossing runs from code 26 to code 40: trip(26) = 0.5 + 5 =
    # 5.5 mV and trip(40) = -0.5 - 8 = -8.5 mV.
    checks, figures = checked(with_curve(planted()))
    assert figures["usable reach high"] == pytest.approx(5.5)
    assert figures["usable reach low"] == pytest.approx(8.5)
    assert figures["largest step"] == pytest.approx(2.0)
    assert figures["largest step from code"] == 25
    assert checks["offset range above zero"].bound == pytest.approx(5.5)
    assert checks["offset range below zero"].bound == pytest.approx(8.5)
    assert sizing.usable_span(planted()) == ((26, 40), "")


def test_largest_step_in_either_order():
    figures = checked(with_curve(planted(big=1.5, other=2.0)))[1]
    assert figures["largest step"] == pytest.approx(2.0)
    assert figures["largest step from code"] == 40


def test_no_crossing_leaves_no_usable_reach():
    curve = [10.0 + 63 - code for code in range(64)]
    checks, figures = checked(with_curve(curve))
    assert math.isnan(figures["usable reach high"]) and math.isnan(figures["usable reach low"])
    for name in ("offset range above zero", "offset range below zero"):
        assert not checks[name].met and checks[name].as_dict()["bound"] is None
        assert checks[name].note == "no pair of codes straddles zero input"


def test_a_large_step_across_zero_leaves_no_usable_reach():
    steps = [1.0] * 63
    steps[31] = 1.34
    checks, figures = checked(with_curve(curve_from(steps, above=0.67)))
    assert math.isnan(figures["usable reach high"])
    assert not checks["offset range above zero"].met


@pytest.mark.parametrize("needed, met", [(5.49, True), (5.51, False)])
def test_offset_range_just_past_the_usable_reach(needed, met):
    # 15 seeds at +a and 15 at -a give a sample sigma of a sqrt(30 / 29)
    level = needed / 3.5 / SIGMA
    seeds = [level if seed % 2 else -level for seed in runs.SEEDS]
    checks, figures = checked(results(curve=planted(), seeds=seeds))
    assert checks["offset range above zero"].value == pytest.approx(needed)
    assert checks["offset range above zero"].met is met
    assert checks["offset range below zero"].met
    assert figures["offset sigma mV"] == pytest.approx(needed / 3.5)


def test_systematic_offset_is_a_figure_and_not_added_to_the_range():
    found = results()
    found[("trim", "tt", 27)] = trim(trips={0: 140.0, 31: 2.25, 32: 1.75, 63: -120.0})
    checks, figures = checked(found)
    assert figures["systematic offset"] == 1.75
    assert figures["3.5 sigma plus systematic offset"] == pytest.approx(3.5 * SIGMA + 1.75)
    assert checks["offset range above zero"].value == pytest.approx(3.5 * SIGMA)


@pytest.mark.parametrize("step, met", [(1.33, True), (1.34, False)])
def test_step_bracketing_the_needed_range_is_counted(step, met):
    # The needed range is 3.5 sqrt(30 / 29) = 3.56 mV either side of zero.
    # Code 35 trips at -3.5 mV, inside it, and the step to code 36 leaves it.
    # The 2 mV step from code 25 to 26 lies beyond the range and is not counted.
    steps = [1.0] * 63
    steps[25], steps[35] = 2.0, step
    checks = checked(with_curve(curve_from(steps)))[0]
    check = checks["largest step over the needed codes"]
    assert check.value == pytest.approx(step) and check.met is met
    assert check.note.startswith("from code 35 to 36")


def test_step_bracketing_the_upper_end_is_counted():
    steps = [1.0] * 63
    steps[27], steps[36] = 1.34, 1.2
    check = checked(with_curve(curve_from(steps)))[0]["largest step over the needed codes"]
    assert check.value == pytest.approx(1.34) and not check.met
    assert check.note.startswith("from code 27 to 28")


def sweep_broken(change):
    found = results()
    curve = curve_from([1.0] * 63)
    lines = list(sweep_lines(curve, 0, 7))
    change(lines)
    found[("sweep", 0, 7)] = Outcome(lines=tuple(lines))
    return checked(found)


def assert_sweep_failed(checks, figures, words):
    assert math.isnan(figures["usable reach high"]) and math.isnan(figures["largest step"])
    for name in ("offset range above zero", "offset range below zero",
                 "largest step over the needed codes"):
        assert not checks[name].met
        assert words in checks[name].note


def test_a_missing_code_fails_the_sweep():
    checks, figures = sweep_broken(lambda lines: lines.pop(5))
    assert_sweep_failed(checks, figures, "code 5: no trip point")


def test_a_repeated_code_fails_the_sweep():
    checks, figures = sweep_broken(lambda lines: lines.append(lines[3]))
    assert_sweep_failed(checks, figures, "code 3: trip point printed twice")


def test_a_code_from_another_chunk_fails_the_sweep():
    checks, figures = sweep_broken(lambda lines: lines.append("sweep: code 12 trip 19.5 mV"))
    assert_sweep_failed(checks, figures, "code 12 printed again")


def test_an_undecided_code_fails_the_sweep():
    def change(lines):
        lines[6] = "sweep: code 6 undecided at 0.0125 V"
    checks, figures = sweep_broken(change)
    assert_sweep_failed(checks, figures, "code 6: sweep: code 6 undecided")


def test_a_garbled_trip_fails_the_sweep():
    def change(lines):
        lines[2] = "sweep: code 2 trip 2x.5 mV"
    checks, figures = sweep_broken(change)
    assert_sweep_failed(checks, figures, "code 2: unparsed trip point")


def test_a_chunk_that_raised_fails_the_sweep():
    found = results()
    found[("sweep", 56, 63)] = Outcome(error="ngspice ran past 600 s", raised=True)
    checks, figures = checked(found)
    assert "sweep 56 63: ngspice ran past 600 s" in checks["offset range below zero"].note
    assert not checks["offset range below zero"].met


@pytest.mark.parametrize("broken", [
    Outcome(lines=("sweep: code 32 does not decide at 0.2001 V",)),
    Outcome(error="run.sp: Error: timestep too small", raised=True),
    Outcome(lines=()),
])
def test_a_failed_seed_fails_the_offset_checks(broken):
    found = results()
    found[("offset", 12)] = broken
    checks, figures = checked(found)
    assert math.isnan(figures["offset sigma mV"]) and math.isnan(figures["offset seed 12 trip mV"])
    for name in ("offset range above zero", "offset range below zero",
                 "largest step over the needed codes"):
        assert not checks[name].met
        assert "seed 12" in checks[name].note


# ==============================================================================
# Energy
# ==============================================================================

@pytest.mark.parametrize("total, met", [(150.0, True), (150.01, False)])
def test_energy_just_past_its_bound(total, met):
    found = results()
    found[("energy", "ff", 125, 31)] = energy(total)
    found[("energy split", "ff", 125, 31)] = energy_split(total)
    checks = checked(found)[0]
    assert checks["energy at ff, 125 C"].value == total
    assert checks["energy at ff, 125 C"].met is met
    assert checks["energy at tt, 27 C"].met and checks["energy at fs, 125 C"].met


@pytest.mark.parametrize("worst, other", [(0, 63), (63, 0)])
def test_worst_energy_code_in_either_order(worst, other):
    found = results()
    for code, total in ((worst, 140.0), (other, 120.0)):
        found[("energy", "fs", 125, code)] = energy(total)
        found[("energy split", "fs", 125, code)] = energy_split(total)
    check = checked(found)[0]["energy at fs, 125 C"]
    assert check.value == 140.0 and check.note == f"worst at code {worst}"


def test_decisions_that_did_not_alternate_fail_the_energy():
    found = results()
    found[("energy", "tt", 27, 32)] = energy(90.0, decisions=1)
    checks, figures = checked(found)
    assert math.isnan(checks["energy at tt, 27 C"].value) and not checks["energy at tt, 27 C"].met
    assert "code 32: 1 of 2 decisions" in checks["energy at tt, 27 C"].note
    assert not checks["energy split against single supply"].met
    assert math.isnan(figures["fom_untrimmed_fj"])


@pytest.mark.parametrize("split, met", [(101.0, True), (101.01, False), (98.99, False)])
def test_split_against_single_supply_just_past_its_bound(split, met):
    found = results()
    found[("energy split", "tt", 27, 63)] = energy_split(split)
    check = checked(found)[0]["energy split against single supply"]
    assert check.value == pytest.approx(abs(split - 100.0))
    assert check.met is met
    assert check.note == "worst at tt 27 code 63"


def test_worst_split_in_either_order():
    for first, second in ((("tt", 27, 0), ("fs", 125, 63)), (("fs", 125, 63), ("tt", 27, 0))):
        found = results()
        found[("energy split",) + first] = energy_split(100.8)
        found[("energy split",) + second] = energy_split(100.3)
        check = checked(found)[0]["energy split against single supply"]
        corner, temp, code = first
        assert check.value == pytest.approx(0.8)
        assert check.note == f"worst at {corner} {temp} code {code}"


def test_energy_figures_and_figure_of_merit():
    figures = checked(results())[1]
    assert figures["energy ff 125 code 31 split precharge_fj"] == 40.0
    assert figures["energy tt 27 code 32 energy_fj"] == 100.0
    denob = figures["denob_untrimmed_bits"]
    assert figures["fom_untrimmed_fj"] == pytest.approx(100.0 * 2**denob)


# ==============================================================================
# Delay and discharge
# ==============================================================================

@pytest.mark.parametrize("time, met", [(1.3, True), (1.31, False)])
def test_delay_just_past_its_bound(time, met):
    found = results()
    found[("delay", "sf", -40, 32)] = delay(0.9, time)
    check = checked(found)[0]["delay at sf, -40 C"]
    assert check.value == time and check.met is met


@pytest.mark.parametrize("slow, fast, side", [
    ((0, "high"), (63, "low"), "OUTP at vtrip + 5 mV"),
    ((63, "low"), (0, "high"), "OUTN at vtrip - 5 mV"),
])
def test_worst_delay_code_and_sign_in_either_order(slow, fast, side):
    found = results()
    for (code, sign), time in ((slow, 1.2), (fast, 1.1)):
        high, low = (time, 0.5) if sign == "high" else (0.5, time)
        found[("delay", "ss", -40, code)] = delay(high, low)
    check = checked(found)[0]["delay at ss, -40 C"]
    assert check.value == 1.2
    assert check.note == f"worst at code {slow[0]}, {side}"


def test_delay_is_checked_where_the_release_is_slowest():
    assert runs.DELAY_POINTS == (("ss", -40), ("sf", -40), ("fs", 125))
    found = results()
    found[("delay", "fs", 125, 0)] = delay(1.31, 0.9)
    checks, figures = checked(found)
    check = checks["delay at fs, 125 C"]
    assert check.value == 1.31 and not check.met
    assert check.note == "worst at code 0, OUTP at vtrip + 5 mV"
    assert figures["delay fs 125 code 0 decided_high"] == 1
    assert figures["delay fs 125 code 0 delay_high_ns"] == 1.31
    assert checks["delay at ss, -40 C"].met


# ------------------------------------------------------------------------------
# Undecided phases and failed reads
# ------------------------------------------------------------------------------

UNDECIDED = "no decision within the evaluate phase"


@pytest.mark.parametrize("undecided, decided", [(0, 63), (63, 0)])
@pytest.mark.parametrize("side, phase", [
    ("high", "OUTP at vtrip + 5 mV"),
    ("low", "OUTN at vtrip - 5 mV"),
])
def test_an_undecided_phase_is_unmet_in_either_order(undecided, decided, side, phase):
    found = results()
    found[("delay", "fs", 125, undecided)] = delay(**{side: None})
    found[("delay", "fs", 125, decided)] = delay(1.2, 1.2)
    checks, figures = checked(found)
    check = checks["delay at fs, 125 C"]
    assert math.isnan(check.value) and not check.met
    assert check.note == f"code {undecided}, {phase}: {UNDECIDED}"
    assert figures[f"delay fs 125 code {undecided} decided_{side}"] == 0
    assert math.isnan(figures[f"delay fs 125 code {undecided} delay_{side}_ns"])
    assert figures[f"delay fs 125 code {decided} delay_{side}_ns"] == 1.2
    assert checks["delay at ss, -40 C"].met and checks["delay at sf, -40 C"].met


def test_undecided_at_every_code_names_each_phase():
    found = results()
    for code in runs.DELAY_CODES:
        found[("delay", "fs", 125, code)] = delay(None, None)
    check = checked(found)[0]["delay at fs, 125 C"]
    assert math.isnan(check.value) and not check.met
    assert check.note.count(UNDECIDED) == 6
    assert "code 32, OUTN at vtrip - 5 mV: " + UNDECIDED in check.note


def test_an_undecided_phase_is_not_a_failed_run():
    found = results()
    found[("delay", "fs", 125, 32)] = delay(None, None)
    assert runs.failed_runs(found) == {} and runs.missing_runs(found) == {}


@pytest.mark.parametrize("figures, why", [
    ((), "failed read, neither decided_high nor delay_high_ns"),
    ((("delay_high_ns", 0.8),), "failed read, no single decided_high"),
    ((("decided_high", 1.0), ("decided_high", 1.0), ("delay_high_ns", 0.8)),
     "failed read, no single decided_high"),
    ((("decided_high", 1.0), ("decided_high", 1.0)), "failed read, no single decided_high"),
    ((("decided_high", 0.5), ("delay_high_ns", 0.8)), "failed read, decided_high of 0.5"),
    ((("decided_high", 1.0),), "failed read, decided but no single delay_high_ns"),
    ((("decided_high", 1.0), ("delay_high_ns", 0.8), ("delay_high_ns", 0.9)),
     "failed read, decided but no single delay_high_ns"),
    ((("decided_high", 0.0), ("delay_high_ns", 0.8)),
     "failed read, delay_high_ns of an undecided phase"),
])
def test_a_garbled_delay_log_is_a_failed_read(figures, why):
    found = results()
    found[("delay", "sf", -40, 63)] = Outcome(
        figures=figures + (("decided_low", 1.0), ("delay_low_ns", 0.8)))
    check = checked(found)[0]["delay at sf, -40 C"]
    assert math.isnan(check.value) and not check.met
    assert check.note == f"code 63, OUTP at vtrip + 5 mV: {why}"


def test_a_delay_run_that_raised_is_a_failed_run():
    found = results()
    found[("delay", "fs", 125, 32)] = Outcome(error="run.sp: Error: unknown subckt", raised=True)
    check = checked(found)[0]["delay at fs, 125 C"]
    assert math.isnan(check.value) and not check.met
    assert check.note == "code 32: run.sp: Error: unknown subckt"
    assert list(runs.failed_runs(found)) == [("delay", "fs", 125, 32)]


def test_a_stage_two_run_without_a_trip_point_is_unmet(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "netlist", lambda sizes, split=False: "* comparator\n")
    found = results()
    lines = tuple(f"energy: code {code} trip 0.5 mV energy 100 fJ clock 10 fJ"
                  for code in (0, 31, 32))
    for code, outcome in runs.energy_codes(Outcome(lines=lines)).items():
        found[("energy", "ff", 125, code)] = outcome
    jobs = runs.stage_two(sizing.SIZES, tmp_path, found)
    assert isinstance(jobs[("energy split", "ff", 125, 32)], runs.Job)
    missing = runs.not_run("no trip point at code 63 from the energy bench at ff 125")
    assert jobs[("energy split", "ff", 125, 63)] == missing
    found[("energy split", "ff", 125, 63)] = jobs[("energy split", "ff", 125, 63)]
    checks = checked(found)[0]
    for name, why in (("energy split against single supply", "no trip point at code 63"),
                      ("energy at ff, 125 C", "no line for code 63")):
        assert math.isnan(checks[name].value) and not checks[name].met
        assert why in checks[name].note


@pytest.mark.parametrize("time, met", [(10.0, True), (10.01, False)])
def test_discharge_just_past_its_bound(time, met):
    found = results(sizing.SIZES)
    found[("discharge", "fs", -40, HIGH, 63)] = Outcome(figures=(("discharge_ns", time),))
    check = checked(found)[0]["preamplifier discharge at 0.9 V, fs, -40 C"]
    assert check.value == time and check.met is met
    assert check.note == f"worst at common mode {HIGH:g} V, code 63"


@pytest.mark.parametrize("slow, fast", [((LOW, 0), (HIGH, 63)), ((HIGH, 63), (LOW, 0))])
def test_worst_discharge_in_either_order(slow, fast):
    found = results(sizing.SIZES)
    found[("discharge", "ss", -40) + slow] = Outcome(figures=(("discharge_ns", 6.0),))
    found[("discharge", "ss", -40) + fast] = Outcome(figures=(("discharge_ns", 4.0),))
    check = checked(found)[0]["preamplifier discharge at 0.9 V, ss, -40 C"]
    assert check.value == 6.0
    assert check.note == f"worst at common mode {slow[0]:g} V, code {slow[1]}"


def test_a_missing_discharge_run_is_unmet():
    found = results(sizing.SIZES)
    del found[("discharge", "ss", -40, LOW, 63)]
    check = checked(found)[0]["preamplifier discharge at 0.9 V, ss, -40 C"]
    assert math.isnan(check.value) and not check.met


# ==============================================================================
# Settling after a code step
# ==============================================================================

@pytest.mark.parametrize("error, met", [(0.1, True), (0.1001, False), (-0.1001, False)])
def test_settling_just_past_its_bound(error, met):
    found = results(sizing.SIZES)
    found[("settling", "ss", -40, 32, 31)] = settling(error=error)
    check = checked(found)[0]["trim settling at ss, -40 C"]
    assert check.value == pytest.approx(abs(error)) and check.met is met
    assert check.note == "worst at code 32 to 31, 2 ns after the step"


@pytest.mark.parametrize("worse, better", [((31, 32), (32, 31)), ((32, 31), (31, 32))])
def test_worst_settling_step_in_either_order(worse, better):
    found = results(sizing.SIZES)
    found[("settling", "tt", 27) + worse] = settling(error=-0.3)
    found[("settling", "tt", 27) + better] = settling(error=0.2)
    check = checked(found)[0]["trim settling at tt, 27 C"]
    assert check.value == pytest.approx(0.3) and not check.met
    assert check.note == f"worst at code {worse[0]} to {worse[1]}, 2 ns after the step"


@pytest.mark.parametrize("outcome, why", [
    (None, "no result for this run"),
    (Outcome(figures=(("stepped_mv", 0.3), ("settled_mv", 0.2))), "no step_error_mv"),
    (Outcome(figures=(("step_error_mv", 0.01), ("step_error_mv", 0.02))), "no step_error_mv"),
    (Outcome(error="ngspice: no figures", raised=True), "ngspice: no figures"),
])
def test_a_missing_or_garbled_settling_run_is_unmet(outcome, why):
    found = results(sizing.SIZES)
    if outcome is None:
        del found[("settling", "tt", 27, 31, 32)]
    else:
        found[("settling", "tt", 27, 31, 32)] = outcome
    check = checked(found)[0]["trim settling at tt, 27 C"]
    assert math.isnan(check.value) and not check.met
    assert why in check.note


# ==============================================================================
# Area and offset budget
# ==============================================================================

@pytest.mark.parametrize("total, met", [(2000.0, True), (2000.1, False)])
def test_area_just_past_its_bound(total, met):
    found = results()
    found[("area",)] = Outcome(figures=(("input pair", 300.0), ("total_um2", total)))
    checks, figures = checked(found)
    assert checks["area estimate"].value == total and checks["area estimate"].met is met
    assert figures["area input pair um2"] == 300.0


def test_a_failed_area_estimate_is_unmet():
    found = results()
    found[("area",)] = Outcome(error="area estimate: 'latch_n_w'", raised=True)
    check = checked(found)[0]["area estimate"]
    assert math.isnan(check.value) and not check.met and "latch_n_w" in check.note


def with_budget(found):
    found[("budget shares",)] = sizing.budget_outcome(found, sizing.SIZES)
    return found


def test_budget_figures_against_the_measured_sigma(budget):
    # sensitivities (-10 - 0) / 10 = -1 and (2 - 0) / 10 = 0.2, so the shares
    # are 1 and 0.2 mV and their root sum of squares is sqrt(1.04) mV
    figures = checked(with_budget(results()))[1]
    assert figures["budget pair sensitivity"] == pytest.approx(-1.0)
    assert figures["budget latch_n share mV"] == pytest.approx(0.2)
    assert figures["budget root sum of squares mV"] == pytest.approx(math.sqrt(1.04))
    assert figures["budget over measured sigma"] == pytest.approx(math.sqrt(1.04) / SIGMA)


def test_a_failed_budget_run_leaves_no_budget_figures(budget):
    found = results()
    found[("budget", "latch_n")] = Outcome(lines=("sweep: code 32 undecided at 0.001 V",))
    outcome = sizing.budget_outcome(found, sizing.SIZES)
    assert outcome.raised and "latch_n" in outcome.error
    found[("budget shares",)] = outcome
    figures = checked(found)[1]
    assert math.isnan(figures["budget root sum of squares mV"])
    assert math.isnan(figures["budget over measured sigma"])


def test_the_real_budget_gives_nan_shares_for_a_failed_run():
    from lustrum.comparator import budget
    found = {("budget", group): Outcome(lines=("sweep: code 32 trip 1.0 mV",))
             for group in ["none"] + list(budget.GROUPS)}
    found[("budget", "array")] = Outcome(error="run.sp: Error: singular matrix", raised=True)
    outcome = sizing.budget_outcome(found, sizing.SIZES)
    assert not outcome.failed
    assert math.isnan(runs.figure(outcome, "array sensitivity"))
    assert runs.figure(outcome, "pair sensitivity") == 0.0
    assert math.isnan(runs.figure(outcome, "root sum of squares mV"))

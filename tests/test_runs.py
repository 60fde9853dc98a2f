# ==============================================================================
# test_runs.py    Sizing jobs, log readers, deck runs, stand-in models
# ==============================================================================

import concurrent.futures
import functools
import math
import re
import sys

import pytest

import lustrum.comparator
import sizing_runs
from lustrum.comparator import runs, sizing, spice
from lustrum.comparator.runs import Job, Outcome
from spice import DESIGN, ROOT, STAND_IN

CASES = ROOT / "tests" / "cases"

@pytest.fixture
def quick(monkeypatch):
    """Netlists as short text and the stand-in budget, for the job table."""
    module = sizing_runs.budget_module()
    monkeypatch.setitem(sys.modules, "lustrum.comparator.budget", module)
    monkeypatch.setattr(lustrum.comparator, "budget", module, raising=False)
    monkeypatch.setattr(runs, "netlist",
                        lambda sizes, split=False: "* split\n" if split else "* plain\n")
    return module


# ==============================================================================
# Log readers
# ==============================================================================

def test_trip_lines_are_read_by_code():
    lines = ["sweep: code 30 trip 1.00049 mV", "sweep: code 31 trip 0.5 mV",
             "sweep: code 32 trip -1.2e-02 mV", "trim: code 33 trip 9 mV"]
    trips, failed = runs.read_trips(lines, "sweep")
    assert trips == {30: 1.00049, 31: 0.5, 32: -0.012} and failed == {}


@pytest.mark.parametrize("lines, reason", [
    (["sweep: code 4 does not decide at 0.2001 V"], "does not decide"),
    (["sweep: code 4 trip 2.0 mV", "sweep: code 4 undecided at -0.0125 V"], "undecided"),
    (["sweep: code 4 trip 1.5 volts"], "unparsed line"),
    (["sweep: code 4 trip nan mV"], "unparsed trip point"),
    (["sweep: code 4 trip 1..5 mV"], "unparsed trip point"),
    (["sweep: code 4 trip 2.0 mV", "sweep: code 4 trip 2.0 mV"], "printed twice"),
])
def test_a_failed_or_garbled_code_has_no_trip_point(lines, reason):
    trips, failed = runs.read_trips(lines + ["sweep: code 5 trip 1 mV"], "sweep")
    assert trips == {5: 1.0}
    assert reason in failed[4]


def test_a_trim_code_named_undecided_has_no_trip_point():
    # the trim bench prints a trip line even for a code that failed
    lines = ["trim: code 63 undecided at -0.1 V", "trim: code 63 trip -130.8 mV",
             "trim: code 0 trip 130.9 mV", "trim: the trip point does not fall from code 0 to 63"]
    trips, failed = runs.read_trips(lines, "trim")
    assert trips == {0: 130.9} and list(failed) == [63]


def test_only_trip_wants_exactly_the_one_code():
    assert runs.only_trip(Outcome(lines=("sweep: code 32 trip 3 mV",)), 32) == (3.0, "")
    for outcome in (Outcome(lines=()), Outcome(lines=("sweep: code 31 trip 3 mV",)),
                    Outcome(error="exit 1", raised=True),
                    Outcome(lines=("sweep: code 32 undecided at 0.001 V",))):
        trip, why = runs.only_trip(outcome, 32)
        assert math.isnan(trip) and why


def test_a_missing_or_repeated_figure_is_nan():
    outcome = Outcome(figures=(("a", 1.0), ("b", 2.0), ("b", 3.0)))
    assert runs.figure(outcome, "a") == 1.0
    assert math.isnan(runs.figure(outcome, "b")) and math.isnan(runs.figure(outcome, "c"))
    assert math.isnan(runs.figure(Outcome(figures=(("a", 1.0),), error="x"), "a"))


def test_raised_and_unstarted_runs_are_told_apart():
    found = {("trim", "tt", 27): Outcome(error="Error: singular matrix", raised=True),
             ("energy split", "ss", -40, 0): runs.not_run("no trip point at code 0"),
             ("energy", "tt", 27, 0): sizing_runs.energy()}
    assert runs.failed_runs(found) == {("trim", "tt", 27): "Error: singular matrix"}
    assert list(runs.missing_runs(found)) == [("energy split", "ss", -40, 0)]


def test_a_failed_code_reading_is_not_a_missing_run():
    found = {("energy", "fs", 125, 0): Outcome(error="energy: code 0 does not alternate"),
             ("energy split", "fs", 125, 0): runs.not_run("no trip point")}
    assert runs.missing_runs(found) == {("energy split", "fs", 125, 0): "no trip point"}


ENERGY_LINES = ("energy: code 0 trip 20.5 mV energy 130.25 fJ clock 12.5 fJ",
                "energy: code 31 trip 0.3 mV energy 131.5 fJ clock 12.5 fJ",
                "energy: code 32 trip -0.2 mV energy 129.75 fJ clock 12.25 fJ",
                "energy: code 63 trip -20.1 mV energy 128 fJ clock 12 fJ")


def test_energy_bench_lines_are_read_by_code():
    found = runs.energy_codes(Outcome(figures=(("energy_fj", 131.5),), lines=ENERGY_LINES))
    assert sorted(found) == [0, 31, 32, 63]
    assert dict(found[32].figures) == {"energy_fj": 129.75, "clock_fj": 12.25, "decisions": 2.0,
                                       "trip_mv": -0.2}
    assert sizing.energy_of(found[31]) == (131.5, "")


@pytest.mark.parametrize("line, reason", [
    ("energy: code 32 trip -0.2 mV does not alternate its decisions", "does not alternate"),
    ("energy: code 32 does not decide at 0.2001 V", "does not decide"),
    ("energy: code 32 undecided at 0.0125 V", "undecided"),
    ("energy: code 32 trip -0.2 mV energy 1x9 fJ clock 12 fJ", "unparsed"),
    ("energy: code 32 trip -0.2 mV energy", "energy: code 32 trip -0.2 mV energy"),
    (None, "no line for code 32"),
])
def test_a_failed_or_garbled_energy_code_has_no_figure(line, reason):
    lines = [item for item in ENERGY_LINES if not item.startswith("energy: code 32 ")]
    lines += [line] if line else []
    found = runs.energy_codes(Outcome(lines=tuple(lines)))
    assert found[32].failed and not found[32].raised and reason in found[32].error
    assert math.isnan(sizing.energy_of(found[32])[0])
    assert not found[63].failed


def test_an_energy_code_printed_twice_has_no_figure():
    found = runs.energy_codes(Outcome(lines=ENERGY_LINES + ENERGY_LINES[2:3]))
    assert "printed twice" in found[32].error and not found[0].failed


def test_a_failed_bench_run_fails_every_code_once():
    found = runs.energy_codes(Outcome(error="Error: singular matrix", raised=True))
    assert all(item.failed and not item.raised and "singular" in item.error
               for item in found.values())
    assert runs.failed_runs(found) == {}


DELAY_LINES = ("delay: code 0 trip 20.5 mV", "delay: code 0 at 5 mV 1.2 ns",
               "delay: code 0 at -5 mV 1.3 ns", "delay: code 32 trip 0.1 mV",
               "delay: code 32 at 5 mV 0.9 ns", "delay: code 32 at -5 mV 1.1 ns",
               "delay: code 63 trip -20 mV", "delay: code 63 at 5 mV 1.25 ns",
               "delay: code 63 at -5 mV does not decide its own way within 6 ns")


def test_delay_bench_lines_are_read_by_code_and_sign():
    found = runs.delay_codes(Outcome(lines=DELAY_LINES))
    assert sizing.delay_of(found[0], "high") == (1.2, "")
    assert sizing.delay_of(found[0], "low") == (1.3, "")
    assert sizing.delay_of(found[32], "low") == (1.1, "")
    assert sizing.delay_of(found[63], "high") == (1.25, "")
    assert math.isnan(sizing.delay_of(found[63], "low")[0])
    assert sizing.delay_of(found[63], "low")[1] == "no decision within the evaluate phase"


def test_the_worse_sign_is_the_delay_in_either_order():
    checks, figures = {}, {}
    for high, low in ((1.2, 1.3), (1.3, 1.2)):
        lines = tuple(f"delay: code {code} at {drive} mV {value} ns" for code in (0, 32, 63)
                      for drive, value in ((5, high), (-5, low)))
        found = runs.by_code({("delay bench", "ss", -40): Outcome(lines=lines)}, sizing.SIZES)
        made = []
        sizing.delay_checks(found, sizing.SIZES, made, figures)
        checks[(high, low)] = made[0]
    assert {check.value for check in checks.values()} == {1.3}


@pytest.mark.parametrize("drop, reason", [
    ("delay: code 32 at -5 mV 1.1 ns", "no line at -5 mV"),
    ("delay: code 32 at 5 mV 0.9 ns", "no line at +5 mV"),
])
def test_a_missing_delay_phase_fails_its_code(drop, reason):
    found = runs.delay_codes(Outcome(lines=tuple(line for line in DELAY_LINES if line != drop)))
    assert found[32].failed and reason in found[32].error
    assert not found[0].failed


@pytest.mark.parametrize("line, reason, replaced", [
    ("delay: code 32 at 5 mV 0.x9 ns", "0.x9", True),
    ("delay: code 32 undecided at 0.0125 V", "undecided", False),
    ("delay: code 32 at 5 mV 0.95 ns", "printed twice", False),
])
def test_a_garbled_or_repeated_delay_line_fails_its_code(line, reason, replaced):
    lines = [item for item in DELAY_LINES if not (replaced and item.startswith(line[:22]))]
    found = runs.delay_codes(Outcome(lines=tuple(lines) + (line,)))
    assert found[32].failed and reason in found[32].error
    assert not found[63].failed


# ==============================================================================
# Job table
# ==============================================================================

def test_stage_one_holds_every_run(quick, tmp_path):
    jobs = runs.stage_one(sizing.SIZES, tmp_path)
    design = runs.design_parameters(sizing.SIZES)
    kinds = [key[0] for key in jobs]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {
        "sweep": 8, "trim": 15, "budget": 3, "offset": 30, "discharge": 8, "energy bench": 3,
        "delay bench": 3, "overdrive bench": 3, "leakage": 1, "settling": 4}
    benches = {key: job for key, job in jobs.items() if key[0].endswith("bench")}
    assert {(key[0], job.deck.name, job.corner, job.temp) for key, job in benches.items()} == (
        {("energy bench", "energy.sp") + point for point in runs.ENERGY_POINTS}
        | {("delay bench", "delay.sp") + point for point in runs.DELAY_POINTS}
        | {("overdrive bench", "delay_overdrive.sp") + point for point in runs.DELAY_POINTS})
    assert all(job.deck.parent == runs.BENCHES and job.cells == ("* plain\n", design)
               for job in benches.values())
    assert jobs[("leakage", "fs", 125)].cells == ("* split\n", design)
    assert all(isinstance(job, Job) for job in jobs.values())
    settling = {key[1:]: dict(jobs[key].params) for key in jobs if key[0] == "settling"}
    assert set(settling) == {point + step for point in runs.SETTLING_POINTS
                             for step in runs.SETTLING_STEPS}
    assert all(jobs[("settling",) + key].deck == runs.SETTLING_DECK for key in settling)
    assert all((params["code_from"], params["code_to"]) == key[2:]
               for key, params in settling.items())

    sweeps = [dict(jobs[key].params) for key in jobs if key[0] == "sweep"]
    assert [(item["code_first"], item["code_last"]) for item in sweeps] == runs.chunks()
    assert runs.chunks()[0] == (0, 7) and runs.chunks()[-1] == (56, 63)
    assert {(job.corner, job.temp) for key, job in jobs.items() if key[0] == "trim"} == \
        set(runs.TRIM_POINTS) and len(runs.TRIM_POINTS) == 15

    seeds = [jobs[key] for key in jobs if key[0] == "offset"]
    assert [job.seed for job in seeds] == list(range(1, 31))
    assert all(dict(job.params) == {"code_first": 32, "code_last": 32} for job in seeds)
    assert jobs[("budget", "pair")].cells == ("* pair shifted\n", design)
    assert jobs[("budget", "none")].cells == ("* plain\n", design)
    assert jobs[("budget", "none")].seed is None

    # 50 mV either side of the common mode, which is capped at 0.8 V at 0.9 V
    centre = min(sizing.SIZES["common_mode_v"], 0.8)
    low, high = round(centre - 0.05, 6), round(centre + 0.05, 6)
    discharge = {key: job for key, job in jobs.items() if key[0] == "discharge"}
    assert {(key[3], dict(job.params)["cm_shift"], dict(job.params)["code"], job.vdd)
            for key, job in discharge.items()} == {
        (low, -0.05, 0, 0.9), (low, -0.05, 63, 0.9), (high, 0.05, 0, 0.9), (high, 0.05, 63, 0.9)}
    assert all(job.cells[-1] == design for job in jobs.values())
    assert all("vcm" not in dict(job.params) for job in jobs.values())
    assert len({job.folder for job in jobs.values()}) == len(jobs)


def test_a_carried_common_mode_goes_to_every_run(quick, tmp_path):
    sizes = dict(sizing.SIZES, common_mode_v=0.66)
    jobs = runs.stage_one(sizes, tmp_path)
    assert all(job.cells[-1] == runs.design_parameters(sizes) for job in jobs.values())
    assert "{min(0.66, vdd - 0.1)}" in runs.design_parameters(sizes)
    assert runs.window(sizes) == (0.61, 0.71)
    # at 0.9 V the rule caps it at 0.8 V
    assert runs.window(dict(sizing.SIZES, common_mode_v=0.85)) == (0.75, 0.85)


@pytest.mark.parametrize("level, error", [(None, KeyError), ("0.7", ValueError), (True, ValueError),
                                          (0.0, ValueError), (1.8, ValueError)])
def test_sizes_without_a_usable_common_mode_start_no_run(quick, tmp_path, level, error):
    sizes = dict(sizing.SIZES, common_mode_v=level)
    if level is None:
        del sizes["common_mode_v"]
    with pytest.raises(error, match="common_mode_v"):
        runs.stage_one(sizes, tmp_path)


def test_a_budget_netlist_that_raises_is_a_failed_run(quick, tmp_path):
    def broken(sizes, group, shift_v=0.01):
        raise ValueError(f"no devices of {group}")
    quick.shifted_netlist = broken
    jobs = runs.stage_one(sizing.SIZES, tmp_path)
    assert jobs[("budget", "latch_n")].raised
    assert "no devices of latch_n" in jobs[("budget", "latch_n")].error


def test_stage_two_splits_the_energy_about_the_benchs_trip_points(quick, tmp_path):
    found = sizing_runs.results()
    found[("energy", "fs", 125, 63)] = sizing_runs.energy(trip=-50.5)
    jobs = runs.stage_two(sizing.SIZES, tmp_path, found)
    assert len(jobs) == 12 and {key[0] for key in jobs} == {"energy split"}
    split = jobs[("energy split", "fs", 125, 63)]
    assert split.deck.name == "energy_split.sp"
    assert split.cells == ("* split\n", runs.design_parameters(sizing.SIZES))
    assert dict(split.params) == {"code": 63, "vtrip": pytest.approx(-0.0505)}
    assert dict(jobs[("energy split", "tt", 27, 0)].params)["vtrip"] == pytest.approx(0.00025)


def test_stage_two_after_a_failed_energy_bench_starts_nothing_there(quick, tmp_path):
    found = sizing_runs.results()
    bench = Outcome(error="Error: timestep too small", raised=True)
    for code, outcome in runs.energy_codes(bench).items():
        found[("energy", "tt", 27, code)] = outcome
    jobs = runs.stage_two(sizing.SIZES, tmp_path, found)
    for code in runs.ENERGY_CODES:
        assert jobs[("energy split", "tt", 27, code)].failed
        assert not jobs[("energy split", "tt", 27, code)].raised
    assert isinstance(jobs[("energy split", "ff", 125, 0)], Job)


def test_the_untrimmed_core_runs_energy_and_delay_everywhere_and_no_trim(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "netlist",
                        lambda sizes, split=False: "* split\n" if split else "* plain\n")
    from lustrum.comparator import attempts, budget
    core = attempts.ATTEMPTS["reference_core"]
    jobs = runs.stage_one(core, tmp_path)
    kinds = [key[0] for key in jobs]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {
        "budget": 6, "offset": 30, "discharge": 8, "energy bench": 15, "delay bench": 15,
        "overdrive bench": 3, "leakage": 1}
    assert sorted(key[1] for key in jobs if key[0] == "budget") == sorted(
        ["none", "pair", "reset", "precharge", "latch_n", "latch_p"])
    assert budget.groups(core) == ["pair", "reset", "precharge", "latch_n", "latch_p"]
    assert all(job.cells[-1] == runs.design_parameters(core) for job in jobs.values()
               if isinstance(job, Job))
    assert core["common_mode_v"] == 0.6


def test_execute_keeps_outcomes_that_are_already_made(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "simulate", lambda job: Outcome(figures=(("seed", job.seed),)))
    jobs = {("offset", 1): Job(runs.DECKS / "sweep.sp", tmp_path, (), "tt", 27, seed=1),
            ("delay", "ss", -40, 0): runs.not_run("no trip point")}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = runs.execute(jobs, pool)
    assert found[("offset", 1)].figures == (("seed", 1),)
    assert found[("delay", "ss", -40, 0)] == runs.not_run("no trip point")


def test_split_netlist_brings_out_the_supply_groups():
    plain = runs.netlist(sizing.SIZES)
    split = runs.netlist(sizing.SIZES, split=True)
    for text, extra in ((plain, []), (split, ["VPRE", "VREL", "VLAT", "VBUF", "VCLK"])):
        lines = text.splitlines()
        ports = lines[lines.index(".SUBCKT comparator") + 1].split()[1:]
        assert ports[:7] == ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
        assert len(ports) == 13 + len(extra) and ports[13:] == extra


# ==============================================================================
# Decks on stand-in comparators
# ==============================================================================

def test_sweep_deck_lines_on_the_fake_comparator(tmp_path):
    # early = 0.5 mV and late = 0.2 mV a code: codes 30 to 33 trip at 1.0,
    # 0.5, 0 and -0.2 mV, each within one bisection step of 0.05 mV
    job = Job(runs.DECKS / "sweep.sp", tmp_path,
              ((CASES / "fake_comparator.spice").read_text(), DESIGN), "tt", 27,
              params=(("code_first", 30), ("code_last", 33)))
    outcome = runs.simulate(job)
    trips, failed = runs.read_trips(outcome.lines, "sweep")
    assert failed == {} and sorted(trips) == [30, 31, 32, 33]
    for code, trip in zip((30, 31, 32, 33), (1.0, 0.5, 0.0, -0.2)):
        assert trips[code] == pytest.approx(trip, abs=0.05)


def test_sweep_deck_names_a_stuck_comparator(tmp_path, monkeypatch):
    # the job goes through runs.simulate as it would, on the stand-in
    monkeypatch.setattr(spice, "run", functools.partial(spice.run, library=STAND_IN))
    cells = re.sub(r"^\.param stuck\s*=", ".param stuck = 1 $ was ",
                   (CASES / "fake_comparator.spice").read_text(), flags=re.M)
    assert "stuck = 1" in cells
    job = Job(runs.DECKS / "sweep.sp", tmp_path, (cells, DESIGN), "tt", 27,
              params=(("code_first", 32), ("code_last", 32)))
    trip, why = runs.only_trip(runs.simulate(job), 32)
    assert math.isnan(trip) and "does not decide" in why


def test_energy_by_group_of_a_known_load(tmp_path):
    # the 1 Mohm on VPRE takes 1.2^2 / 1e6 x 4 ns = 5.76 fJ per decision
    cells = (CASES / "energy_capacitor_split.spice").read_text()
    found = spice.run(runs.DECKS / "energy_split.sp", tmp_path, cells=[cells, DESIGN])
    assert spice.figure(found, "clock_fj") == pytest.approx(144.0, rel=0.03)
    assert spice.figure(found, "precharge_fj") == pytest.approx(5.76, rel=0.01)
    for group in ("release_fj", "latch_fj", "buffer_fj", "clock_inverter_fj", "other_fj"):
        assert spice.figure(found, group) == pytest.approx(0.0, abs=0.5)
    assert spice.figure(found, "energy_fj") == pytest.approx(
        spice.figure(found, "clock_fj") + 5.76, rel=0.01)


def test_leakage_by_group_of_a_known_load(tmp_path):
    # the 1 Mohm on VPRE draws 1.2 uA in both phases, so 1.2 V x 1.2 uA x 4 ns
    cells = (CASES / "energy_capacitor_split.spice").read_text()
    found = spice.run(runs.DECKS / "leakage.sp", tmp_path, cells=[cells, DESIGN])
    assert spice.figure(found, "precharge_reset_na") == pytest.approx(1200.0, rel=0.001)
    assert spice.figure(found, "precharge_decided_na") == pytest.approx(1200.0, rel=0.001)
    assert spice.figure(found, "precharge_fj") == pytest.approx(5.76, rel=0.001)
    for group in ("release", "latch", "buffer", "clock_inverter", "other"):
        assert spice.figure(found, f"{group}_fj") == pytest.approx(0.0, abs=1e-3)
    assert spice.figure(found, "leakage_fj") == pytest.approx(5.76, rel=0.001)
    assert spice.figure(found, "decisions") == 1


# ==============================================================================
# The kit's ngspice settings
# ==============================================================================

TINY = "tiny deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_every_run_takes_the_kits_compatibility_mode(tmp_path):
    spice.run(TINY, tmp_path)
    assert "Compatibility modes selected: hs a" in (tmp_path / "run.out").read_text()


def test_a_kit_without_ngspice_settings_fails_the_run(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "sky130A" / "libs.tech"
    (kit / "combined").mkdir(parents=True)
    (kit / "combined" / "sky130.lib.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(spice.SimulationError, match="no ngspice settings"):
        spice.run(TINY, tmp_path / "run")


# ==============================================================================
# A stand-in library in place of the kit's models
# ==============================================================================

CLOCK = """clock inverter into 1 fF
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
CLOAD clk 0 1f
.control
set num_threads=1
tran 1p 4.4n
meas tran rise trig v(clkin) val=0.6 fall=1 targ v(clk) val=0.6 rise=1
meas tran fall trig v(clkin) val=0.6 rise=1 targ v(clk) val=0.6 fall=1
meas tran edge trig v(clk) val=0.12 rise=1 targ v(clk) val=1.08 rise=1
meas tran level_high find v(clk) at=2n
meas tran level_low find v(clk) at=4n
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let edge_ps = 1e12 * edge
let high_v = level_high
let low_v = level_low
print rise_ps fall_ps edge_ps high_v low_v
.endc
.end
"""


def test_library_replaces_the_kits_models_in_the_header(tmp_path):
    spice.run(TINY, tmp_path, library=STAND_IN)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0] == "tiny deck" and lines[1] == f".include {STAND_IN}"
    assert not [line for line in lines if line.lower().startswith(".lib")]
    assert "sky130.lib.spice" not in "\n".join(lines)
    # the kit's ngspice settings stay
    assert "Compatibility modes selected: hs a" in (tmp_path / "run.out").read_text()


def test_a_missing_library_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="no model library"):
        spice.run(TINY, tmp_path, library=tmp_path / "missing.spice")
    assert not (tmp_path / "run.sp").exists()


def test_a_garbled_library_fails_the_run(tmp_path):
    library = tmp_path / "garbled.spice"
    library.write_text(".subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1\nM1 d g s b nowhere\n")
    with pytest.raises(spice.SimulationError, match="Error"):
        spice.run(TINY, tmp_path / "run", library=library)


def test_a_seed_with_a_library_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no mismatch"):
        spice.run(TINY, tmp_path, library=STAND_IN, seed=1)
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_a_corner_with_a_library_fails(tmp_path, corner):
    with pytest.raises(spice.SimulationError, match="no corners"):
        spice.run(TINY, tmp_path, library=STAND_IN, corner=corner)


def test_stand_in_clock_inverter_gives_a_clean_edge(tmp_path):
    # the kit's models give 23 ps, 27 ps and 25 ps here
    found = spice.run(CLOCK, tmp_path, library=STAND_IN)
    assert 15 < spice.figure(found, "rise_ps") < 40
    assert 15 < spice.figure(found, "fall_ps") < 40
    assert spice.figure(found, "edge_ps") < 50
    assert spice.figure(found, "high_v") == pytest.approx(1.2, abs=1e-3)
    assert spice.figure(found, "low_v") == pytest.approx(0.0, abs=1e-3)

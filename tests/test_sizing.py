# ==============================================================================
# test_sizing.py    Sizes, report paths, attempts and the command line
# ==============================================================================

import json
import math
import sys
import types

import pytest

import lustrum.comparator
import sizing_runs
from lustrum import cli
from lustrum.comparator import runs, sizing, spice
from lustrum.comparator.attempts import FIRST_SIZING
from lustrum.comparator.runs import Outcome
from spice import STAND_IN


@pytest.fixture(autouse=True)
def budget(monkeypatch):
    module = sizing_runs.budget_module()
    monkeypatch.setitem(sys.modules, "lustrum.comparator.budget", module)
    monkeypatch.setattr(lustrum.comparator, "budget", module, raising=False)


@pytest.fixture
def made_up(monkeypatch):
    """size_and_check on made-up outcomes; returns the arguments it ran with."""
    calls = []

    def run_all(sizes, folder, workers=None):
        calls.append((sizes, folder, workers))
        found = sizing_runs.results(sizes)
        del found[("area",)]
        return found

    monkeypatch.setattr(runs, "run_all", run_all)
    monkeypatch.setattr(sizing, "estimate_area", lambda sizes: Outcome(
        figures=(("input pair", 300.0), ("total_um2", 1500.0))))
    return calls


@pytest.fixture
def attempts(monkeypatch):
    module = types.ModuleType("lustrum.comparator.attempts")
    module.ATTEMPTS = {"wide_pair": dict(sizing.SIZES, pair_w=2 * sizing.SIZES["pair_w"],
                                         common_mode_v=0.7)}
    monkeypatch.setitem(sys.modules, "lustrum.comparator.attempts", module)
    monkeypatch.setattr(lustrum.comparator, "attempts", module, raising=False)
    return module


# ==============================================================================
# Sizes and predictions
# ==============================================================================

def test_common_mode_rule():
    level, headroom = 0.75, sizing.COMMON_MODE_HEADROOM_V
    assert sizing.common_mode(1.2, level) == level
    assert sizing.common_mode(level, level) == pytest.approx(level - headroom)

    # either side of the supply where the headroom starts to cap the level
    assert sizing.common_mode(level + headroom + 0.01, level) == level
    assert sizing.common_mode(level + headroom - 0.01, level) == pytest.approx(level - 0.01)


def test_no_deck_keeps_a_common_mode_of_its_own():
    decks = sorted(sizing.runs.BENCHES.glob("*.sp")) + sorted(sizing.DECKS.glob("*.sp"))
    sources = 0
    for deck in decks:
        lines = deck.read_text().splitlines()
        assert not [line for line in lines if line.lower().startswith(".param vcm")], deck
        for line in lines:
            if line.startswith("VCM "):
                sources += 1
                assert line in ("VCM cm 0 {vcm}", "VCM cm 0 {vcm + cm_shift}"), deck
    assert sources == 15


@pytest.mark.parametrize("vdd, expected", [(1.2, 0.7), (0.81, 0.7), (0.79, 0.69), (0.75, 0.65)])
def test_the_design_parameters_give_the_rule_in_ngspice(tmp_path, vdd, expected):
    # either side of the supply where the 0.1 V headroom starts to cap 0.7 V
    deck = ("design parameters\nVA level 0 {vcm}\nR level 0 1k\n"
            ".control\nop\nlet level_v = v(level)\nprint level_v\n.endc\n.end\n")
    found = spice.run(deck, tmp_path, cells=[runs.design_parameters({"common_mode_v": 0.7})],
                      vdd=vdd, library=STAND_IN)
    assert spice.figure(found, "level_v") == pytest.approx(expected, abs=1e-9)


def test_sizes_without_a_common_mode_are_refused(tmp_path):
    sizes = {key: value for key, value in sizing.SIZES.items() if key != "common_mode_v"}
    with pytest.raises(KeyError, match="common_mode_v"):
        sizing.write_sizes(tmp_path / "sizing.json", sizes)
    with pytest.raises(KeyError, match="common_mode_v"):
        runs.netlist(sizes)
    with pytest.raises(ValueError, match="common_mode_v"):
        runs.design_parameters(dict(sizing.SIZES, common_mode_v="0.75 V"))


def test_every_deck_runs_on_one_thread():
    for deck in [sizing.TRIM_DECK] + sorted(sizing.DECKS.glob("*.sp")):
        assert "set num_threads=1" in deck.read_text().splitlines(), deck


def test_predicted_offset_by_hand():
    fit = sizing.pelgrom.read()["sky130_fd_pr__nfet_01v8_lvt"]
    figures = sizing.predictions(FIRST_SIZING)
    # 4 um x 0.5 um a side, so A_VT / sqrt(2)
    assert figures["offset_sigma_mv"] == pytest.approx(fit.a_vt_mv_um / math.sqrt(2.0))


def test_names_stay_importable_from_sizing():
    for name in ("Check", "finite", "plain", "write_report", "lsb_mv", "denob", "energy_fj",
                 "fom_fj", "offset_sigma_mv", "number", "netlist", "failed_runs"):
        assert hasattr(sizing, name), name


# ==============================================================================
# Report
# ==============================================================================

def test_plain_sizing_keeps_the_checks_of_the_same_sizes(tmp_path):
    path = tmp_path / "sizing.json"
    same = dict(sizing.SIZES)
    sizing.write_report(path, same, [sizing.Check("least reach", 8.7, 18.0, "min", "mV")], {})
    sizing.write_sizes(path)
    assert '"least reach"' in path.read_text()
    changed = dict(sizing.SIZES, pair_w=2 * sizing.SIZES["pair_w"])
    sizing.write_sizes(path, changed)
    assert '"least reach"' not in path.read_text()


def test_a_carried_common_mode_is_kept_in_the_report(tmp_path):
    path = tmp_path / "attempt.json"
    sizing.write_sizes(path, dict(sizing.SIZES, common_mode_v=0.66))
    assert json.loads(path.read_text())["sizes"]["common_mode_v"] == 0.66


def test_size_and_check_takes_sizes_and_paths(made_up, tmp_path):
    sizes = dict(sizing.SIZES, common_mode_v=0.66)
    report = tmp_path / "attempts" / "low_cm.json"
    unmet, checks, figures, found, skipped = sizing.size_and_check(sizes, report,
                                                                   tmp_path / "runs", 2)
    assert skipped == {}
    assert made_up == [(sizes, tmp_path / "runs", 2)]
    assert unmet == 0 and len(checks) == 16
    written = json.loads(report.read_text())
    assert written["sizes"]["common_mode_v"] == 0.66
    assert written["problems"] == {}
    assert figures["discharge ss -40 common mode 0.61 V code 0 ns"] == 2.0


# ==============================================================================
# Command line
# ==============================================================================

def test_attempt_runs_into_its_own_folder_and_report(made_up, attempts, monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "RUNS", tmp_path / "sizing")
    monkeypatch.setattr(sizing, "ATTEMPT_REPORTS", tmp_path / "attempts")
    assert cli.main(["size", "--checks", "--attempt", "wide_pair", "--workers", "3"]) == 0
    assert made_up == [(attempts.ATTEMPTS["wide_pair"], tmp_path / "sizing" / "wide_pair", 3)]
    written = json.loads((tmp_path / "attempts" / "wide_pair.json").read_text())
    assert written["sizes"]["pair_w"] == 2 * sizing.SIZES["pair_w"]


def test_without_an_attempt_the_chosen_sizes_are_run(made_up, monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "RUNS", tmp_path / "sizing")
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "sizing.json")
    assert cli.main(["size", "--checks"]) == 0
    assert made_up == [(sizing.SIZES, tmp_path / "sizing", None)]
    assert json.loads((tmp_path / "sizing.json").read_text())["sizes"]["pair_w"] == \
        sizing.SIZES["pair_w"]


def test_an_unknown_attempt_is_an_error(attempts, capsys):
    assert cli.main(["size", "--checks", "--attempt", "nokit"]) == 2
    assert "no attempt named nokit" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["0", "-2", "three"])
def test_worker_count_must_be_positive(count):
    with pytest.raises(SystemExit):
        cli.main(["size", "--checks", "--workers", count])


def test_a_run_that_raised_fails_the_command(made_up, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "sizing.json")

    def broken(sizes, folder, workers=None):
        found = sizing_runs.results(sizes)
        found[("trim", "ss", -40)] = Outcome(error="run.sp: Error: singular matrix", raised=True)
        found[("energy split", "ff", 125, 0)] = runs.not_run("no trip point at code 0")
        found[("delay", "ss", -40, 0)] = Outcome(error="delay: code 0 undecided at 0.0125 V")
        return found

    monkeypatch.setattr(runs, "run_all", broken)
    assert cli.main(["size", "--checks"]) == 1
    out = capsys.readouterr().out
    assert "ERROR sizing run trim ss -40 failed: run.sp: Error: singular matrix" in out
    assert "NOT RUN sizing run energy split ff 125 0: no trip point at code 0" in out
    assert "NOT RUN sizing run delay" not in out
    assert "UNMET least reach" in out and "UNMET delay at ss, -40 C" in out
    problems = json.loads((tmp_path / "sizing.json").read_text())["problems"]
    assert set(problems) == {"trim ss -40", "energy split ff 125 0", "delay ss -40 0"}


def test_an_unmet_bound_alone_does_not_fail_the_command(made_up, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "sizing.json")
    monkeypatch.setattr(sizing, "estimate_area", lambda sizes: Outcome(
        figures=(("input pair", 300.0), ("total_um2", 2500.0))))
    assert cli.main(["size", "--checks"]) == 0
    assert "UNMET area estimate" in capsys.readouterr().out

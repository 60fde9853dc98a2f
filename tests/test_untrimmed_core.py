# ==============================================================================
# test_untrimmed_core.py    Plain double-tail core without trim
# ==============================================================================

import math

import pytest

import sizing_runs
from lustrum.comparator import attempts, budget, runs, sizing
from lustrum.comparator.runs import Outcome

CORE = attempts.ATTEMPTS["reference_core"]


def devices(sizes):
    """Every device of the netlist by path, on flat nets."""
    return budget.flatten(runs.netlist(sizes))


# ==============================================================================
# Schematic
# ==============================================================================

def test_the_core_precharges_on_clk_and_has_no_trim():
    core = devices(CORE)
    assert core["xmprea0"].pins == ("da", "clk", "vdd", "vdd")
    assert core["xmpreb0"].pins == ("db", "clk", "vdd", "vdd")
    assert not [path for path in core if path.startswith(("xside", "xarray", "xbitinv", "xmlow",
                                                          "xtriminv"))]
    trimmed = devices(sizing.SIZES)
    assert trimmed["xmprea0"].pins[1] == "pa"
    assert any(path.startswith("xarraya/") for path in trimmed)


def test_the_core_refuses_trim_sizes_and_a_bad_flag():
    with pytest.raises(KeyError, match="array_base"):
        runs.netlist(dict(CORE, array_base=16))
    with pytest.raises(KeyError, match="untrimmed"):
        runs.netlist(dict(CORE, untrimmed=2))
    # the trimmed comparator still needs them
    with pytest.raises(KeyError, match="side_n_w"):
        runs.netlist({key: value for key, value in sizing.SIZES.items() if key != "side_n_w"})


def test_optional_lengths_reach_their_devices():
    found = devices(dict(CORE, reset_l=0.5, precharge_l=0.6, buffer_l=0.7, clock_l=0.8))
    for path, length in (("xmreseta0", 0.5), ("xmprea0", 0.6), ("xbufa1/xmp0", 0.7),
                         ("xbufb2/xmn0", 0.7), ("xclock/xmp0", 0.8)):
        assert f"l={length:g}" in found[path].params, path
    assert "l=0.35" in found["xmtail0"].params


# ==============================================================================
# Offset budget
# ==============================================================================

def test_the_core_budget_has_no_trim_groups():
    assert budget.groups(CORE) == ["pair", "reset", "precharge", "latch_n", "latch_p"]
    assert budget.groups(sizing.SIZES) == list(budget.GROUPS)
    with pytest.raises(budget.BudgetError, match="no side A inverter"):
        budget.shape(CORE, "side_n")


def test_the_core_precharge_shift_moves_side_a_switch_alone():
    text = budget.shifted_netlist(CORE, "precharge")
    assert "vshift_CLK" in text
    assert budget.shifted_netlist(sizing.SIZES, "precharge").count("vshift_pa") == 1


def test_core_budget_shares_want_its_own_groups():
    fit = sizing.pelgrom.read()
    trips = {"none": 0.0, **{group: 1.0 for group in budget.groups(CORE)}}
    found = budget.shares(trips, CORE, fit)
    assert sorted(found) == sorted(budget.groups(CORE))
    assert budget.root_sum_of_squares(found, budget.groups(CORE)) > 0
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.root_sum_of_squares(found)
    with pytest.raises(budget.BudgetError, match="unknown groups"):
        budget.shares(dict(trips, array=1.0), CORE, fit)


# ==============================================================================
# Checks
# ==============================================================================

def core_checks(found):
    checks, figures, skipped = sizing.checks_from(found, CORE)
    return {check.name: check for check in checks}, figures, skipped


def test_the_core_skips_the_trim_checks_and_names_why():
    checks, figures, skipped = core_checks(sizing_runs.results(CORE))
    assert sorted(skipped) == sorted(sizing.TRIM_CHECKS)
    assert set(skipped.values()) == {"the untrimmed core has no trim"}
    assert not set(skipped) & set(checks)
    assert len([name for name in checks if name.startswith("energy at ")]) == 15 + 1
    assert len([name for name in checks if name.startswith("delay at ")]) == 15 + 1
    assert figures["offset sigma mV"] == pytest.approx(math.sqrt(30 / 29))
    assert [name for name, check in checks.items() if not check.met] == []


@pytest.mark.parametrize("energy, met", [(141.6, True), (141.61, False)])
def test_core_energy_just_past_the_reference(energy, met):
    found = sizing_runs.results(CORE)
    found[("energy", "fs", 125, 31)] = sizing_runs.energy(total=energy)
    checks = core_checks(found)[0]
    check = checks["energy at fs, 125 C against the reference core"]
    assert check.met is met and check.value == energy


@pytest.mark.parametrize("first, second", [(1.39, 1.2), (1.2, 1.39)])
def test_core_delay_against_the_reference_is_the_worse_in_either_order(first, second):
    found = sizing_runs.results(CORE)
    found[("delay", "ss", -40, 0)] = sizing_runs.delay(high=first, low=0.9)
    found[("delay", "ss", -40, 63)] = sizing_runs.delay(high=0.9, low=second)
    check = core_checks(found)[0]["delay at ss, -40 C against the reference core"]
    assert check.value == 1.39 and not check.met


def test_a_missing_reference_point_is_unmet():
    found = sizing_runs.results(CORE)
    found[("energy", "fs", 125, 0)] = Outcome(error="energy bench: Error: timestep too small")
    check = core_checks(found)[0]["energy at fs, 125 C against the reference core"]
    assert math.isnan(check.value) and not check.met and "timestep" in check.note


def test_leakage_figures_need_a_decision():
    found = sizing_runs.results(CORE)
    groups = tuple((f"{group}_{part}", 1.0) for group in sizing.LEAKAGE_GROUPS
                   for part in ("reset_na", "decided_na", "fj"))
    found[("leakage", "fs", 125)] = Outcome(figures=groups + (("leakage_fj", 6.0),
                                                              ("decisions", 1.0)))
    assert core_checks(found)[1]["leakage fs 125 leakage_fj"] == 6.0
    found[("leakage", "fs", 125)] = Outcome(figures=groups + (("leakage_fj", 6.0),
                                                              ("decisions", 0.0)))
    assert math.isnan(core_checks(found)[1]["leakage fs 125 leakage_fj"])


def test_the_sizing_command_names_the_skipped_checks(monkeypatch, tmp_path, capsys):
    import json

    from lustrum import cli
    monkeypatch.setattr(sizing, "ATTEMPT_REPORTS", tmp_path)
    monkeypatch.setattr(runs, "run_all", lambda sizes, folder, workers=None:
                        sizing_runs.results(sizes))
    monkeypatch.setattr(sizing, "estimate_area", lambda sizes: Outcome(
        figures=(("total_um2", 900.0),)))
    assert cli.main(["size", "--checks", "--attempt", "reference_core"]) == 0
    out = capsys.readouterr().out
    assert "SKIP  least reach: the untrimmed core has no trim" in out
    written = json.loads((tmp_path / "reference_core.json").read_text())
    assert sorted(written["skipped"]) == sorted(sizing.TRIM_CHECKS)

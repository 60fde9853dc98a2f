# ==============================================================================
# test_sizing_checks.py    Quick-run checks and the ngspice runner
# ==============================================================================

import math

import pytest

from lustrum.comparator import sizing, spice


def results(reach, step=0.3, discharge=2.0, energy=150.0):
    """Quick-run results as run_checks returns them, with chosen figures."""
    found = {}
    for (corner, temp), value in zip(sizing.REACH_POINTS, reach):
        found[("trim", corner, temp)] = [("reach_mv", value), ("msb_step_mv", step)]
    for corner in ("ss", "fs"):
        found[("discharge", corner, -40)] = [("discharge_ns", discharge)]
    for corner, temp in (("ss", -40), ("ff", 125), ("tt", 27)):
        found[("release", corner, temp)] = [("release_0_ps", 900.0), ("release_b_ps", 500.0),
                                            ("release_32_ps", 500.0), ("release_63_ps", 450.0)]
    found[("energy", "tt", 27)] = [("energy_fj", energy)]
    return found


def by_name(checks):
    return {check.name: check for check in checks}


def test_ratio_takes_the_least_reach_wherever_it_lies(tmp_path):
    low_first = by_name(sizing.checks_from(results([30.0, 12.0, 20.0, 25.0, 28.0]), tmp_path)[0])
    low_last = by_name(sizing.checks_from(results([30.0, 28.0, 25.0, 20.0, 12.0]), tmp_path)[0])
    for checks in (low_first, low_last):
        assert checks["least reach"].value == 12.0
        assert checks["reach at tt over least reach"].value == pytest.approx(2.5)


def test_ratio_just_past_its_bound_is_unmet(tmp_path):
    checks = by_name(sizing.checks_from(results([28.1, 10.0, 20.0, 25.0, 28.0]), tmp_path)[0])
    assert checks["reach at tt over least reach"].value == pytest.approx(2.81)
    assert not checks["reach at tt over least reach"].met


def test_step_and_energy_bounds(tmp_path):
    checks = by_name(sizing.checks_from(results([30.0] * 5, step=1.34, energy=200.1), tmp_path)[0])
    assert not checks["trim step at tt, 27 C"].met
    assert not checks["energy per decision at tt, 27 C"].met
    checks = by_name(sizing.checks_from(results([30.0] * 5, step=1.33, energy=200.0), tmp_path)[0])
    assert checks["trim step at tt, 27 C"].met
    assert checks["energy per decision at tt, 27 C"].met


def test_a_failed_run_is_unmet_not_a_pass(tmp_path):
    found = results([30.0] * 5)
    found[("trim", "fs", -40)] = "ngspice: Error: no such vector"
    found[("discharge", "ss", -40)] = []
    checks = by_name(sizing.checks_from(found, tmp_path)[0])
    assert math.isnan(checks["least reach"].value) and not checks["least reach"].met
    assert not checks["reach at tt over least reach"].met
    assert not checks["preamplifier discharge at 0.9 V, ss, -40 C"].met


def test_common_mode_rule():
    assert sizing.common_mode(1.2) == 0.8
    assert sizing.common_mode(0.8) == pytest.approx(0.7)


def test_predicted_offset_by_hand():
    fit = sizing.pelgrom.read()["sky130_fd_pr__nfet_01v8_lvt"]
    figures = sizing.predictions()
    # 4 um x 0.5 um a side, so A_VT / sqrt(2)
    assert figures["offset_sigma_mv"] == pytest.approx(fit.a_vt_mv_um / math.sqrt(2.0))


# runner

def test_runner_reads_figures(tmp_path):
    deck = "figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet current_ma = -1e3 * i(V1)\nprint current_ma\n.endc\n.end\n"
    found = spice.run(deck, tmp_path)
    assert spice.figure(found, "current_ma") == pytest.approx(1.0)


def test_runner_fails_on_an_error_line(tmp_path):
    deck = "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_missing_or_repeated_figure_fails():
    with pytest.raises(spice.SimulationError, match="found 0"):
        spice.figure([("a", 1.0)], "b")
    with pytest.raises(spice.SimulationError, match="found 2"):
        spice.figure([("a", 1.0), ("a", 2.0)], "a")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.run("x\n.end\n", tmp_path, corner="nokit")


def test_failed_runs_are_named():
    found = results([30.0] * 5)
    found[("energy", "tt", 27)] = "ngspice: Error: singular matrix"
    assert sizing.failed_runs(found) == {("energy", "tt", 27): "ngspice: Error: singular matrix"}
    assert sizing.failed_runs(results([30.0] * 5)) == {}


def test_release_at_the_slowest_code_is_held_to_the_delay_row(tmp_path):
    found = results([30.0] * 5)
    found[("release", "ss", -40)] = [("release_0_ps", 1601.0), ("release_b_ps", 500.0),
                                     ("release_32_ps", 500.0), ("release_63_ps", 450.0)]
    check = by_name(sizing.checks_from(found, tmp_path)[0])["clock edge to release at code 0, ss, -40 C"]
    assert check.value == pytest.approx(1.601) and not check.met


def test_plain_sizing_keeps_the_checks_of_the_same_sizes(tmp_path):
    path = tmp_path / "sizing.json"
    sizing.write_report(path, dict(sizing.SIZES, common_mode_v=sizing.COMMON_MODE_V),
                        [sizing.Check("least reach", 8.7, 15.0, "min", "mV")], {})
    sizing.write_sizes(path)
    assert '"least reach"' in path.read_text()
    changed = dict(sizing.SIZES, pair_w=2.0)
    sizing.write_sizes(path, changed)
    assert '"least reach"' not in path.read_text()


def test_every_deck_uses_the_common_mode_rule():
    rule = (f".param vcm = {{min({sizing.COMMON_MODE_V}, "
            f"vdd - {sizing.COMMON_MODE_HEADROOM_V})}}")
    decks = [sizing.TRIM_DECK] + sorted(sizing.DECKS.glob("*.sp"))
    for deck in decks:
        lines = [line for line in deck.read_text().splitlines() if line.startswith(".param vcm")]
        assert lines == [rule], deck

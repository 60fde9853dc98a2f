# ==============================================================================
# test_prediction.py    The sizing's offset sigma against the offset bench
# ==============================================================================

import json
import math
import statistics

import pytest

from lustrum.comparator import prediction, runs

SEEDS = list(range(1, 21))


def samples(scale, shift=0.0):
    """Twenty trip points whose sample sigma is exactly scale times that of SEEDS."""
    return {seed: scale * seed + shift for seed in SEEDS}


def ratio_of(checks):
    values = {check.value for check in checks}
    assert len(values) == 1
    return values.pop()


def met(checks):
    return all(check.met for check in checks)


@pytest.mark.parametrize("scale, expected", [
    (1.0, True),
    (0.81, True),
    (0.79, False),      # just past 0.8
    (1.24, True),
    (1.26, False),      # just past 1.25
])
def test_ratio_bounds_on_both_sides(scale, expected):
    checks, figures = prediction.compare(samples(1.0), samples(scale))
    assert ratio_of(checks) == pytest.approx(scale)
    assert met(checks) is expected


def test_the_ratio_is_the_bench_over_the_prediction():
    # a bench twice as wide reads 2, the other way round 0.5
    assert ratio_of(prediction.compare(samples(1.0), samples(2.0))[0]) == pytest.approx(2.0)
    assert ratio_of(prediction.compare(samples(2.0), samples(1.0))[0]) == pytest.approx(0.5)


@pytest.mark.parametrize("seed", [1, 20])
def test_largest_difference_found_at_either_end(seed):
    bench = samples(1.0)
    bench[seed] += 0.7
    other = 20 if seed == 1 else 1
    bench[other] += 0.3
    checks, figures = prediction.compare(samples(1.0), bench)
    assert figures["offset largest difference by seed mV"] == pytest.approx(0.7)
    assert f"seed {seed}" in checks[0].note


def test_a_missing_seed_leaves_both_checks_unmet():
    bench = samples(1.0)
    del bench[7]
    checks, _ = prediction.compare(samples(1.0), bench)
    assert math.isnan(ratio_of(checks)) and not any(check.met for check in checks)
    assert "other seeds" in checks[0].note


def test_a_failed_seed_leaves_both_checks_unmet():
    bench = samples(1.0)
    bench[3] = math.nan
    checks, _ = prediction.compare(samples(1.0), bench)
    assert not any(check.met for check in checks)
    assert "seed 3" in checks[0].note


def test_fewer_than_twenty_seeds_leave_both_checks_unmet():
    few = {seed: float(seed) for seed in range(1, 20)}
    checks, _ = prediction.compare(few, dict(few))
    assert not any(check.met for check in checks)


def test_a_garbled_report_gives_no_prediction():
    with pytest.raises(ValueError):
        prediction.predicted_trips({"sizes": {}})
    trips = prediction.predicted_trips({"figures": {"offset seed 1 trip mV": "x"}})
    assert math.isnan(trips[1]) and math.isnan(trips[runs.SEEDS[-1]])


def test_a_missing_report_raises_before_anything_runs(tmp_path):
    with pytest.raises(ValueError, match="no sizing report"):
        prediction.run(tmp_path / "sizing.json", {}, tmp_path)
    (tmp_path / "sizing.json").write_text("{ not json")
    with pytest.raises(ValueError, match="no sizing report"):
        prediction.run(tmp_path / "sizing.json", {}, tmp_path)


def test_bench_figures_are_read_by_seed():
    results = {("offset bench", 1): runs.Outcome(figures=(("offset_mv", 1.5),
                                                          ("ramp_offset_mv", 1.4))),
               ("offset bench", 2): runs.Outcome(error="ngspice failed", raised=True)}
    offsets, ramps = prediction.bench_offsets(results)
    assert offsets[1] == 1.5 and ramps[1] == 1.4
    assert math.isnan(offsets[2]) and math.isnan(ramps[2])


def test_the_sigmas_are_sample_sigmas():
    checks, figures = prediction.compare(samples(1.0), samples(1.0, shift=5.0))
    assert figures["offset bench sigma mV"] == pytest.approx(statistics.stdev(SEEDS))
    assert json.dumps(figures)


# ==============================================================================
# One failed seed in a whole run
# ==============================================================================

@pytest.mark.parametrize("bad_seed", [runs.SEEDS[0], 17, runs.SEEDS[-1]])
def test_exactly_the_failed_seed_is_reported(bad_seed, tmp_path, monkeypatch):
    report = tmp_path / "sizing.json"
    figures = {prediction.PREDICTED.format(seed): float(seed) for seed in runs.SEEDS}
    report.write_text(json.dumps({"sizes": {}, "checks": [], "figures": figures}))

    # stand-in for the offset bench runs, no ngspice
    def execute(jobs, pool):
        assert sorted(seed for _, seed in jobs) == list(runs.SEEDS)
        outcomes = {}
        for key in jobs:
            seed = key[1]
            if seed == bad_seed:
                outcomes[key] = runs.Outcome(error=f"ngspice failed at seed {seed}", raised=True)
            else:
                value = 1.1 * seed
                outcomes[key] = runs.Outcome(figures=(("offset_mv", value),
                                                      ("ramp_offset_mv", value)))
        return outcomes

    monkeypatch.setattr(runs, "netlist", lambda sizes, split=False: "* stand-in netlist\n")
    monkeypatch.setattr(runs, "execute", execute)
    checks, figures, failed = prediction.run(report, {"common_mode_v": 0.7}, tmp_path, workers=1)

    assert failed == {bad_seed: f"ngspice failed at seed {bad_seed}"}
    assert not any(check.met for check in checks)
    assert checks[0].note == f"no trip point at seed {bad_seed}"
    assert math.isnan(figures[f"offset bench seed {bad_seed} mV"])
    others = [seed for seed in runs.SEEDS if seed != bad_seed]
    assert all(figures[f"offset bench seed {seed} mV"] == pytest.approx(1.1 * seed)
               for seed in others)
    written = json.loads(report.read_text())
    assert len(written["checks"]) == 2

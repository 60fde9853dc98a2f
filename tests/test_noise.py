# ==============================================================================
# test_noise.py    Probit fit, noise tones and the noise deck
# ==============================================================================
# The behavioural comparator of tests/cases/noise_comparator.spice has an
# input-referred density of sqrt(8 k T / rnoise) / gm at its operating point,
# and each of its decisions sees the bench's whole source, so the density and
# the noise are worked out by hand below.

import math
import os
import random
import subprocess
import sys
from statistics import NormalDist

import pytest

from lustrum.comparator import spice
from spice import ROOT, STAND_IN, fake

sys.path.insert(0, str(ROOT / "benches"))
import noise_source  # noqa: E402
import probit  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
SCRIPT = ROOT / "benches" / "probit.py"
FAKE = ROOT / "tests" / "cases" / "noise_comparator.spice"
DECISIONS = 160
FIGURES = ("noise_density_nv", "noise_static_ratio", "noise_trip_mv")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def synthetic(per_level, sigma, mean, seed, levels=(-0.6, -0.3, 0.0, 0.3, 0.6)):
    draw = random.Random(seed)
    return [(level, level + draw.gauss(0, sigma) > mean)
            for level in levels for _ in range(per_level)]


def log_of(decisions):
    words = {True: "high", False: "low", None: "undecided"}
    return "\n".join(f"noise decision {index} input {value!r} mV {words[high]}"
                     for index, (value, high) in enumerate(decisions))


def post(folder, count=DECISIONS, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), str(count)], capture_output=True,
                            text=True, env=environment, timeout=60)
    return result.returncode, spice.figures(result.stdout), result.stderr


def bench(folder, library=STAND_IN, **values):
    """Figures of the deck and of the fit, on the behavioural comparator."""
    found = spice.run(DECK, folder, cells=[fake(FAKE, **values)], library=library)
    # signoff leaves the deck's output in run.log
    log = (folder / "run.out").read_text()
    (folder / "run.log").write_text(log)
    return found, log, post(folder)


# ==============================================================================
# Fit
# ==============================================================================

def test_known_sigma_is_recovered_from_synthetic_decisions():
    mean, sigma, error = probit.fit(synthetic(400, 0.4, -0.1, seed=3))
    assert abs(sigma - 0.4) < 3 * error and error < 0.02
    assert mean == pytest.approx(-0.1, abs=0.03)


def test_two_inputs_are_fitted_as_by_hand():
    # 16 of 100 high at -1 mV and 84 of 100 at +1 mV put the trip point at
    # zero and sigma at 1 / z(0.84)
    decisions = [(-1.0, index < 16) for index in range(100)]
    decisions += [(1.0, index < 84) for index in range(100)]
    mean, sigma, _ = probit.fit(decisions)
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert sigma == pytest.approx(1 / NormalDist().inv_cdf(0.84), rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_order_of_the_decisions_does_not_change_the_fit(reverse):
    decisions = synthetic(32, 0.5, 0.1, seed=5)
    first = probit.fit(decisions)
    again = probit.fit(list(reversed(decisions)) if reverse else decisions[1::2] + decisions[::2])
    assert again == pytest.approx(first, rel=1e-9)


@pytest.mark.parametrize("high", [True, False])
def test_every_decision_the_same_way_fails(high):
    decisions = [(level, high) for level in (-0.6, 0.0, 0.6) for _ in range(10)]
    with pytest.raises(probit.FitError, match="same way"):
        probit.fit(decisions)


def test_decisions_that_separate_completely_fail():
    decisions = [(-0.3, False), (-0.3, False), (0.3, True), (0.3, True)]
    with pytest.raises(probit.FitError, match="no spread"):
        probit.fit(decisions)


def test_a_swapped_sense_fails():
    with pytest.raises(probit.FitError, match="swapped"):
        probit.fit([(-0.3, True), (-0.3, True), (0.3, False), (0.3, False)])
    flipped = [(value, not high) for value, high in synthetic(32, 0.5, 0.0, seed=7)]
    with pytest.raises(probit.FitError, match="swapped"):
        probit.fit(flipped)


# ==============================================================================
# Reading
# ==============================================================================

def test_log_is_read_in_order():
    decisions = synthetic(2, 0.5, 0.0, seed=1)
    text = "noise: other line\n" + log_of(decisions) + "\nnoise_density_nv = 11\n"
    assert probit.read(text) == decisions


@pytest.mark.parametrize("line", ["noise decision 0 input abc mV high",
                                  "noise decision 0 input 0.1 mV maybe",
                                  "noise decision 0 input nan mV high",
                                  "noise decision input 0.1 mV high"])
def test_garbled_line_fails(line):
    with pytest.raises(probit.FitError):
        probit.read(line)


def test_repeated_or_missing_decision_fails():
    with pytest.raises(probit.FitError, match="twice"):
        probit.read("noise decision 0 input 0.1 mV high\nnoise decision 0 input 0.2 mV low")
    with pytest.raises(probit.FitError, match="decision 1 is missing"):
        probit.read("noise decision 0 input 0.1 mV high\nnoise decision 2 input 0.2 mV low")


def test_script_prints_the_fit(tmp_path):
    decisions = synthetic(32, 0.5, 0.0, seed=2)
    (tmp_path / "run.log").write_text(log_of(decisions))
    code, found, _ = post(tmp_path)
    assert code == 0
    assert spice.figure(found, "noise_mv") == pytest.approx(probit.fit(decisions)[1])


def test_script_leaves_undecided_decisions_out_and_counts_them(tmp_path):
    decisions = synthetic(32, 0.5, 0.0, seed=2)
    marked = list(decisions)
    marked[3] = (marked[3][0], None)
    marked[90] = (marked[90][0], None)
    (tmp_path / "run.log").write_text(log_of(marked))
    code, found, _ = post(tmp_path)
    assert code == 0
    assert spice.figure(found, "noise_undecided") == 2
    kept = [decision for index, decision in enumerate(decisions) if index not in (3, 90)]
    assert spice.figure(found, "noise_mv") == pytest.approx(probit.fit(kept)[1], rel=1e-5)
    with pytest.raises(probit.FitError, match="undecided"):
        probit.fit(marked)


def test_script_without_every_decision_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_of(synthetic(32, 0.5, 0.0, seed=2)))
    code, found, error = post(tmp_path, count=DECISIONS + 1)
    assert code == 1 and found == [] and "161 expected" in error


def test_script_without_its_log_or_folder_fails(tmp_path):
    code, found, error = post(tmp_path)
    assert code == 1 and found == [] and "no " in error
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, found, error = post(tmp_path, environment=environment)
    assert code == 1 and found == [] and "SIGNOFF_DIR" in error


# ==============================================================================
# Tones
# ==============================================================================

def test_committed_tones_are_what_the_generator_writes():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_source.py"),
                             "--check"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_tones_carry_the_power_of_white_noise_to_10_ghz():
    generator = random.Random(noise_source.SEED)
    tones = noise_source.tones(generator)
    for band, (frequency, _) in enumerate(tones):
        assert band * noise_source.BAND <= frequency < (band + 1) * noise_source.BAND
    # each tone of amplitude sqrt(2 B) carries B V^2 of a 1 V^2/Hz density
    power = len(tones) * (2 * noise_source.BAND) / 2
    assert power == pytest.approx(10e9)
    levels = noise_source.sequence(generator)
    assert len(levels) == DECISIONS
    assert all(levels.count(level) == DECISIONS // 5 for level in noise_source.LEVELS)


def test_levels_change_in_the_reset_phase():
    corners = noise_source.pwl([0, 1, 2])
    assert [level for _, level in corners] == [0, 0, 1, 1, 2]
    # the clock falls 3.2 ns into each 5 ns cycle and rises again at 5.2 ns
    assert [time for time, _ in corners] == pytest.approx([0, 4.2e-9, 4.22e-9, 9.2e-9, 9.22e-9])


# ==============================================================================
# Deck on the behavioural comparator
# ==============================================================================

@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    # on the kit's models, as signoff runs the deck
    return bench(tmp_path_factory.mktemp("noise"), library=None, trip=0.2)


def test_density_is_the_resistors_thermal_noise_over_gm(planted):
    found, _, _ = planted
    hand = 1e9 * math.sqrt(8 * BOLTZMANN * KELVIN / 1e3) / 1e-3
    assert spice.figure(found, "noise_density_nv") == pytest.approx(hand, rel=0.01)


def test_static_rms_meets_the_noise_integral(planted):
    found, _, _ = planted
    assert spice.figure(found, "noise_static_ratio") == pytest.approx(1.0, abs=0.03)


def test_bisection_finds_the_planted_trip_point(planted):
    found, _, _ = planted
    assert spice.figure(found, "noise_trip_mv") == pytest.approx(0.2, abs=0.04)


def test_fit_recovers_the_rms_of_the_source(planted):
    # every decision sees the whole source, density times sqrt(10 GHz)
    _, log, (code, found, _) = planted
    assert code == 0
    assert len(probit.read(log)) == DECISIONS
    assert spice.figure(found, "noise_undecided") == 0
    hand = 1e3 * math.sqrt(8 * BOLTZMANN * KELVIN / 1e3) / 1e-3 * math.sqrt(10e9)
    sigma = spice.figure(found, "noise_mv")
    error = spice.figure(found, "noise_se_mv")
    assert abs(sigma - hand) < 2.5 * error and error < 0.25 * hand
    assert spice.figure(found, "noise_fit_trip_mv") == pytest.approx(0.2, abs=2 * error)


@pytest.mark.parametrize("tgain", [1.12, 0.89])
def test_static_rms_just_past_10_percent_prints_nothing(tmp_path, tgain):
    found, log, (code, fitted, _) = bench(tmp_path, tgain=tgain)
    assert "misses the .noise integral" in log
    assert found == [] and "noise decision" not in log
    assert code == 1 and fitted == []


def test_window_end_that_does_not_decide_prints_nothing(tmp_path):
    found, log, (code, _, _) = bench(tmp_path, trip=6)
    assert "does not decide its own way" in log
    assert found == [] and "noise decision" not in log and code == 1


def test_more_than_8_undecided_decisions_print_nothing(tmp_path):
    # about one decision in ten lies within 0.1 mV of the trip point
    found, log, (code, _, _) = bench(tmp_path, dead=0.1)
    assert "of the 160 decisions have not resolved" in log
    assert found == [] and "noise decision" not in log and code == 1

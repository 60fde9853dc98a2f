# ==============================================================================
# test_array_bench.py    Step arithmetic and the array deck
# ==============================================================================

import subprocess
import sys

import pytest

from spice import ROOT, STAND_IN, run_deck, schematic

sys.path.insert(0, str(ROOT / "benches"))
import array_steps  # noqa: E402

DECK = ROOT / "benches" / "array.sp"
SCRIPT = ROOT / "benches" / "array_steps.py"
SHORT_MSB = (ROOT / "tests" / "cases" / "switcharray_pmos_6bit_short_msb.spice").read_text()


def log_of(name, values):
    return "\n".join(f"array {name} code {code} siemens {value!r}" for code, value in enumerate(values))


def one_wide_step(extra):
    """Eight codes with the step from 3 to 4 wider by `extra` units."""
    return [float(code) + (extra if code >= 4 else 0.0) for code in range(8)]


# arithmetic

def test_equal_steps_have_no_error():
    error, _ = array_steps.largest_step_error(dict(enumerate(one_wide_step(0.0))), 8)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_step_just_past_half_an_lsb():
    # by hand, an extra d on one step of seven gives 6 d / (7 + d)
    error, code = array_steps.largest_step_error(dict(enumerate(one_wide_step(0.64))), 8)
    assert error == pytest.approx(6 * 0.64 / 7.64)
    assert error > 0.5 and code == 3
    error, _ = array_steps.largest_step_error(dict(enumerate(one_wide_step(0.63))), 8)
    assert error < 0.5


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_unequal_steps_wins_in_either_order(reverse):
    values = [0.0, 1.0, 2.8, 3.8, 4.8, 5.8, 6.2, 7.0]
    if reverse:
        values = [values[-1] - value for value in reversed(values)]
    error, code = array_steps.largest_step_error(dict(enumerate(values)), 8)
    assert error == pytest.approx(0.8)
    assert code == (5 if reverse else 1)


def test_largest_step_at_the_last_code():
    # the same extra of 0.64 as above, on the step from 6 to 7
    values = [float(code) + (0.64 if code == 7 else 0.0) for code in range(8)]
    error, code = array_steps.largest_step_error(dict(enumerate(values)), 8)
    assert error == pytest.approx(6 * 0.64 / 7.64)
    assert code == 6


@pytest.mark.parametrize("values", [[1e-3, 3.5e-3], [3.5e-3, 1e-3]])
def test_two_codes_have_one_step_and_no_error(values):
    # With two codes the one step is also the LSB, so its error is 0 at code
    # 0 whatever the two conductances are.
    assert array_steps.largest_step_error(dict(enumerate(values)), 2) == (0.0, 0)


def test_falling_conductance_reads_like_rising():
    rising = [0.0, 1.0, 2.3, 3.0]
    falling = [3.0 - value for value in rising]
    assert array_steps.largest_step_error(dict(enumerate(rising)), 4)[0] == pytest.approx(
        array_steps.largest_step_error(dict(enumerate(falling)), 4)[0])


# inputs that must fail

def test_missing_code_fails():
    values = dict(enumerate(one_wide_step(0.0)))
    del values[5]
    with pytest.raises(array_steps.StepError, match="missing code 5"):
        array_steps.largest_step_error(values, 8)


def test_extra_code_fails():
    values = dict(enumerate(one_wide_step(0.0)))
    values[8] = 9.0
    with pytest.raises(array_steps.StepError, match="code 8 beyond"):
        array_steps.largest_step_error(values, 8)


def test_flat_array_fails():
    with pytest.raises(array_steps.StepError, match="no LSB"):
        array_steps.largest_step_error({0: 1.0, 1: 2.0, 2: 1.0}, 3)
    with pytest.raises(array_steps.StepError, match="no LSB"):
        array_steps.largest_step_error({0: 1.0, 1: 1.0}, 2)


def test_repeated_and_garbled_lines_fail():
    with pytest.raises(array_steps.StepError, match="printed twice"):
        array_steps.read("array a code 1 siemens 1e-3\narray a code 1 siemens 2e-3\n")
    with pytest.raises(array_steps.StepError, match="unparsed line"):
        array_steps.read("array a code 1 siemens nan\n")
    with pytest.raises(array_steps.StepError, match="unparsed line"):
        array_steps.read("array a code siemens 1e-3\n")


def run_script(folder, text, *names, environment=True):
    (folder / "run.log").write_text(text)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)} if environment else {"PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT), *names], env=env,
                          capture_output=True, text=True)


def test_script_prints_one_figure_per_array(tmp_path):
    text = log_of("a", one_wide_step(0.64)) + "\n" + log_of("b", one_wide_step(0.0))
    result = run_script(tmp_path, text, "a:8", "b:8")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("dnl_lsb = ")]
    assert len(figures) == 2
    assert float(figures[0].split("=")[1]) == pytest.approx(6 * 0.64 / 7.64, rel=1e-5)


@pytest.mark.parametrize("name, values, code, error", [
    ("last", [float(code) + (0.64 if code == 7 else 0.0) for code in range(8)], 6,
     6 * 0.64 / 7.64),
    ("pair", [1e-3, 3.5e-3], 0, 0.0),
])
def test_script_at_the_last_step_and_on_two_codes(tmp_path, name, values, code, error):
    result = run_script(tmp_path, log_of(name, values), f"{name}:{len(values)}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{name}: largest step error at code {code} to {code + 1}",
        f"dnl_lsb = {error:.6g}",
    ]


@pytest.mark.parametrize("text, names, message", [
    ("", ["a:8"], "a: no conductance printed"),
    ("array a code 0 siemens 1\narray a code 1 siemens 2\n", ["a:8"], "missing code 2"),
    ("array a code 0 siemens 1\narray a code x siemens 2\n", ["a:2"], "unparsed line"),
    ("array a code 0 siemens 1\narray a code 1 siemens 2\n", [], "no array named"),
    ("array a code 0 siemens 1\narray a code 1 siemens 2\n", ["a"], "expected NAME:CODES"),
    ("array a code 0 siemens 1\n", ["a:1"], "at least 2 codes"),
])
def test_script_fails_without_a_figure(tmp_path, text, names, message):
    result = run_script(tmp_path, text, *names)
    assert result.returncode == 1
    assert message in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_script_needs_its_folder(tmp_path):
    result = run_script(tmp_path, log_of("a", one_wide_step(0.0)), "a:8", environment=False)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# deck on schematics

def deck_figure(folder, pmos_netlist, library=None):
    code, _, log = run_deck(DECK, [pmos_netlist, schematic("switcharray_nmos_3bit")], folder,
                            library=library)
    assert code == 0 and "Error" not in log, log
    arrays = array_steps.read(log)
    pmos = array_steps.largest_step_error(arrays["switcharray_pmos_6bit"], 64)
    nmos = array_steps.largest_step_error(arrays["switcharray_nmos_3bit"], 8)
    return pmos, nmos


def test_drawn_arrays_have_equal_steps(tmp_path):
    (pmos_error, _), (nmos_error, _) = deck_figure(tmp_path, schematic("switcharray_pmos_6bit"))
    assert pmos_error < 0.01 and nmos_error < 0.01


def test_short_msb_reads_one_lsb_at_mid_code(tmp_path):
    # On the level-1 stand-in every unit in triode has the same conductance,
    # so the missing unit is exactly 1 LSB by hand, as on the kit's models.
    (pmos_error, code), (nmos_error, _) = deck_figure(tmp_path, SHORT_MSB, library=STAND_IN)
    assert pmos_error == pytest.approx(1.0, abs=0.005)
    assert code == 31
    assert nmos_error < 0.01

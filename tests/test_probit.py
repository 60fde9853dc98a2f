# ==============================================================================
# test_probit.py    Probit fit on decisions with no fittable spread
# ==============================================================================

import os
import subprocess
import sys

import pytest

from lustrum.comparator import spice
from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import probit  # noqa: E402

SCRIPT = ROOT / "benches" / "probit.py"

# Before the fit refused a single input, the first two sets printed a
# noise_mv of 1.0 (the fallback spread) with a standard error above 1e6, and
# the third, of the deck's 160 decisions, printed 2.4e-15.
ONE_INPUT = {
    "four":  (-0.9, 2, 4),
    "sixty": (1.15, 34, 64),
    "deck":  (-0.85, 97, 160),
}


def one_input(value, highs, count):
    return [(value, index < highs) for index in range(count)]


def log_of(decisions):
    words = {True: "high", False: "low"}
    return "\n".join(f"noise decision {index} input {value!r} mV {words[high]}"
                     for index, (value, high) in enumerate(decisions))


@pytest.mark.parametrize("value, highs, count", list(ONE_INPUT.values()), ids=list(ONE_INPUT))
def test_decisions_at_one_input_fail(value, highs, count):
    with pytest.raises(probit.FitError, match="one input"):
        probit.fit(one_input(value, highs, count))


@pytest.mark.parametrize("value, highs, count", list(ONE_INPUT.values()), ids=list(ONE_INPUT))
def test_script_on_decisions_at_one_input_prints_no_figure(value, highs, count, tmp_path):
    (tmp_path / "run.log").write_text(log_of(one_input(value, highs, count)))
    result = subprocess.run([sys.executable, str(SCRIPT), str(count)], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            timeout=60)
    assert result.returncode == 1
    assert spice.figures(result.stdout) == []
    assert "noise_mv" not in result.stdout
    assert "one input" in result.stderr

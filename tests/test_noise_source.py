# ==============================================================================
# test_noise_source.py    Arguments and exit status of the tone writer
# ==============================================================================

import shutil
import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise_source  # noqa: E402

SCRIPT = ROOT / "benches" / "noise_source.py"
COMMITTED = ROOT / "benches" / "noise_source.sp"


def copied(folder):
    """The script copied into `folder`, where it writes its tones beside itself."""
    copy = folder / SCRIPT.name
    shutil.copy(SCRIPT, copy)
    return copy


def run(script, arguments):
    return subprocess.run([sys.executable, str(script)] + arguments, capture_output=True,
                          text=True, timeout=60)


def test_copy_writes_the_tones_beside_itself(tmp_path):
    result = run(copied(tmp_path), [])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / COMMITTED.name).read_text() == noise_source.text()


@pytest.mark.parametrize("arguments", [["--chek"], ["check"], [""], ["--check", "--check"],
                                       ["--check", "1"]],
                         ids=["misspelt", "no_dashes", "empty", "repeated", "extra"])
def test_bad_argument_fails_and_writes_nothing(arguments, tmp_path):
    before = COMMITTED.read_bytes()
    result = run(copied(tmp_path), arguments)
    assert result.returncode == 2
    assert "usage" in result.stderr and result.stdout == ""
    assert not (tmp_path / COMMITTED.name).exists()
    assert COMMITTED.read_bytes() == before


# --check without the file, or with another text in it

def test_check_without_the_file_fails(tmp_path):
    result = run(copied(tmp_path), ["--check"])
    assert result.returncode == 1
    assert "differs" in result.stderr
    assert not (tmp_path / COMMITTED.name).exists()


def test_check_of_an_edited_file_fails(tmp_path):
    script = copied(tmp_path)
    edited = noise_source.text().replace("VLADDER", "VSTEPS")
    (tmp_path / COMMITTED.name).write_text(edited)
    result = run(script, ["--check"])
    assert result.returncode == 1
    assert (tmp_path / COMMITTED.name).read_text() == edited

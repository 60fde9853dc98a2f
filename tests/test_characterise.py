# ==============================================================================
# test_characterise.py    CSV of the printed characterisation figures
# ==============================================================================

import csv
import io

import pytest

from lustrum import characterise
from spice import ROOT

CASE = ROOT / "tests" / "cases" / "characterise_offset.txt"


def table(capsys, *paths, bench="offset"):
    status = characterise.main([bench, *map(str, paths)])
    captured = capsys.readouterr()
    return status, list(csv.DictReader(io.StringIO(captured.out))), captured.err


def garbled(tmp_path, line):
    path = tmp_path / "printed.txt"
    path.write_text(CASE.read_text() + line + "\n")
    return path


def test_every_figure_of_every_point_is_a_row(capsys):
    status, rows, _ = table(capsys, CASE)
    assert status == 0
    figures = [(row["corner"], row["temp"], row["figure"], row["value"]) for row in rows
               if row["figure"]]
    assert figures == [
        ("tt", "-40.0", "offset_mv", "-0.12094"), ("tt", "-40.0", "ramp_offset_mv", "-0.11844"),
        ("tt", "-40.0", "ramp_band_mv", "0.2"),
        ("tt", "27.0", "offset_mv", "-0.16978"), ("tt", "27.0", "ramp_offset_mv", "-0.16728"),
        ("tt", "27.0", "ramp_band_mv", "0.3"),
        ("ff", "27.0", "offset_mv", "-0.21862"), ("ff", "27.0", "ramp_offset_mv", "-0.24112"),
        ("ff", "27.0", "ramp_band_mv", "0.05"),
    ]
    assert {row["bench"] for row in rows} == {"offset"}
    assert {row["conditions"] for row in rows if row["corner"] == "ff"} == {"temp=27.0 vdd=1.2"}


def test_a_point_without_a_figure_is_a_row_of_its_own_and_named(capsys):
    status, rows, err = table(capsys, CASE)
    assert status == 0
    missing = [row for row in rows if not row["figure"]]
    assert [(row["corner"], row["temp"], row["value"]) for row in missing] == [("tt", "125.0", "")]
    assert missing[0]["note"] == "no line 'name = number' was printed"
    assert err.splitlines() == ["offset: no figure at tt temp=125.0 vdd=1.2"]


def test_files_are_read_in_order(capsys, tmp_path):
    second = tmp_path / "second.txt"
    second.write_text("offset sf temp=-40.0 vdd=1.2: offset_mv=1.5, ramp_offset_mv=1.25, "
                      "ramp_band_mv=0.1\n")
    for paths, first in (((CASE, second), "tt"), ((second, CASE), "sf")):
        status, rows, _ = table(capsys, *paths)
        assert status == 0
        assert rows[0]["corner"] == first
        assert len(rows) == 13


@pytest.mark.parametrize("line", [
    "offset ss temp=27.0 vdd=1.2: offset_mv=1.2.3, ramp_offset_mv=0.1, ramp_band_mv=0.1",
    "offset ss temp=27.0 vdd=1.2: offset_mv=-0.2, ramp_offset_mv=",
    "offset ss temp=27.0 vdd=1.2: offset_mv=abc",
    "offset ss temp=27.0 vdd=1.2",
    "SIGNOFF ERROR: at.temp takes numbers",
    "trim ss temp=27.0 vdd=1.2: reach_mv=20.0",
    "offset tt temp=27.0 vdd=1.2: offset_mv=-0.16978, ramp_offset_mv=-0.16728, ramp_band_mv=0.3",
], ids=["two points", "no value", "word", "no colon", "other output", "other bench", "repeated"])
def test_a_garbled_or_foreign_line_fails(capsys, tmp_path, line):
    status, rows, err = table(capsys, garbled(tmp_path, line))
    assert status == 2
    assert rows == []
    assert err.startswith("error: line 9 ")


def test_a_missing_file_fails(capsys, tmp_path):
    status, rows, err = table(capsys, CASE, tmp_path / "absent.txt")
    assert status == 2 and rows == []
    assert "is not a file" in err


def test_a_file_without_a_point_fails(capsys, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("Not a sign-off. Schematic of comparator; runs in build\n")
    status, rows, err = table(capsys, path)
    assert status == 2 and rows == []
    assert "no point of offset" in err


def test_no_arguments_fail(capsys):
    assert characterise.main(["offset"]) == 2
    assert "usage" in capsys.readouterr().err

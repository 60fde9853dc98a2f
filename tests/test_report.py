# ==============================================================================
# test_report.py    Check records and the report file
# ==============================================================================

import dataclasses
import json
import math

import pytest

from lustrum.comparator.report import Check, plain, write_report


@pytest.mark.parametrize("kind, value, met", [
    ("max", 1.3301, False),
    ("max", 1.3299, True),
    ("max", 1.33,   True),
    ("min", 1.3299, False),
    ("min", 1.3301, True),
    ("min", 1.33,   True),
])
def test_check_bound(kind, value, met):
    assert Check("step", value, 1.33, kind, "mV").met is met


@pytest.mark.parametrize("value", [float("nan"), None, math.inf, -math.inf, True])
@pytest.mark.parametrize("kind", ["max", "min"])
def test_check_without_a_finite_value_is_unmet(kind, value):
    assert not Check("step", value, 1.33, kind, "mV").met


@pytest.mark.parametrize("kind", ["max", "min"])
def test_check_without_a_finite_bound_is_unmet(kind):
    assert not Check("offset range above zero", 3.5, float("nan"), kind, "mV").met


def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="kind"):
        Check("step", 1.0, 1.33, "below", "mV")


@pytest.mark.parametrize("name, value", [
    ("name", "area estimate"), ("value", 17.0), ("bound", 25.0), ("kind", "max"), ("unit", "V"),
    ("note", "least at tt, 27 C"), ("margin", 2.0),
])
def test_a_check_cannot_be_changed_once_made(name, value):
    check = Check("least reach", 20.0, 18.0, "min", "mV")
    with pytest.raises(dataclasses.FrozenInstanceError):
        setattr(check, name, value)
    with pytest.raises(dataclasses.FrozenInstanceError):
        delattr(check, name)
    assert check == Check("least reach", 20.0, 18.0, "min", "mV") and check.met


def test_report_keeps_unmet_checks(tmp_path):
    checks = [
        Check("least reach", 20.0, 18.0, "min", "mV"),
        Check("area estimate", 2100.0, 2000.0, "max", "um2"),
        Check("delay at ss, -40 C", float("nan"), 1.3, "max", "ns", note="no trip point"),
    ]
    path = tmp_path / "build" / "sizing.json"
    problems = {"delay ss -40 63": "no trip point at code 63 from trim ss -40"}
    assert write_report(path, {"unit_w": 0.42}, checks, {"lsb_mv": 37.5, "x": math.nan},
                        problems) == 2

    report = json.loads(path.read_text())
    assert report["sizes"] == {"unit_w": 0.42}
    assert report["figures"] == {"lsb_mv": 37.5, "x": None}
    assert [check["met"] for check in report["checks"]] == [True, False, False]
    assert report["checks"][2]["value"] is None
    assert report["checks"][2]["note"] == "no trip point"
    assert report["problems"] == problems


def test_plain_turns_keys_to_text_and_nan_to_null():
    assert plain({1: [math.inf, 2.0], "a": (math.nan,)}) == {"1": [None, 2.0], "a": [None]}

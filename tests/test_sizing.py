# ==============================================================================
# test_sizing.py    Paper equations, check records and the report
# ==============================================================================

import json
import math

import pytest

from lustrum.comparator import pelgrom, sizing
from lustrum.comparator.sizing import Check

NFET = "sky130_fd_pr__nfet_01v8_lvt"


# paper equations

def test_lsb():
    assert sizing.lsb_mv() == pytest.approx(37.5)


def test_denob():
    lsb = sizing.lsb_mv()
    assert sizing.denob(lsb / math.sqrt(12), lsb) == pytest.approx(0.5)
    assert sizing.denob(0.0, lsb) == 0.0


def test_switched_energy():
    assert sizing.energy_fj(100, 1.2) == pytest.approx(144.0)


def test_leakage_energy():
    # 1.2 V x 1 uA x exp(-1) / 250 MHz = 1.766e-15 J
    leakage = sizing.energy_fj(0, 1.2, leak_ua=1.0, vt=0.044, swing_mv=44, fclk_hz=250e6)
    assert leakage == pytest.approx(1.766, abs=1e-3)
    assert sizing.energy_fj(100, 1.2, 1.0, 0.044, 44, 250e6) == pytest.approx(144 + leakage)


def test_fom():
    # 144 fJ at half a bit of loss is 144 x sqrt(2)
    assert sizing.fom_fj(144.0, 0.5) == pytest.approx(203.65, abs=0.01)
    assert sizing.fom_fj(100.0, 0.0) == 100.0


@pytest.mark.parametrize("call, name", [
    (lambda: sizing.energy_fj(-1, 1.2), "cap_ff"),
    (lambda: sizing.energy_fj(100, 0), "vdd"),
    (lambda: sizing.energy_fj(100, 1.2, swing_mv=0), "swing_mv"),
    (lambda: sizing.energy_fj(100, 1.2, fclk_hz=-250e6), "fclk_hz"),
    (lambda: sizing.energy_fj(100, float("nan")), "vdd"),
    (lambda: sizing.denob(1.0, 0), "lsb_mv"),
    (lambda: sizing.lsb_mv(0), "bits"),
    (lambda: sizing.offset_sigma_mv(7.0, 0, 1), "w"),
    (lambda: Check("step", 1.0, 1.33, "below", "mV"), "kind"),
])
def test_bad_arguments_raise(call, name):
    with pytest.raises(ValueError, match=name):
        call()


# mismatch

def test_offset_sigma_from_committed_fit():
    a_vt = pelgrom.read()[NFET].a_vt_mv_um
    assert sizing.offset_sigma_mv(a_vt, 4.0, 1.0) == pytest.approx(a_vt / 2)


# checks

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


@pytest.mark.parametrize("value", [float("nan"), None, math.inf, -math.inf])
@pytest.mark.parametrize("kind", ["max", "min"])
def test_check_without_a_finite_value_is_unmet(kind, value):
    assert not Check("step", value, 1.33, kind, "mV").met


# report

def test_report_keeps_unmet_checks(tmp_path):
    checks = [
        Check("trim_step", 1.2, 1.33, "max", "mV"),
        Check("reach_ratio", 3.1, 2.8, "max", ""),
        Check("discharge", float("nan"), 10.0, "max", "ns", note="did not converge"),
    ]
    path = tmp_path / "build" / "sizing.json"
    assert sizing.write_report(path, {"unit_w": 0.42}, checks, {"lsb_mv": 37.5}) == 2

    report = json.loads(path.read_text())
    assert report["sizes"] == {"unit_w": 0.42}
    assert report["figures"] == {"lsb_mv": 37.5}
    assert [check["met"] for check in report["checks"]] == [True, False, False]
    assert report["checks"][2]["value"] is None
    assert report["checks"][2]["note"] == "did not converge"

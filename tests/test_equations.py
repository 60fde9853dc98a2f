# ==============================================================================
# test_equations.py    Paper equations and the mismatch helper
# ==============================================================================

import math

import pytest

from lustrum.comparator import equations, pelgrom

NFET = "sky130_fd_pr__nfet_01v8_lvt"


# paper equations

def test_lsb():
    assert equations.lsb_mv() == pytest.approx(37.5)


def test_denob():
    lsb = equations.lsb_mv()
    assert equations.denob(lsb / math.sqrt(12), lsb) == pytest.approx(0.5)
    assert equations.denob(0.0, lsb) == 0.0


def test_switched_energy():
    assert equations.energy_fj(100, 1.2) == pytest.approx(144.0)


def test_leakage_energy():
    # 1.2 V x 1 uA x exp(-1) / 250 MHz = 1.766e-15 J
    leakage = equations.energy_fj(0, 1.2, leak_ua=1.0, vt=0.044, swing_mv=44, fclk_hz=250e6)
    assert leakage == pytest.approx(1.766, abs=1e-3)
    assert equations.energy_fj(100, 1.2, 1.0, 0.044, 44, 250e6) == pytest.approx(144 + leakage)


def test_fom():
    # 144 fJ at half a bit of loss is 144 x sqrt(2)
    assert equations.fom_fj(144.0, 0.5) == pytest.approx(203.65, abs=0.01)
    assert equations.fom_fj(100.0, 0.0) == 100.0


@pytest.mark.parametrize("call, name", [
    (lambda: equations.energy_fj(-1, 1.2), "cap_ff"),
    (lambda: equations.energy_fj(100, 0), "vdd"),
    (lambda: equations.energy_fj(100, 1.2, swing_mv=0), "swing_mv"),
    (lambda: equations.energy_fj(100, 1.2, fclk_hz=-250e6), "fclk_hz"),
    (lambda: equations.energy_fj(100, float("nan")), "vdd"),
    (lambda: equations.energy_fj(100, 1.2, vt=True), "vt"),
    (lambda: equations.denob(1.0, 0), "lsb_mv"),
    (lambda: equations.denob("1.0", 37.5), "sigma_mv"),
    (lambda: equations.lsb_mv(0), "bits"),
    (lambda: equations.fom_fj(math.inf, 0.5), "ec_fj"),
    (lambda: equations.offset_sigma_mv(7.0, 0, 1), "w"),
])
def test_bad_arguments_raise(call, name):
    with pytest.raises(ValueError, match=name):
        call()


# mismatch

def test_offset_sigma_from_committed_fit():
    a_vt = pelgrom.read()[NFET].a_vt_mv_um
    assert equations.offset_sigma_mv(a_vt, 4.0, 1.0) == pytest.approx(a_vt / 2)

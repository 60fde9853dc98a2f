# ==============================================================================
# test_pelgrom.py    Pelgrom fit, fit file and a pair cross-check
# ==============================================================================

import math

import numpy as np
import pytest

from lustrum.comparator import pelgrom, spice
from lustrum.comparator.pelgrom import PelgromError, Point

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
SIZES = [(0.42, 0.35), (1.0, 0.5), (1.0, 1.0), (4.0, 1.0)]


def exact(a_vt, factor=1.0):
    """Single-device sigmas that lie on A_VT exactly, times `factor`."""
    return [Point(w, l, factor * a_vt / math.sqrt(2 * w * l), 200) for w, l in SIZES]


# fit

def test_exact_sigmas_fit_back():
    a_vt, worst = pelgrom.fit(exact(5.0))
    assert a_vt == pytest.approx(5.0)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_pair_sigma_read_as_single_does_not_fit_back():
    a_vt, _ = pelgrom.fit(exact(5.0, factor=math.sqrt(2)))
    assert a_vt == pytest.approx(5.0 * math.sqrt(2))
    a_vt, _ = pelgrom.fit(exact(5.0, factor=1 / math.sqrt(2)))
    assert a_vt == pytest.approx(5.0 / math.sqrt(2))


def test_two_points_by_hand():
    # x = 1 and 0.5, y = 5 and 3 mV, so A = (5 + 1.5) / (1 + 0.25) = 5.2
    points = [Point(1.0, 1.0, 5 / math.sqrt(2), 200), Point(2.0, 2.0, 3 / math.sqrt(2), 200)]
    a_vt, worst = pelgrom.fit(points)
    assert a_vt == pytest.approx(5.2)
    assert worst == pytest.approx(0.4 / 2.6)


def test_sigma_pair():
    assert pelgrom.sigma_pair_mv(5, 1, 1) == 5
    assert pelgrom.sigma_pair_mv(5, 4, 1) == pytest.approx(2.5)


@pytest.mark.parametrize("points", [
    [],
    [Point(1.0, 1.0, float("nan"), 200)],
    [Point(1.0, 1.0, 0.0, 200)],
    [Point(0.0, 1.0, 5.0, 200)],
])
def test_bad_points_raise(points):
    with pytest.raises(PelgromError):
        pelgrom.fit(points)


# figures of a run

def figures(count, value=0.5):
    return [("vgs_nfet", value + 1e-3 * (index % 7)) for index in range(count)]


def test_run_figures_give_sigma():
    found = figures(pelgrom.DEVICES)
    values = [value for _, value in found]
    assert pelgrom.sigma_single_mv(found, NFET) == pytest.approx(1e3 * np.std(values, ddof=1))


@pytest.mark.parametrize("found", [
    figures(pelgrom.DEVICES - 1),
    figures(pelgrom.DEVICES, value=float("nan")),
    figures(pelgrom.DEVICES, value=-0.5),
    figures(pelgrom.DEVICES)[:-1] + [("vgs_pfet", 0.5)],
])
def test_short_or_bad_run_raises(found):
    with pytest.raises(PelgromError):
        pelgrom.sigma_single_mv(found, NFET)


# fit file

GOOD = """
[sky130_fd_pr__nfet_01v8_lvt]
a_vt_mv_um     = 7.0
worst_residual = 0.1
points = [{ w = 1.0, l = 0.5, sigma_single_mv = 7.0, samples = 200, seed = 1 }]

[sky130_fd_pr__pfet_01v8_lvt]
a_vt_mv_um     = 12.0
worst_residual = 0.1
points = [{ w = 1.0, l = 0.5, sigma_single_mv = 12.0, samples = 200, seed = 1 }]
"""


def test_reader_takes_a_good_file(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text(GOOD)
    fits = pelgrom.read(path)
    assert fits[NFET].a_vt_mv_um == 7.0 and fits[PFET].points[0].sigma_single_mv == 12.0


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(PelgromError, match="missing"):
        pelgrom.read(tmp_path / "fit.toml")


def test_reader_fails_on_missing_kind(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text(GOOD.split("[sky130_fd_pr__pfet_01v8_lvt]")[0])
    with pytest.raises(PelgromError, match=PFET):
        pelgrom.read(path)


@pytest.mark.parametrize("old, new", [
    ("a_vt_mv_um     = 7.0", 'a_vt_mv_um = "7.0"'),
    ("a_vt_mv_um     = 7.0", "a_vt_mv_um = -7.0"),
    ("a_vt_mv_um     = 7.0", "a_vt_mv_um = nan"),
    ("a_vt_mv_um     = 7.0", "a_vt_mv_um = 7.0.1"),
    ("a_vt_mv_um     = 7.0\n", ""),
    ("sigma_single_mv = 7.0", "sigma_single_mv = 0.0"),
    ("samples = 200, seed = 1 }]\n\n[sky130_fd_pr__pfet", "seed = 1 }]\n\n[sky130_fd_pr__pfet"),
])
def test_reader_fails_on_garbled_value(tmp_path, old, new):
    path = tmp_path / "fit.toml"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(PelgromError):
        pelgrom.read(path)


def test_committed_fit_is_plausible():
    fits = pelgrom.read()
    for kind, found in fits.items():
        assert 2.0 < found.a_vt_mv_um < 30.0, kind
        assert len(found.points) >= 4, kind
        assert all(point.samples >= 200 for point in found.points), kind
        assert pelgrom.fit(found.points) == pytest.approx((found.a_vt_mv_um, found.worst_residual),
                                                          abs=2e-3), kind


# committed fit against the bench constants

def test_committed_points_are_the_bench_points():
    for kind, found in pelgrom.read().items():
        assert [(point.w, point.l, point.seed) for point in found.points] == \
            list(pelgrom.POINTS), kind
        assert all(point.samples == pelgrom.DEVICES for point in found.points), kind


def test_committed_fit_is_at_27_c():
    assert pelgrom.TEMP == 27
    assert f"{pelgrom.CORNER}_mm, 27 C," in pelgrom.FIT.read_text().splitlines()[1]


def test_committed_conditions_are_the_bench_conditions(tmp_path):
    # The file is written again from its own points, so that every condition
    # it records (deck, corner, temperature, supply, current, seeds, devices)
    # is checked against the code. The fitted lines are left to the plausible
    # test above, because a fit of the rounded sigmas can differ in the last digit.
    fitted = ("a_vt_mv_um", "worst_residual")
    path = tmp_path / "fit.toml"
    pelgrom.write({kind: list(found.points) for kind, found in pelgrom.read().items()}, path)
    written, committed = ([line for line in text.splitlines() if not line.startswith(fitted)]
                          for text in (path.read_text(), pelgrom.FIT.read_text()))
    assert written == committed


# second method: pairs

ROW = "\n".join(f"X{unit} vdd pair" for unit in range(10))
BANK = "\n".join(f"X{row} vdd row" for row in range(20))
PAIRS = f"""nfet diode pairs fed equal currents
VDD vdd 0 {{vdd}}
.subckt pair vdd
I1 vdd a {{current}}
I2 vdd b {{current}}
X1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt w={{width}} l={{length}}
X2 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w={{width}} l={{length}}
.ends
.subckt row vdd
{ROW}
.ends
{BANK}
.control
set num_threads=1
op
set row = 0
repeat 20
  set unit = 0
  repeat 10
    let vgs_difference = v(x{{$row}}.x{{$unit}}.a) - v(x{{$row}}.x{{$unit}}.b)
    print vgs_difference
    let next = $unit + 1
    set unit = "$&next"
  end
  let next = $row + 1
  set row = "$&next"
end
.endc
.end
"""


def test_pairs_spread_by_the_pair_coefficient(tmp_path):
    w, l = 1.0, 0.5
    params = {"width": w, "length": l, "current": pelgrom.AMPS_PER_SQUARE * w / l}
    found = spice.run(PAIRS, tmp_path, corner=pelgrom.CORNER, temp=pelgrom.TEMP, vdd=pelgrom.VDD,
                      seed=101, params=params)
    differences = [value for name, value in found if name == "vgs_difference"]
    assert len(differences) == 200
    sigma = 1e3 * np.std(differences, ddof=1)

    # A sample sigma of 200 is good to about 5 %, so 15 % is three of its
    # standard errors and still well short of the sqrt(2) of a mix-up.
    fitted = pelgrom.read()[NFET]
    assert sigma == pytest.approx(pelgrom.sigma_pair_mv(fitted.a_vt_mv_um, w, l), rel=0.15)

# ==============================================================================
# test_budget.py    Offset budget netlists, shares and the pair run
# ==============================================================================

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from lustrum.comparator import budget, pelgrom, schematic, spice
from lustrum.comparator.attempts import FIRST_SIZING
from lustrum.comparator.sizing import SIZES
from spice import DESIGN, ROOT

SWEEP = ROOT / "lustrum" / "comparator" / "decks" / "sweep.sp"
CASE = ROOT / "tests" / "cases" / "budget_more_fingers.toml"
MORE_FINGERS = dict(FIRST_SIZING, **tomllib.loads(CASE.read_text()))
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
FIT = {NFET: pelgrom.Fit(5.0, 0.1, ()), PFET: pelgrom.Fit(8.0, 0.1, ())}

# moved devices by path prefix, their old gate nets, and their count at
# the first sizing and with more fingers
EXPECTED = {
    "pair":      ("xpair/xma",   {"inp"},                                          4,  8),
    "reset":     ("xmreseta",    {"da"},                                           1,  3),
    "precharge": ("xmprea",      {"pa"},                                           5,  7),
    "side_n":    ("xsidea/xmn",  {"clkb"},                                         1,  1),
    "side_p":    ("xsidea/xmp",  {"clkb"},                                         1,  1),
    "latch_n":   ("xnlatch/xma", {"xb"},                                           2,  4),
    "latch_p":   ("xplatch/xma", {"xb"},                                           2,  4),
    "array":     ("xarraya/",    {f"bita_{bit}" for bit in range(6)} | {"low"},   67, 71),
}


def plain_text(sizes):
    return budget.spice_text(schematic.module(sizes, name=budget.TOP))


def moved_gates(sizes, group):
    """Devices whose gate moved, and the added elements, from the flat netlists."""
    plain = budget.flatten(plain_text(sizes))
    shifted = budget.flatten(budget.shifted_netlist(sizes, group))
    assert set(plain) <= set(shifted)
    added = {path: item for path, item in shifted.items() if path not in plain}
    moved = {}
    for path, item in plain.items():
        new = shifted[path]
        if new == item:
            continue
        assert (new.ref, new.params) == (item.ref, item.params)
        assert new.pins[:1] + new.pins[2:] == item.pins[:1] + item.pins[2:]
        moved[path] = (item.pins[1], new.pins[1])
    return moved, added


# ==============================================================================
# Shifted netlists
# ==============================================================================

@pytest.mark.parametrize("group", list(budget.GROUPS))
@pytest.mark.parametrize("sizes, column", [(FIRST_SIZING, 2), (MORE_FINGERS, 3)],
                         ids=["first_sizing", "more_fingers"])
def test_only_the_group_moves(group, sizes, column):
    prefix, gates, *counts = EXPECTED[group]
    moved, added = moved_gates(sizes, group)
    assert len(moved) == counts[column - 2]
    assert all(path.startswith(prefix) for path in moved)
    assert {old for old, _ in moved.values()} == gates

    # one source a gate net, shift above the old net
    assert len(added) == len(gates)
    feeds = {item.pins[0]: (item.pins[1], item.params[0]) for item in added.values()}
    assert all(item.ref == "v" for item in added.values())
    for old, new in moved.values():
        assert feeds[new] == (old, budget.SHIFT_V)


def test_check_names_the_devices_it_moved():
    module, moved = budget.shifted_module(FIRST_SIZING, "precharge")
    found = budget.check_shift(plain_text(FIRST_SIZING), budget.spice_text(module), moved)
    assert found == [f"xmprea{finger}" for finger in range(5)]


def test_unknown_group_raises():
    with pytest.raises(budget.BudgetError, match="tail"):
        budget.shifted_netlist(SIZES, "tail")
    with pytest.raises(budget.BudgetError, match="tail"):
        budget.group_sigma_mv(SIZES, "tail", FIT)


@pytest.mark.parametrize("key", ["reset_w", "array_base", "latch_units"])
def test_missing_size_raises(key):
    sizes = dict(SIZES)
    del sizes[key]
    with pytest.raises(KeyError, match=key):
        budget.shifted_netlist(sizes, "reset")
    # a group's shape reads only its own sizes
    with pytest.raises(KeyError, match=key):
        budget.group_sigma_mv(sizes, "array" if key == "array_base" else "reset", FIT)


def test_group_with_no_devices_raises():
    with pytest.raises(budget.BudgetError, match="no devices"):
        budget.shifted_netlist(dict(SIZES, reset_fingers=0), "reset")


def test_count_other_than_the_sizes_raises(monkeypatch):
    shape = budget.shape
    monkeypatch.setattr(budget, "shape", lambda sizes, group: shape(sizes, group)._replace(fingers=6))
    with pytest.raises(budget.BudgetError, match="found 5 devices"):
        budget.shifted_netlist(FIRST_SIZING, "precharge")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("dc '0.01'", "dc '0.02'"), "not 0.01 V"),
    (lambda text: text.replace("xmresetb0\n+ xb db VSS VSS", "xmresetb0\n+ xb da_shifted VSS VSS"),
     "2 gates moved, 1 expected"),
    (lambda text: text.replace("+ da_shifted da", "+ da_shifted db"), "not fed from da"),
    (lambda text: text.replace("+ w='0.42' l='0.35'", "+ w='0.5' l='0.35'", 1), "parameters"),
    (lambda text: text.replace(".SUBCKT comparator\n", ".SUBCKT other\n"), "no subcircuit comparator"),
    (lambda text: text.replace("+ dc '0.01'", "+ dc '0.01"), "line"),
])
def test_wrong_edit_raises(edit, message):
    # the edits are written against the first sizing's one reset finger a side
    module, moved = budget.shifted_module(FIRST_SIZING, "reset")
    text = budget.spice_text(module)
    garbled = edit(text)
    assert garbled != text
    with pytest.raises(budget.BudgetError, match=message):
        budget.check_shift(plain_text(FIRST_SIZING), garbled, moved)


def test_another_group_edit_raises():
    module, _ = budget.shifted_module(SIZES, "reset")
    _, moved = budget.shifted_module(SIZES, "precharge")
    with pytest.raises(budget.BudgetError, match="gates moved"):
        budget.check_shift(plain_text(SIZES), budget.spice_text(module), moved)


# ==============================================================================
# Sigma and shares
# ==============================================================================

@pytest.mark.parametrize("group, sigma", [
    # 5 / sqrt(4 x 1.0 um x 0.5 um)
    ("pair",    3.5355339),
    # 8 / sqrt(2 x 1.0 um x 0.35 um)
    ("latch_p", 9.5618289),
    # 8 / sqrt((32 + 4) x 0.42 um x 2.0 um), the units on at code 32
    ("array",   1.4547859),
    # 5 / sqrt(1 x 0.42 um x 0.35 um), the side inverter's one nfet
    ("side_n",  13.0410133),
    # 8 / sqrt(1 x 1.0 um x 0.35 um), the side inverter's one pfet
    ("side_p",  13.5224681),
    # 5 / sqrt(1 x 0.42 um x 0.35 um), one reset finger a side
    ("reset",   13.0410133),
    # 8 / sqrt(5 x 2.0 um x 0.35 um)
    ("precharge", 4.2761799),
    # 5 / sqrt(2 x 1.0 um x 0.35 um)
    ("latch_n", 5.9761430),
])
def test_group_sigma(group, sigma):
    assert budget.group_sigma_mv(FIRST_SIZING, group, FIT) == pytest.approx(sigma, rel=1e-6)


@pytest.mark.parametrize("group, sigma", [
    # 8 / sqrt((32 + 8) x 0.42 um x 2.0 um)
    ("array",   1.3801311),
    # The side inverter keeps its one nfet and one pfet when the other groups grow.
    ("side_n",  13.0410133),
    ("side_p",  13.5224681),
    # 5 / sqrt(3 x 0.42 um x 0.35 um)
    ("reset",   7.5292325),
    # 8 / sqrt(7 x 2.0 um x 0.35 um)
    ("precharge", 3.6140316),
    # 5 / sqrt(4 x 1.0 um x 0.35 um)
    ("latch_n", 4.2257713),
])
def test_group_sigma_with_more_fingers(group, sigma):
    assert budget.group_sigma_mv(MORE_FINGERS, group, FIT) == pytest.approx(sigma, rel=1e-6)


def test_fit_without_the_kind_raises():
    with pytest.raises(budget.BudgetError, match=PFET):
        budget.group_sigma_mv(SIZES, "precharge", {NFET: FIT[NFET]})


def made_up_trips(pair_trip, latch_trip, reverse=False):
    trips = {"none": -0.25, **{group: -0.25 for group in budget.GROUPS}}
    trips.update(pair=pair_trip, latch_p=latch_trip)
    return dict(reversed(trips.items())) if reverse else trips


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("pair_trip, latch_trip, pair_share, latch_share, total", [
    # pair -1 mV/mV, latch_p 2 mV/mV: hypot(3.5355, 2 x 9.5618) = 19.4477
    (-10.25, 19.75, 3.5355339, 19.1236577, 19.4477321),
    # pair 2 mV/mV, latch_p -1 mV/mV: hypot(2 x 3.5355, 9.5618) = 11.8924
    (19.75, -10.25, 7.0710678, 9.5618289, 11.8923745),
])
def test_shares_by_hand(reverse, pair_trip, latch_trip, pair_share, latch_share, total):
    found = budget.shares(made_up_trips(pair_trip, latch_trip, reverse), FIRST_SIZING, FIT)
    assert list(found) == list(budget.GROUPS)
    assert found["pair"]["sensitivity"] == pytest.approx((pair_trip + 0.25) / 10)
    assert found["pair"]["share_mv"] == pytest.approx(pair_share, rel=1e-6)
    assert found["latch_p"]["share_mv"] == pytest.approx(latch_share, rel=1e-6)
    others = [found[group]["share_mv"] for group in budget.GROUPS if group not in ("pair", "latch_p")]
    assert others == [0.0] * 6
    assert budget.root_sum_of_squares(found) == pytest.approx(total, rel=1e-6)


@pytest.mark.parametrize("missing", ["none", "pair", "array"])
def test_missing_trip_raises(missing):
    trips = made_up_trips(-10.25, 19.75)
    del trips[missing]
    with pytest.raises(budget.BudgetError, match=missing):
        budget.shares(trips, SIZES, FIT)


@pytest.mark.parametrize("key, value", [("tail", 1.0), ("pair", "fast"), ("pair", True),
                                        ("none", math.inf)])
def test_garbled_trips_raise(key, value):
    trips = dict(made_up_trips(-10.25, 19.75), **{key: value})
    with pytest.raises(budget.BudgetError):
        budget.shares(trips, SIZES, FIT)


@pytest.mark.parametrize("failed", [None, math.nan])
def test_failed_run_gives_nan(failed):
    found = budget.shares(dict(made_up_trips(-10.25, 19.75), reset=failed), FIRST_SIZING, FIT)
    assert math.isnan(found["reset"]["share_mv"])
    assert found["pair"]["share_mv"] == pytest.approx(3.5355339, rel=1e-6)
    assert math.isnan(budget.root_sum_of_squares(found))

    found = budget.shares(dict(made_up_trips(-10.25, 19.75), none=failed), FIRST_SIZING, FIT)
    assert all(math.isnan(share["share_mv"]) for share in found.values())


def test_root_sum_of_squares_without_a_group_raises():
    found = budget.shares(made_up_trips(-10.25, 19.75), SIZES, FIT)
    del found["side_p"]
    with pytest.raises(budget.BudgetError, match="side_p"):
        budget.root_sum_of_squares(found)


# ==============================================================================
# Pair sensitivity in ngspice
# ==============================================================================

def trip_mv(folder):
    found = re.findall(r"^sweep: code 32 trip (\S+) mV$", (folder / "run.out").read_text(), re.M)
    assert len(found) == 1, f"{folder}: {len(found)} trip lines at code 32"
    return float(found[0])


def test_pair_moves_the_trip_point_by_its_shift(tmp_path):
    # A side A input 10 mV stronger trips 10 mV lower, so the pair's
    # sensitivity is -1 by hand.
    cells = {"none": plain_text(SIZES), "pair": budget.shifted_netlist(SIZES, "pair")}

    def run(name):
        spice.run(SWEEP, tmp_path / name, cells=[cells[name], DESIGN], corner="tt", temp=27, vdd=1.2,
                  params={"code_first": schematic.MID_CODE, "code_last": schematic.MID_CODE})
        return trip_mv(tmp_path / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        plain, shifted = pool.map(run, ["none", "pair"])
    sensitivity = (shifted - plain) / (budget.SHIFT_V * 1e3)
    assert sensitivity == pytest.approx(-1.0, rel=0.10)

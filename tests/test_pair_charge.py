# ==============================================================================
# test_pair_charge.py    Step charges of pair cells against hand sums
# ==============================================================================

import os
import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import pair_charge  # noqa: E402

SCRIPT = ROOT / "benches" / "pair_charge.py"
CASE = (ROOT / "tests" / "cases" / "pair_cell_caps.spice").read_text()


def run(tmp_path, text, arguments=("pair_caps", "DA:DB", "GA:GB"), environment=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env=env, timeout=120)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name] = float(number)
    return found


def items(output):
    """Printed items by (first, second, label): the two capacitances in fF."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 11 and fields[0] == "pair_caps":
            found[(fields[1], fields[2], fields[4])] = (float(fields[5]), float(fields[7]))
    return found


def found_of(total_first, total_second, coupling_first, coupling_second):
    """Results of two stepped nets DA and DB with couplings to S and B."""
    return {"DA": (total_first, coupling_first), "DB": (total_second, coupling_second)}


# the simulated charges against the hand sums

def test_hand_case_totals_and_couplings(tmp_path):
    done = run(tmp_path, CASE)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # by hand: DA 0.5 + 2.0 + 0.25 + 0.1 + 1.7 + 0.03, DB the same with 1.2 to S
    assert found["total_DA_fF"] == pytest.approx(4.58, abs=1e-3)
    assert found["total_DB_fF"] == pytest.approx(4.08, abs=1e-3)
    assert found["total_GA_fF"] == pytest.approx(5.25, abs=1e-3)
    assert found["total_GB_fF"] == pytest.approx(5.25, abs=1e-3)
    printed = items(done.stdout)
    assert printed[("DA", "DB", "S/S")] == pytest.approx((1.7, 1.2), abs=1e-3)
    assert printed[("DA", "DB", "GA/GB")] == pytest.approx((0.25, 0.25), abs=1e-3)
    assert printed[("DA", "DB", "GB/GA")] == pytest.approx((0.1, 0.1), abs=1e-3)
    assert printed[("GA", "GB", "DA/DB")] == pytest.approx((0.25, 0.25), abs=1e-3)

    # 0.5 fF over 2 % of 4.58 fF
    assert found["worst_fF"] == pytest.approx(0.5, abs=1e-3)
    assert found["imbalance"] == pytest.approx(0.5 / (0.02 * 4.58), rel=1e-3)


def test_balanced_case_passes(tmp_path):
    done = run(tmp_path, CASE.replace("Cw8 DB S 1.2f", "Cw8 DB S 1.7f"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["imbalance"] == pytest.approx(0.0, abs=0.01)


def test_swapped_difference_reads_the_same(tmp_path):
    text = CASE.replace("Cw7 DA S 1.7f", "Cw7 DA S 1.2f").replace("Cw8 DB S 1.2f", "Cw8 DB S 1.7f")
    done = run(tmp_path, text)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["total_DA_fF"] == pytest.approx(4.08, abs=1e-3)
    assert found["total_DB_fF"] == pytest.approx(4.58, abs=1e-3)
    assert items(done.stdout)[("DA", "DB", "S/S")] == pytest.approx((1.2, 1.7), abs=1e-3)
    assert found["imbalance"] == pytest.approx(0.5 / (0.02 * 4.58), rel=1e-3)


# allowance and worst item

def test_just_past_two_percent_of_the_larger_total():
    # allowance 2 % of 10 fF = 0.2 fF
    rows, worst = pair_charge.compare(found_of(10.0, 9.9, {"DB": 1.0, "S": 3.0}, {"DA": 1.0, "S": 3.201}),
                                      [("DA", "DB")], ["DA", "DB", "S"])
    assert worst[2] == "to S/S" and worst[-1] == pytest.approx(0.201 / 0.2)
    _, worst = pair_charge.compare(found_of(10.0, 9.9, {"DB": 1.0, "S": 3.0}, {"DA": 1.0, "S": 3.199}),
                                   [("DA", "DB")], ["DA", "DB", "S"])
    assert worst[-1] < 1.0


def test_just_past_the_floor_on_a_small_total():
    # 2 % of 1 fF is below the 0.05 fF floor
    _, worst = pair_charge.compare(found_of(1.0, 1.0, {"DB": 0.1, "S": 0.3}, {"DA": 0.1, "S": 0.351}),
                                   [("DA", "DB")], ["DA", "DB", "S"])
    assert worst[-1] == pytest.approx(0.051 / 0.05)
    _, worst = pair_charge.compare(found_of(1.0, 1.0, {"DB": 0.1, "S": 0.3}, {"DA": 0.1, "S": 0.349}),
                                   [("DA", "DB")], ["DA", "DB", "S"])
    assert worst[-1] < 1.0


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_total_sets_the_allowance_in_either_order(reverse):
    totals = (10.0, 5.0) if not reverse else (5.0, 10.0)
    _, worst = pair_charge.compare(found_of(*totals, {"DB": 0.0}, {"DA": 0.0}), [("DA", "DB")],
                                   ["DA", "DB"])
    assert worst[-1] == pytest.approx(5.0 / 0.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_unequal_items_wins_in_either_order(reverse):
    nets = ["DA", "DB", "S", "B"]
    if reverse:
        nets = ["DA", "DB", "B", "S"]
    _, worst = pair_charge.compare(
        found_of(10.0, 10.0, {"DB": 1.0, "S": 3.0, "B": 2.0}, {"DA": 1.0, "S": 3.1, "B": 2.3}),
        [("DA", "DB")], nets)
    assert worst[2] == "to B/B" and worst[-1] == pytest.approx(0.3 / 0.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_pairs_wins_in_either_order(reverse):
    found = {"DA": (10.0, {"DB": 1.0, "GA": 0.5, "GB": 0.5}), "DB": (10.0, {"DA": 1.0, "GA": 0.5, "GB": 0.6}),
             "GA": (10.0, {"GB": 1.0, "DA": 0.5, "DB": 0.6}), "GB": (10.0, {"GA": 1.0, "DA": 0.9, "DB": 0.5})}
    pairs = [("DA", "DB"), ("GA", "GB")]
    if reverse:
        pairs.reverse()
    _, worst = pair_charge.compare(found, pairs, ["DA", "DB", "GA", "GB"])
    # GA to DB 0.6 fF against GB to DA 0.9 fF, over DA to GA 0.5 against DB to GB 0.6
    assert worst[:3] == ("GA", "GB", "to DB/DA") and worst[-1] == pytest.approx(0.3 / 0.2)


def test_partner_coupling_is_compared_crosswise():
    # DA to GB against DB to GA, so DA to GA may differ from DB to GA
    found = {"DA": (10.0, {"DB": 1.0, "GA": 0.5, "GB": 0.1}), "DB": (10.0, {"DA": 1.0, "GA": 0.1, "GB": 0.5}),
             "GA": (10.0, {"GB": 1.0, "DA": 0.5, "DB": 0.1}), "GB": (10.0, {"GA": 1.0, "DA": 0.1, "DB": 0.5})}
    _, worst = pair_charge.compare(found, [("DA", "DB"), ("GA", "GB")], ["DA", "DB", "GA", "GB"])
    assert worst[-1] == pytest.approx(0.0)


# inputs that must fail

@pytest.mark.parametrize("change", [
    ("Cw3 DA GA 0.25f", "Cw3 DA GA 0.25q"),
    ("Cw3 DA GA 0.25f", "Cw3 DA GA"),
    ("Cw3 DA GA 0.25f", "Cw3 DA GA -0.25f"),
    ("Cw3 DA GA 0.25f", "V3 DA GA 0.25"),
    (".ends pair_caps", ""),
    (".subckt pair_caps", ".subckt other_caps"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 0"),
])
def test_garbled_netlist_fails(tmp_path, change):
    done = run(tmp_path, CASE.replace(*change))
    assert done.returncode != 0
    assert "pair_charge:" in done.stderr and "imbalance" not in done.stdout


def test_netlist_without_capacitors_fails(tmp_path):
    # a schematic netlist holds devices only, so it takes no charge
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(("Cw", "R")))
    done = run(tmp_path, text)
    assert done.returncode != 0 and "takes no charge" in done.stderr


@pytest.mark.parametrize("arguments", [
    ("pair_caps",),
    ("pair_caps", "DA"),
    ("pair_caps", "DA:DA"),
    ("pair_caps", "DA:DB", "DB:GB"),
    ("pair_caps", "DA:XX"),
])
def test_bad_pair_arguments_fail(tmp_path, arguments):
    done = run(tmp_path, CASE, arguments)
    assert done.returncode != 0 and "pair_charge:" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, CASE, environment={"SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    assert done.returncode != 0 and "no netlist" in done.stderr


def test_ngspice_failure_fails(tmp_path):
    done = run(tmp_path, CASE, environment={"PATH": str(tmp_path)})
    assert done.returncode != 0 and "pair_charge:" in done.stderr


@pytest.mark.parametrize("text", [
    "charge 0 0 -1e-15\ncharge 0 1 1e-15\ncharge 1 0 1e-15",
    "charge 0 0 -1e-15\ncharge 0 1 1e-15\ncharge 0 1 1e-15\ncharge 1 0 1e-15\ncharge 1 1 -1e-15",
    "charge 0 0 -1e-15\ncharge 0 1 1e-15\ncharge 1 0 1e-15\ncharge 1 1 nan",
    "charge 0 0 -1e-15\ncharge 0 1 1e-15\ncharge 1 0 1e-15\ncharge 1 1 -1e-15\ncharge 1 2 0",
])
def test_missing_repeated_or_garbled_charge_fails(text):
    with pytest.raises(pair_charge.ChargeError):
        pair_charge.read_charges(text, ["DA", "DB"], ["DA", "DB"])

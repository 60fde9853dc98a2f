# ==============================================================================
# test_release_paths.py    Release-path options of the trimmed schematic
# ==============================================================================
# The sizes release, tail_timing, bit_l and low_l of the sizing attempts on
# the settled core (Comparator Sizing report, Section 20), read from the
# flattened netlist. Pins are in the order drain, gate, source, body.

import pytest

from lustrum.comparator import attempts, budget, runs, sizing

BUILT = attempts.ATTEMPTS["settled_release"]


def devices(sizes):
    return budget.flatten(runs.netlist(sizes))


def unit_pins(found, side):
    """Drain and source of every trim unit of one side's array."""
    return {found[path].pins[::2] for path in found if path.startswith(f"xarray{side}/")}


def test_the_built_path_puts_the_array_between_the_supply_and_the_side_pfet():
    found = devices(BUILT)
    assert found["xsidea/xmp"].pins == ("pa", "clkb", "ta", "vdd")
    assert found["xsideb/xmp"].pins == ("pb", "clkb", "tb", "vdd")
    assert unit_pins(found, "a") and unit_pins(found, "a") <= {("ta", "vdd"), ("vdd", "ta")}
    assert unit_pins(found, "b") and unit_pins(found, "b") <= {("tb", "vdd"), ("vdd", "tb")}
    assert found["xmtail0"].pins[1] == "clk"


def test_the_gate_side_path_puts_the_array_between_the_side_pfet_and_the_gate():
    found = devices(dict(BUILT, release="gate"))
    assert found["xsidea/xmp"].pins == ("ta", "clkb", "vdd", "vdd")
    assert found["xsidea/xmn"].pins == ("pa", "clkb", "vss", "vss")
    assert found["xsideb/xmp"].pins == ("tb", "clkb", "vdd", "vdd")
    assert unit_pins(found, "a") and unit_pins(found, "a") <= {("pa", "ta"), ("ta", "pa")}
    assert unit_pins(found, "b") and unit_pins(found, "b") <= {("pb", "tb"), ("tb", "pb")}
    # the same units either way
    assert ([path for path in found if path.startswith("xarraya/")]
            == [path for path in devices(BUILT) if path.startswith("xarraya/")])


def test_the_timed_tail_turns_on_one_inverter_after_the_inverted_clock():
    found = devices(dict(BUILT, tail_timing=1, timing_n_w=0.42, timing_p_w=1.0, timing_l=0.5))
    assert all(found[path].pins[1] == "clkt" for path in found if path.startswith("xmtail"))
    assert found["xtiming/xmn0"].pins == ("clkt", "clkb", "vss", "vss")
    assert found["xtiming/xmp0"].pins == ("clkt", "clkb", "vdd", "vdd")
    assert "l=0.5" in found["xtiming/xmp0"].params and "w=1" in found["xtiming/xmp0"].params


def test_the_driver_and_holder_lengths_reach_their_devices():
    found = devices(dict(BUILT, bit_l=0.35, low_l=0.5))
    assert "l=0.35" in found["xbitinva0/xmn"].params
    assert "l=0.35" in found["xbitinvb5/xmp"].params
    # the trim inverters keep static_l
    assert "l=1" in found["xtriminv0/xmp0"].params
    assert "l=0.5" in found["xmlow"].params


@pytest.mark.parametrize("sizes, reason", [
    (dict(BUILT, release="middle"), "release is 'middle'"),
    (dict(BUILT, tail_timing=2), "tail_timing is 2"),
    (dict(BUILT, tail_timing=1, timing_p_w=1.0), "timing_n_w"),
    (dict(BUILT, timing_n_w=0.42), "unknown timing_n_w"),
    (dict(attempts.ATTEMPTS["bench_core"], release="gate"), "unknown release"),
    (dict(attempts.ATTEMPTS["bench_core"], tail_timing=1), "unknown tail_timing"),
])
def test_a_bad_or_misplaced_release_size_is_refused(sizes, reason):
    with pytest.raises(KeyError, match=reason):
        runs.netlist(sizes)


def test_the_chosen_sizes_keep_the_built_path():
    found = devices(sizing.SIZES)
    assert found["xsidea/xmp"].pins[2] == "ta"
    assert not [path for path in found if path.startswith("xtiming")]

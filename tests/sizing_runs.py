# ==============================================================================
# sizing_runs.py    Made-up run outcomes for the sizing tests
# ==============================================================================

import types

from lustrum.comparator import runs, sizing
from lustrum.comparator.runs import Outcome

# ==============================================================================
# Curves
# ==============================================================================


def curve_from(steps, crossing=31, above=0.5):
    """Trip points of codes 0 to 63 from the 63 step sizes.

    Code `crossing` trips at `above` mV and every later code falls by its
    step, so the pair crossing, crossing + 1 straddles zero input.
    """
    trips = [0.0] * runs.CODES
    trips[crossing] = above
    for code in range(crossing - 1, -1, -1):
        trips[code] = trips[code + 1] + steps[code]
    for code in range(crossing + 1, runs.CODES):
        trips[code] = trips[code - 1] - steps[code - 1]
    return trips


def sweep_lines(trips, first, last):
    return tuple(f"sweep: code {code} trip {trips[code]:.6g} mV" for code in range(first, last + 1))


def trim(reach=130.0, trips=None, **figures):
    trips = trips or {0: reach + 5.0, 31: 0.25, 32: -0.25, 63: -reach}
    found = dict(reach_mv=reach, msb_step_mv=0.5, **figures)
    lines = tuple(f"trim: code {code} trip {trip:.6g} mV" for code, trip in trips.items())
    return Outcome(figures=tuple(found.items()), lines=lines)


def energy(total=100.0, decisions=2, clock=10.0, trip=0.25):
    return Outcome(figures=(("energy_fj", total), ("clock_fj", clock), ("decisions", decisions),
                            ("trip_mv", trip)))


def energy_split(total=100.0, decisions=2):
    groups = {"precharge_fj": 40.0, "release_fj": 20.0, "latch_fj": 15.0, "buffer_fj": 10.0,
              "clock_inverter_fj": 5.0, "other_fj": 0.0, "clock_fj": 10.0}
    return Outcome(figures=tuple(groups.items()) + (("energy_fj", total), ("decisions", decisions)))


def delay(high=0.8, low=0.8):
    """A delay run; None for a phase that did not decide, which prints no delay."""
    found = []
    for side, time in (("high", high), ("low", low)):
        found.append((f"decided_{side}", 0.0 if time is None else 1.0))
        if time is not None:
            found.append((f"delay_{side}_ns", time))
    return Outcome(figures=tuple(found))


# ==============================================================================
# Whole result sets
# ==============================================================================

def settling(error=0.01, settled=0.2):
    """A settling run whose trip point after the step is error mV from the settled one."""
    return Outcome(figures=(("stepped_mv", settled + error), ("settled_mv", settled),
                            ("step_error_mv", error)))


def results(sizes=None, curve=None, seeds=None, budget_groups=("pair", "latch_n")):
    """Outcomes of every run, all within their bounds.

    The curve falls 1 mV a code from +0.5 mV at code 31, and the 30 seeds
    read +1 mV and -1 mV in turn, so the offset sigma is sqrt(30 / 29) mV.
    """
    curve = curve or curve_from([1.0] * (runs.CODES - 1))
    seeds = seeds or [1.0 if seed % 2 else -1.0 for seed in runs.SEEDS]
    found = {}
    if not runs.untrimmed(sizes or sizing.SIZES):
        for point in runs.TRIM_POINTS:
            found[("trim",) + point] = trim()
        for first, last in runs.chunks():
            found[("sweep", first, last)] = Outcome(lines=sweep_lines(curve, first, last))
        for point in runs.SETTLING_POINTS:
            for first, final in runs.SETTLING_STEPS:
                found[("settling",) + point + (first, final)] = settling()
    for seed, trip in zip(runs.SEEDS, seeds):
        found[("offset", seed)] = Outcome(lines=(f"sweep: code 32 trip {trip} mV",))
    for group, trip in zip(("none",) + tuple(budget_groups), (0.0, -10.0, 2.0)):
        found[("budget", group)] = Outcome(lines=(f"sweep: code 32 trip {trip} mV",))
    for point in runs.DISCHARGE_POINTS:
        for level in runs.window(sizes or sizing.SIZES):
            for code in runs.DISCHARGE_CODES:
                found[("discharge",) + point + (level, code)] = Outcome(
                    figures=(("discharge_ns", 2.0),))
    for point in runs.energy_points(sizes or sizing.SIZES):
        for code in runs.ENERGY_CODES:
            found[("energy",) + point + (code,)] = energy()
    for point in runs.ENERGY_POINTS:
        for code in runs.ENERGY_CODES:
            found[("energy split",) + point + (code,)] = energy_split()
    for point in runs.delay_points(sizes or sizing.SIZES):
        for code in runs.DELAY_CODES:
            found[("delay",) + point + (code,)] = delay()
    found[("area",)] = Outcome(figures=(("input pair", 300.0), ("total_um2", 1500.0)))
    return found


def budget_module():
    """Stand-in offset budget: share = |sensitivity| x 1 mV, and a NaN trip raises."""
    module = types.ModuleType("lustrum.comparator.budget")
    module.SHIFT_V = 0.01
    module.GROUPS = {"pair": "input pair, side A", "latch_n": "latch nfets, side A"}

    def shares(trips, sizes, fit, shift_v=0.01):
        for group in ["none"] + list(module.GROUPS):
            if not trips[group] == trips[group]:
                raise ValueError(f"no trip point for {group}")
        return {group: {"sensitivity": (trips[group] - trips["none"]) / (shift_v * 1e3),
                        "share_mv": abs(trips[group] - trips["none"]) / (shift_v * 1e3)}
                for group in module.GROUPS}

    module.shares = shares
    module.groups = lambda sizes: list(module.GROUPS)
    module.root_sum_of_squares = lambda found, expected=None: sum(item["share_mv"] ** 2
                                                                  for item in found.values()) ** 0.5
    module.shifted_netlist = lambda sizes, group, shift_v=0.01: f"* {group} shifted\n"
    return module

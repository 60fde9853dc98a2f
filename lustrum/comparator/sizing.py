# ==============================================================================
# sizing.py    Comparator sizes, bounds and checks from the runs
# ==============================================================================

import json
import math
import statistics
from pathlib import Path

from lustrum.comparator import attempts, pelgrom, runs
from lustrum.comparator.equations import (denob, energy_fj, fom_fj, lsb_mv, number,  # noqa: F401
                                          offset_sigma_mv)
from lustrum.comparator.report import Check, finite, plain, write_report
from lustrum.comparator.runs import (COMMON_MODE_HEADROOM_V, DECKS, LOW_SUPPLY_V,  # noqa: F401
                                     TRIM_DECK, common_mode, failed_runs, netlist)

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "sizing.json"
RUNS = ROOT / "build" / "sizing"
ATTEMPT_REPORTS = ROOT / "build" / "attempts"

# ==============================================================================
# Chosen sizes
# ==============================================================================
# Widths and lengths in um, one finger each unless a count is given. The
# chosen sizes are one recorded attempt, so that no size is typed twice. The
# input pair, reset devices and latch pfets are sized for offset at a 0.75 V
# common mode. The precharge switch is large against the charge stored
# behind the side inverter, and the base group of 16 flattens the trim curve
# (see the Comparator Sizing report).

SIZES = dict(attempts.ATTEMPTS[attempts.CHOSEN])

# ==============================================================================
# Bounds
# ==============================================================================

REACH_BOUND_MV     = 18.0
STEP_BOUND_MV      = 1.33
ENERGY_BOUND_FJ    = 150.0
SPLIT_BOUND_PCT    = 1.0
DELAY_BOUND_NS     = 1.3
DISCHARGE_BOUND_NS = 10.0
SETTLING_BOUND_MV  = 0.1
AREA_BOUND_UM2     = 2000.0
OFFSET_SIGMAS      = 3.5
DECISIONS          = 2

# the reference core of the Comparator Sizing report on the project's benches
REFERENCE_ENERGY_FJ = 141.6
REFERENCE_ENERGY_POINT = ("fs", 125)
REFERENCE_DELAY_NS = 1.38
REFERENCE_DELAY_POINT = ("ss", -40)

ENERGY_GROUPS = ("precharge_fj", "release_fj", "latch_fj", "buffer_fj", "clock_inverter_fj",
                 "other_fj", "clock_fj")
LEAKAGE_GROUPS = ("precharge", "release", "latch", "buffer", "clock_inverter", "other")
OVERDRIVE_FIGURES = tuple(f"delay_{drive}mv_ns" for drive in runs.OVERDRIVES_MV)


def where(point):
    corner, temp = point
    return f"{corner}, {temp} C"


def predictions(sizes=SIZES):
    """Offset and ENOB figures from the Pelgrom fit alone."""
    fit = pelgrom.read()
    sigma = offset_sigma_mv(fit["sky130_fd_pr__nfet_01v8_lvt"].a_vt_mv_um,
                            2 * sizes["pair_units"] * sizes["pair_w"], sizes["pair_l"])
    lsb = lsb_mv()
    return {"offset_sigma_mv": sigma, "lsb_mv": lsb, "denob_untrimmed_bits": denob(sigma, lsb)}


# ==============================================================================
# Trip-point curve
# ==============================================================================

def sweep_curve(results):
    """Trip point in mV of every code at tt, 27 C, or None and the reasons."""
    trips, problems = {}, []
    for first, last in runs.chunks():
        key = ("sweep", first, last)
        outcome = results.get(key, runs.NO_RESULT)
        if outcome.failed:
            problems.append(f"{runs.name(key)}: {outcome.error}")
            continue
        found, failed = runs.read_trips(outcome.lines, "sweep")
        problems += [f"code {code}: {why}" for code, why in sorted(failed.items())]
        for code, trip in sorted(found.items()):
            if not first <= code <= last or code in trips:
                problems.append(f"code {code} printed again by {runs.name(key)}")
                trips.pop(code, None)
                continue
            trips[code] = trip
        missing = [code for code in range(first, last + 1)
                   if code not in found and code not in failed]
        problems += [f"code {code}: no trip point" for code in missing]
    if problems:
        return None, problems
    return [trips[code] for code in range(runs.CODES)], []


def steps(curve):
    return [abs(curve[code] - curve[code + 1]) for code in range(len(curve) - 1)]


def usable_span(curve, bound=STEP_BOUND_MV):
    """First and last code of the usable span, or None and the reason.

    The span is the longest run of codes about a pair that straddles zero
    input in which no step is above the bound.
    """
    gaps = steps(curve)
    best = None
    crossings = [code for code in range(len(gaps))
                 if min(curve[code], curve[code + 1]) <= 0 <= max(curve[code], curve[code + 1])]
    if not crossings:
        return None, "no pair of codes straddles zero input"
    for code in crossings:
        if gaps[code] > bound:
            continue
        low, high = code, code + 1
        while low > 0 and gaps[low - 1] <= bound:
            low -= 1
        while high < len(curve) - 1 and gaps[high] <= bound:
            high += 1
        if best is None or high - low > best[1] - best[0]:
            best = (low, high)
    if best is None:
        return None, f"the step across zero input is above {bound} mV"
    return best, ""


def largest(values):
    """Index and value of the largest entry (first of a tie), or (None, NaN)."""
    if not values:
        return None, math.nan
    index = max(range(len(values)), key=lambda item: values[item])
    return index, values[index]


# ==============================================================================
# Checks from the runs
# ==============================================================================

def trim_checks(results, checks, figures):
    """Figures of the 15 trim points and the least reach; returns the trips."""
    reach, trips = {}, {}
    for point in runs.TRIM_POINTS:
        outcome = results.get(("trim",) + point, runs.NO_RESULT)
        label = "trim " + runs.name(point)
        for figure in ("reach_mv", "reach_low_mv", "reach_high_mv", "msb_step_mv"):
            if figure in ("reach_mv", "msb_step_mv") or runs.printed(outcome, figure):
                figures[f"{label} {figure}"] = runs.figure(outcome, figure)
        reach[point] = figures[f"{label} reach_mv"]
        trips[point] = {} if outcome.failed else runs.read_trips(outcome.lines, "trim")[0]
        for code in runs.TRIM_CODES:
            figures[f"{label} code {code} trip mV"] = trips[point].get(code, math.nan)

    short = [point for point, value in reach.items() if not finite(value)]
    if short:
        least = math.nan
        note = "no reach printed at " + "; ".join(map(where, short))
    else:
        point = min(reach, key=reach.get)
        least = reach[point]
        note = f"least at {where(point)}"
    checks.append(Check("least reach", least, REACH_BOUND_MV, "min", "mV", note))
    figures["reach at tt over least reach"] = (reach[("tt", 27)] / least
                                               if finite(least) and least > 0 else math.nan)
    return trips


def offset_samples(results, figures):
    """Sample sigma and mean of the untrimmed trip point, NaN on any failed seed."""
    samples, failed = [], []
    for seed in runs.SEEDS:
        trip, why = runs.only_trip(results.get(("offset", seed), runs.NO_RESULT), runs.MID_CODE)
        figures[f"offset seed {seed} trip mV"] = trip
        if why:
            failed.append(f"seed {seed}: {why}")
        samples.append(trip)
    if failed:
        sigma = mean = math.nan
    else:
        sigma, mean = statistics.stdev(samples), statistics.mean(samples)
    figures["offset sigma mV"] = sigma
    figures["offset mean mV"] = mean
    return sigma, failed


def curve_checks(results, trips, checks, figures):
    """Usable reach, offset range and the steps the range needs."""
    curve, problems = sweep_curve(results)
    sigma, failed_seeds = offset_samples(results, figures)
    systematic = trips.get(runs.SWEEP_POINT, {}).get(runs.MID_CODE, math.nan)

    # curve and usable span
    high = low = math.nan
    span_note = "sweep failed: " + "; ".join(problems) if problems else ""
    if curve:
        for code, trip in enumerate(curve):
            figures[f"sweep code {code} trip mV"] = trip
        code, step = largest(steps(curve))
        figures["largest step"] = step
        figures["largest step from code"] = code
        span, why = usable_span(curve)
        if span:
            high = max(curve[span[0]:span[1] + 1])
            low = -min(curve[span[0]:span[1] + 1])
            span_note = f"usable span codes {span[0]} to {span[1]}"
        else:
            span_note = why
    else:
        figures["largest step"] = figures["largest step from code"] = math.nan
    figures["usable reach high"] = high
    figures["usable reach low"] = low

    # offset range
    # The nominal curve is measured about zero input and already holds the
    # systematic offset, so the range needed is 3.5 sigma either side of zero
    # and the systematic offset is not added a second time.
    needed = OFFSET_SIGMAS * sigma
    figures["systematic offset"] = systematic
    figures["3.5 sigma plus systematic offset"] = needed + abs(systematic)
    seed_note = "; failed " + "; ".join(failed_seeds) if failed_seeds else ""
    note = span_note + seed_note
    checks.append(Check("offset range above zero", needed, high, "max", "mV", note))
    checks.append(Check("offset range below zero", needed, low, "max", "mV", note))

    # largest step over the needed codes
    value, note = math.nan, span_note if not curve else "no offset sigma" + seed_note
    if curve and finite(needed):
        inside = [code for code in range(len(curve) - 1)
                  if min(curve[code], curve[code + 1]) <= needed
                  and max(curve[code], curve[code + 1]) >= -needed]
        if inside:
            index, value = largest([abs(curve[code] - curve[code + 1]) for code in inside])
            note = (f"from code {inside[index]} to {inside[index] + 1}, "
                    f"over {needed:.3g} mV either side of zero")
        else:
            note = "no step lies in the needed range"
    checks.append(Check("largest step over the needed codes", value, STEP_BOUND_MV, "max", "mV",
                        note))
    return sigma


def energy_of(outcome):
    """energy_fj of a run whose two decisions alternated, or (NaN, why)."""
    if outcome.failed:
        return math.nan, outcome.error
    decisions = runs.figure(outcome, "decisions")
    if not finite(decisions):
        return math.nan, "no decisions figure"
    if decisions != DECISIONS:
        return math.nan, f"{decisions:g} of {DECISIONS} decisions"
    energy = runs.figure(outcome, "energy_fj")
    return energy, "" if finite(energy) else "no energy_fj"


def worst_of(values):
    """Label, value and note of the largest of (value, why) pairs.

    Any value that is not finite gives (None, NaN) and a note naming it.
    """
    bad = [label for label, (value, _) in values.items() if not finite(value)]
    if bad:
        return None, math.nan, "; ".join(f"{label}: {values[label][1] or 'no figure'}"
                                         for label in bad)
    label = max(values, key=lambda item: values[item][0])
    return label, values[label][0], ""


def energy_checks(results, sizes, checks, figures):
    ratios, worst_at, single = {}, {}, {}
    for point in runs.energy_points(sizes):
        label = "energy " + runs.name(point)
        single[point] = {code: energy_of(results.get(("energy",) + point + (code,),
                                                      runs.NO_RESULT))
                         for code in runs.ENERGY_CODES}
        for code, (energy, _) in single[point].items():
            figures[f"{label} code {code} energy_fj"] = energy
        code, worst, note = worst_of({f"code {code}": value
                                      for code, value in single[point].items()})
        worst_at[point] = (worst, note)
        checks.append(Check(f"energy at {where(point)}", worst, ENERGY_BOUND_FJ, "max", "fJ",
                            note or f"worst at {code}"))
    for point in runs.ENERGY_POINTS:
        label = "energy " + runs.name(point)
        for code in runs.ENERGY_CODES:
            energy, why = single[point][code]
            outcome = results.get(("energy split",) + point + (code,), runs.NO_RESULT)
            total, split_why = energy_of(outcome)
            for group in ENERGY_GROUPS:
                figures[f"{label} code {code} split {group}"] = runs.figure(outcome, group)
            figures[f"{label} code {code} split energy_fj"] = total
            ratio = 100 * abs(total - energy) / energy if finite(energy) and energy else math.nan
            ratios[f"{runs.name(point)} code {code}"] = (ratio, split_why or why)
    label, worst, note = worst_of(ratios)
    checks.append(Check("energy split against single supply", worst, SPLIT_BOUND_PCT, "max", "%",
                        note or f"worst at {label}"))
    return worst_at


def delay_of(outcome, side):
    """Delay in ns of one evaluate phase ("high" or "low"), or (NaN, why).

    A phase whose output never rose gives NaN, so the check is unmet. A log
    without a clean decided figure, or with a delay that does not match it,
    is a failed read.
    """
    if outcome.failed:
        return math.nan, outcome.error
    decided = runs.figure(outcome, f"decided_{side}")
    delay = runs.figure(outcome, f"delay_{side}_ns")
    printed = runs.printed(outcome, f"delay_{side}_ns")
    if not finite(decided):
        if printed or runs.printed(outcome, f"decided_{side}"):
            return math.nan, f"failed read, no single decided_{side}"
        return math.nan, f"failed read, neither decided_{side} nor delay_{side}_ns"
    if decided not in (0, 1):
        return math.nan, f"failed read, decided_{side} of {decided:g}"
    if decided == 0:
        if printed:
            return math.nan, f"failed read, delay_{side}_ns of an undecided phase"
        return math.nan, "no decision within the evaluate phase"
    if not finite(delay):
        return math.nan, f"failed read, decided but no single delay_{side}_ns"
    return delay, ""


def delay_checks(results, sizes, checks, figures):
    sides = {"high": "OUTP at vtrip + 5 mV", "low": "OUTN at vtrip - 5 mV"}
    worst_at = {}
    for point in runs.delay_points(sizes):
        values = {}
        for code in runs.DELAY_CODES:
            outcome = results.get(("delay",) + point + (code,), runs.NO_RESULT)
            label = f"delay {runs.name(point)} code {code}"
            for side, phase in sides.items():
                delay, why = delay_of(outcome, side)
                figures[f"{label} decided_{side}"] = runs.figure(outcome, f"decided_{side}")
                figures[f"{label} delay_{side}_ns"] = delay
                if not outcome.failed:
                    values[f"code {code}, {phase}"] = (delay, why)
            if outcome.failed:
                values[f"code {code}"] = (math.nan, outcome.error)
        label, worst, note = worst_of(values)
        worst_at[point] = (worst, note)
        checks.append(Check(f"delay at {where(point)}", worst, DELAY_BOUND_NS, "max", "ns",
                            note or f"worst at {label}"))
    return worst_at


def reference_checks(energy, delay, checks):
    """The untrimmed core against the reference core's energy and delay."""
    for (label, found, point, bound, unit) in (
            ("energy", energy, REFERENCE_ENERGY_POINT, REFERENCE_ENERGY_FJ, "fJ"),
            ("delay", delay, REFERENCE_DELAY_POINT, REFERENCE_DELAY_NS, "ns")):
        value, note = found.get(point, (math.nan, f"no {label} run at {where(point)}"))
        checks.append(Check(f"{label} at {where(point)} against the reference core", value, bound,
                            "max", unit, note or "the reference core's figure on these benches"))


def overdrive_figures(results, figures):
    for point in runs.DELAY_POINTS:
        outcome = results.get(("overdrive bench",) + point, runs.NO_RESULT)
        for name in OVERDRIVE_FIGURES:
            figures[f"delay {runs.name(point)} {name}"] = runs.figure(outcome, name)


def leakage_figures(results, figures):
    point = runs.LEAKAGE_POINT
    outcome = results.get(("leakage",) + point, runs.NO_RESULT)
    label = "leakage " + runs.name(point)
    for group in LEAKAGE_GROUPS:
        for part in ("reset_na", "decided_na", "fj"):
            figures[f"{label} {group}_{part}"] = runs.figure(outcome, f"{group}_{part}")
    decided = runs.figure(outcome, "decisions")
    figures[f"{label} leakage_fj"] = (runs.figure(outcome, "leakage_fj") if decided == 1
                                      else math.nan)


def discharge_checks(results, sizes, checks, figures):
    for point in runs.DISCHARGE_POINTS:
        values = {}
        for level in runs.window(sizes):
            for code in runs.DISCHARGE_CODES:
                outcome = results.get(("discharge",) + point + (level, code), runs.NO_RESULT)
                time = runs.figure(outcome, "discharge_ns")
                label = f"discharge {runs.name(point)} common mode {level:g} V code {code} ns"
                figures[label] = time
                values[f"common mode {level:g} V, code {code}"] = (time, outcome.error)
        label, worst, note = worst_of(values)
        checks.append(Check(f"preamplifier discharge at {LOW_SUPPLY_V} V, {where(point)}", worst,
                            DISCHARGE_BOUND_NS, "max", "ns", note or f"worst at {label}"))


def settling_checks(results, checks, figures):
    """The trip point after a code step against its settled value, worst of both steps.

    A failed run or a missing figure is a miss named in the note.
    """
    for point in runs.SETTLING_POINTS:
        values = {}
        for first, final in runs.SETTLING_STEPS:
            outcome = results.get(("settling",) + point + (first, final), runs.NO_RESULT)
            label = f"settling {runs.name(point)} code {first} to {final}"
            for name in ("stepped_mv", "settled_mv", "step_error_mv"):
                figures[f"{label} {name}"] = runs.figure(outcome, name)
            error = figures[f"{label} step_error_mv"]
            why = outcome.error or ("" if finite(error) else "no step_error_mv")
            values[f"code {first} to {final}"] = (abs(error), why)
        label, worst, note = worst_of(values)
        checks.append(Check(f"trim settling at {where(point)}", worst, SETTLING_BOUND_MV, "max",
                            "mV", note or f"worst at {label}, 2 ns after the step"))


def budget_figures(results, sigma, figures):
    outcome = results.get(("budget shares",), runs.NO_RESULT)
    for name, value in outcome.figures:
        figures[f"budget {name}"] = value
    total = runs.figure(outcome, "root sum of squares mV")
    figures["budget root sum of squares mV"] = total
    figures["budget over measured sigma"] = total / sigma if finite(sigma) and sigma else math.nan


def area_checks(results, checks, figures):
    outcome = results.get(("area",), runs.NO_RESULT)
    total = runs.figure(outcome, "total_um2")
    for part, value in outcome.figures:
        if part != "total_um2":
            figures[f"area {part} um2"] = value
    figures["area total um2"] = total
    checks.append(Check("area estimate", total, AREA_BOUND_UM2, "max", "um2",
                        outcome.error or "drawn primitives and rows, plus the wiring share"))


# checks that only a trimmed comparator can meet
TRIM_CHECKS = ("least reach", "offset range above zero", "offset range below zero",
               "largest step over the needed codes") + tuple(
                   f"trim settling at {where(point)}" for point in runs.SETTLING_POINTS)


def checks_from(results, sizes=SIZES):
    """Check records, figures and skipped checks from the runs; a failed run is unmet.

    The untrimmed core has no trim, so the trim's checks are skipped and
    named with the reason, and its energy and delay are checked against the
    reference core as well.
    """
    checks, figures, skipped = [], {}, {}
    core = runs.untrimmed(sizes)
    if core:
        sigma = offset_samples(results, figures)[0]
        skipped = {name: "the untrimmed core has no trim" for name in TRIM_CHECKS}
    else:
        trips = trim_checks(results, checks, figures)
        sigma = curve_checks(results, trips, checks, figures)
        settling_checks(results, checks, figures)
    energy = energy_checks(results, sizes, checks, figures)
    delay = delay_checks(results, sizes, checks, figures)
    if core:
        reference_checks(energy, delay, checks)
    overdrive_figures(results, figures)
    leakage_figures(results, figures)
    discharge_checks(results, sizes, checks, figures)
    area_checks(results, checks, figures)
    budget_figures(results, sigma, figures)

    figures.update(predictions(sizes))
    energy = figures[f"energy {runs.name(runs.SWEEP_POINT)} code {runs.MID_CODE} energy_fj"]
    figures["fom_untrimmed_fj"] = (fom_fj(energy, figures["denob_untrimmed_bits"])
                                   if finite(energy) else math.nan)
    return checks, figures, skipped


# ==============================================================================
# Report
# ==============================================================================

def write_sizes(path=REPORT, sizes=SIZES):
    """Sizes and the equation figures, with no simulation.

    A report of the same sizes is left as it is, so that the checks of an
    earlier run with --checks survive the next build.
    """
    runs.design_level(sizes)
    path = Path(path)
    if path.is_file():
        try:
            if json.loads(path.read_text()).get("sizes") == plain(sizes):
                return 0
        except ValueError:
            pass
    return write_report(path, sizes, [], predictions(sizes))


def estimate_area(sizes):
    """The area estimate as an outcome, so that a failure is named like a run's."""
    try:
        from lustrum.comparator import area
        total, parts = area.estimate_um2(sizes)
    except Exception as error:
        return runs.Outcome(error=f"area estimate: {error}", raised=True)
    return runs.Outcome(figures=tuple(parts.items()) + (("total_um2", total),))


def budget_outcome(results, sizes):
    """Shares of the offset budget from its runs, named like a run of its own.

    A failed budget run gives NaN shares. An error of the arithmetic itself
    is kept as a failure, so that it does not cost the report of every run.
    """
    try:
        from lustrum.comparator import budget
        trips = {group: runs.only_trip(results.get(("budget", group), runs.NO_RESULT),
                                       runs.MID_CODE)[0]
                 for group in ["none"] + list(budget.groups(sizes))}
        shares = budget.shares(trips, sizes, pelgrom.read(), budget.SHIFT_V)
        total = budget.root_sum_of_squares(shares, budget.groups(sizes))
    except Exception as error:
        return runs.Outcome(error=f"offset budget: {error}", raised=True)
    figures = []
    for group, share in shares.items():
        figures += [(f"{group} sensitivity", share["sensitivity"]),
                    (f"{group} share mV", share["share_mv"])]
    return runs.Outcome(figures=tuple(figures) + (("root sum of squares mV", total),))


def size_and_check(sizes=SIZES, path=REPORT, folder=RUNS, workers=None):
    """Every run, check and figure of the sizes; returns the unmet count too."""
    results = runs.run_all(sizes, folder, workers)
    results[("area",)] = estimate_area(sizes)
    results[("budget shares",)] = budget_outcome(results, sizes)
    checks, figures, skipped = checks_from(results, sizes)
    problems = {runs.name(key): outcome.error for key, outcome in results.items() if outcome.failed}
    unmet = write_report(path, sizes, checks, figures, problems, skipped)
    return unmet, checks, figures, results, skipped

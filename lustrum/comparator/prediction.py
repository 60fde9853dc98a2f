# ==============================================================================
# prediction.py    The sizing's offset sigma against the offset bench
# ==============================================================================
# The sizing predicts the untrimmed offset sigma from its own mismatch run of
# the whole comparator: a bisection at code 32 for each of its fixed seeds.
# The offset bench, which signoff runs, is run here over the same seeds at the
# same point, and the ratio of the two sigmas is a sizing check with bounds
# on both sides. Both runs take the kit's ngspice settings, as signoff's runs
# do, so each seed draws the same sample in both, and the largest difference
# seed by seed is reported beside the ratio.

import concurrent.futures
import json
import math
import os
import statistics
from pathlib import Path

from lustrum.comparator import runs
from lustrum.comparator.report import Check, finite, plain

BENCH = runs.ROOT / "benches" / "offset.sp"
RATIO_BOUNDS = (0.8, 1.25)
LEAST_SAMPLES = 20
PREDICTED = "offset seed {} trip mV"


def jobs(sizes, folder):
    """One run of the offset bench for each of the sizing's seeds."""
    cells = (runs.netlist(sizes), runs.design_parameters(sizes))
    corner, temp = runs.SWEEP_POINT
    return {("offset bench", seed): runs.Job(BENCH, Path(folder) / f"offset_bench_{seed}", cells,
                                             corner, temp, seed=seed)
            for seed in runs.SEEDS}


def predicted_trips(report):
    """The sizing's trip point at code 32 by seed, from its report's figures."""
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ValueError("the sizing report has no figures")
    trips = {}
    for seed in runs.SEEDS:
        value = figures.get(PREDICTED.format(seed))
        trips[seed] = float(value) if finite(value) else math.nan
    return trips


def bench_offsets(results):
    """offset_mv and ramp_offset_mv by seed; NaN where a run gave none."""
    offsets, ramps = {}, {}
    for (_, seed), outcome in results.items():
        offsets[seed] = runs.figure(outcome, "offset_mv")
        ramps[seed] = runs.figure(outcome, "ramp_offset_mv")
    return offsets, ramps


def compare(predicted, bench, ramps=None):
    """The two ratio checks and their figures.

    Both maps must hold the same seeds, at least LEAST_SAMPLES of them, each
    with a finite value; otherwise the ratio is NaN and both checks are unmet,
    with the reason in their note.
    """
    figures, note = {}, ""
    seeds = sorted(predicted)
    if set(predicted) != set(bench):
        note = "the bench and the sizing ran other seeds"
    elif len(seeds) < LEAST_SAMPLES:
        note = f"{len(seeds)} seeds, fewer than {LEAST_SAMPLES}"
    else:
        missing = [seed for seed in seeds
                   if not (finite(predicted[seed]) and finite(bench[seed]))]
        if missing:
            note = "no trip point at seed " + ", ".join(map(str, missing))
    if note:
        ratio = math.nan
    else:
        figures["offset bench sigma mV"] = statistics.stdev(bench[seed] for seed in seeds)
        figures["offset predicted sigma mV"] = statistics.stdev(predicted[seed] for seed in seeds)
        ratio = figures["offset bench sigma mV"] / figures["offset predicted sigma mV"]
        worst = max(seeds, key=lambda seed: abs(bench[seed] - predicted[seed]))
        figures["offset largest difference by seed mV"] = abs(bench[worst] - predicted[worst])
        note = f"{len(seeds)} seeds, largest difference at seed {worst}"
        if ramps and all(finite(ramps.get(seed)) for seed in seeds):
            figures["offset bench ramp sigma mV"] = statistics.stdev(ramps[seed] for seed in seeds)
    low, high = RATIO_BOUNDS
    checks = [Check("offset bench sigma over the predicted sigma", ratio, low, "min", "", note),
              Check("offset bench sigma over the predicted sigma", ratio, high, "max", "", note)]
    figures["offset bench sigma over the predicted sigma"] = ratio
    return checks, figures


def run(report_path, sizes, folder, workers=None):
    """Runs the bench, adds its checks and figures to the report.

    Returns the checks, the figures and the runs that failed by seed. A
    missing or unreadable report raises ValueError before anything runs.
    """
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"no sizing report to compare with at {report_path}: {error}") from None
    predicted = predicted_trips(report)
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        results = runs.execute(jobs(sizes, folder), pool)
    bench, ramps = bench_offsets(results)
    checks, figures = compare(predicted, bench, ramps)
    for seed in sorted(bench):
        figures[f"offset bench seed {seed} mV"] = bench[seed]
    names = {check.name for check in checks}
    report["checks"] = [item for item in report.get("checks", []) if item.get("name") not in names]
    report["checks"] += [check.as_dict() for check in checks]
    report.setdefault("figures", {}).update(plain(figures))
    report_path.write_text(json.dumps(report, indent=2) + "\n")
    failed = {seed: outcome.error for (_, seed), outcome in results.items() if outcome.failed}
    return checks, figures, failed

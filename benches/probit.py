#!/usr/bin/env python3
# ==============================================================================
# probit.py    Input-referred noise from the noise bench's decisions
# ==============================================================================
# Reads the decisions that benches/noise.sp echoed to $SIGNOFF_DIR/run.log and
# fits the chance of a high decision as a normal distribution function of the
# input, by maximum likelihood. Its standard deviation is noise_mv and its
# mean the trip point. Undecided decisions are left out of the fit and
# counted. The one argument is the number of decisions that the deck makes;
# a missing, repeated or unreadable decision stops it before a figure is
# printed, as does a set of decisions from which no spread can be fitted.

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^noise decision (\d+) input ([-+]?[0-9.]+(?:[eE][-+]?\d+)?) mV "
                  r"(high|low|undecided)$")
ITERATIONS = 100
TOLERANCE = 1e-12


class FitError(ValueError):
    pass


def read(text):
    """(input in mV, True for high, False for low, None when undecided), in order."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("noise decision"):
            continue
        match = LINE.match(line)
        if not match:
            raise FitError(f"unparsed line: {line!r}")
        index, value = int(match.group(1)), float(match.group(2))
        if index in found:
            raise FitError(f"decision {index} printed twice")
        if not math.isfinite(value):
            raise FitError(f"decision {index} has no finite input")
        found[index] = (value, {"high": True, "low": False}.get(match.group(3)))
    missing = [index for index in range(len(found)) if index not in found]
    if missing:
        raise FitError(f"decision {missing[0]} is missing")
    return [found[index] for index in range(len(found))]


def normal(value):
    return 0.5 * math.erfc(-value / math.sqrt(2))


def density(value):
    return math.exp(-0.5 * value * value) / math.sqrt(2 * math.pi)


def fit(decisions):
    """(mean, sigma, standard error of sigma) in the inputs' unit.

    The chance of a high decision is Phi(a + b x), fitted by Fisher scoring,
    so mean = -a / b and sigma = 1 / b.
    """
    if not decisions:
        raise FitError("no decision to fit")
    if any(high is None for _, high in decisions):
        raise FitError("an undecided decision cannot be fitted")
    highs = [value for value, high in decisions if high]
    lows = [value for value, high in decisions if not high]
    if not highs or not lows:
        raise FitError(f"all {len(decisions)} decisions went the same way")
    inputs = {value for value, _ in decisions}
    if len(inputs) < 2:
        raise FitError(f"every decision was made at one input ({inputs.pop():g}), so no spread "
                       "can be fitted")
    if max(lows) < min(highs):
        raise FitError("every low decision lies below every high one, so no spread can be "
                       "fitted; the noise is well below the input step")
    if sum(highs) / len(highs) < sum(lows) / len(lows):
        raise FitError("the high decisions lie below the low ones on average; the sense is "
                       "swapped")

    # start from the mid point and the spread of the inputs
    values = [value for value, _ in decisions]
    middle = sum(values) / len(values)
    spread = math.sqrt(sum((value - middle) ** 2 for value in values) / len(values))
    slope = 1 / spread
    offset = -middle * slope
    for _ in range(ITERATIONS):
        info = [[0.0, 0.0], [0.0, 0.0]]
        score = [0.0, 0.0]
        for value, high in decisions:
            eta = offset + slope * value
            chance = min(max(normal(eta), 1e-300), 1 - 1e-16)
            weight = density(eta)
            residual = (1.0 if high else 0.0) - chance
            common = weight / (chance * (1 - chance))
            score[0] += common * residual
            score[1] += common * residual * value
            curvature = weight * common
            info[0][0] += curvature
            info[0][1] += curvature * value
            info[1][1] += curvature * value * value
        info[1][0] = info[0][1]
        determinant = info[0][0] * info[1][1] - info[0][1] ** 2
        if not determinant > 0:
            raise FitError("the fit's information matrix is singular")
        step_offset = (info[1][1] * score[0] - info[0][1] * score[1]) / determinant
        step_slope = (info[0][0] * score[1] - info[0][1] * score[0]) / determinant
        offset += step_offset
        slope += step_slope
        if abs(step_offset) + abs(step_slope) * spread < TOLERANCE:
            break
    else:
        raise FitError(f"the fit did not converge in {ITERATIONS} steps")
    if not slope > 0:
        raise FitError("the fitted chance falls as the input rises; the sense is swapped")
    variance_slope = info[0][0] / determinant
    return -offset / slope, 1 / slope, math.sqrt(variance_slope) / slope ** 2


def main(arguments):
    try:
        if len(arguments) != 1 or not arguments[0].isdigit() or int(arguments[0]) < 2:
            raise FitError("expected the number of decisions, at least 2")
        expected = int(arguments[0])
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise FitError(f"no {log}")
        decisions = read(log.read_text())
        if len(decisions) != expected:
            raise FitError(f"{len(decisions)} decisions printed, {expected} expected")
        decided = [decision for decision in decisions if decision[1] is not None]
        mean, sigma, error = fit(decided)
    except FitError as error:
        print(f"probit: {error}", file=sys.stderr)
        return 1
    inputs = len({value for value, _ in decided})
    print(f"probit: {len(decided)} decisions at {inputs} inputs fitted")
    print(f"noise_mv = {sigma:.6g}")
    print(f"noise_se_mv = {error:.6g}")
    print(f"noise_fit_trip_mv = {mean:.6g}")
    print(f"noise_undecided = {len(decisions) - len(decided)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ==============================================================================
# runs.py    Schematic runs of the sizing and their log readers
# ==============================================================================

import concurrent.futures
import io
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from lustrum.comparator import spice

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "lustrum" / "comparator" / "decks"
TRIM_DECK = ROOT / "benches" / "trim.sp"

# ==============================================================================
# Points, codes and the common mode
# ==============================================================================

SUPPLY_V = 1.2
LOW_SUPPLY_V = 0.9

COMMON_MODE_V = 0.75
COMMON_MODE_HEADROOM_V = 0.1
WINDOW_V = 0.05

CODES = 64
MID_CODE = 32
TRIM_CODES = (0, 31, 32, 63)
SWEEP_CHUNK = 8
SEEDS = tuple(range(1, 31))

TRIM_POINTS = tuple((corner, temp) for corner in ("tt", "ss", "ff", "sf", "fs")
                    for temp in (-40, 27, 125))
SWEEP_POINT = ("tt", 27)
ENERGY_POINTS = (("tt", 27), ("ff", 125), ("fs", 125))
ENERGY_CODES = (0, 31, 32, 63)
# The chosen sizes release slowest with slow pfets hot, so fs, 125 C is run
# beside the two cold points.
DELAY_POINTS = (("ss", -40), ("sf", -40), ("fs", 125))
DELAY_CODES = (0, 32, 63)
DISCHARGE_POINTS = (("ss", -40), ("fs", -40))
DISCHARGE_CODES = (0, 63)


def common_mode(vdd, level=COMMON_MODE_V):
    return min(level, vdd - COMMON_MODE_HEADROOM_V)


def window(sizes):
    """Both ends of the common-mode window at the low supply, in V."""
    centre = common_mode(LOW_SUPPLY_V, sizes.get("common_mode_v", COMMON_MODE_V))
    return (round(centre - WINDOW_V, 6), round(centre + WINDOW_V, 6))


def chunks():
    return [(first, first + SWEEP_CHUNK - 1) for first in range(0, CODES, SWEEP_CHUNK)]


# ==============================================================================
# Netlists
# ==============================================================================

def netlist(sizes, split=False):
    import hdl21 as h

    from lustrum.comparator import schematic
    buffer = io.StringIO()
    h.netlist(schematic.module(sizes, split=split), buffer, fmt="spice")
    return buffer.getvalue()


# ==============================================================================
# Jobs and outcomes
# ==============================================================================

@dataclass(frozen=True)
class Job:
    deck: Path
    folder: Path
    cells: tuple
    corner: str
    temp: float
    vdd: float = SUPPLY_V
    seed: int = None
    params: tuple = ()


@dataclass(frozen=True)
class Outcome:
    figures: tuple = ()
    lines: tuple = ()
    error: str = ""
    raised: bool = False

    @property
    def failed(self):
        return bool(self.error)


NO_RESULT = Outcome(error="no result for this run")


def not_run(reason):
    """A run that was never started, because an input it needs is missing."""
    return Outcome(error=reason)


def name(key):
    return " ".join(map(str, key))


def folder_name(key):
    return "_".join(str(part).replace(" ", "_") for part in key)


def figure(outcome, wanted):
    """The one value printed under `wanted`, or NaN."""
    if outcome.failed:
        return math.nan
    values = [value for key, value in outcome.figures if key == wanted]
    return values[0] if len(values) == 1 else math.nan


def printed(outcome, wanted):
    return any(key == wanted for key, _ in outcome.figures)


def simulate(job):
    try:
        found = spice.run(job.deck, job.folder, cells=job.cells, corner=job.corner, temp=job.temp,
                          vdd=job.vdd, seed=job.seed, params=dict(job.params))
        log = (Path(job.folder) / "run.out").read_text()
    except (spice.SimulationError, OSError) as error:
        return Outcome(error=str(error), raised=True)
    lines = tuple(line for line in log.splitlines() if DECK_LINE.match(line))
    return Outcome(figures=tuple(found), lines=lines)


def execute(jobs, pool):
    """Outcome of every job; an entry that is already an outcome is kept."""
    futures = {key: pool.submit(simulate, job) for key, job in jobs.items() if isinstance(job, Job)}
    return {key: futures[key].result() if key in futures else job for key, job in jobs.items()}


def failed_runs(results):
    """Runs that raised, by key, with their messages."""
    return {key: outcome.error for key, outcome in results.items() if outcome.raised}


def missing_runs(results):
    """Runs that gave nothing without raising, such as one never started."""
    return {key: outcome.error for key, outcome in results.items()
            if outcome.failed and not outcome.raised}


# ==============================================================================
# Log readers
# ==============================================================================

DECK_LINE = re.compile(r"^(trim|sweep): ")
CODE_LINE = re.compile(r"^(?P<deck>trim|sweep): code (?P<code>\d+) ")
TRIP_LINE = re.compile(r"^(?P<deck>trim|sweep): code (?P<code>\d+) trip (?P<trip>\S+) mV$")
FAILED_LINE = re.compile(r"^(?P<deck>trim|sweep): code (?P<code>\d+) "
                         r"(does not decide|undecided) at ")


def read_trips(lines, deck):
    """Trip points in mV by code, and the failed codes with the reason.

    A code is failed when the deck names it as not deciding or undecided,
    when it is printed twice, or when its line does not parse, and a failed
    code has no trip point. Lines that name no code (the trim bench's sense
    check) are left to the bench's own figures.
    """
    trips, failed = {}, {}
    for line in lines:
        match = CODE_LINE.match(line)
        if not match or match.group("deck") != deck:
            continue
        code = int(match.group("code"))
        trip = TRIP_LINE.match(line)
        if FAILED_LINE.match(line):
            failed.setdefault(code, line)
        elif not trip:
            failed.setdefault(code, f"unparsed line: {line}")
        elif code in trips:
            failed.setdefault(code, "trip point printed twice")
        else:
            try:
                trips[code] = float(trip.group("trip"))
            except ValueError:
                trips[code] = math.nan
            if not math.isfinite(trips[code]):
                failed.setdefault(code, f"unparsed trip point: {line}")
    return {code: trip for code, trip in trips.items() if code not in failed}, failed


def only_trip(outcome, code, deck="sweep"):
    """(trip, "") for a run that printed exactly one good code, else (NaN, why)."""
    if outcome.failed:
        return math.nan, outcome.error
    trips, failed = read_trips(outcome.lines, deck)
    if failed:
        return math.nan, "; ".join(failed.values())
    if set(trips) != {code}:
        return math.nan, f"trip points at codes {sorted(trips)}, not at code {code} alone"
    return trips[code], ""


# ==============================================================================
# Job table
# ==============================================================================

def parameters(sizes, vdd, **params):
    # The decks' own rule gives the common mode unless the sizes carry one.
    if "common_mode_v" in sizes and "vcm" not in params:
        params["vcm"] = common_mode(vdd, sizes["common_mode_v"])
    return tuple(params.items())


def stage_one(sizes, folder):
    """Trim points, sweep chunks, budget runs, offset seeds and discharge runs.

    Longer runs come first so that the pool's last slots go to short runs.
    """
    folder = Path(folder)
    plain = (netlist(sizes),)
    sweep = DECKS / "sweep.sp"
    corner, temp = SWEEP_POINT
    jobs = {}

    # sweep chunks
    for first, last in chunks():
        key = ("sweep", first, last)
        jobs[key] = Job(sweep, folder / folder_name(key), plain, corner, temp,
                        params=parameters(sizes, SUPPLY_V, code_first=first, code_last=last))

    # trim points
    for point in TRIM_POINTS:
        key = ("trim",) + point
        jobs[key] = Job(TRIM_DECK, folder / folder_name(key), plain, *point,
                        params=parameters(sizes, SUPPLY_V))

    # offset budget, the unshifted run first
    mid = parameters(sizes, SUPPLY_V, code_first=MID_CODE, code_last=MID_CODE)
    jobs[("budget", "none")] = Job(sweep, folder / "budget_none", plain, corner, temp, params=mid)
    try:
        from lustrum.comparator import budget
        groups = list(budget.GROUPS)
    except Exception as error:
        jobs[("budget", "groups")] = Outcome(error=f"no budget groups: {error}", raised=True)
        groups = []
    for group in groups:
        key = ("budget", group)
        try:
            shifted = (budget.shifted_netlist(sizes, group, budget.SHIFT_V),)
        except Exception as error:
            jobs[key] = Outcome(error=f"no shifted netlist: {error}", raised=True)
            continue
        jobs[key] = Job(sweep, folder / folder_name(key), shifted, corner, temp, params=mid)

    # offset seeds
    for seed in SEEDS:
        key = ("offset", seed)
        jobs[key] = Job(sweep, folder / folder_name(key), plain, corner, temp, seed=seed,
                        params=mid)

    # discharge at the low supply
    for point in DISCHARGE_POINTS:
        for level in window(sizes):
            for code in DISCHARGE_CODES:
                key = ("discharge",) + point + (level, code)
                jobs[key] = Job(DECKS / "discharge.sp", folder / folder_name(key), plain, *point,
                                vdd=LOW_SUPPLY_V,
                                params=parameters(sizes, LOW_SUPPLY_V, vcm=level, code=code))
    return jobs


def stage_two(sizes, folder, results):
    """Energy and delay runs about the trip points of the trim runs."""
    folder = Path(folder)
    plain = (netlist(sizes),)
    split = (netlist(sizes, split=True),)
    trips = {}
    for point in set(ENERGY_POINTS + DELAY_POINTS):
        outcome = results.get(("trim",) + point, NO_RESULT)
        trips[point] = read_trips(outcome.lines, "trim")[0] if not outcome.failed else {}

    def job(kind, deck, cells, point, code):
        key = (kind,) + point + (code,)
        if code not in trips[point]:
            return key, not_run(f"no trip point at code {code} from trim {name(point)}")
        vtrip = trips[point][code] * 1e-3
        return key, Job(deck, folder / folder_name(key), cells, *point,
                        params=parameters(sizes, SUPPLY_V, code=code, vtrip=vtrip))

    jobs = {}
    for point in ENERGY_POINTS:
        for code in ENERGY_CODES:
            for key, item in (job("energy split", DECKS / "energy_split.sp", split, point, code),
                              job("energy", DECKS / "energy.sp", plain, point, code)):
                jobs[key] = item
    for point in DELAY_POINTS:
        for code in DELAY_CODES:
            key, item = job("delay", DECKS / "delay.sp", plain, point, code)
            jobs[key] = item
    return jobs


def run_all(sizes, folder, workers=None):
    """Both stages in one pool, one ngspice process per worker."""
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        results = execute(stage_one(sizes, folder), pool)
        results.update(execute(stage_two(sizes, folder, results), pool))
    return results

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
BENCHES = ROOT / "benches"
TRIM_DECK = BENCHES / "trim.sp"
ENERGY_DECK = BENCHES / "energy.sp"
DELAY_DECK = BENCHES / "delay.sp"
OVERDRIVE_DECK = BENCHES / "delay_overdrive.sp"
SETTLING_DECK = DECKS / "settling.sp"

# ==============================================================================
# Points, codes and the common mode
# ==============================================================================

SUPPLY_V = 1.2
LOW_SUPPLY_V = 0.9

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
# In the kit's fs corner the nfets are slow and the pfets fast and leaky, and
# the trimmed comparator decides slowest at fs, 125 C, so it is run beside
# the two cold points.
DELAY_POINTS = (("ss", -40), ("sf", -40), ("fs", 125))
DELAY_CODES = (0, 32, 63)
OVERDRIVES_MV = (1, 10, 50)
LEAKAGE_POINT = ("fs", 125)
DISCHARGE_POINTS = (("ss", -40), ("fs", -40))
DISCHARGE_CODES = (0, 63)
# the trim's settling after a code step across the MSB carry, both ways
SETTLING_POINTS = (("tt", 27), ("ss", -40))
SETTLING_STEPS = ((31, 32), (32, 31))


def common_mode(vdd, level):
    return min(level, vdd - COMMON_MODE_HEADROOM_V)


def design_level(sizes):
    """The sizes' input common mode in V; a missing or unusable one raises."""
    if "common_mode_v" not in sizes:
        raise KeyError("sizes: missing common_mode_v")
    level = sizes["common_mode_v"]
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not 0 < level < 1.8:
        raise ValueError(f"sizes: common_mode_v is {level!r}, not a level between 0 and 1.8 V")
    return float(level)


def design_parameters(sizes):
    """The built design's parameters that every deck takes, as SPICE lines.

    The common mode is the sizes' level, held below the supply by the
    headroom, so that it follows vdd as min(level, vdd - headroom).
    """
    level = design_level(sizes)
    return (f"* design parameters of the comparator, written with its netlist\n"
            f".param vcm = {{min({level:g}, vdd - {COMMON_MODE_HEADROOM_V:g})}}\n")


def window(sizes):
    """Both ends of the common-mode window at the low supply, in V."""
    centre = common_mode(LOW_SUPPLY_V, design_level(sizes))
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


# readings of one code from a bench run, which are not runs of their own
READINGS = ("energy", "delay")


def missing_runs(results):
    """Runs that gave nothing without raising, such as one never started.

    A code's reading of a bench run is left out, because its reason is
    already in the check that reads it.
    """
    return {key: outcome.error for key, outcome in results.items()
            if outcome.failed and not outcome.raised and key[0] not in READINGS}


# ==============================================================================
# Log readers
# ==============================================================================

DECK_LINE = re.compile(r"^(trim|sweep|energy|delay|settling): ")
CODE_LINE = re.compile(r"^(?P<deck>\w+): code (?P<code>\d+) ")
TRIP_LINE = re.compile(r"^(?P<deck>trim|sweep): code (?P<code>\d+) trip (?P<trip>\S+) mV$")
FAILED_LINE = re.compile(r"^(?P<deck>trim|sweep): code (?P<code>\d+) "
                         r"(does not decide|undecided) at ")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value if math.isfinite(value) else math.nan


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
            trips[code] = number(trip.group("trip"))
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


def code_lines(outcome, deck, codes):
    """The lines of a bench run that name each code of `codes`, by code."""
    found = {code: [] for code in codes}
    for line in outcome.lines:
        match = CODE_LINE.match(line)
        if match and match.group("deck") == deck and int(match.group("code")) in found:
            found[int(match.group("code"))].append(line)
    return found


ENERGY_LINE = re.compile(r"^energy: code (?P<code>\d+) trip (?P<trip>\S+) mV energy "
                         r"(?P<energy>\S+) fJ clock (?P<clock>\S+) fJ$")
DELAY_LINE = re.compile(r"^delay: code (?P<code>\d+) at (?P<drive>-?\d+) mV (?P<delay>\S+) ns$")
DELAY_MISS = re.compile(r"^delay: code (?P<code>\d+) at (?P<drive>-?\d+) mV does not decide "
                        r"its own way within 6 ns$")
DELAY_TRIP = re.compile(r"^delay: code (?P<code>\d+) trip (?P<trip>\S+) mV$")


def energy_codes(outcome, codes=ENERGY_CODES):
    """One outcome a code from a run of the energy bench, in the sizing deck's terms.

    A code with exactly one energy line gets energy_fj, clock_fj, its trip
    point (trip_mv) and two decisions. A code named as not deciding, not
    alternating or undecided, a code without a line, a code printed twice and
    an unparsed line give a failed outcome that names the reason.
    """
    if outcome.failed:
        return {code: Outcome(error=f"energy bench: {outcome.error}") for code in codes}
    found = code_lines(outcome, "energy", codes)
    split = {}
    for code, lines in found.items():
        read = [ENERGY_LINE.match(line) for line in lines]
        if not lines:
            split[code] = Outcome(error=f"energy: no line for code {code}")
        elif len(lines) > 1 and all(read):
            split[code] = Outcome(error=f"energy: code {code} printed twice")
        elif not all(read):
            split[code] = Outcome(error=next(line for line, match in zip(lines, read)
                                             if not match))
        else:
            values = [number(read[0].group(name)) for name in ("trip", "energy", "clock")]
            if not all(math.isfinite(value) for value in values):
                split[code] = Outcome(error=f"energy: unparsed line: {lines[0]}")
            else:
                trip, energy, clock = values
                split[code] = Outcome(figures=(("energy_fj", energy), ("clock_fj", clock),
                                               ("decisions", 2.0), ("trip_mv", trip)))
    return split


def delay_codes(outcome, codes=DELAY_CODES, drive=5):
    """One outcome a code from a run of the delay bench, in the sizing deck's terms.

    The delay at +drive mV is the high phase (OUTP rises) and at -drive mV the
    low phase. A phase that the bench names as not deciding its own way gets
    decided 0 and no delay. A failed search, a missing or repeated phase and an
    unparsed line give a failed outcome that names the reason.
    """
    if outcome.failed:
        return {code: Outcome(error=f"delay bench: {outcome.error}") for code in codes}
    found = code_lines(outcome, "delay", codes)
    split = {}
    for code, lines in found.items():
        phases, problems = {}, []
        for line in lines:
            if DELAY_TRIP.match(line):
                continue
            timed, missed = DELAY_LINE.match(line), DELAY_MISS.match(line)
            match = timed or missed
            if not match:
                problems.append(line)
                continue
            if abs(int(match.group("drive"))) != drive:
                continue
            side = "high" if int(match.group("drive")) > 0 else "low"
            if side in phases:
                problems.append(f"delay: code {code} at {match.group('drive')} mV printed twice")
                continue
            phases[side] = number(timed.group("delay")) if timed else None
            if timed and not math.isfinite(phases[side]):
                problems.append(f"delay: unparsed line: {line}")
        missing = [side for side in ("high", "low") if side not in phases]
        if problems or missing:
            split[code] = Outcome(error="; ".join(problems) or
                                  f"delay: code {code} has no line at "
                                  + " and ".join(f"{'+' if side == 'high' else '-'}{drive} mV"
                                                 for side in missing))
            continue
        figures = []
        for side in ("high", "low"):
            figures.append((f"decided_{side}", 0.0 if phases[side] is None else 1.0))
            if phases[side] is not None:
                figures.append((f"delay_{side}_ns", phases[side]))
        split[code] = Outcome(figures=tuple(figures))
    return split


# ==============================================================================
# Job table
# ==============================================================================

def untrimmed(sizes):
    from lustrum.comparator import schematic
    return schematic.untrimmed(sizes)


def energy_points(sizes):
    """Energy points: every trim point for the untrimmed core, whose figures are the floor."""
    return TRIM_POINTS if untrimmed(sizes) else ENERGY_POINTS


def delay_points(sizes):
    return TRIM_POINTS if untrimmed(sizes) else DELAY_POINTS


def stage_one(sizes, folder):
    """Every run that needs no figure of another run.

    The energy and delay runs are the benches' own decks, one run a point
    for every code. The untrimmed core has no trim, so it gets no trim points
    and no sweep. Longer runs come first so that the pool's last slots go to
    short runs.
    """
    folder = Path(folder)
    design = design_parameters(sizes)
    plain = (netlist(sizes), design)
    sweep = DECKS / "sweep.sp"
    corner, temp = SWEEP_POINT
    core = untrimmed(sizes)
    jobs = {}

    # energy and delay benches
    for point in energy_points(sizes):
        key = ("energy bench",) + point
        jobs[key] = Job(ENERGY_DECK, folder / folder_name(key), plain, *point)
    for point in delay_points(sizes):
        key = ("delay bench",) + point
        jobs[key] = Job(DELAY_DECK, folder / folder_name(key), plain, *point)
    for point in DELAY_POINTS:
        key = ("overdrive bench",) + point
        jobs[key] = Job(OVERDRIVE_DECK, folder / folder_name(key), plain, *point)

    # sweep chunks, trim points and the settling after a code step
    if not core:
        for point in SETTLING_POINTS:
            for first, final in SETTLING_STEPS:
                key = ("settling",) + point + (first, final)
                jobs[key] = Job(SETTLING_DECK, folder / folder_name(key), plain, *point,
                                params=(("code_from", first), ("code_to", final)))
        for first, last in chunks():
            key = ("sweep", first, last)
            jobs[key] = Job(sweep, folder / folder_name(key), plain, corner, temp,
                            params=(("code_first", first), ("code_last", last)))
        for point in TRIM_POINTS:
            key = ("trim",) + point
            jobs[key] = Job(TRIM_DECK, folder / folder_name(key), plain, *point)

    # offset budget, the unshifted run first
    mid = (("code_first", MID_CODE), ("code_last", MID_CODE))
    jobs[("budget", "none")] = Job(sweep, folder / "budget_none", plain, corner, temp, params=mid)
    try:
        from lustrum.comparator import budget
        groups = list(budget.groups(sizes))
    except Exception as error:
        jobs[("budget", "groups")] = Outcome(error=f"no budget groups: {error}", raised=True)
        groups = []
    for group in groups:
        key = ("budget", group)
        try:
            shifted = (budget.shifted_netlist(sizes, group, budget.SHIFT_V), design)
        except Exception as error:
            jobs[key] = Outcome(error=f"no shifted netlist: {error}", raised=True)
            continue
        jobs[key] = Job(sweep, folder / folder_name(key), shifted, corner, temp, params=mid)

    # offset seeds
    for seed in SEEDS:
        key = ("offset", seed)
        jobs[key] = Job(sweep, folder / folder_name(key), plain, corner, temp, seed=seed,
                        params=mid)

    # static current by group
    key = ("leakage",) + LEAKAGE_POINT
    jobs[key] = Job(DECKS / "leakage.sp", folder / folder_name(key),
                    (netlist(sizes, split=True), design), *LEAKAGE_POINT)

    # discharge at the low supply, at both ends of the common-mode window
    for point in DISCHARGE_POINTS:
        for level, shift in zip(window(sizes), (-WINDOW_V, WINDOW_V)):
            for code in DISCHARGE_CODES:
                key = ("discharge",) + point + (level, code)
                jobs[key] = Job(DECKS / "discharge.sp", folder / folder_name(key), plain, *point,
                                vdd=LOW_SUPPLY_V,
                                params=(("cm_shift", shift), ("code", code)))
    return jobs


def by_code(results, sizes):
    """Each energy and delay bench run read out by code, under the keys of the checks."""
    found = {}
    for point in energy_points(sizes):
        outcome = results.get(("energy bench",) + point, NO_RESULT)
        for code, item in energy_codes(outcome).items():
            found[("energy",) + point + (code,)] = item
    for point in delay_points(sizes):
        outcome = results.get(("delay bench",) + point, NO_RESULT)
        for code, item in delay_codes(outcome).items():
            found[("delay",) + point + (code,)] = item
    return found


def stage_two(sizes, folder, results):
    """Energy split runs about the trip point that the energy bench found at each code.

    The results must hold the energy bench's runs read out by code (by_code).
    """
    folder = Path(folder)
    split = (netlist(sizes, split=True), design_parameters(sizes))
    jobs = {}
    for point in ENERGY_POINTS:
        for code in ENERGY_CODES:
            key = ("energy split",) + point + (code,)
            reading = results.get(("energy",) + point + (code,), NO_RESULT)
            trip = figure(reading, "trip_mv")
            if not math.isfinite(trip):
                jobs[key] = not_run(f"no trip point at code {code} from the energy bench at "
                                    f"{name(point)}")
                continue
            jobs[key] = Job(DECKS / "energy_split.sp", folder / folder_name(key), split, *point,
                            params=(("code", code), ("vtrip", trip * 1e-3)))
    return jobs


def run_all(sizes, folder, workers=None):
    """Both stages in one pool, one ngspice process per worker."""
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        results = execute(stage_one(sizes, folder), pool)
        results.update(by_code(results, sizes))
        results.update(execute(stage_two(sizes, folder, results), pool))
    return results

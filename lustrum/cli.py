# ==============================================================================
# cli.py    Command line of the library
# ==============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from lustrum import catalog, draw

DESIGN_PARAMETERS = "comparator_design.spice"


def build(args):
    gds_dir = Path(args.out) / "gds"
    spice_dir = Path(args.out) / "spice"
    gds_dir.mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    names = args.cells or list(catalog.CATALOG)
    for name in names:
        if name not in catalog.CATALOG:
            print(f"error: no catalog cell named {name}", file=sys.stderr)
            return 2
        point = catalog.CATALOG[name]
        cell = catalog.layout(point)
        draw.write(cell, gds_dir / f"{name}.gds")
        with open(spice_dir / f"{name}.spice", "w") as handle:
            h.netlist(catalog.module(point), handle, fmt="spice")
        print(f"built {name}")
    if not args.cells:
        write_comparator(spice_dir)
    return 0


def size(args):
    from lustrum.comparator import runs, sizing
    sizes, report, folder = sizing.SIZES, sizing.REPORT, sizing.RUNS
    if args.attempt:
        try:
            from lustrum.comparator import attempts
        except ImportError as error:
            print(f"error: no attempts to size: {error}", file=sys.stderr)
            return 2
        if args.attempt not in attempts.ATTEMPTS:
            print(f"error: no attempt named {args.attempt}", file=sys.stderr)
            return 2
        sizes = attempts.ATTEMPTS[args.attempt]
        report = sizing.ATTEMPT_REPORTS / f"{args.attempt}.json"
        folder = sizing.RUNS / args.attempt
    if args.offset_bench:
        return offset_bench(sizes, report, folder, args.workers)
    if not args.checks:
        sizing.write_sizes(report, sizes)
        print(f"wrote {report}")
        return 0

    unmet, checks, figures, results, skipped = sizing.size_and_check(sizes, report, folder,
                                                                     args.workers)
    for item in checks:
        state = "met  " if item.met else "UNMET"
        print(f"{state} {item.name}: {item.value:.4g} {item.unit} ({item.kind} {item.bound:g})"
              + (f", {item.note}" if item.note else ""))
    for name, reason in skipped.items():
        print(f"SKIP  {name}: {reason}")
    for name, number in figures.items():
        print(f"      {name} = {number:.4g}")
    for key, message in runs.missing_runs(results).items():
        print(f"NOT RUN sizing run {runs.name(key)}: {message}")
    print(f"wrote {report}, {unmet} of {len(checks)} checks unmet")

    # an unmet bound is a finding, but a run that raised is an error
    failed = runs.failed_runs(results)
    for key, message in failed.items():
        print(f"ERROR sizing run {runs.name(key)} failed: {message}")
    return 1 if failed else 0


def offset_bench(sizes, report, folder, workers):
    from lustrum.comparator import prediction
    try:
        checks, figures, failed = prediction.run(report, sizes, folder, workers)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for item in checks:
        state = "met  " if item.met else "UNMET"
        print(f"{state} {item.name}: {item.value:.4g} ({item.kind} {item.bound:g}), {item.note}")
    for name, number in figures.items():
        print(f"      {name} = {number:.4g}")
    for seed, message in failed.items():
        print(f"ERROR offset bench at seed {seed} failed: {message}")
    print(f"wrote {report}")
    return 1 if failed else 0


def write_comparator(spice_dir):
    import json

    from lustrum.comparator import runs, schematic, sizing
    if not sizing.REPORT.is_file():
        sizing.write_sizes()
    sizes = json.loads(sizing.REPORT.read_text())["sizes"]
    with open(spice_dir / "comparator.spice", "w") as handle:
        h.netlist(schematic.module(sizes), handle, fmt="spice")

    # the common mode that every bench takes, from the same sizes
    (spice_dir / DESIGN_PARAMETERS).write_text(runs.design_parameters(sizes))
    print("built comparator (schematic and design parameters)")


def check(args):
    from lustrum.checks import centroid, rings
    status = rings.main(args.gds)
    if args.gds:
        status = max(status, centroid.main(args.gds))
    return status


def workers(text):
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustrum")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write GDS and SPICE of catalog cells")
    command.add_argument("cells", nargs="*", help="cell names (default: every catalog cell)")
    command.add_argument("--out", default="build", help="output folder")
    command.set_defaults(run=build)
    command = commands.add_parser("size", help="write build/sizing.json")
    command.add_argument("--checks", action="store_true", help="also run the schematic checks")
    command.add_argument("--offset-bench", action="store_true",
                         help="run the offset bench over the sizing's seeds and compare sigmas")
    command.add_argument("--attempt", help="size this attempt instead, into build/attempts")
    command.add_argument("--workers", type=workers, help="parallel runs (default: usable cores)")
    command.set_defaults(run=size)
    command = commands.add_parser(
        "check", help="guard rings, end dummies and matched-group centroids of GDS files")
    command.add_argument("gds", nargs="*", help="GDS files")
    command.set_defaults(run=check)
    args = parser.parse_args(argv)
    return args.run(args)

# ==============================================================================
# cli.py    Command line of the library
# ==============================================================================

import argparse
import sys
from pathlib import Path

import hdl21 as h

from lustrum import catalog, draw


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
    return 0


def check(args):
    from lustrum.checks import rings
    return rings.main(args.gds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustrum")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write GDS and SPICE of catalog cells")
    command.add_argument("cells", nargs="*", help="cell names (default: every catalog cell)")
    command.add_argument("--out", default="build", help="output folder")
    command.set_defaults(run=build)
    command = commands.add_parser("check", help="guard rings and end dummies of GDS files")
    command.add_argument("gds", nargs="*", help="GDS files")
    command.set_defaults(run=check)
    args = parser.parse_args(argv)
    return args.run(args)

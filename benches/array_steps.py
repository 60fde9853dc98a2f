#!/usr/bin/env python3
# ==============================================================================
# array_steps.py    Largest step error of each switched array
# ==============================================================================
# Reads the conductances that benches/array.sp printed to $SIGNOFF_DIR/run.log
# and prints dnl_lsb once for each array named on the command line, as
# NAME:CODES. Any missing, repeated or unreadable code stops it before a
# figure is printed.

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^array (\S+) code (\d+) siemens ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


class StepError(ValueError):
    pass


def read(text):
    arrays = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("array "):
            continue
        match = LINE.match(line)
        if not match:
            raise StepError(f"unparsed line: {line!r}")
        name, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        codes = arrays.setdefault(name, {})
        if code in codes:
            raise StepError(f"{name}: code {code} printed twice")
        codes[code] = value
    return arrays


def largest_step_error(values, codes):
    """Largest |step / LSB - 1| over every step, LSB from the end points."""
    missing = [code for code in range(codes) if code not in values]
    if missing:
        raise StepError(f"missing code {missing[0]} of {codes}")
    extra = sorted(code for code in values if code >= codes)
    if extra:
        raise StepError(f"code {extra[0]} beyond the {codes} expected")
    if not all(math.isfinite(values[code]) for code in range(codes)):
        raise StepError("a conductance is not a finite number")
    lsb = (values[codes - 1] - values[0]) / (codes - 1)
    if lsb == 0:
        raise StepError("the end points are equal, so there is no LSB")
    errors = [abs((values[code + 1] - values[code]) / lsb - 1) for code in range(codes - 1)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def expected(arguments):
    wanted = []
    for argument in arguments:
        name, _, codes = argument.partition(":")
        if not codes.isdigit() or int(codes) < 2:
            raise StepError(f"expected NAME:CODES with at least 2 codes, not {argument!r}")
        wanted.append((name, int(codes)))
    if not wanted:
        raise StepError("no array named")
    return wanted


def main(arguments):
    try:
        wanted = expected(arguments)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise StepError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise StepError(f"no {log}")
        arrays = read(log.read_text())
        results = []
        for name, codes in wanted:
            if name not in arrays:
                raise StepError(f"{name}: no conductance printed")
            results.append((name,) + largest_step_error(arrays[name], codes))
    except StepError as error:
        print(f"array_steps: {error}", file=sys.stderr)
        return 1
    for name, error, code in results:
        print(f"{name}: largest step error at code {code} to {code + 1}")
        print(f"dnl_lsb = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

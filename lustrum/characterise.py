# ==============================================================================
# characterise.py    CSV of the figures that signoff sim printed
# ==============================================================================

import csv
import re
import sys
from pathlib import Path

COLUMNS = ("bench", "corner", "temp", "conditions", "figure", "value", "note")
POINT = re.compile(r"^(?P<bench>[a-z_0-9]+) (?P<corner>[a-z]+)(?P<conditions>(?: [a-z_0-9]+=\S+)*): "
                   r"(?P<rest>.+)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
LOOKS_LIKE_FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=")
# signoff's lines about rows and the run, which carry no figure of a point
OTHER = ("row ", "Not a sign-off.", "note: ")


class CharacteriseError(ValueError):
    pass


def points(text, bench):
    """One (corner, conditions, figures, note) a point, in printed order."""
    found = []
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(OTHER):
            continue
        match = POINT.match(line)
        if not match:
            raise CharacteriseError(f"line {number} is not a point of a bench: {line!r}")
        if match.group("bench") != bench:
            raise CharacteriseError(f"line {number} is a point of {match.group('bench')}, "
                                    f"not of {bench}")
        conditions = match.group("conditions").strip()
        rest = match.group("rest")
        point = (match.group("corner"), conditions)
        if point in seen:
            raise CharacteriseError(f"line {number} repeats the point {' '.join(point)}")
        seen.add(point)

        # either every item is a figure, or the whole rest says why none was printed
        items = [item.strip() for item in rest.split(",")]
        parsed = [FIGURE.match(item) for item in items]
        if all(parsed):
            figures = [(item.group(1), float(item.group(2))) for item in parsed]
            found.append((match.group("corner"), conditions, figures, ""))
        elif any(LOOKS_LIKE_FIGURE.match(item) for item in items):
            raise CharacteriseError(f"line {number} holds a figure that cannot be read: {rest!r}")
        else:
            found.append((match.group("corner"), conditions, [], rest))
    if not found:
        raise CharacteriseError(f"no point of {bench} was printed")
    return found


def temperature(conditions):
    for item in conditions.split():
        name, _, value = item.partition("=")
        if name == "temp":
            return value
    return ""


def write(found, bench, handle):
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, conditions, figures, note in found:
        temp = temperature(conditions)
        if not figures:
            writer.writerow((bench, corner, temp, conditions, "", "", note))
        for name, value in figures:
            writer.writerow((bench, corner, temp, conditions, name, f"{value:g}", ""))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m lustrum.characterise BENCH PRINTED...", file=sys.stderr)
        return 2
    bench, paths = argv[0], argv[1:]
    found = []
    try:
        for path in paths:
            if not Path(path).is_file():
                raise CharacteriseError(f"{path} is not a file")
            found += points(Path(path).read_text(), bench)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write(found, bench, sys.stdout)

    # a point without a figure is a finding of the run, so it is named
    for corner, conditions, figures, _ in found:
        if not figures:
            print(f"{bench}: no figure at {corner} {conditions}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

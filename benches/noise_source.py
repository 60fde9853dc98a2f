#!/usr/bin/env python3
# ==============================================================================
# noise_source.py    Writes the noise bench's tones and input sequence
# ==============================================================================
# The tones stand for white noise of one-sided density 1 V/sqrt(Hz) from DC
# to 10 GHz: one tone in each 50 MHz band, at a random frequency within it
# and a random phase, each of amplitude sqrt(2 * 50 MHz) so that it carries
# its band's power. The noise bench scales them by the density from .noise.
# The input sequence holds each of the five levels for 32 decisions, in a
# shuffled order, so that no tone lines up with a repeating pattern.

import random
import sys
from pathlib import Path

SEED = 1
BAND = 50e6
TONES = 200
LEVELS = (-2, -1, 0, 1, 2)
REPEATS = 32
PERIOD = 5e-9
CHANGE = 4.2e-9
EDGE = 20e-12
COMMAND = "python3 benches/noise_source.py"
TARGET = Path(__file__).resolve().parent / "noise_source.sp"


def tones(generator):
    return [((band + generator.random()) * BAND, generator.random()) for band in range(TONES)]


def sequence(generator):
    levels = [level for level in LEVELS for _ in range(REPEATS)]
    generator.shuffle(levels)
    return levels


def pwl(levels):
    """Corners of a staircase that changes level mid-way through each reset phase."""
    corners = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        change = CHANGE + (cycle - 1) * PERIOD
        corners.append((change, levels[cycle - 1]))
        corners.append((change + EDGE, levels[cycle]))
    return corners


def text():
    generator = random.Random(SEED)
    found = tones(generator)
    levels = sequence(generator)
    lines = [
        "* noise tones and input levels",
        f"* Generated file, do not edit. Regenerate with `{COMMAND}`.",
        "* " + "=" * 78,
        "* noise_source.sp    Tones for the noise bench, and its input levels",
        "* " + "=" * 78,
        "",
        "* tones, scaled by v(scale) in V/sqrt(Hz)",
        f"BTONES tones 0 V = v(scale) * {(2 * BAND) ** 0.5:.6g} * (",
    ]
    terms = [f"sin(6.283185307 * ({frequency:.6e} * time + {phase:.6f}))"
             for frequency, phase in found]
    for start in range(0, len(terms), 3):
        group = " + ".join(terms[start:start + 3])
        last = start + 3 >= len(terms)
        lines.append(f"+ {group}{')' if last else ' +'}")
    lines += ["", f"* input level of each of the {len(levels)} decisions, in steps"]
    corners = [f"{time * 1e9:.2f}n {level}" for time, level in pwl(levels)]
    lines.append("VLADDER ladder 0 pwl(")
    for start in range(0, len(corners), 8):
        last = start + 8 >= len(corners)
        lines.append("+ " + " ".join(corners[start:start + 8]) + (")" if last else ""))
    return "\n".join(lines) + "\n"


def main(arguments):
    if arguments not in ([], ["--check"]):
        print("usage: noise_source.py [--check]", file=sys.stderr)
        return 2
    if arguments == ["--check"]:
        if not TARGET.is_file() or TARGET.read_text() != text():
            print(f"noise_source: {TARGET.name} differs from what {COMMAND} writes",
                  file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

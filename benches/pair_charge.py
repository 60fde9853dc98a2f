#!/usr/bin/env python3
# ==============================================================================
# pair_charge.py    Step charge of the matched nets of a pair cell
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

STEP_V    = 1.0
WINDOW_NS = 10.0
RISE_NS   = 1.0
SHARE     = 0.02
FLOOR_FF  = 0.05

GROUND = ("0", "gnd")
SCALE = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
CHARGE = re.compile(r"^charge (\d+) (\d+) ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


class ChargeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise ChargeError(f"unreadable value {text!r}")
    suffix = match.group(2).lower()
    scale = 1.0
    if suffix:
        found = [key for key in SCALE if suffix.startswith(key)]
        if not found:
            raise ChargeError(f"unknown scale in value {text!r}")
        scale = SCALE[found[0]]
    number = float(match.group(1)) * scale
    if not math.isfinite(number):
        raise ChargeError(f"value {text!r} is not finite")
    return number


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text, cell):
    """Ports, capacitors and resistors of one subcircuit.

    The devices are skipped, because the row judges the capacitance that
    the layout adds and the schematic's devices are the same on both sides.
    """
    ports, capacitors, resistors = None, [], []
    inside = False
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if not inside:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                if ports is not None:
                    raise ChargeError(f"subcircuit {cell} is defined twice")
                ports = [field for field in fields[2:] if "=" not in field]
                inside = True
            continue
        if keyword == ".ends":
            inside = False
        elif keyword.startswith("c"):
            if len(fields) < 4:
                raise ChargeError(f"unparsed capacitor line: {line!r}")
            capacitors.append((fields[1], fields[2], value(fields[3])))
        elif keyword.startswith("r"):
            if len(fields) < 4:
                raise ChargeError(f"unparsed resistor line: {line!r}")
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif keyword[0] in "xm":
            continue
        else:
            raise ChargeError(f"unexpected line in {cell}: {line!r}")
    if ports is None:
        raise ChargeError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise ChargeError(f"subcircuit {cell} has no .ends")
    if any(capacitance < 0 for _, _, capacitance in capacitors):
        raise ChargeError(f"a capacitor of {cell} is negative")
    if any(not resistance > 0 for _, _, resistance in resistors):
        raise ChargeError(f"a resistor of {cell} is not above 0")
    return ports, capacitors, resistors


def pairs_from(arguments):
    pairs = []
    for argument in arguments:
        first, _, second = argument.partition(":")
        if not first or not second or first == second:
            raise ChargeError(f"expected a pair A:B of two nets, not {argument!r}")
        pairs.append((first, second))
    if not pairs:
        raise ChargeError("no matched pair named")
    named = [net for pair in pairs for net in pair]
    if len(set(named)) != len(named):
        raise ChargeError("a net is named in more than one pair")
    return pairs


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def nets_of(ports, capacitors, resistors):
    """Nets that get a source: the ports, then inner nodes reached by no resistor.

    An inner node on a resistor is a piece of a net, or a node that signoff
    ties to ground through one, so it follows its net and is not held.
    """
    nets = [port for port in ports if port.lower() not in GROUND]
    tied = {end for first, second, _ in resistors for end in (first, second)}
    for first, second, _ in capacitors:
        for net in (first, second):
            if net.lower() not in GROUND and net not in nets and net not in tied:
                nets.append(net)
    return nets


def nodes_of(nets, elements):
    """Deck node of every net and inner node."""
    nodes = {net: f"n{index}" for index, net in enumerate(nets)}
    for first, second, _ in elements:
        for end in (first, second):
            if end.lower() in GROUND:
                nodes[end] = "0"
            elif end not in nodes:
                nodes[end] = f"i{len(nodes)}"
    return nodes


def write_deck(nets, capacitors, resistors, stepped):
    """The network, a source on every net, each stepped net ramped in its own window."""
    lines = ["pair cell capacitors, one net stepped at a time", ""]

    # trapezoidal steps left charges 0.5 % off the capacitor sums
    lines += [".options method=gear reltol=1e-6 abstol=1e-18 chgtol=1e-20", ""]
    nodes = nodes_of(nets, capacitors + resistors)
    for index, (first, second, capacitance) in enumerate(capacitors):
        lines.append(f"C{index} {nodes[first]} {nodes[second]} {capacitance:.6e}")
    for index, (first, second, resistance) in enumerate(resistors):
        lines.append(f"R{index} {nodes[first]} {nodes[second]} {resistance:.6e}")
    starts = {}
    for window, net in enumerate(stepped):
        starts[net] = 1.0 + window * WINDOW_NS
    for index, net in enumerate(nets):
        if net in starts:
            start = starts[net]
            lines.append(f"V{index} n{index} 0 PWL(0 0 {start}n 0 {start + RISE_NS}n {STEP_V})")
        else:
            lines.append(f"V{index} n{index} 0 0")
    stop = 1.0 + len(stepped) * WINDOW_NS
    lines += ["", ".control", "set num_threads=1", f"tran 0.05n {stop}n"]
    for net in stepped:
        start = starts[net]
        for index in range(len(nets)):
            name = f"q_{nets.index(net)}_{index}"
            lines.append(f"meas tran {name} integ i(V{index}) from={start}n to={start + WINDOW_NS}n")
            lines.append(f'echo "charge {nets.index(net)} {index} $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_charges(text, nets, stepped):
    """Charge into each net's source for each stepped net, keyed (stepped, net)."""
    charges = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("charge "):
            continue
        match = CHARGE.match(line)
        if not match:
            raise ChargeError(f"unparsed line: {line!r}")
        stepped_index, held_index = int(match.group(1)), int(match.group(2))
        if max(stepped_index, held_index) >= len(nets):
            raise ChargeError(f"charge line names a net beyond the {len(nets)} in the deck: {line!r}")
        key = (nets[stepped_index], nets[held_index])
        if key in charges:
            raise ChargeError(f"charge of {key[1]} for a step on {key[0]} printed twice")
        charges[key] = float(match.group(3))
    for net in stepped:
        for other in nets:
            if (net, other) not in charges:
                raise ChargeError(f"no charge of {other} for a step on {net}")
    return charges


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def capacitances(charges, nets, stepped):
    """Total and coupling capacitance in fF of each stepped net.

    A source's current is positive into its positive node, so the stepped
    net's source delivers the negative of its integral and a held net's
    source takes the coupled charge back.
    """
    found = {}
    for net in stepped:
        total = -charges[(net, net)] / STEP_V * 1e15
        coupling = {other: charges[(net, other)] / STEP_V * 1e15
                    for other in nets if other != net}
        found[net] = (total, coupling)
    return found


def compare(found, pairs, nets):
    """Each matched pair's items, and the worst difference over its allowance.

    An item is the total, or the coupling of one net of the pair to another
    net against its partner's coupling to that net's own partner.
    """
    partner = {}
    for first, second in pairs:
        partner[first], partner[second] = second, first
    rows, worst = [], None
    for first, second in pairs:
        total_first, coupling_first = found[first]
        total_second, coupling_second = found[second]
        for net, total in ((first, total_first), (second, total_second)):
            if not total > 0:
                raise ChargeError(f"net {net} takes no charge, so the netlist holds no extraction")
        allowance = max(SHARE * max(total_first, total_second), FLOOR_FF)
        items = [("total", total_first, total_second)]
        for other in nets:
            if other in (first, second):
                continue
            mirror = partner.get(other, other)
            if mirror not in coupling_second:
                raise ChargeError(f"net {mirror}, partner of {other}, is not in the netlist")
            items.append((f"to {other}/{mirror}", coupling_first[other], coupling_second[mirror]))
        for label, left, right in items:
            share = abs(left - right) / allowance
            rows.append((first, second, label, left, right, share))
            if worst is None or share > worst[-1]:
                worst = rows[-1]
    return rows, worst


def main(arguments):
    try:
        if len(arguments) < 2:
            raise ChargeError("usage: pair_charge.py CELL A:B [A:B ...]")
        cell, pairs = arguments[0], pairs_from(arguments[1:])
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise ChargeError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        if not Path(netlist).is_file():
            raise ChargeError(f"no netlist {netlist}")
        ports, capacitors, resistors = read_cell(Path(netlist).read_text(), cell)
        stepped = [net for pair in pairs for net in pair]
        for net in stepped:
            if net not in ports:
                raise ChargeError(f"{net} is not a port of {cell}")
        nets = nets_of(ports, capacitors, resistors)

        # simulate
        deck = Path(folder) / "pair_charge.sp"
        log = Path(folder) / "pair_charge.log"
        deck.write_text(write_deck(nets, capacitors, resistors, stepped))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                              timeout=300)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise ChargeError(f"ngspice failed on {deck}, see {log}")
        charges = read_charges(done.stdout, nets, stepped)
        found = capacitances(charges, nets, stepped)
        rows, worst = compare(found, pairs, nets)
    except (ChargeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pair_charge: {error}", file=sys.stderr)
        return 1

    for first, second, label, left, right, share in rows:
        print(f"{cell} {first} {second} {label} {left:.4f} fF {right:.4f} fF share {share:.3f}")
    for net in stepped:
        print(f"total_{net}_fF = {found[net][0]:.4f}")
    print(f"worst item {worst[0]} {worst[1]} {worst[2]}")
    print(f"worst_fF = {abs(worst[3] - worst[4]):.4f}")
    print(f"imbalance = {worst[5]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

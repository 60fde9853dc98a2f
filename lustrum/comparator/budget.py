# ==============================================================================
# budget.py    Offset budget by matched device group
# ==============================================================================

import io
import math
import shlex
from typing import NamedTuple

import hdl21 as h

from lustrum.comparator import pelgrom, schematic
from lustrum.primitives import diffpair, latchpair, mos, switcharray

SHIFT_V = 0.01
TOP = "comparator"

GROUPS = {
    "pair":      "input pair, side A",
    "reset":     "reset devices, side A",
    "precharge": "precharge switches, side A",
    "side_n":    "side A inverter, nfet",
    "side_p":    "side A inverter, pfet",
    "latch_n":   "n latch pair, side A devices",
    "latch_p":   "p latch pair, side A devices",
    "array":     "side A trim array, every unit and the base group",
}

# groups that only the trimmed comparator has
TRIM_GROUPS = ("side_n", "side_p", "array")

MODELS = {kind: mos.device(kind).name for kind in mos.KINDS}


class BudgetError(ValueError):
    pass


def check_group(group):
    if group not in GROUPS:
        raise BudgetError(f"unknown group {group!r}, not one of {', '.join(GROUPS)}")


def groups(sizes):
    """The groups of GROUPS that the sizes build, in order."""
    if schematic.untrimmed(sizes):
        return [group for group in GROUPS if group not in TRIM_GROUPS]
    return list(GROUPS)


def check_shift_v(shift_v):
    if (isinstance(shift_v, bool) or not isinstance(shift_v, (int, float))
            or not math.isfinite(shift_v) or shift_v == 0):
        raise BudgetError(f"shift_v is {shift_v!r}, not a finite non-zero voltage")


# ==============================================================================
# Groups at given sizes
# ==============================================================================

class Shape(NamedTuple):
    kind: str
    w: float
    l: float
    fingers: int
    fingers_on: int


def shape(sizes, group):
    """Kind and finger size of a group, its side A fingers and those on at code 32."""
    check_group(group)
    if group not in groups(sizes):
        raise BudgetError(f"the untrimmed core has no {GROUPS[group]}")
    l = sizes["l"]
    pair = diffpair.Params("nfet", w=sizes["pair_w"], l=sizes["pair_l"],
                           units=sizes["pair_units"]).fingers
    latch = latchpair.Params("nfet", w=sizes["latch_n_w"], l=l, units=sizes["latch_units"]).fingers
    reset, precharge = sizes["reset_fingers"], sizes["precharge_fingers"]
    reset_l, precharge_l = sizes.get("reset_l", l), sizes.get("precharge_l", l)
    latch_p_l = sizes.get("latch_p_l", l)
    shapes = {
        "pair":      Shape("nfet", sizes["pair_w"],      sizes["pair_l"], pair,      pair),
        "reset":     Shape("nfet", sizes["reset_w"],     reset_l,         reset,     reset),
        "precharge": Shape("pfet", sizes["precharge_w"], precharge_l,     precharge, precharge),
        "latch_n":   Shape("nfet", sizes["latch_n_w"],   l,               latch,     latch),
        "latch_p":   Shape("pfet", sizes["latch_p_w"],   latch_p_l,       latch,     latch),
    }
    if group in shapes:
        return shapes[group]
    side_l = sizes.get("side_l", l)
    array = switcharray.Params("pfet", w=sizes["array_w"], l=sizes["array_l"],
                               bits=schematic.TRIM_BITS, base_units=sizes["array_base"])
    on = schematic.MID_CODE + sizes["array_base"]
    return {
        "side_n":    Shape("nfet", sizes["side_n_w"],    side_l,          1,         1),
        "side_p":    Shape("pfet", sizes["side_p_w"],    side_l,          1,         1),
        "array":     Shape("pfet", sizes["array_w"],     sizes["array_l"], array.units, on),
    }[group]


def group_sigma_mv(sizes, group, fit):
    """Pair threshold sigma of a group, from the fit that pelgrom.read() gives."""
    found = shape(sizes, group)
    try:
        a_vt = fit[MODELS[found.kind]].a_vt_mv_um
    except (KeyError, AttributeError, TypeError):
        raise BudgetError(f"{group}: the fit holds no coefficient for {MODELS[found.kind]}") from None
    if (isinstance(a_vt, bool) or not isinstance(a_vt, (int, float))
            or not (math.isfinite(a_vt) and a_vt > 0)):
        raise BudgetError(f"{group}: a_vt_mv_um is {a_vt!r}, not a positive number")
    return pelgrom.sigma_pair_mv(a_vt, found.w * found.fingers_on, found.l)


# ==============================================================================
# Shifted netlist
# ==============================================================================

def net(connection):
    if isinstance(connection, h.Signal):
        return connection.name
    if isinstance(connection, h.Slice) and connection.width == 1:
        return f"{connection.parent.name}_{connection.index}"
    raise BudgetError(f"cannot name the connection {connection!r}")


def kind(device):
    name = getattr(getattr(device.of, "module", None), "name", None)
    return next((found for found, model in MODELS.items() if model == name), None)


# Where side A's devices of each group sit: the top-level instance whose
# module gets a copy of its own (None for devices of the top level), and how
# they are picked out there.
PLACES = {
    "pair":      ("pair",   lambda device: net(device.conns["g"]) == "GA"),
    "reset":     (None,     lambda device: net(device.conns["g"]) == "da"),
    "precharge": (None,     lambda device: kind(device) == "pfet" and net(device.conns["d"]) == "da"),
    "side_n":    ("sidea",  lambda device: kind(device) == "nfet"),
    "side_p":    ("sidea",  lambda device: kind(device) == "pfet"),
    "latch_n":   ("nlatch", lambda device: net(device.conns["d"]) == "DA"),
    "latch_p":   ("platch", lambda device: net(device.conns["d"]) == "DA"),
    "array":     ("arraya", lambda device: True),
}


def copied(module, connection):
    if isinstance(connection, h.Signal):
        return getattr(module, connection.name)
    if isinstance(connection, h.Slice):
        return getattr(module, connection.parent.name)[connection.index]
    raise BudgetError(f"cannot copy the connection {connection!r}")


def own_copy(top, instance):
    """Point one instance at a copy of its module, leaving side B on the original."""
    if instance not in top.instances:
        raise BudgetError(f"no instance {instance!r} in {top.name}")
    original = top.instances[instance].of
    if not isinstance(original, h.Module):
        raise BudgetError(f"instance {instance!r} is not of a module")
    copy = h.Module(name=f"{original.name}_shifted")
    for name, port in original.ports.items():
        setattr(copy, name, h.Port(width=port.width, direction=port.direction))
    for name, signal in original.signals.items():
        setattr(copy, name, h.Signal(width=signal.width))
    for name, device in original.instances.items():
        connections = {port: copied(copy, connection) for port, connection in device.conns.items()}
        setattr(copy, name, device.of(**connections))
    top.instances[instance].of = copy
    return copy


def move_gates(module, names, shift_v):
    """Put each gate of `names` on a net of its own, shift_v above its old net."""
    nets = {}
    for name in names:
        device = module.instances[name]
        old = device.conns["g"]
        label = net(old)
        if label not in nets:
            new = f"{label}_shifted"
            if new in module.ports or new in module.signals or f"vshift_{label}" in module.instances:
                raise BudgetError(f"{module.name} already holds {new} or its source")
            nets[label] = module.add(h.Signal(name=new))
            module.add(h.Vdc(dc=shift_v)(p=nets[label], n=old), name=f"vshift_{label}")
        device.connect("g", nets[label])


def shifted_module(sizes, group, shift_v=SHIFT_V):
    """The comparator with side A's gates of one group shifted; also the moved paths."""
    check_group(group)
    check_shift_v(shift_v)
    expected = shape(sizes, group)
    top = schematic.module(sizes, name=TOP)
    holder, pick = PLACES[group]
    module = own_copy(top, holder) if holder else top

    chosen = [name for name, device in module.instances.items()
              if kind(device) is not None and pick(device)]
    if not chosen:
        raise BudgetError(f"{group}: no devices found in {holder or TOP}")
    wrong = [name for name in chosen if kind(module.instances[name]) != expected.kind]
    if wrong:
        raise BudgetError(f"{group}: {', '.join(wrong)} not {expected.kind}")
    if len(chosen) != expected.fingers:
        raise BudgetError(f"{group}: found {len(chosen)} devices, the sizes give {expected.fingers}")

    move_gates(module, chosen, shift_v)
    prefix = f"x{holder}/" if holder else ""
    return top, [f"{prefix}x{name}".lower() for name in chosen]


def spice_text(module):
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    return buffer.getvalue()


def shifted_netlist(sizes, group, shift_v=SHIFT_V):
    """Comparator netlist with a source of shift_v in series with side A's gates of a group.

    The gate sees its net plus shift_v, for nfets and pfets alike. The text is
    flattened against the plain netlist before it is returned, and anything
    but the intended gates moving raises BudgetError.
    """
    module, moved = shifted_module(sizes, group, shift_v)
    text = spice_text(module)
    check_shift(spice_text(schematic.module(sizes, name=TOP)), text, moved, shift_v)
    return text


# ==============================================================================
# Netlist reader
# ==============================================================================

class Element(NamedTuple):
    ref: str
    pins: tuple
    params: tuple


def statements(text):
    """Token lists of the statements, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        try:
            tokens = shlex.split(stripped.lstrip("+"))
        except ValueError as error:
            raise BudgetError(f"netlist line {number}: {error}") from None
        if stripped.startswith("+"):
            if not found:
                raise BudgetError(f"netlist line {number}: continuation with nothing before it")
            found[-1] += tokens
        else:
            found.append(tokens)
    return found


def subcircuits(text):
    cells, body = {}, None
    for tokens in statements(text):
        head = tokens[0].lower()
        if head == ".subckt":
            if body is not None or len(tokens) < 2:
                raise BudgetError(f"netlist: misplaced or empty {' '.join(tokens)}")
            name = tokens[1].lower()
            if name in cells:
                raise BudgetError(f"netlist: subcircuit {name} defined twice")
            body = []
            cells[name] = ([port.lower() for port in tokens[2:]], body)
        elif head == ".ends":
            if body is None:
                raise BudgetError("netlist: .ends outside a subcircuit")
            body = None
        elif body is None:
            raise BudgetError(f"netlist: {' '.join(tokens)} outside a subcircuit")
        else:
            body.append(tokens)
    if body is not None:
        raise BudgetError("netlist: subcircuit not closed")
    return cells


def element(tokens):
    name = tokens[0].lower()
    if name.startswith("x"):
        plain = [token.lower() for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise BudgetError(f"netlist: instance {name} has no pins or no subcircuit")
        params = tuple(sorted(token for token in tokens[1:] if "=" in token))
        return name, Element(plain[-1], tuple(plain[:-1]), params)
    if name.startswith("v"):
        rest = [token.lower() for token in tokens[3:]]
        try:
            value = float(rest[rest.index("dc") + 1])
        except (ValueError, IndexError):
            raise BudgetError(f"netlist: source {name} has no dc value") from None
        return name, Element("v", (tokens[1].lower(), tokens[2].lower()), (value,))
    raise BudgetError(f"netlist: element {name} is neither an instance nor a source")


def flatten(text, top=TOP):
    """Every device and source below `top`, by path, with its pins on flat nets."""
    cells = subcircuits(text)
    if top not in cells:
        raise BudgetError(f"netlist: no subcircuit {top}")
    found = {}

    def walk(cell, path, outside):
        for tokens in cells[cell][1]:
            name, item = element(tokens)
            pins = tuple(outside.get(pin, path + pin) for pin in item.pins)
            if item.ref != "v" and item.ref in cells:
                ports = cells[item.ref][0]
                if len(ports) != len(pins):
                    raise BudgetError(f"netlist: {path}{name} has {len(pins)} pins, "
                                      f"{item.ref} has {len(ports)} ports")
                walk(item.ref, f"{path}{name}/", dict(zip(ports, pins)))
            else:
                found[path + name] = item._replace(pins=pins)

    walk(top, "", {port: port for port in cells[top][0]})
    return found


def check_shift(plain, shifted, moved, shift_v=SHIFT_V):
    """Raise unless the shifted text moves exactly the gates at the paths `moved`.

    Every other device must keep its model, parameters and nets. Each moved
    gate must sit on a new net fed by one source of shift_v from its old net,
    and that net must reach nothing else.
    """
    before, after = flatten(plain), flatten(shifted)
    lost = sorted(set(before) - set(after))
    if lost:
        raise BudgetError(f"shifted netlist lost {', '.join(lost[:5])}")
    old_nets = {pin for item in before.values() for pin in item.pins}

    # moved devices
    changed = {}
    for path, old in before.items():
        new = after[path]
        if (new.ref, new.params) != (old.ref, old.params):
            raise BudgetError(f"{path} changed its model or parameters")
        if new.pins == old.pins:
            continue
        others_moved = new.pins[:1] + new.pins[2:] != old.pins[:1] + old.pins[2:]
        if old.ref not in MODELS.values() or others_moved:
            raise BudgetError(f"{path} changed more than its gate")
        changed[path] = (old.pins[1], new.pins[1])
    if sorted(changed) != sorted(moved):
        raise BudgetError(f"{len(changed)} gates moved, {len(moved)} expected: "
                          f"{', '.join(sorted(set(changed) ^ set(moved))[:5])}")

    # added sources
    feeds = {}
    for path in set(after) - set(before):
        source = after[path]
        if source.ref != "v":
            raise BudgetError(f"shifted netlist adds {path}, not a source")
        high, low = source.pins
        if not math.isclose(source.params[0], shift_v, rel_tol=1e-9):
            raise BudgetError(f"{path} is {source.params[0]} V, not {shift_v} V")
        if high in old_nets or high in feeds:
            raise BudgetError(f"{path} drives {high}, which is not a new net of its own")
        feeds[high] = (low, path)
    for path, (old, new) in changed.items():
        if feeds.get(new, (None,))[0] != old:
            raise BudgetError(f"{path}: gate {new} is not fed from {old} by a shift source")
    unused = set(feeds) - {new for _, new in changed.values()}
    if unused:
        raise BudgetError(f"shift sources drive no moved gate: {', '.join(sorted(unused))}")
    sources = {path for _, path in feeds.values()}
    for path, item in after.items():
        if path not in changed and path not in sources and set(item.pins) & set(feeds):
            raise BudgetError(f"{path} also reaches a shifted gate net")
    return sorted(changed)


# ==============================================================================
# Shares
# ==============================================================================

def trip(trips, key):
    if key not in trips:
        raise BudgetError(f"no trip point for {key!r}")
    value = trips[key]
    if value is None:
        return math.nan
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"trip point of {key!r} is {value!r}, not a number")
    if math.isinf(value):
        raise BudgetError(f"trip point of {key!r} is infinite")
    return float(value)


def shares(trips, sizes, fit, shift_v=SHIFT_V):
    """Sensitivity (mV per mV) and share in mV of every group, from trip points in mV.

    `trips` must hold "none" (the plain netlist) and every group that the
    sizes build (groups(sizes)), and nothing else. A missing or unknown key,
    or a value that is not a number, raises BudgetError. A failed run, given as None or NaN, is not
    raised on: it makes its group's sensitivity and share NaN (every group's,
    for "none"), so the root sum of squares is NaN and the caller's check
    unmet.
    """
    built = groups(sizes)
    unknown = sorted(set(trips) - set(built) - {"none"})
    if unknown:
        raise BudgetError(f"trip points for unknown groups {', '.join(map(str, unknown))}")
    check_shift_v(shift_v)
    plain = trip(trips, "none")
    found = {}
    for group in built:
        sensitivity = (trip(trips, group) - plain) / (shift_v * 1e3)
        share = abs(sensitivity) * group_sigma_mv(sizes, group, fit)
        found[group] = {"sensitivity": sensitivity, "share_mv": share}
    return found


def root_sum_of_squares(shares, expected=None):
    """Predicted offset sigma in mV; NaN when any share is NaN.

    The shares must hold exactly the groups `expected` (every group of GROUPS
    unless given).
    """
    expected = list(GROUPS) if expected is None else list(expected)
    missing = [group for group in expected if group not in shares]
    unknown = sorted(set(shares) - set(expected))
    if missing or unknown:
        raise BudgetError(f"shares missing {missing}, unknown {unknown}")
    total = 0.0
    for group in expected:
        value = shares[group].get("share_mv") if isinstance(shares[group], dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"share of {group} is {value!r}, not a number")
        total += value**2
    return math.sqrt(total)

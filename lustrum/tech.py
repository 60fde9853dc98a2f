# ==============================================================================
# tech.py    Layers, drawing rules and models of sky130A
# ==============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
DEFAULT_KIT = "sky130A"


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}

# Legal device range of the project (L and W per finger, um)
MIN_L = 0.35
MIN_W = 0.42

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
# Each rule names where its value is read: "klayout" is the kit's KLayout
# deck, "magic" the DRC section of Magic's tech file. Implant and threshold
# enclosures appear in neither deck as numbers, so they are kept here with
# their rule names from the kit's rule manual.

RULE_SOURCES = {
    "poly_width":            ("klayout", "poly.1a"),
    "poly_space":            ("klayout", "poly.2"),
    "poly_diff_space":       ("magic",   "poly.4"),
    "diff_extension":        ("magic",   "poly.7"),
    "poly_endcap":           ("magic",   "poly.8"),
    "difftap_space":         ("klayout", "difftap.3"),
    "licon_size":            ("klayout", "licon.3"),
    "licon_space":           ("klayout", "licon.2"),
    "licon_npc_space":       ("klayout", "licon.4"),
    "diff_licon_enclosure":  ("magic",   "licon.5a"),
    "diff_licon_end":        ("magic",   "licon.5c"),
    "tap_licon_end":         ("magic",   "licon.7"),
    "poly_licon_enclosure":  ("magic",   "licon.8"),
    "poly_licon_end":        ("magic",   "licon.8a"),
    "licon_gate_space":      ("magic",   "licon.11"),
    "pc_diff_space":         ("magic",   "licon.14"),
    "li_width":              ("klayout", "li.1"),
    "li_space":              ("klayout", "li.3"),
    "li_licon_end":          ("klayout", "li.5"),
    "li_area":               ("klayout", "li.6"),
    "mcon_size":             ("klayout", "ct.1_a"),
    "mcon_space":            ("klayout", "ct.2"),
    "met1_width":            ("klayout", "m1.1"),
    "met1_space":            ("klayout", "m1.2"),
    "met1_mcon_enclosure":   ("klayout", "791_m1.4"),
    "met1_mcon_end":         ("klayout", "m1.5"),
    "met1_area":             ("klayout", "m1.6"),
    "via_size":              ("klayout", "via.1a_a"),
    "via_space":             ("klayout", "via.2"),
    "met1_via_enclosure":    ("klayout", "via.4a"),
    "met1_via_end":          ("klayout", "via.5a"),
    "met2_width":            ("klayout", "m2.1"),
    "met2_space":            ("klayout", "m2.2"),
    "met2_via_enclosure":    ("klayout", "m2.4"),
    "met2_via_end":          ("klayout", "m2.5"),
    "met2_area":             ("klayout", "m2.6"),
    "npc_width":             ("klayout", "npc.1"),
    "lvtn_width":            ("klayout", "lvtn.1a"),
    "nwell_width":           ("klayout", "nwell.1"),
    "nwell_space":           ("klayout", "nwell.2a"),
    "nwell_pdiff_enclosure": ("magic",   "diff/tap.8"),
    "nwell_ndiff_space":     ("magic",   "diff/tap.9"),
    "nwell_ntap_enclosure":  ("magic",   "diff/tap.10"),
    "ptap_nwell_space":      ("magic",   "diff/tap.11"),
    "dnwell_width":          ("klayout", "dnwell.1"),
    "dnwell_nwell_hole":     ("klayout", "nwell.6"),
    "implant_width":         ("klayout", "nsdm.2"),
}

# not stated as numbers in either deck (rule manual nsd.5a, lvtn.4b, npc.4,
# nwell.5a)
MANUAL_RULES = {
    "nwell_dnwell_overhang": 0.4,
    "implant_enclosure": 0.125,
    "lvtn_gate_enclosure": 0.18,
    "npc_licon_enclosure": 0.1,
}


@dataclass(frozen=True)
class Rules:
    kit: str
    values: dict

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None


def kit_root(kit=DEFAULT_KIT):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit '{kit}' not found: no {path}/libs.tech")
    return path


def klayout_deck(kit=DEFAULT_KIT):
    path = kit_root(kit) / "libs.tech" / "klayout" / "drc" / f"{kit}_mr.drc"
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no KLayout DRC deck at {path}")
    return path


def magic_tech(kit=DEFAULT_KIT):
    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no Magic tech file at {path}")
    return path


# ------------------------------------------------------------------------------
# Deck readers
# ------------------------------------------------------------------------------

def read_klayout_rules(text):
    """Rule values from .output("name", "name : text : 0.21um") lines."""
    values = {}
    pattern = re.compile(r'\.output\("([^"]+)",\s*"[^"]*?:\s*([0-9.]+)\s*um')
    for name, value in pattern.findall(text):
        values.setdefault(name, float(value))
    return values


def read_magic_rules(text):
    """Rule values (um) from the DRC section of a Magic tech file."""
    match = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not match:
        raise KitError("Magic tech file has no drc section")
    body = match.group(1).replace("\\\n", " ")
    values = {}
    for line in body.splitlines():
        quoted = re.search(r'"([^"]*)\(([^()]+)\)"', line)
        if not quoted or line.split()[0] == "edge4way":
            continue
        numbers = [token for token in line[:quoted.start()].split() if token.isdigit()]
        if numbers:
            values.setdefault(quoted.group(2), int(numbers[-1]) / 1000.0)
    return values


_CACHE = {}


def rules(kit=DEFAULT_KIT):
    if kit in _CACHE:
        return _CACHE[kit]
    found = {
        "klayout": read_klayout_rules(klayout_deck(kit).read_text()),
        "magic": read_magic_rules(magic_tech(kit).read_text()),
    }
    values = dict(MANUAL_RULES)
    for name, (source, rule) in RULE_SOURCES.items():
        if rule not in found[source]:
            raise KitError(f"rule {rule} ({name}) not found in the {source} deck of kit '{kit}'")
        values[name] = found[source][rule]
    result = Rules(kit, values)
    _CACHE[kit] = result
    return result


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(-(-round(value / GRID, 6) // 1) * GRID, 6)

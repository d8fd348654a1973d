"""The ONE rule table.

Every design-rule value the generators use is read here, by its kit name, from
the JSON that the kit's run_drc.py loads (see pdk.rule_json_path).  Use it as
``R.Cnt_a`` (the rule manual's Cnt.a).  A name the kit does not define raises a
one-line PdkError naming it.  Layers come from the kit's .lyp: ``L.Activ``.

``R.used`` records every rule name read, so a test can prove that each value
used equals the kit's file.
"""
from __future__ import annotations

import math

from . import pdk
from .pdk import PdkError


# Rules of the manual that the kit JSON does not carry, read under the JSON name
# that states the same geometry.  Mn.c1 (Metal(n) endcap enclosure of Via(n-1),
# 0.05 in the manual) is missing from the JSON; Vn.c1 (endcap enclosure of Via(n)
# by Metal(n)) is the same end cap seen from the via below, 0.05.
ALIASES = {"Mn_c1": "Vn_c1"}


class _Rules:
    def __init__(self):
        self.used: set[str] = set()

    def __getattr__(self, asked: str) -> float:
        """The rule's value from the kit file (pdk.drc_rules, read once a process), kept
        as an attribute after its first read: the tiler reads rules millions of times."""
        if asked.startswith("_"):
            raise AttributeError(asked)
        rules = pdk.drc_rules()
        name = ALIASES.get(asked, asked)
        if name not in rules:
            raise PdkError(f"rule '{name}' not in {pdk.rule_json_path()}")
        self.used.add(name)
        setattr(self, asked, rules[name])
        return rules[name]


R = _Rules()


class _Layers:
    """Kit layer names -> (layer, datatype); ``L.Metal1_pin`` is 'Metal1.pin'."""
    def __getattr__(self, name: str) -> tuple[int, int]:
        if name.startswith("_"):
            raise AttributeError(name)
        base, _, purpose = name.partition("_")
        return pdk.layer(f"{base}.{purpose or 'drawing'}")


L = _Layers()


def grid() -> float:
    return R.grid


def snap_up(v: float) -> float:
    g = R.grid
    return round(math.ceil(round(v / g, 6)) * g, 6)


def snap(v: float) -> float:
    g = R.grid
    return round(round(v / g) * g, 6)


def need(cond: bool, rule: str, what: str):
    """Raise naming the rule when a geometric requirement cannot be met."""
    if not cond:
        raise PdkError(f"rule {rule} cannot be met: {what}")

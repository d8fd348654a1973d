"""Where the kit lives, and the two kit files every number comes from.

- rule values: the JSON that the kit's run_drc.py itself loads
  (sg13g2_tech_mod.json, else sg13g2_tech_default.json), key ``drc_rules``;
- layer numbers: the kit's KLayout layer properties file sg13g2.lyp.
"""
from __future__ import annotations

import json
import os
import re
from functools import lru_cache
from pathlib import Path


class PdkError(RuntimeError):
    """A missing kit, file, rule or layer: always a one-line message naming it."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise PdkError(f"PDK not found: {kit} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return kit


def rule_json_path() -> Path:
    """The rule file run_drc.py loads: tech_mod first, then the deck default."""
    kit = pdk_root()
    cands = [kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
             kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"]
    for p in cands:
        if p.is_file():
            return p
    raise PdkError(f"rule JSON not found: {cands[0]} nor {cands[1]}")


@lru_cache(maxsize=None)
def drc_rules() -> dict[str, float]:
    p = rule_json_path()
    data = json.loads(p.read_text())
    if "drc_rules" not in data:
        raise PdkError(f"no key 'drc_rules' in {p}")
    return dict(data["drc_rules"])


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """'Activ.drawing' -> (1, 0), read from the kit's sg13g2.lyp."""
    p = pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    if not p.is_file():
        raise PdkError(f"layer file not found: {p}")
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", p.read_text()):
        l, d = src.split("/")
        out[name] = (int(l), int(d))
    return out


def layer(name: str) -> tuple[int, int]:
    try:
        return layers()[name]
    except KeyError:
        raise PdkError(f"layer '{name}' not in the kit's sg13g2.lyp") from None


@lru_cache(maxsize=None)
def kit_row_bands(cell: str = "sg13g2_inv_1") -> dict[str, float]:
    """Where the kit's standard-cell rows put their well and implant edges, read
    from a kit cell's GDS, so our cells abut kit cells without a notch:
    NWell bottom and its overhang past the cell sides, PMOS pSD band bottom and
    the pSD overhang past the cell sides."""
    import gdstk
    p = pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not p.is_file():
        raise PdkError(f"kit standard cells not found: {p}")
    lib = gdstk.read_gds(str(p), filter={layer("NWell.drawing"), layer("pSD.drawing")})
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise PdkError(f"kit cell '{cell}' not in {p}")
    c = cells[cell]
    box = lambda lay: [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == layer(lay)]
    nw = box("NWell.drawing")
    psd = [b for b in box("pSD.drawing") if b[0][1] > 0]
    if len(nw) != 1 or len(psd) != 1:
        raise PdkError(f"kit cell '{cell}': expected one NWell and one upper pSD shape")
    r = lambda v: round(float(v), 3)
    return {"nw_bot": r(nw[0][0][1]), "nw_ext": r(-nw[0][0][0]),
            "psd_bot": r(psd[0][0][1]), "psd_ext": r(-psd[0][0][0])}


@lru_cache(maxsize=None)
def magic_cut_input(magic_layer: str = "m2c") -> list[tuple[str, float]]:
    """The operations (grow / shrink, um) by which Magic's GDS input makes a via layer
    (``layer m2c VIA1 ...`` in the kit's ihp-sg13g2-cifin.tech, first style)."""
    import re
    p = pdk_root() / "libs.tech/magic/ihp-sg13g2-cifin.tech"
    if not p.is_file():
        raise PdkError(f"Magic GDS input rules not found: {p}")
    lines = p.read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if l.split()[:2] == ["layer", magic_layer]), None)
    if start is None:
        raise PdkError(f"Magic layer '{magic_layer}' not in {p}")
    ops = []
    for line in lines[start + 1:]:
        w = line.split()
        if not w or w[0] in ("layer", "style", "end", "labels", "calma"):
            break
        if w[0] in ("grow", "shrink"):
            ops.append((w[0], int(w[1]) / 1000))      # the file's units are nm
    return ops

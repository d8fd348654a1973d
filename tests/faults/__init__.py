"""The planted faults: the fixed list of deliberate test bugs (docs/spec.md §7).

A planted fault is a damage that a test applies to a copy of a design product (a CDL or
SPICE netlist, a GDS, a LEF, a Liberty file, a Verilog netlist or model, a block netlist,
shapt/model.py); the test then runs the check named by the fault on the damaged copy (it
must fail) and on the clean product (it must pass).  Nothing in shapt/ can plant one: the
damage is code of this package only.

- ``FAULTS``: the fixed, ordered list of the faults, one module of this package each (the
  module's name is the fault's name).  It is written out here, never globbed or chosen by
  a commit; tests/test_faults.py holds it equal to the modules present.
- Each module's docstring starts ``Deliberate test bug: <name>.``, then says what it
  damages, which design kinds it applies to and which check must catch it.  ``KINDS`` of
  a module maps each design kind it applies to to the tests that plant it there (all of
  them run in CI, every run).
- ``mark_outputs(folder, fault, what)`` puts the marker first in the netlists a tool (Magic)
  wrote from a damaged GDS, so that the damaged design's netlists carry it too.
- ``write(path, text, fault, what)`` writes a damaged copy whose first line is the marker
  ``DELIBERATE TEST BUG: <fault>: <what>`` in the format's own comment syntax
  (``COMMENTS``); a suffix it does not know is refused.  GDS has no comment: a damaged GDS
  is written without a marker (keep it under out/).
- ``NOT_RUN``: the (fault, kind) pairs where a generic fault fits and no test plants it,
  each with the reason (the project's unmet list carries them).
- ``CellFault``: a cell damaged in its layout (an edited Spec, built from source) and in
  its hand netlist, with a clean copy built from the same source.

This package imports nothing of shapt at module level (tests/test_model.py copies it into
its mutant runs, which hold only a damaged shapt/model.py).
"""
from __future__ import annotations

import importlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "out" / "faults"

# the fixed list, in the order tests/test_faults.py reports them
FAULTS = (
    "net_swap",
    "move_gate",
    "reconnect_pin",
    "port_damage",
    "keeper_drain_cut",
    "stack_node_split",
    "keeper_removed",
    "device_width",
    "cell_swap",
    "shape_removed",
    "shape_moved",
    "spine_to_edge",
    "lef_pin",
    "liberty_value",
    "verilog_model",
    "model_mutant",
)

# the design kinds a fault may apply to
FRAME1 = "one-row frame"    # a cell in its tap frame, one row (e.g. LEV2_DOM_frame): layout, hand and extracted netlists
FRAME2 = "two-row frame"    # LEV1_CD_X4_frame (shapt/tall.py): layout, hand and extracted netlists
MACRO = "tree macro"        # BK32_MIX (out/gds/BK32_MIX.gds, out/cdl/BK32_MIX.lvs.cdl, its schematic and extraction)
ROWBLOCK = "row block"      # the routed row-cell block (shapt/rowblock.py, out/rowblock)
ADDER = "adder block"       # the SHAPT adder block beside the kit's (shapt/compare, out/compare)
LEF = "LEF"
LIBERTY = "Liberty"
VERILOG = "Verilog"         # structural netlists and cell models in Verilog
MODEL = "model"             # shapt/model.py, the reference of the function checks
KINDS = (FRAME1, FRAME2, MACRO, ROWBLOCK, ADDER, LEF, LIBERTY, VERILOG, MODEL)

# generic faults' kinds that fit and are not run, and why (none: every pair that fits runs)
NOT_RUN: dict = {}

# the first-line comment of a damaged copy, per suffix: (before, after)
COMMENTS = {
    ".cdl": ("* ", ""),
    ".spice": ("* ", ""),
    ".sp": ("* ", ""),
    ".cir": ("* ", ""),
    ".v": ("// ", ""),
    ".lef": ("# ", ""),
    ".lib": ("/* ", " */"),
    ".py": ("# ", ""),
}
TAG = "DELIBERATE TEST BUG"


class FaultError(ValueError):
    """A fault that cannot be planted as asked (nothing to damage, unknown format)."""


def module(name: str):
    """The module of fault ``name`` (one of FAULTS)."""
    if name not in FAULTS:
        raise FaultError(f"no planted fault named {name!r} (tests/faults FAULTS)")
    return importlib.import_module(f"{__name__}.{name}")


def marker(suffix: str, fault: str, what: str) -> str:
    """The marker line of a damaged copy with file suffix ``suffix`` (no newline)."""
    if suffix.lower() not in COMMENTS:
        raise FaultError(f"no comment syntax known for {suffix!r} files: "
                         f"a damaged copy is written as one of {', '.join(sorted(COMMENTS))}")
    if fault not in FAULTS:
        raise FaultError(f"no planted fault named {fault!r} (tests/faults FAULTS)")
    a, b = COMMENTS[suffix.lower()]
    text = f"{TAG}: {fault}: {what}"
    if "\n" in text or "*/" in text:
        raise FaultError(f"marker text must be one line without '*/': {text!r}")
    return f"{a}{text}{b}"


def write(path, text: str, fault: str, what: str) -> Path:
    """Write ``text`` (a damaged copy) to ``path`` with the marker as its first line."""
    p = Path(path)
    line = marker(p.suffix, fault, what)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(line + "\n" + text)
    return p


def mark_outputs(folder, fault: str, what: str) -> list[Path]:
    """Put the marker first in every netlist a tool wrote under ``folder`` from a damaged
    copy (Magic's extraction of a damaged GDS, its adapted netlists), so that no netlist of
    the damaged design lies on disk unmarked; returns the files marked now."""
    done = []
    for p in sorted(Path(folder).rglob("*")):
        if p.is_file() and p.suffix.lower() in (".spice", ".cdl", ".sp", ".cir") and not is_marked(p):
            text = p.read_text()
            p.write_text(marker(p.suffix, fault, what) + "\n" + text)
            done.append(p)
    return done


def is_marked(path) -> bool:
    """Whether the file at ``path`` starts with a marker line."""
    first = Path(path).read_text().split("\n", 1)[0]
    return TAG + ": " in first and first.startswith(COMMENTS.get(Path(path).suffix.lower(), ("\0",))[0])


def changed(new: str, old: str, what: str) -> str:
    """``new``, after checking that the damage changed ``old``."""
    if new == old:
        raise FaultError(f"the damage changed nothing: {what}")
    return new


def replace_once(text: str, old: str, new: str, what: str) -> str:
    """``text`` with the one occurrence of ``old`` replaced by ``new``."""
    n = text.count(old)
    if n != 1:
        raise FaultError(f"{what}: {old!r} found {n} times, not once")
    return text.replace(old, new)


# ------------------------------------------------------------------ a cell damaged in layout and netlist
def cdl_edit(cell: str, edit) -> str:
    """The hand CDL of ``cell`` with ``edit`` applied to the device lines of its .SUBCKT only."""
    text = (ROOT / "shapt" / "cells" / f"{cell}.cdl").read_text()
    out, inside = [], False
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper() == ".SUBCKT":
            inside = True
        elif tok and tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok and tok[0][0] in "Mm":
            ln = edit(ln)
        out.append(ln)
    return changed("\n".join(out) + "\n", text, f"CDL edit of {cell}")


def frame_cdl(cell: str, cdl_text: str) -> str:
    """CELL_frame netlist from a (possibly damaged) CELL netlist, as tile.frame_cdl does."""
    from shapt import tile
    pins = tile.subckt_pins(cdl_text, cell)
    body = tile.subckt_body(cdl_text, cell)
    return f".SUBCKT {cell}_frame {' '.join(pins)}\n" + "\n".join(body) + "\n.ENDS\n"


class CellFault:
    """A cell damaged in its layout (``spec_edit(n, p)`` on its Spec's device rows, built
    from source) and in its hand netlist (``cdl_edit(line)`` on each device line), under
    out/faults/<fault>/<tag>/; ``clean()`` builds the same cell from the same source."""

    def __init__(self, fault: str, tag: str, cell: str, what: str, spec_edit, cdl_edit):
        if fault not in FAULTS:
            raise FaultError(f"no planted fault named {fault!r}")
        self.fault, self.tag, self.cell, self.what = fault, tag, cell, what
        self.dir = OUT / fault / tag
        self.spec_edit, self.cdl_edit = spec_edit, cdl_edit

    def __repr__(self) -> str:
        return f"{self.fault}:{self.tag}"

    @property
    def spec(self):
        from shapt import cells
        mod = getattr(cells, cells.base(self.cell).lower())
        s = mod.spec(cells.drive(self.cell)) if cells.base(self.cell) != self.cell else mod.spec()
        n, p = self.spec_edit(s.n, s.p)
        if (n, p) == (s.n, s.p):
            raise FaultError(f"{self.tag}: the Spec edit changed nothing")
        s.n, s.p = n, p
        return s

    def clean(self) -> dict:
        """Clean frame from source, the hand CDL and the frame CDL (same source as the fault)."""
        from shapt import tile
        from shapt.sim import post
        d = self.dir / "clean"
        gds = post.build_frame(self.cell, d)
        ref = d / f"{self.cell}_frame.cdl"
        ref.write_text(tile.frame_cdl(self.cell))
        return dict(gds=gds, frame_cdl=ref, cdl=ROOT / "shapt" / "cells" / f"{self.cell}.cdl", dir=d)

    def damaged(self) -> dict:
        """The damaged frame (GDS from the edited Spec), hand CDL and frame CDL."""
        from shapt import cells, stack, tile
        from shapt.build import write_gds
        d = self.dir / "damaged"
        d.mkdir(parents=True, exist_ok=True)
        top, _ = tile.frame(stack.build(self.spec), cells.get("TAP"))
        gds = d / f"{self.cell}_frame.gds"
        write_gds(gds, top)
        text = cdl_edit(self.cell, self.cdl_edit)
        cdl = write(d / f"{self.cell}.cdl", text, self.fault, f"{self.cell} hand CDL, {self.what}")
        ref = write(d / f"{self.cell}_frame.cdl", frame_cdl(self.cell, text), self.fault,
                    f"{self.cell}_frame reference, {self.what}")
        return dict(gds=gds, frame_cdl=ref, cdl=cdl, dir=d, fault=self.fault, what=self.what)


def vectors_up_to(vectors, label: str):
    """A bench's ``vectors(...)`` function (e.g. shapt.sim.tree.vectors) cut after the vector
    named ``label``: the same vectors in the same order, up to and including that one.  A
    fault test whose one assertion is that the fault is caught stops at the first vector
    that shows it (monkeypatched in for that test alone); the run is the full deck's first
    periods (the stimulus of each period is the same, and the transient only looks back),
    so the check on the clean design still runs every vector."""
    def cut(*args, **kwargs):
        v = vectors(*args, **kwargs)
        names = [x[0] for x in v]
        if label not in names:
            raise FaultError(f"no vector named {label!r} among {names}")
        return v[:names.index(label) + 1]
    return cut

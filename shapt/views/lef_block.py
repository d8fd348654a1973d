"""LEF of a tiled macro (CLASS BLOCK): ports on Metal4 at the edges, power on the
Metal4 straps, every routing layer the macro uses blocked over its area except
Metal4 and Metal5, where the macro's own shapes (the tiler's and its cells') are given
as obstructions.  The TopMetal1 pads over the straps are obstructions here; with
``top_power=True`` (a block whose top-metal grid lands on them, blocks/compare) they are
ports of VDD / VSS as well.

The writer takes the macro as data (``BlockView``, made by shapt.macro.view); it reads
nothing of the tiler."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class BlockView:
    name: str
    width: float
    height: float
    ports: dict                 # net -> (layer, rect or [rects], direction)
    top_pads: list              # (net, TopMetal1 rect)
    obs: dict = field(default_factory=dict)     # layer (Metal4, Metal5) -> [rects]


def _r(rect) -> str:
    return " ".join(f"{v:.3f}" for v in rect)


def lef(m: BlockView, top_power: bool = False) -> str:
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {m.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN {} 0 0 ;".format(m.name),
           f"  SIZE {m.width:.3f} BY {m.height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in sorted(m.ports, key=lambda n: (n not in ("VDD", "VSS"), n)):
        layer, rects, direction = m.ports[net]
        rects = rects if isinstance(rects, list) else [rects]
        out.append(f"  PIN {net}")
        out.append(f"    DIRECTION {direction} ;")
        if net in ("VDD", "VSS"):
            out.append(f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;")
        elif net == "clk":
            out.append("    USE CLOCK ;")
        else:
            out.append("    USE SIGNAL ;")
        out.append("    PORT")
        out.append(f"      LAYER {layer} ;")
        for r in rects:
            out.append(f"        RECT {_r(r)} ;")
        if top_power and net in ("VDD", "VSS"):
            out.append("      LAYER TopMetal1 ;")
            for n, r in m.top_pads:
                if n == net:
                    out.append(f"        RECT {_r(r)} ;")
        out.append("    END")
        out.append(f"  END {net}")
    out.append("  OBS")
    for layer in ("Metal1", "Metal2", "Metal3"):
        out.append(f"    LAYER {layer} ;")
        out.append(f"      RECT 0.000 0.000 {m.width:.3f} {m.height:.3f} ;")
    tm1 = [] if top_power else [r for _, r in m.top_pads]
    for layer, rs in (("Metal4", m.obs.get("Metal4", [])), ("Metal5", m.obs.get("Metal5", [])), ("TopMetal1", tm1)):
        if rs:
            out.append(f"    LAYER {layer} ;")
            for r in sorted(rs):
                out.append(f"      RECT {_r(r)} ;")
    out += ["  END", f"END {m.name}", "", "END LIBRARY", ""]
    return "\n".join(out)

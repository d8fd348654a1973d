"""LEF of a tiled macro (CLASS BLOCK): ports on Metal4 at the edges, power on the
Metal4 straps, every routing layer the macro uses blocked over its area except
Metal4 and Metal5, where the macro's own shapes are given as obstructions.
The TopMetal1 pads over the straps (shapt/macro.py top_power_pads) are
obstructions here; with ``top_power=True`` (a block whose top-metal grid lands on
them, blocks/compare) they are ports of VDD / VSS as well."""
from __future__ import annotations

from ..rules import R


def _r(rect) -> str:
    return " ".join(f"{v:.3f}" for v in rect)


def lef(m, top_power: bool = False) -> str:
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
            for n, r, _ in m.top_pads:
                if n == net:
                    out.append(f"        RECT {_r(r)} ;")
        out.append("    END")
        out.append(f"  END {net}")
    out.append("  OBS")
    for layer in ("Metal1", "Metal2", "Metal3"):
        out.append(f"    LAYER {layer} ;")
        out.append(f"      RECT 0.000 0.000 {m.width:.3f} {m.height:.3f} ;")
    # Metal4 / Metal5: the macro's own branches and trunks (minus nothing: ports are on them)
    m4, m5 = [], []
    for p in m.pins:
        from ..macro import metal_span
        a, b = metal_span(p.span, m.height)
        m4.append((p.x - R.Mn_a / 2, a, p.x + R.Mn_a / 2, b))
    for net, x in m.straps:
        m4.append((x - R.Mn_a / 2, 0.0, x + R.Mn_a / 2, m.height))
    for n, y in m.trunks.items():
        xs = [p.x for p in m.pins if p.net == n]
        m5.append((min(xs) - R.Mn_a, y - R.Mn_a / 2, max(xs) + R.Mn_a, y + R.Mn_a / 2))
    m5 += [r for _, _, pads in m.top_pads for r in pads]
    tm1 = [] if top_power else [r for _, r, _ in m.top_pads]
    for layer, rs in (("Metal4", m4), ("Metal5", m5), ("TopMetal1", tm1)):
        if rs:
            out.append(f"    LAYER {layer} ;")
            for r in sorted(rs):
                out.append(f"      RECT {_r(r)} ;")
    out += ["  END", f"END {m.name}", "", "END LIBRARY", ""]
    return "\n".join(out)

"""Net cross-references with KLayout's netlist comparer (run by shapt.verify.kpex
under the klayout-pex venv's Python, which has the ``klayout`` module; not
imported by the rest of shapt).

    python _kpex_xref.py lvsdb LVSDB OUT.json
        layout net -> schematic net, from kpex's own LVS database
    python _kpex_xref.py compare LAYOUT.spice SCHEMATIC.cdl OUT.json
        compare a (Magic) extracted netlist with the hand CDL; devices written as
        X calls of kit models are read as MOS4 devices, parasitic C/R ignored

OUT.json: {"match": bool, "nets": {layout net: schematic net}, "unmatched": [...]}
Names are as KLayout reports them (the SPICE reader upper-cases).  Exit 0 when
the JSON was written (match or not), 2 on a read error.
"""
import json
import re
import sys

import klayout.db as kdb

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _pairs(xref):
    nets, unmatched = {}, []
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            ok = a is not None and b is not None and "Match" in str(np_.status())
            if ok:
                nets[a.expanded_name()] = b.expanded_name()
            else:
                unmatched.append(f"{a.expanded_name() if a else '-'}~{b.expanded_name() if b else '-'}")
    return nets, unmatched


def from_lvsdb(path):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    nets, unmatched = _pairs(xref)
    return {"match": not unmatched and bool(nets), "nets": nets, "unmatched": unmatched}


def _as_mos(text):
    """X<name> d g s b <kit mos> params  ->  M<name> d g s b <kit mos> params;
    drop C/R lines (parasitics)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) >= 6 and tok[5].lower() in KIT_MOS:
            line = "M" + line.lstrip()[1:]
        elif tok and tok[0][0] in "CcRr":
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def _read(path, tmp):
    with open(path) as fh:
        text = fh.read()
    with open(tmp, "w") as fh:
        fh.write(_as_mos(text))
    nl = kdb.Netlist()
    nl.read(tmp, kdb.NetlistSpiceReader())
    nl.flatten()
    nl.make_top_level_pins()
    nl.combine_devices()
    nl.purge()
    return nl


def compare(layout, schematic, out_json):
    a = _read(layout, out_json + ".a.tmp")
    b = _read(schematic, out_json + ".b.tmp")
    xref = kdb.NetlistCrossReference()
    ok = kdb.NetlistComparer().compare(a, b, xref)
    nets, unmatched = _pairs(xref)
    return {"match": bool(ok) and not unmatched, "nets": nets, "unmatched": unmatched}


def main(argv):
    import os
    out = argv[-1] if argv else "-"
    try:
        if len(argv) == 3 and argv[0] == "lvsdb":
            res = from_lvsdb(argv[1])
            out = argv[2]
        elif len(argv) == 4 and argv[0] == "compare":
            out = argv[3]
            res = compare(argv[1], argv[2], out)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except Exception as e:  # noqa: BLE001 - one line for the caller
        print("SHAPT_ERROR: " + re.sub(r"\s+", " ", str(e)), file=sys.stderr)
        return 2
    finally:
        for p in (out + ".a.tmp", out + ".b.tmp"):
            if os.path.exists(p):
                os.remove(p)
    with open(out + ".tmp", "w") as fh:
        json.dump(res, fh, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

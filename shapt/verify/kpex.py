"""klayout-pex (``kpex``, 2.5D engine, C only): the second parasitic extractor.

    python3 -m shapt.verify.kpex GDS SCHEMATIC TOP RUN_DIR

kpex lives in its own Python 3.12 venv (``make setup-kpex``: ``.venv-kpex/`` in
the repository root, or ``$SHAPT_KPEX_VENV``); nothing here imports it.
One run:

    PDK=ihp-sg13g2 kpex extract --pdk ihp_sg13g2 --gds GDS --schematic CDL --cell TOP
                                --2.5D --mode CC --out-dir RUN_DIR/kpex

kpex first runs the kit's KLayout LVS (layout against the hand CDL) for the
connectivity, then the 2.5D capacitance engine.  It exits 0 and still writes a
netlist when that LVS does not match; here a run whose LVS log does not say
``Congratulations! Netlists match.`` is an error (VerifyError), as is a
netlist without ``.subckt TOP``.

Product (``RUN_DIR/TOP_kpex.spice``, written via a temporary name, removed
first so no stale file survives a failed run): the kpex netlist with
  * every net named as in the hand CDL (kpex's layout -> schematic cross
    reference from its LVS database; the hand CDL's spelling), so that the
    inner nets read ``nP10``, ``F_nG32`` ... instead of ``\\$I22``;
  * device names ``X$1`` -> ``Xk1`` (ngspice reads ``$`` as a comment start);
  * continuation lines joined (one element a line).
Devices, their parameters and every capacitor are unchanged.

``magic_names``: the same cross reference for a Magic netlist (KLayout's
netlist comparer against the hand CDL), so that both extractions can be read
net by net.  ``net_caps``: total capacitance on every net of a C netlist.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import VerifyError, tool_env

ROOT = Path(__file__).resolve().parents[2]
PDK_ARG = "ihp_sg13g2"
XREF = Path(__file__).with_name("_kpex_xref.py")
LVS_OK = "Congratulations! Netlists match."


def venv_dir() -> Path:
    return Path(os.environ.get("SHAPT_KPEX_VENV", ROOT / ".venv-kpex"))


def kpex_exe() -> Path:
    return venv_dir() / "bin" / "kpex"


def venv_python() -> Path:
    return venv_dir() / "bin" / "python"


def unavailable() -> str | None:
    """Why kpex cannot run here (None: it can)."""
    if not kpex_exe().is_file():
        return f"kpex not installed: {kpex_exe()} missing (run `make setup-kpex`)"
    if not venv_python().is_file():
        return f"kpex venv has no python: {venv_python()}"
    if shutil.which("klayout") is None and not os.environ.get("KPEX_KLAYOUT_EXE"):
        return "kpex needs the klayout executable on PATH (its LVS step)"
    return None


def version() -> str:
    why = unavailable()
    if why:
        raise VerifyError(why)
    p = subprocess.run([str(kpex_exe()), "--version"], capture_output=True, text=True, timeout=60)
    return (p.stdout or p.stderr).strip()


# ------------------------------------------------------------------ netlists
def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


_UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(s: str) -> float:
    m = _NUM.match(s.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * (_UNITS[m.group(2).lower()] if m.group(2) else 1.0)


def _subckt_body(lines: list[str], top: str) -> tuple[int, int]:
    a = b = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].upper() == top.upper():
            a = i
        elif a is not None and tok[0].lower() == ".ends":
            b = i
            break
    if a is None or b is None:
        raise VerifyError(f"no .subckt {top} in the netlist")
    return a, b


def pair_caps(netlist: str | Path, top: str) -> dict[tuple[str, str], float]:
    """{(net a, net b) sorted: C (F)} of .subckt ``top``, parallel capacitors summed."""
    lines = logical_lines(Path(netlist).read_text(errors="replace"))
    a, b = _subckt_body(lines, top)
    caps: dict[tuple[str, str], float] = {}
    for ln in lines[a + 1:b]:
        tok = ln.split()
        if len(tok) < 4 or tok[0][0] not in "Cc":
            continue
        n1, n2, val = tok[1], tok[2], spice_number(tok[3])
        if n1 == n2:
            continue
        key = tuple(sorted((n1, n2)))
        caps[key] = caps.get(key, 0.0) + val
    return caps


def net_caps(netlist: str | Path, top: str) -> dict[str, float]:
    """{net: total C (F)} of .subckt ``top``: every capacitor on the net, to
    ground and coupling alike (a capacitor between two nets counts on both)."""
    caps: dict[str, float] = {}
    for (n1, n2), val in pair_caps(netlist, top).items():
        for n in (n1, n2):
            caps[n] = caps.get(n, 0.0) + val
    return caps


def hand_nets(schematic: str | Path, top: str) -> dict[str, str]:
    """{NET upper-case: net as spelled in the hand CDL} of .subckt ``top``."""
    lines = logical_lines(Path(schematic).read_text(errors="replace"))
    a, b = _subckt_body(lines, top)
    out: dict[str, str] = {}
    for ln in lines[a:b]:
        tok = ln.split()
        if not tok or tok[0][0] in "*":
            continue
        if tok[0].lower() == ".subckt":
            names = tok[2:]
        elif tok[0][0] in "MmXx":
            names = tok[1:5]
        elif tok[0][0] in "CcRr":
            names = tok[1:3]
        else:
            continue
        for n in names:
            if "=" not in n:
                out.setdefault(n.upper(), n)
    return out


def _xref(args: list[str], what: str, timeout: float = 600) -> dict:
    why = unavailable()
    if why:
        raise VerifyError(why)
    p = subprocess.run([str(venv_python()), str(XREF), *args], capture_output=True, text=True,
                       timeout=timeout, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        m = re.search(r"SHAPT_ERROR: (.*)", p.stderr)
        msg = m.group(1) if m else (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        raise VerifyError(f"{what}: net cross reference failed: {msg}")
    return json.loads(Path(args[-1]).read_text())


def _to_hand(xref: dict, schematic: Path, top: str, what: str) -> dict[str, str]:
    if not xref["match"]:
        bad = " ".join(xref["unmatched"][:6]) or "-"
        raise VerifyError(f"{what}: layout and hand CDL do not match net for net (unmatched: {bad})")
    spell = hand_nets(schematic, top)
    return {k: spell.get(v.upper(), v) for k, v in xref["nets"].items()}


def magic_names(netlist: str | Path, schematic: str | Path, top: str,
                work: str | Path) -> dict[str, str]:
    """{net of the Magic netlist: hand-CDL net} (KLayout netlist comparer; the
    comparison must match, or VerifyError).  Keys in the Magic netlist's spelling."""
    netlist, schematic, work = Path(netlist).resolve(), Path(schematic).resolve(), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / "magic_xref.json"
    out.unlink(missing_ok=True)
    x = _xref(["compare", str(netlist), str(schematic), str(out)], f"Magic {top}")
    m = _to_hand(x, schematic, top, f"Magic {top} vs {schematic.name}")
    # back to the netlist's own spelling (KLayout upper-cases)
    lines = logical_lines(netlist.read_text(errors="replace"))
    a, b = _subckt_body(lines, top)
    spell: dict[str, str] = {}
    for ln in lines[a:b]:
        tok = ln.split()
        if tok and tok[0][0] in "XxMmCc.":
            for n in tok[1:]:
                if "=" not in n:
                    spell.setdefault(n.upper(), n)
    return {spell.get(k.upper(), k): v for k, v in m.items()}


def _rename(raw: Path, top: str, names: dict[str, str], src_note: str) -> str:
    """The kpex netlist with hand-CDL net names and ngspice-safe device names."""
    lines = logical_lines(raw.read_text(errors="replace"))
    a, b = _subckt_body(lines, top)

    def net(n: str) -> str:
        k = n.replace("\\", "")
        if k in names:
            return names[k]
        raise VerifyError(f"kpex {top}: net {n} of the netlist is not in the LVS cross reference")

    out = [f"* {top}: extracted by klayout-pex (2.5D, CC) from {src_note}",
           "* nets renamed to the hand CDL's by shapt.verify.kpex (LVS cross reference)"]
    ndev = ncap = 0
    for ln in lines[a:b + 1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0]
        if head.lower() == ".subckt":
            out.append(" ".join([".subckt", top] + [net(t) for t in tok[2:]]))
        elif head.lower() == ".ends":
            out.append(f".ends {top}")
        elif head[0] in "Xx" and len(tok) >= 6:
            name = "Xk" + re.sub(r"[^A-Za-z0-9_]", "", head[1:])
            out.append(" ".join([name] + [net(t) for t in tok[1:5]] + tok[5:]))
            ndev += 1
        elif head[0] in "Cc" and len(tok) >= 4:
            name = "C" + re.sub(r"[^A-Za-z0-9_]", "", head[1:])
            out.append(" ".join([name, net(tok[1]), net(tok[2])] + tok[3:]))
            ncap += 1
        else:
            raise VerifyError(f"kpex {top}: unexpected netlist line: {ln[:80]}")
    if ndev == 0:
        raise VerifyError(f"kpex {top}: netlist has no devices ({raw})")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ extraction
def extract(gds: str | Path, schematic: str | Path, top: str, run_dir: str | Path,
            timeout: float = 1800) -> dict:
    """Run kpex; return {'pex': renamed netlist, 'raw': kpex's netlist,
    'names': {kpex net: hand net}, 'log', 'lvs_log', 'seconds'}."""
    why = unavailable()
    if why:
        raise VerifyError(why)
    gds, schematic, run_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise VerifyError(f"kpex {top}: GDS not found: {gds}")
    if not schematic.is_file():
        raise VerifyError(f"kpex {top}: schematic not found: {schematic}")
    if not re.fullmatch(r"[A-Za-z0-9_]+", top):
        raise VerifyError(f"kpex {top}: unsupported cell name")
    run_dir.mkdir(parents=True, exist_ok=True)
    product = run_dir / f"{top}_kpex.spice"
    product.unlink(missing_ok=True)
    kdir = run_dir / "kpex"
    if kdir.exists():
        shutil.rmtree(kdir)          # also kpex's LVS cache: no stale LVS result
    log = run_dir / "kpex.log"
    cmd = [str(kpex_exe()), "extract", "--pdk", PDK_ARG, "--gds", str(gds),
           "--schematic", str(schematic), "--cell", top, "--2.5D", "--mode", "CC",
           "--threads", "1", "--out-dir", str(kdir)]
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write("# PDK=ihp-sg13g2 " + " ".join(cmd) + "\n")
        fh.flush()
        env = tool_env()
        env.setdefault("COLUMNS", "200")
        try:
            proc = subprocess.run(cmd, cwd=run_dir, env=env, stdout=fh, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise VerifyError(f"kpex {top}: timed out after {timeout:.0f} s (log {log})")
    dt = time.monotonic() - t0
    subs = sorted(kdir.glob(f"*__{top}")) if kdir.is_dir() else []     # <gds stem>__<cell>
    if len(subs) != 1:
        raise VerifyError(f"kpex {top}: no run directory *__{top} written (rc={proc.returncode}; log {log})")
    sub = subs[0]
    lvs_log = sub / f"{top}_lvs.log"
    raw = sub / f"{top}_k25d_pex_netlist.spice"
    lvsdb = sub / f"{top}.lvsdb.gz"
    if not lvs_log.is_file():
        raise VerifyError(f"kpex {top}: no LVS log written (rc={proc.returncode}; log {log})")
    if LVS_OK not in lvs_log.read_text(errors="replace"):
        raise VerifyError(f"kpex {top}: its LVS of the layout against {schematic.name} does not "
                          f"match (log {lvs_log})")
    if proc.returncode != 0:
        raise VerifyError(f"kpex {top}: exit code {proc.returncode} (log {log})")
    if not raw.is_file() or not lvsdb.is_file():
        raise VerifyError(f"kpex {top}: netlist {raw.name} or {lvsdb.name} not written (log {log})")
    xj = run_dir / "kpex_xref.json"
    xj.unlink(missing_ok=True)
    names = _to_hand(_xref(["lvsdb", str(lvsdb), str(xj)], f"kpex {top}"), schematic, top,
                     f"kpex {top}")
    text = _rename(raw, top, names, gds.name)
    tmp = product.with_name(product.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(product)
    return {"pex": product, "raw": raw, "names": names, "log": log, "lvs_log": lvs_log,
            "seconds": dt}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m shapt.verify.kpex GDS SCHEMATIC TOP RUN_DIR", file=sys.stderr)
        return 2
    gds, sch, top, run_dir = argv
    try:
        res = extract(Path(gds), Path(sch), top, Path(run_dir))
    except VerifyError as exc:
        print(f"ERROR {exc}")
        return 2
    print(f"kpex {top}: pex={res['pex']} ({res['seconds']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

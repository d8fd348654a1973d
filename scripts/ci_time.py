"""docs/ci_time.md's tables from one CI run: each product's wall and CPU seconds (the
Makefile's TIMED lines in out/ci/times.tsv, a line per recipe command, summed per target)
and pytest's slowest items (its --durations list in the run's log), and with --junit each
test file's summed seconds (pytest's --junitxml report, out/ci/pytest.xml: under
``--dist loadfile`` a file runs on one worker, so the largest file bounds pytest's wall time).

    python3 scripts/ci_time.py OUT_CI_TIMES_TSV CI_LOG [--top 20] [--junit out/ci/pytest.xml]

CPU = user + system of the command and every child it waited for (ngspice, Magic,
KLayout, OpenROAD).  A line that does not parse stops it, naming the line.
"""
from __future__ import annotations

import argparse
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path


def products(tsv: str) -> dict[str, list[float]]:
    """{target: [wall, cpu]} summed over its commands, in the order they ended."""
    out: dict[str, list[float]] = {}
    for ln in tsv.splitlines():
        if not ln.strip() or ln.startswith("Command exited with non-zero status"):
            continue
        f = ln.split("\t")
        if len(f) != 4:
            raise SystemExit(f"error: not a times.tsv line: {ln!r}")
        w, u, s = (float(x) for x in f[1:])
        t = out.setdefault(f[0], [0.0, 0.0])
        t[0] += w
        t[1] += u + s
    return out


DUR = re.compile(r"^([\d.]+)s (call|setup|teardown)\s+(\S+)$")


def slowest(log: str, top: int) -> list[tuple[float, str, str]]:
    """pytest's --durations lines of the log: (seconds, phase, test), slowest first."""
    rows = []
    on = False
    for ln in log.splitlines():
        if "slowest" in ln and "durations" in ln:
            on = True
            continue
        if on:
            m = DUR.match(ln.strip())
            if m:
                rows.append((float(m.group(1)), m.group(2), m.group(3)))
            elif ln.strip() and not ln.startswith("("):
                on = False
    if not rows:
        raise SystemExit("error: no pytest durations in the log")
    return sorted(rows, reverse=True)[:top]


def _module_file(classname: str) -> str:
    """tests.test_a (or tests.test_a.TestX) -> tests/test_a.py."""
    parts = classname.split(".")
    k = next((i for i, x in enumerate(parts) if x.startswith("test_")), len(parts) - 1)
    return "/".join(parts[:k + 1]) + ".py"


def per_file(xml: str) -> dict[str, float]:
    """{test file: summed seconds of its items} from a --junitxml report (its testcase
    elements' file, else the module part of classname: up to its test_* part, and time)."""
    out: dict[str, float] = {}
    cases = list(ET.fromstring(xml).iter("testcase"))
    if not cases:
        raise SystemExit("error: no testcase in the junit report")
    for c in cases:
        f = c.get("file") or _module_file(c.get("classname", ""))
        if c.get("time") is None:
            raise SystemExit(f"error: testcase without a time: {c.get('name')!r}")
        out[f] = out.get(f, 0.0) + float(c.get("time"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("tsv", type=Path)
    ap.add_argument("log", type=Path)
    ap.add_argument("--top", type=int, default=20)
    ap.add_argument("--junit", type=Path)
    a = ap.parse_args(argv)
    prod = products(a.tsv.read_text())
    print("| product | wall (s) | CPU (s) |\n|---|---|---|")
    for k, (w, c) in sorted(prod.items(), key=lambda kv: -kv[1][1]):
        print(f"| {k} | {w:.0f} | {c:.0f} |")
    tw, tc = sum(v[0] for k, v in prod.items() if k != "test"), sum(v[1] for k, v in prod.items() if k != "test")
    print(f"| all products (sum, pytest apart) | {tw:.0f} | {tc:.0f} |\n")
    m = re.search(r"wall time (\d+) s", a.log.read_text(errors="replace"))
    if m:
        print(f".ci/run wall time: {int(m.group(1))} s ({int(m.group(1)) / 60:.1f} min)\n")
    print("| pytest item | phase | wall (s) |\n|---|---|---|")
    for s, ph, t in slowest(a.log.read_text(errors="replace"), a.top):
        print(f"| `{t}` | {ph} | {s:.0f} |")
    if a.junit:
        print("\n| pytest file | seconds (sum of its items) |\n|---|---|")
        for f, sec in sorted(per_file(a.junit.read_text()).items(), key=lambda kv: -kv[1])[:a.top]:
            print(f"| `{f}` | {sec:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

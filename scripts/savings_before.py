"""tests/cases/savings/before.json: the figures that the CI savings of docs/ci_time.md could
move, read from one CI run's products (the run before the savings), for tests/test_savings.py.

    python3 scripts/savings_before.py RUN_CHECKOUT "what run it was" > tests/cases/savings/before.json

RUN_CHECKOUT: the clone that ran `.ci/run` (its out/ holds the products).  Read: the extracted
trees (out/results/trees.json), the cell timing CI report (out/timing/cells_timing.md) and the
adder comparison (out/compare/compare_ci.json).  A missing product stops it, naming the file.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shapt.sim import timing  # noqa: E402


def need(p: Path) -> Path:
    if not p.is_file():
        raise SystemExit(f"error: {p} missing")
    return p


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        raise SystemExit(__doc__)
    out = Path(argv[0]) / "out"
    trees = json.loads(need(out / "results" / "trees.json").read_text())
    res = {"run": argv[1], "trees": {}, "trees_mc": trees["mc"], "timing": {}, "leakage": {}}
    for r in trees["runs"]:
        if r["kind"] == "post":
            res["trees"][f"{r['tree']}/{r['corner']}"] = {k: r[k] for k in ("worst_ps", "energy_fj", "noise_v")}
    for k, v in timing._report_numbers(need(out / "timing" / "cells_timing.md").read_text()).items():
        res["timing"][" / ".join(k)] = v
    comp = json.loads(need(out / "compare" / "compare_ci.json").read_text())
    for v, d in comp["shapt"].items():
        for c, lk in d["leakage"].items():
            res["leakage"][f"{v}/{c}"] = {k: lk[k] for k in ("precharge_nw", "evaluate_nw")}
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

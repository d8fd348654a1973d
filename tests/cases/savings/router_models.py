"""The sha256 of every CP-SAT model the router (shapt/stack.py Router.solve) makes while
building ROUTER_CELLS, in order: the key material of the solve cache (stack.solve_cached).

    python3 tests/cases/savings/router_models.py ROOT > tests/cases/savings/router_models.json

ROOT: a checkout whose shapt/ is imported (the committed file: commit 6fc98db, before the
router's pair loops read Mn_b once a model and listed each net's choices once).
tests/test_savings.py builds the same cells with this checkout's router and compares.
"""
from __future__ import annotations

import hashlib
import json
import sys
from pathlib import Path

# LEV1_CD: six track assignments (two of them with net pairs kept apart: cuts Magic would
# join), each solved twice (least Metal1, then with the near terms): 12 models; DOM_AND2: 2
ROUTER_CELLS = ("DOM_AND2", "LEV1_CD")


def model_hashes(stack, cells) -> dict[str, list[str]]:
    """{cell: [sha256 of each model's proto, in the order solved]}, solve_cached wrapped."""
    seen: list[str] = []
    solve = stack.solve_cached

    def record(m, effort, what):
        seen.append(hashlib.sha256(str(m.Proto()).encode()).hexdigest())
        return solve(m, effort, what)
    stack.solve_cached = record
    try:
        out = {}
        for n in ROUTER_CELLS:
            seen.clear()
            cells.get(n)
            out[n] = list(seen)
        return out
    finally:
        stack.solve_cached = solve


if __name__ == "__main__":
    sys.path.insert(0, str(Path(sys.argv[1]).resolve()))
    from shapt import cells, stack
    print(json.dumps(model_hashes(stack, cells), indent=1))

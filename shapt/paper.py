"""The reference paper's table values, from one fixture (tests/fixtures/paper_tables.yaml).

*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*,
Section 4, Tables I-III (the fixture names the text it was taken from; tests/test_paper.py
checks every value against it).  Tables I and II are per leaf module and implementation,
Table III per 32-bit tree.

    leaves()  {our cell: {"impl", "d": {our output: (mu, sigma) ps}, "E": (mu, sigma) fJ, "area": um2}}
    tree32()  {paper label: {"mu_ps", "sigma_ps", "e_tt", "e_ff", "e_ss", "area"}}
"""
from __future__ import annotations

import functools
import subprocess
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "paper_tables.yaml"

# our leaf -> (paper module, Tables I/II implementation row, the label our reports print,
#              {our output: the paper's output column})
LEAVES = {
    "LEV1_DOM": ("LEV1", "CONV_DOM", "Conv_Dom", {"GG": "G", "GP": "P"}),
    "LEV1_CD": ("LEV1", "NEW_CD", "New_CD", {"GG": "G", "GP": "P"}),
    "LEV2_DOM": ("LEV2", "CONV_DOM", "Conv_Dom", {"GGG": "G", "GGP": "P"}),
    "LEV3_DOM": ("LEV3", "CONV_DOM", "Conv_Dom", {"PP": "P", "c8": "c8", "c12": "c12", "c16": "c16"}),
    "LEV3_CD": ("LEV3", "CONV_CD", "Conv_CD", {"PP": "P", "c8": "c8", "c12": "c12", "c16": "c16"}),
}
# Table III rows, the keys the reports read
TREE_KEYS = ("mu_ps", "sigma_ps", "e_tt", "e_ff", "e_ss", "area")


@functools.cache
def tables(path: Path = FIXTURE) -> dict:
    """The fixture as written (source, table_I, table_II, table_III)."""
    return yaml.safe_load(Path(path).read_text())


def title() -> str:
    """The paper's title as the fixture gives it (the reports name the paper by it)."""
    return tables()["source"]["title"]


def source_text() -> Path:
    """The reference text the fixture names, relative to the repository root; in a git
    worktree, relative to the main checkout (the worktree's own parent holds no refs)."""
    rel = tables()["source"]["text"]
    roots = [ROOT]
    git = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--path-format=absolute", "--git-common-dir"],
                         capture_output=True, text=True)
    if git.returncode == 0:
        roots.append(Path(git.stdout.strip()).parent)
    for r in roots:
        if (r / rel).is_file():
            return (r / rel).resolve()
    raise FileNotFoundError(f"{rel}: not found beside {' or '.join(map(str, roots))}")


def leaves() -> dict:
    """Tables I and II for the leaves this project builds, keyed by our cell and output."""
    t1, t2 = tables()["table_I"]["rows"], tables()["table_II"]["rows"]
    out = {}
    for cell, (module, impl, label, outputs) in LEAVES.items():
        d, e = t1[module][impl], t2[module][impl]
        out[cell] = {"impl": label,
                     "d": {o: (d[f"mu_{col}"], d[f"sigma_{col}"]) for o, col in outputs.items()},
                     "E": (e["mu_fj"], e["sigma_fj"]), "area": e["area_um2"]}
    return out


def tree32() -> dict:
    """Table III: {implementation label: {mu_ps, sigma_ps, e_tt, e_ff, e_ss, area}}."""
    return {lab: {k: row[k] for k in TREE_KEYS} for lab, row in tables()["table_III"]["rows"].items()}

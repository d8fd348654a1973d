"""The rule table reads the kit; nothing else carries rule numbers."""
import ast
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from shapt import cells, pdk
from shapt.pdk import PdkError
from shapt.rules import R, L
from shapt.template import T, SITE_W, CELL_H, RAIL_W

ROOT = Path(__file__).resolve().parents[1]


def test_every_rule_used_equals_the_kit_file():
    for n in cells.CELLS:
        cells.get(n)
    kit = json.loads(pdk.rule_json_path().read_text())["drc_rules"]
    assert len(R.used) > 30
    for name in R.used:
        assert getattr(R, name) == kit[name], name


def test_rule_file_is_the_one_run_drc_loads():
    p = pdk.rule_json_path()
    assert p.name == "sg13g2_tech_mod.json"
    deck = (pdk.pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py").read_text()
    assert "sg13g2_tech_mod.json" in deck


def test_layers_come_from_the_kit_lyp():
    lyp = (pdk.pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    for name, attr in (("Activ.drawing", "Activ"), ("Metal1.pin", "Metal1_pin"),
                       ("Metal1.text", "Metal1_text"), ("prBoundary.boundary", "prBoundary_boundary")):
        l, d = getattr(L, attr)
        assert re.search(rf"<name>{re.escape(name)}</name>\s*<source>{l}/{d}</source>", lyp)


def test_missing_rule_names_itself():
    with pytest.raises(PdkError, match=r"^rule 'Cnt_zz' not in .*sg13g2_tech"):
        R.Cnt_zz


def test_missing_pdk_is_one_line_and_writes_nothing(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = subprocess.run([sys.executable, "-m", "shapt.build", "--out", str(tmp_path / "o")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stderr.strip().count("\n") == 0 and "PDK not found" in r.stderr and "nokit" in r.stderr
    assert not list((tmp_path / "o").rglob("*.gds"))


def test_unknown_cell_is_one_line(tmp_path):
    r = subprocess.run([sys.executable, "-m", "shapt.build", "--out", str(tmp_path), "NOPE_X9"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "no cell named 'NOPE_X9'" in r.stderr
    assert not list(tmp_path.rglob("*.gds"))


def kit_site(lef: Path) -> tuple[float, float]:
    """(width, height) of the SITE CoreSite block of a LEF file."""
    m = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", lef.read_text(), re.S | re.M)
    assert m, f"no SITE CoreSite in {lef}"
    s = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1))
    assert s, f"SITE CoreSite in {lef} has no SIZE"
    return float(s.group(1)), float(s.group(2))


def site_is(w: float, h: float, site: tuple[float, float]) -> bool:
    """Our slice (width w, height h) is exactly the site (within a tenth of the grid)."""
    return abs(w - site[0]) < R.grid / 10 and abs(h - site[1]) < R.grid / 10


def kit_site_lefs() -> list[Path]:
    """The kit's stdcell LEF, where CoreSite is defined, and the flow platform's copy of it
    (the block flows place our rows on the platform's site)."""
    return [pdk.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
            Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"]


def test_frame_matches_the_kit_stdcell_row():
    lef = (pdk.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    m = re.search(r"MACRO sg13g2_inv_1\b.*?SIZE ([\d.]+) BY ([\d.]+).*?PIN VDD.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", lef, re.S)
    assert float(m.group(2)) == CELL_H
    assert float(m.group(6)) - float(m.group(4)) == pytest.approx(RAIL_W)
    assert (float(m.group(4)) + float(m.group(6))) / 2 == pytest.approx(CELL_H)


@pytest.mark.parametrize("lef", kit_site_lefs(), ids=["kit", "flow"])
def test_slice_is_the_kit_coresite(lef):
    """SITE_W and CELL_H are the CoreSite of the kit's LEF (and of the flow's copy)."""
    site = kit_site(lef)
    assert site_is(SITE_W, CELL_H, site), f"slice {SITE_W} x {CELL_H} against CoreSite {site[0]} x {site[1]} in {lef}"


@pytest.mark.parametrize("dw,dh", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_slice_one_grid_step_off_the_coresite_fails(dw, dh):
    """Just past: a slice one grid step wider, narrower, taller or lower is not the site."""
    site = kit_site(kit_site_lefs()[0])
    assert not site_is(SITE_W + dw * R.grid, CELL_H + dh * R.grid, site)


GEOMETRY = ["shapt/stack.py", "shapt/prims.py", "shapt/tile.py", "shapt/cells/tap.py"]


@pytest.mark.parametrize("path", GEOMETRY)
def test_no_bare_numbers_in_geometry(path):
    """Geometry code takes every length from R (rules) or T (template)."""
    allowed = {0, 0.0, 1, 2, 1e-6, 1e-9, 3}
    tree = ast.parse((ROOT / path).read_text())
    bad = [(n.lineno, n.value) for n in ast.walk(tree)
           if isinstance(n, ast.Constant) and isinstance(n.value, float) and n.value not in allowed]
    assert not bad, f"bare numbers in {path}: {bad}"

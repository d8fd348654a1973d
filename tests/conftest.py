"""Shared test helpers.  No test is ever skipped: a missing tool or a missing
build product is a failure that names it.

- ``pytestmark = pytest.mark.tools("ngspice", "magic")`` (or on one test): every
  test it marks fails in setup when one of the tools is not on PATH.
- ``require_tool("iverilog")`` and ``require_product(path, "make X")`` do the
  same from inside a test or fixture; ``require_product`` returns the path.
- A test that is skipped or xfailed all the same (pytest.skip, importorskip,
  a skip/xfail mark) is reported as failed.

This file is copied into the mutant runs of tests/test_model.py: it imports
nothing of shapt.
"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

TOOLS_MARK = "tools"


def require_tool(*names: str) -> None:
    """Fail, naming them, when any of the executables is not on PATH."""
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        pytest.fail(f"tool not on PATH: {', '.join(missing)} (`make setup` installs what the project needs)",
                    pytrace=False)


def require_product(path, make: str) -> Path:
    """Fail, naming the file and the command that writes it, when path is missing."""
    p = Path(path)
    if not p.exists():
        try:
            shown = p.resolve().relative_to(ROOT)
        except ValueError:
            shown = p
        pytest.fail(f"{shown} not found: run `{make}` first", pytrace=False)
    return p


def pytest_configure(config):
    config.addinivalue_line("markers", f"{TOOLS_MARK}(*names): the executables the test needs (missing: the test fails)")


def pytest_runtest_setup(item):
    for mark in item.iter_markers(name=TOOLS_MARK):
        require_tool(*mark.args)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A skip or an xfail (a pytest.skip, importorskip or mark from anywhere) is reported
    as a failure."""
    rep = (yield).get_result()
    if rep.skipped or hasattr(rep, "wasxfail"):
        why = getattr(rep, "wasxfail", "") or (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"skipped or xfail, and no test may be: {why}"

"""scripts/ci_time.py, the tables of docs/ci_time.md: each test file's summed seconds from
pytest's --junitxml report; a report without a testcase or a time is an error."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _ci_time():
    spec = importlib.util.spec_from_file_location("ci_time", ROOT / "scripts/ci_time.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


JUNIT = """<testsuites><testsuite name="pytest">
<testcase classname="tests.test_a" name="t1" time="2.5"/>
<testcase classname="tests.test_a" name="t2" time="1.0"/>
<testcase classname="tests.test_b" name="t1" file="tests/test_b.py" time="7"/>
</testsuite></testsuites>"""


def test_per_file_sums_each_files_items():
    assert _ci_time().per_file(JUNIT) == {"tests/test_a.py": 3.5, "tests/test_b.py": 7.0}


@pytest.mark.parametrize("bad", ["<testsuites><testsuite/></testsuites>",
                                 '<testsuites><testsuite><testcase classname="tests.test_a" name="t"/></testsuite></testsuites>'])
def test_per_file_refuses_a_report_without_cases_or_times(bad):
    with pytest.raises(SystemExit):
        _ci_time().per_file(bad)

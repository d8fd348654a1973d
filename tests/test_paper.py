"""The paper fixture (tests/fixtures/paper_tables.yaml: Tables I-III in Section 4 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*)
against the reference text, and the modules that print the paper's figures read it."""
import re
import pytest

from shapt import paper

TABLES = {"table_I": "Table I.", "table_II": "Table II.", "table_III": "Table III."}
ABSENT = {"-", "--"}        # how the text prints an empty cell


def reference_text() -> str:
    return paper.source_text().read_text()


def text_table(text: str, caption: str) -> tuple[list[str], dict]:
    """(header cells, {row key: [cells]}) of the tab-separated table under the line that
    starts with caption.  Row key: (module, implementation) for Tables I/II (a blank module
    cell repeats the one above), the implementation for Table III."""
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(caption))
    body = iter(lines[start + 1:])
    header = next(ln for ln in body if ln.strip()).split("\t")
    rows, module = {}, None
    for ln in body:
        if "\t" not in ln:
            break
        cells = ln.split("\t")
        if header[0] == "Implementation":
            rows[cells[0]] = cells[1:]
        else:
            module = cells[0] or module
            rows[(module, cells[1])] = cells[2:]
    return header, rows


def as_cells(columns: list[str], cells: list[str]) -> dict:
    assert len(cells) == len(columns)
    return {c: float(v) for c, v in zip(columns, cells) if v.strip() not in ABSENT}


def fixture_rows(name: str) -> dict:
    rows = paper.tables()[name]["rows"]
    if name == "table_III":
        return rows
    return {(m, impl): r for m, per in rows.items() for impl, r in per.items()}


def test_fixture_names_its_source():
    src = paper.tables()["source"]
    text = reference_text()
    first = next(ln for ln in text.splitlines() if ln.strip())
    assert first.strip() == src["title"]
    assert all(a.split()[-1] in text[:500] for a in src["authors"])
    assert src["tables"] == ["I", "II", "III"]


@pytest.mark.parametrize("name", list(TABLES))
def test_every_fixture_value_is_the_text_cell(name):
    """Row for row, column for column: the fixture's cell equals the text's (and a cell the
    text leaves empty is absent from the fixture); both have the same rows."""
    header, text_rows = text_table(reference_text(), TABLES[name])
    columns = paper.tables()[name]["columns"]
    n_keys = 1 if name == "table_III" else 2
    assert len(header) == n_keys + len(columns)
    want = fixture_rows(name)
    assert set(want) == set(text_rows)
    for key, cells in text_rows.items():
        assert as_cells(columns, cells) == want[key], key


def test_table_I_columns_name_the_text_outputs():
    """Table I's column names carry the output of the text's header (G, P, c8 ...)."""
    header, _ = text_table(reference_text(), TABLES["table_I"])
    for col, head in zip(paper.tables()["table_I"]["columns"], header[2:]):
        kind, _, out = col.partition("_")
        if kind in ("mu", "sigma") and out != "over_mu_pct":
            assert re.search(rf"\\{kind}_{{\\tau {out}}}", head), (col, head)


def test_a_retyped_value_fails(tmp_path):
    """The check can fail: one digit changed in a copy of the fixture."""
    bad = paper.FIXTURE.read_text().replace("mu_ps: 228.14", "mu_ps: 228.41")
    f = tmp_path / "paper_tables.yaml"
    f.write_text(bad)
    _, text_rows = text_table(reference_text(), TABLES["table_III"])
    rows = paper.tables(f)["table_III"]["rows"]
    cols = paper.tables(f)["table_III"]["columns"]
    assert as_cells(cols, text_rows["CONV_DOM"]) != rows["CONV_DOM"]
    assert as_cells(cols, text_rows["NEW_CD+CONV_CD"]) == rows["NEW_CD+CONV_CD"]


def test_modules_read_the_fixture():
    from shapt import report, trees_report
    from shapt.compare import run
    from shapt.sim import timing
    t1, t2, t3 = (paper.tables()[t]["rows"] for t in ("table_I", "table_II", "table_III"))
    assert timing.PAPER["LEV1_CD"]["d"]["GG"] == (t1["LEV1"]["NEW_CD"]["mu_G"], t1["LEV1"]["NEW_CD"]["sigma_G"])
    assert timing.PAPER["LEV3_DOM"]["d"]["c16"][0] == t1["LEV3"]["CONV_DOM"]["mu_c16"]
    assert timing.PAPER["LEV2_DOM"]["E"] == (t2["LEV2"]["CONV_DOM"]["mu_fj"], t2["LEV2"]["CONV_DOM"]["sigma_fj"])
    assert report.PAPER_AREA["LEV3_CD"] == ("LEV3 CONV_CD", t2["LEV3"]["CONV_CD"]["area_um2"])
    assert run.PAPER["CONV_DOM"] == t3["CONV_DOM"]
    assert trees_report.PAPER["BK32_MIX"] == ("NEW_CD+CONV_CD", *t3["NEW_CD+CONV_CD"].values())
    assert set(timing.PAPER) == set(paper.LEAVES)

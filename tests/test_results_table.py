import shutil
from pathlib import Path

import pytest

from scripts import results_table

CASE = Path(__file__).parent / "cases" / "results"
PAGE = "intro\n{start}\nold table\n{end}\nafter\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    for name, marks in (("README.md", results_table.README_MARKS), ("datasheet.md", results_table.DATASHEET_MARKS)):
        (tmp_path / name).write_text(PAGE.format(start=marks[0], end=marks[1]))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def edit_report(project, old, new):
    report = project / "run" / "track_hold" / "report.json"
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))


def readme_after_run(project):
    assert run() == 0
    return (project / "README.md").read_text()


def run(extra=()):
    return results_table.main(["--run", "the test run", "--build", "run", "--readme", "README.md",
                               "--datasheet", "datasheet.md", *extra])


def test_tables_known_answer(project):
    assert run() == 0
    readme = (project / "README.md").read_text()
    assert readme.startswith("intro\n") and readme.endswith("after\n")
    assert "old table" not in readme
    assert "Figures from the test run." in readme
    assert "| SFDR near Nyquist, whole circuit (dBc) | at least 64 | 71.16 (ss_cold) | 89.18 | extracted core | met |" in readme
    assert "| Model: agreement with the transistors' 128-point record (dB) | at most 2 | 4.440 (tt) | 4.440 |" in readme
    assert "unmet, pending, 4.440 |" in readme
    assert "| at most 200 (stretch) | 135.2 (tt) |" in readme and "stretch, met" in readme
    assert "| SFDR near Nyquist, core alone (dBc) | at least 64 | 71.16 (ss_cold) |" in readme
    sheet = (project / "datasheet.md").read_text()
    assert "| Held offset, 3 sigma of 30 mismatch samples (mV) | at most 4 | 0.996 (3sigma of 30 samples) |" in sheet
    assert "| Boost top plate under vdd at the end of hold (mV) | at most 50 | 0 | 4.636 |" in sheet


def test_unpending_miss_says_unmet(project):
    (project / "signoff" / "pending").write_text("")
    assert run() == 0
    readme = (project / "README.md").read_text()
    assert "| unmet, 4.440 |" in readme


def test_missing_values_fail(project):
    (project / "run" / "th_core" / "spec" / "values.csv").unlink()
    assert run() == 1


def test_row_without_figure_fails(project):
    values = project / "run" / "track_hold" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("sfdr")) + "\n")
    edit_report(project, '"spec.sfdr": {"value": 71.16}, ', "")
    assert run() == 1


def test_unjudged_row_takes_worst_value(project):
    edit_report(project, '"spec.sfdr": {"value": 71.16}, ', "")
    readme = readme_after_run(project)
    assert "| SFDR near Nyquist, whole circuit (dBc) | at least 64 | 71.16 (ss_cold) |" in readme


def test_unlabelled_row_fails(project):
    config = project / "signoff" / "th_core.toml"
    config.write_text(config.read_text().replace("core_sfdr", "new_row"))
    assert run() == 1


def test_missing_marks_fail(project):
    (project / "README.md").write_text("no marks\n")
    assert run() == 1


def test_unnamed_run_fails(project):
    assert results_table.main(["--run", " ", "--build", "run"]) == 1


def test_where_follows_the_limits(project):
    edit_report(project, "0.996 mV (at most 4) at tt", "0.996 mV (at least -4, at most 4) at tt")
    assert "| 0.996 (tt, 3sigma of 30 samples) |" in readme_after_run(project)


def test_error_item_takes_where_from_values(project):
    report = project / "run" / "track_hold" / "report.json"
    text = report.read_text()
    start = text.index('{"name": "sfdr"')
    end = text.index("}", start) + 1
    report.write_text(text[:start] + '{"name": "sfdr", "status": "error", "text": "no record at ff_hot, 2.08 V"}' + text[end:])
    readme = readme_after_run(project)
    assert "| 71.16 (ss_cold) |" in readme and "2.08 V" not in readme

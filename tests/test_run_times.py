import os

from scripts import run_times

PAGE = "intro\n{start}\nold\n{end}\nafter\n"


def folder(root, path, start, end, deck="run.sp"):
    place = root / path
    place.mkdir(parents=True)
    (place / deck).write_text("deck")
    (place / "run.log").write_text("log")
    os.utime(place / deck, (start, start))
    os.utime(place / "run.log", (end, end))


def project(tmp_path):
    build = tmp_path / "build"
    folder(build, "track_hold/spec/sfdr/tt", 1000, 1300)
    folder(build, "track_hold/spec/sfdr/ss_cold", 1000, 1420)
    folder(build, "track_hold/spec/model/tt/blocks/core", 1000, 1060, deck="run.log.cmd")
    folder(build, "th_core/spec/core/tt", 1000, 1120)
    readme = tmp_path / "README.md"
    readme.write_text(PAGE.format(start=run_times.MARKS[0], end=run_times.MARKS[1]))
    return build, readme


def test_known_answer(tmp_path):
    build, readme = project(tmp_path)
    assert run_times.main(["--run", "the test run", "--build", str(build), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith("after\n") and "old" not in text
    assert "| `sfdr` | 2 | 7.0 | 12.0 |" in text
    assert "| `core (th_core)` | 1 | 2.0 | 2.0 |" in text
    assert "| `model` | 1 | 1.0 | 1.0 |" in text
    assert "| all simulator runs | 4 | | 15.0 |" in text
    assert text.index("`sfdr`") < text.index("`core (th_core)`") < text.index("`model`")


def test_cpu_estimate_shares_the_total(tmp_path):
    build, readme = project(tmp_path)
    assert run_times.main(["--run", "r", "--build", str(build), "--readme", str(readme), "--cpu-minutes", "7.5"]) == 0
    text = readme.read_text()
    assert "| `sfdr` | 2 | 7.0 | 12.0 | 6.0 |" in text
    assert "| all simulator runs | 4 | | 15.0 | 7.5 |" in text


def test_nonpositive_cpu_fails(tmp_path):
    build, readme = project(tmp_path)
    assert run_times.main(["--run", "r", "--build", str(build), "--readme", str(readme), "--cpu-minutes", "0"]) == 1


def test_log_without_deck_fails(tmp_path):
    build, readme = project(tmp_path)
    (build / "track_hold/spec/sfdr/tt/run.sp").unlink()
    assert run_times.main(["--run", "r", "--build", str(build), "--readme", str(readme)]) == 1


def test_empty_build_fails(tmp_path):
    (tmp_path / "build").mkdir()
    readme = tmp_path / "README.md"
    readme.write_text(PAGE.format(start=run_times.MARKS[0], end=run_times.MARKS[1]))
    assert run_times.main(["--run", "r", "--build", str(tmp_path / "build"), "--readme", str(readme)]) == 1


def test_missing_marks_fail(tmp_path):
    build, readme = project(tmp_path)
    readme.write_text("no marks\n")
    assert run_times.main(["--run", "r", "--build", str(build), "--readme", str(readme)]) == 1

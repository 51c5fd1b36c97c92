import re

from scripts import run_summary

MET = """function tt: gain=0.70288, alpha=0.70343, held_error_mv=0.956, pad_error_mv=0.467, error_mv=0.956
row function_typical, met on the schematic: 0.956 mV (at most 5) at tt
row function, met on the schematic: 0.956 mV (at most 5) at tt
Not a sign-off. Schematic of vcm_ref; runs in build/function-tt/spec
"""

MISSED = """function tt: held_error_mv=0.956, pad_error_mv=6.2, error_mv=6.2
row function_typical, missed on the schematic: 6.2 mV (at most 5) at tt
row function, met on the schematic: 4.9 mV (at most 5) at tt
"""

UNMEASURED = """function tt: layout of th_core: there is no file build/layout/th_core.gds
row function_typical, not measured: 1 of 1 runs gave no value: at tt, layout of th_core: there is no file build/layout/th_core.gds
"""


def test_every_row_met():
    report, code = run_summary.summary(MET, "run.log")
    assert code == 0
    assert re.search(r"^function.pad_error_mv +0.467 +tt$", report, re.MULTILINE)
    assert "every row met" in report


def test_a_missed_row_is_named_and_the_run_still_passes():
    report, code = run_summary.summary(MISSED, "run.log")
    assert code == 0
    last = report.splitlines()[-1]
    assert "function_typical read 6.2 mV where the limit is at most 5 mV" in last
    assert "function read" not in last


def test_an_unmeasured_row_fails_the_run():
    report, code = run_summary.summary(UNMEASURED, "run.log")
    assert code == 1
    assert "function_typical was not measured" in report
    assert "th_core.gds" in report


def test_empty_or_missing_output_fails(tmp_path, capsys):
    assert run_summary.summary("", "run.log")[1] == 1
    assert run_summary.summary("Traceback (most recent call last):\n", "run.log")[1] == 1
    assert run_summary.main(["run_summary.py", str(tmp_path / "absent.log")]) == 1
    assert "absent.log" in capsys.readouterr().err

"""Specification report"""

import shutil

import pytest

from monopitch.study import report
from conftest import CASES

FOLDER = CASES / "report"


def spec_folder(tmp_path, log="carry_tt.txt"):
    shutil.copy(FOLDER / "values.txt", tmp_path / "values.csv")
    bench = tmp_path / "carry" / "tt_027C_1v80"
    bench.mkdir(parents=True)
    shutil.copy(FOLDER / log, bench / "command.log")
    return tmp_path


def test_rows_just_past_and_inside_the_limit(tmp_path):
    folder = spec_folder(tmp_path)
    rows = report.rows([FOLDER / "limits.toml"])
    text = report.render(rows, report.values(folder), report.collect_logs(folder, ["carry"]), "a test run")
    print(text)
    tt = text.split("\nss_125C_1v60\n")[0]
    ss = text.split("\nss_125C_1v60\n")[1].split("\nff_n40C_1v95\n")[0]
    assert "0.5001" in tt and "missed" in tt
    assert "0.4999" in ss and "met" in ss and "missed" not in ss
    assert "dbfa_stage_rise_ps" in tt
    assert "no value" in ss
    assert "left no log at ss_125C_1v60" in ss


def test_bounds_both_ways():
    assert report.meets({"max": 0.5}, 0.5) and not report.meets({"max": 0.5}, 0.5001)
    assert report.meets({"min": 0}, 0.0) and not report.meets({"min": 0}, -0.1)
    with pytest.raises(report.ReportError):
        report.limit({"name": "unbounded"})


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.values(tmp_path)
    with pytest.raises(report.ReportError):
        report.collect_logs(spec_folder(tmp_path, "garbled.txt"), ["carry"])
    with pytest.raises(report.ReportError):
        report.rows([tmp_path / "none.toml"])
    (tmp_path / "values.csv").write_text("row,where,value\ncarry_stage,tt_027C_1v80,fast\n")
    with pytest.raises(report.ReportError):
        report.values(tmp_path)

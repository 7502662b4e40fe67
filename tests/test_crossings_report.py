"""Corner crossing report."""

import shutil
import sys

import pytest

from wilo_tools import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies" / "crossings"))
import report  # noqa: E402

LIMITS = {"mirror_ratio": (1.0, "%")}


def crossing(tmp_path, case, name="ff_hot"):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings" / f"{case}.csv", folder / "values.csv")
    return tmp_path


@pytest.mark.parametrize("case, missed", [("inside", 0), ("past", 1)])
def test_limit(tmp_path, capsys, case, missed):
    print(f"judging {case}")
    assert report.report(crossing(tmp_path, case), ["ff_hot"], LIMITS) == missed


@pytest.mark.parametrize("case", ["larger_first", "larger_last"])
def test_worst_is_picked_in_either_order(tmp_path, case):
    worst = report.worst_values(crossing(tmp_path, case) / "ff_hot" / "spec" / "values.csv")
    assert worst["mirror_ratio"] == (0.7, "ff_wcs temp=85")


def test_negative_value_is_judged_by_magnitude(tmp_path):
    path = crossing(tmp_path, "larger_first") / "ff_hot" / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmirror_ratio,ss,-1.2,%,layout\n")
    assert report.report(tmp_path, ["ff_hot"], LIMITS) == 1


@pytest.mark.parametrize("case, message", [
    ("garbled", "is not a number"),
    ("no_columns", "has no row, where and value columns"),
    ("empty", "holds no values"),
    ("not_finite", "is not finite"),
    ("unknown_row", "is in no limits file"),
])
def test_bad_values_fail(tmp_path, case, message):
    with pytest.raises(report.ReportError, match=message):
        report.report(crossing(tmp_path, case), ["ff_hot"], LIMITS)


def test_missing_crossing_fails(tmp_path):
    assert report.main([str(tmp_path), "ss_cold"]) == 1


def test_project_limits_are_read():
    rows = report.limits()
    assert rows["mirror_ratio"] == (1.0, "%")
    assert rows["mirror_ratio_hot"] == (1.0, "%")

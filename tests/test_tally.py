"""The run budget's tally on run folders written here, with known times and waveforms."""

import os
import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "budget"))
import tally  # noqa: E402


def run_folder(base, bench, corner, seconds, stop_ns=None, garbled=False):
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    if stop_ns is not None:
        last = "x y" if garbled else f"{stop_ns * 1e-9:.6e} 0.1"
        (folder / "wave.txt").write_text(f" time v(outp)\n 0.000000e+00 0.0\n {last}\n")
    return folder


def test_a_bench_against_hand(tmp_path):
    # two runs of 100 and 300 ns taking 20 and 70 s: 90 s over 400 ns, 0.225 s a nanosecond
    run_folder(tmp_path, "tuning", "tt_temp_0", 20, stop_ns=100)
    run_folder(tmp_path, "tuning", "tt_temp_85", 70, stop_ns=300)
    run_folder(tmp_path, "bank", "tt_temp_0", 5)
    rows = tally.tally(tmp_path)
    assert ("spec", "tuning", 2, 90.0, pytest.approx(400.0)) == rows[1]
    assert rows[0][:4] == ("spec", "bank", 1, 5.0) and rows[0][4] == 0
    text = tally.table(rows)
    assert "| spec | tuning | 2 | 400 | 90 | 0.225 |" in text
    assert "| spec | bank | 1 | 0 | 5 | (AC) |" in text


def test_a_fault_folder_is_tallied_apart(tmp_path):
    run_folder(tmp_path, "settling", "ss_temp_85", 10, stop_ns=500)
    run_folder(tmp_path / "faults" / "one_way_bias" / "run", "settling", "ss_temp_85", 30, stop_ns=500)
    stages = [row[0] for row in tally.tally(tmp_path)]
    assert stages == ["spec", "fault one_way_bias"]


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(tally.TallyError, match="no spec folder"):
        tally.tally(tmp_path)
    folder = run_folder(tmp_path, "tuning", "tt_temp_0", 20, stop_ns=100, garbled=True)
    with pytest.raises(tally.TallyError, match="not numbers"):
        tally.tally(tmp_path)
    (folder / "wave.txt").unlink()
    (folder / "run.log").unlink()
    with pytest.raises(tally.TallyError, match="did not finish"):
        tally.tally(tmp_path)
    assert tally.main([str(tmp_path)]) == 1

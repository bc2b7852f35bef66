"""gobi_slice.simlog on real signoff sim logs and on damaged copies of one."""

from pathlib import Path

import pytest

from gobi_slice import simlog

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "simlog"
CASES = ROOT / "tests" / "cases" / "simlog"


def test_missed_row_is_usable():
    groups, rows = simlog.check((FIXTURES / "rlatch_ss_missed.txt").read_text())
    assert list(groups) == ["rlatch ss", "rlatch ss vdd=2.5", "rlatch ss vdd=2.625"]
    assert rows["rlatch_clk_q"] == "missed" and rows["rlatch_swing"] == "met"


def test_mismatch_run_is_usable():
    groups, rows = simlog.check((FIXTURES / "cs_offset_tt_met.txt").read_text())
    assert list(groups) == ["cs_offset tt mismatch"] and rows == {"cs_offset": "met"}


@pytest.mark.parametrize("case, words", [
    ("broken_run", "gave no figures"),
    ("row_failed", "neither met nor missed"),
    ("stray_line", "not a run summary"),
    ("no_last_line", "did not finish"),
    ("no_group", "no run summary"),
    ("empty", "did not finish"),
    ("garbled_value", "gave no figures"),
])
def test_damaged_logs_are_refused(case, words):
    with pytest.raises(simlog.SimLogError, match=words):
        simlog.check((CASES / f"{case}.txt").read_text())


def test_command_exit_codes(tmp_path, capsys):
    assert simlog.main([str(FIXTURES / "rlatch_ss_missed.txt")]) == 0
    assert "rows missed: rlatch_clk_q, rlatch_fmax_stretch" in capsys.readouterr().out
    assert simlog.main([str(CASES / "broken_run.txt")]) == 1
    assert simlog.main([str(tmp_path / "absent.txt")]) == 1

# ============================================================================
# test_ci_cost.py : known answers through doc/ci_cost.py
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import ci_cost  # noqa: E402


def make_run(build, group, name, seconds, stem="run"):
    folder = Path(build) / group / name
    folder.mkdir(parents=True)
    cmd = folder / f"{stem}.log.cmd"
    log = folder / f"{stem}.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_groups_sum_and_order(tmp_path):
    make_run(tmp_path, "tsia/spec/chan", "tt_s1", 120)
    make_run(tmp_path, "tsia/spec/chan", "slow_s1", 240)
    make_run(tmp_path, "tsia/spec/gain", "tt_temp_-40", 60)
    lines = ci_cost.table(ci_cost.runs(tmp_path), 10.0)
    # chan 6 min in two runs first, then gain 1 min; shares of 10 minutes
    assert lines[2] == "| tsia/spec/chan | 2 | 6.0 | 60.0% |"
    assert lines[3] == "| tsia/spec/gain | 1 | 1.0 | 10.0% |"
    assert lines[4] == "| all run folders | 3 | 7.0 | 70.0% |"
    assert lines[5].endswith("| | 3.0 | 30.0% |")


def test_overlapping_runs_leave_the_rest_unknown(tmp_path):
    # 7 wall minutes against 5 CPU-minutes: the runs waited for cores
    make_run(tmp_path, "tsia/spec/chan", "tt_s1", 300)
    make_run(tmp_path, "tsia/faults/ro_count/run/spec/model", "tt", 120)
    lines = ci_cost.table(ci_cost.runs(tmp_path), 5.0)
    assert lines[4] == "| all run folders | 2 | 7.0 | 140.0% |"
    assert lines[5] == "| the rest (tests, layout, extraction, signoff) | | not known | |"
    assert "add up to 7.0 minutes, 2.0 more than the run's 5.0" in lines[7]


def test_rest_exactly_zero_is_given(tmp_path):
    make_run(tmp_path, "tsia/spec/chan", "tt", 120)
    lines = ci_cost.table(ci_cost.runs(tmp_path), 2.0)
    assert lines[4].endswith("| | 0.0 | 0.0% |")
    assert len(lines) == 5


def test_fault_wrapper_counts_once(tmp_path):
    # a fault's run.log spans the bench runs in its run/ folder
    fault = make_run(tmp_path, "tsia/faults", "ro_count", 300)
    make_run(fault / "run" / "spec" / "model", "", "tt", 100)
    make_run(fault / "run" / "spec" / "model", "", "slow", 200)
    make_run(tmp_path, "tsia/faults", "trial_bit_level", 6, stem="patch")
    lines = ci_cost.table(ci_cost.runs(tmp_path), 10.0)
    assert lines[2] == "| tsia/faults/ro_count/run/spec/model | 2 | 5.0 | 50.0% |"
    assert lines[3] == "| tsia/faults | 1 | 0.1 | 1.0% |"
    assert lines[4] == "| all run folders | 3 | 5.1 | 51.0% |"


def test_command_benches_count(tmp_path):
    make_run(tmp_path, "tsia/spec/model", "slow", 180, stem="command")
    make_run(tmp_path, "tsia/spec/chan", "tt", 60)
    lines = ci_cost.table(ci_cost.runs(tmp_path), 4.0)
    assert lines[2] == "| tsia/spec/model | 1 | 3.0 | 75.0% |"
    assert lines[3] == "| tsia/spec/chan | 1 | 1.0 | 25.0% |"


def test_order_follows_minutes_not_names(tmp_path):
    make_run(tmp_path, "a", "r", 30)
    make_run(tmp_path, "b", "r", 90)
    lines = ci_cost.table(ci_cost.runs(tmp_path), 5.0)
    assert lines[2].startswith("| b | 1 | 1.5 |")
    assert lines[3].startswith("| a | 1 | 0.5 |")


def test_run_without_log_fails(tmp_path):
    folder = make_run(tmp_path, "tsia/spec/chan", "tt", 10, stem="command")
    (folder / "command.log").unlink()
    with pytest.raises(ci_cost.CostError):
        ci_cost.runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "tsia/spec/chan", "tt", -5)
    with pytest.raises(ci_cost.CostError):
        ci_cost.runs(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.runs(tmp_path)


@pytest.mark.parametrize("user", ["abc", "0", "-3", "nan"])
def test_bad_total_fails(tmp_path, user):
    make_run(tmp_path, "tsia/spec/chan", "tt", 10)
    proc = subprocess.run([sys.executable, str(ROOT / "doc" / "ci_cost.py"), str(tmp_path),
                           "test run", user], capture_output=True, text=True)
    assert proc.returncode == 1
    assert "ci_cost:" in proc.stderr

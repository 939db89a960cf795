import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def log(path, *seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"Total analysis time (seconds) = {s}\n" for s in seconds))


def test_collect_sums_runs_lists_faults_and_wall_time(tmp_path):
    log(tmp_path / "spec/closed/tt/run.log", 120.5)
    log(tmp_path / "spec/iin/tt/vcm050/run.log", 100.0)
    log(tmp_path / "spec/iin/tt/vcm100/run.log", 50.0, 25.0)
    cmd = tmp_path / "spec/iin/tt/command.log.cmd"
    cmd.write_text("python3 benches/iin.py iin\n")
    (tmp_path / "spec/iin/tt/command.log").write_text("iin_pa = 1\n")
    os.utime(cmd, (1000.0, 1000.0))
    os.utime(tmp_path / "spec/iin/tt/command.log", (1190.0, 1190.0))
    log(tmp_path / "faults/slip/run/spec/startup/slow/run.log", 7.0)
    rows = bench_times.collect(tmp_path)
    assert rows["closed", "tt"][:2] == [120.5, 1] and rows["closed", "tt"][2] is None
    assert rows["iin", "tt"] == [175.0, 3, 190.0]
    assert rows["fault:slip/startup", "slow"][:2] == [7.0, 1]


def test_main_prints_the_total_over_folders(tmp_path, capsys):
    log(tmp_path / "a/spec/x/tt/run.log", 60.0)
    log(tmp_path / "b/spec/y/tt/run.log", 30.0)
    bench_times.main([tmp_path / "a", tmp_path / "b"])
    assert "ngspice in all: 90.0 CPU s (1.5 CPU-min)" in capsys.readouterr().out


def test_a_folder_with_no_time_fails(tmp_path):
    (tmp_path / "spec/x/tt").mkdir(parents=True)
    (tmp_path / "spec/x/tt/run.log").write_text("no time here\n")
    with pytest.raises(SystemExit):
        bench_times.main([tmp_path])


def test_main_lists_benches_without_ngspice(tmp_path, capsys):
    log(tmp_path / "spec/x/tt/run.log", 60.0)
    cmd = tmp_path / "spec/seq_flow/tt/command.log.cmd"
    cmd.parent.mkdir(parents=True)
    cmd.write_text("python3 benches/seq_flow.py\n")
    (tmp_path / "spec/seq_flow/tt/command.log").write_text("route_violations = 0\n")
    os.utime(cmd, (1000.0, 1000.0))
    os.utime(tmp_path / "spec/seq_flow/tt/command.log", (1212.5, 1212.5))
    bench_times.main([tmp_path])
    assert "benches that run no ngspice (wall s): seq_flow 212.5" in capsys.readouterr().out

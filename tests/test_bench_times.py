#-------------------------------------------------------------------------------------------
# test_bench_times.py       Bench-time report: sums, command benches, failures
#-------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def run_tool(folder):
    process = subprocess.run([sys.executable, "tools/bench_times.py", str(folder)],
                             capture_output=True, text=True)
    return process.returncode, process.stdout, process.stderr


def test_core_minutes_and_longest_run(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "record" / "tt", 1000, 1600)        # 10 min
    make_run(spec / "record" / "ss_cold", 1000, 2200)   # 20 min
    make_run(spec / "loop" / "tt", 5000, 5060)          # 1 min
    make_run(spec / "drift" / "tt", 100, 400, log="command.log")   # 5 min, a command bench
    status, out, err = run_tool(tmp_path)
    assert status == 0, err
    rows = {line.split()[0]: line.split()[1:] for line in out.splitlines()[1:]}
    assert rows["record"] == ["2", "30.0", "20.0", "20.0"]
    assert rows["loop"] == ["1", "1.0", "1.0", "1.0"]
    assert rows["drift"] == ["1", "5.0", "5.0", "5.0"]
    assert rows["total"] == ["4", "36.0"]


def test_run_without_end_fails(tmp_path):
    spec = tmp_path / "spec" / "record" / "tt"
    make_run(spec, 1000, 1600)
    (spec / "run.log").unlink()
    status, out, err = run_tool(tmp_path)
    assert status != 0 and "did not end" in err


def test_command_bench_without_end_fails(tmp_path):
    spec = tmp_path / "spec" / "stress" / "tt"
    make_run(spec, 1000, 1600, log="command.log")
    (spec / "command.log").unlink()
    status, out, err = run_tool(tmp_path)
    assert status != 0 and "did not end" in err


def test_missing_folder_fails(tmp_path):
    status, out, err = run_tool(tmp_path / "nothing")
    assert status != 0 and "no spec folder" in err
